# sizes of trial 144 of the study pixel_fe-seed1 (feasible at every point), written by `cochargesizer size --apply 144`; widths and lengths in um
[device.M1]
type = "nmos"
w = 0.92
l = 0.35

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
w = 1.165
l = 4.675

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
l = 6.85

[device.M5]
type = "pmos"
w = 0.175
l = 13.27

[device.M7]
type = "pmos"
w = 0.165
l = 6.315

[device.M11]
type = "pmos"
w = 0.155
l = 3.56

[device.M10]
type = "nmos"
w = 0.64
l = 2.165

[device.Mf]
type = "hv_nmos"
w = 4.675
l = 2

[device.Mc]
type = "hv_nmos"
w = 0.3
l = 3.995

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
ibias_na = 3.95415
idb_na = 1.97125
vin_ref_v = 0.68
vth_step_v = 0.08
