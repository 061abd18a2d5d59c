# the committed sizes with the width of M5 written as text
[device.M1]
type = "nmos"
w = 0.3
l = 0.3

[device.M1c]
type = "nmos"
w = 1.0
l = 0.3

[device.M3]
type = "pmos"
w = 8.0
l = 0.3

[device.M0]
type = "nmos"
w = 0.6
l = 4.0

[device.M2]
type = "nmos"
w = 2.1
l = 4.0

[device.Mt]
type = "pmos"
w = 0.5
l = 4.0
repeats = 2

[device.M4]
type = "pmos"
w = 0.5
l = 1.0

[device.M9]
type = "nmos"
w = 0.3
l = 1.0

[device.M8]
type = "nmos"
w = 0.3
l = 8.0
repeats = 2

[device.M6]
type = "pmos"
w = 0.15
l = 14.0

[device.M5]
type = "pmos"
w = "0.15"
l = 14.0

[device.M7]
type = "pmos"
w = 0.15
l = 4.0

[device.M11]
type = "pmos"
w = 0.15
l = 6.0

[device.M10]
type = "nmos"
w = 0.3
l = 8.0

[device.M12]
type = "nmos"
w = 0.3
l = 0.13

# Cf, drawn as two parallel Metal2 wires between OUTA and IN
[feedback]
cf_ff = 0.11
layer = "metal2"
length_um = 1.12
spacing_um = 0.45
width_um = 0.2

# wiring of the pre-layout netlist to VSS, rounded from the extracted layout
[wiring]
in_ff = 0.5
outa_ff = 4.5
