* threshold search on a stand-in whose OUTD falls for any charge above trip_e, without a front-end
.include ../../blocks/pixel_fe/benches/constants.spice
.param trip_e=300
Vsupply vdd 0 {vdd}
Vin in 0 0.65
Vouta outa 0 0.7
Vpulse pulse 0 pwl(0 0 1u 0 1.001u -0.1)
Vwindow window 0 5u
Boutd outd 0 V = v(pulse) < -trip_e * q / cinj ? 0 : v(vdd)
Rload outd 0 1meg
.include ../../blocks/pixel_fe/benches/rest.spice
.include ../../blocks/pixel_fe/benches/threshold_search.spice

.control
print threshold_e high_e
quit 0
.endc
.end
