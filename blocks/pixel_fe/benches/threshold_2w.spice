* pixel_fe threshold with twice the hit window, so that the discriminator's overdrive shows as its difference to the threshold bench's
.include testbench.spice
.include rest.spice
Vpulse pulse 0 pwl(0 0 1u 0 1.001u -0.1)
Vwindow window 0 {2 * hit_window}
.include threshold_search.spice

.control
let threshold_2w_e = threshold_e
print threshold_2w_e
quit 0
.endc
.end
