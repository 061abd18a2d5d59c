* a pixel_fe without transistors
.subckt pixel_fe IN OUTA VDD VSS
Cw0 IN OUTA 1.1e-16
.ends
