* a deck whose only device names a model that no library defines
.include ../../blocks/pixel_fe/benches/testbench.spice
Xstray in 0 no_such_model w=1u l=1u

.control
op
print v(in)
quit 0
.endc
.end
