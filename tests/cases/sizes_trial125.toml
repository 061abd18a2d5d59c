# sizes of trial 125 of the study pixel_fe-seed1 (feasible at every point), written by `cochargesizer size --apply 125`; widths and lengths in um
[device.M1]
type = "nmos"
w = 0.94
l = 0.345

[device.M1c]
type = "nmos"
w = 1
l = 0.3

[device.M3]
type = "pmos"
w = 8
l = 0.3

[device.M0]
type = "nmos"
w = 0.6
l = 12
repeats = 3

[device.Md]
type = "nmos"
w = 0.35
l = 3

[device.M2]
type = "nmos"
w = 1.185
l = 4.43

[device.Mt]
type = "pmos"
w = 0.5
l = 4
repeats = 2

[device.M4]
type = "pmos"
w = 0.5
l = 1

[device.M9]
type = "nmos"
w = 0.3
l = 1

[device.M8]
type = "nmos"
w = 0.3
l = 8
repeats = 2

[device.M6]
type = "pmos"
w = 0.525
l = 6.345

[device.M5]
type = "pmos"
w = 0.17
l = 13.795

[device.M7]
type = "pmos"
w = 0.17
l = 6.55

[device.M11]
type = "pmos"
w = 0.17
l = 3.725

[device.M10]
type = "nmos"
w = 0.61
l = 2.275

[device.Mf]
type = "hv_nmos"
w = 4.59
l = 2

[device.Mc]
type = "hv_nmos"
w = 0.3
l = 3.83

[feedback]
cf_ff = 0.14
layer = "metal2"
length_um = 1.42
spacing_um = 0.45
width_um = 0.2

[wiring]
in_ff = 0.5
outa_ff = 4.5

[bias]
ibias_na = 3.99046
idb_na = 1.82379
vin_ref_v = 0.7
vth_step_v = 0.085
