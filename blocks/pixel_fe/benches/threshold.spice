* pixel_fe threshold: noiseless bisection on the injected charge, a hit being OUTD below VDD/2 within the hit window
.include testbench.spice
.include rest.spice
Vpulse pulse 0 pwl(0 0 1u 0 1.001u -0.1)
Vwindow window 0 {hit_window}
.include threshold_search.spice

.control
print threshold_e
quit 0
.endc
.end
