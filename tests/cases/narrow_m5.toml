[device.M5]
type = "pmos"
w = 0.149
l = 14.0

[feedback]
cf_ff = 0.12
layer = "metal2"
length_um = 1.22
spacing_um = 0.45
width_um = 0.2

[wiring]
in_ff = 0.5
outa_ff = 4.5
