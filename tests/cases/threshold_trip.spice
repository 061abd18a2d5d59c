* threshold search on a stand-in whose OUTD falls for any charge above trip_e, without a front-end
.param trip_e=300
Vsupply vdd 0 {vdd}
Vin in 0 0.65
Vouta outa 0 0.7
Vpulse pulse 0 pwl(0 0 1u 0 1.001u -0.1)
Vwindow window 0 5u
Boutd outd 0 V = v(pulse) < -trip_e * 1.602177e-19 / 240e-18 ? 0 : v(vdd)
Rload outd 0 1meg
.include ../../benches/pixel_fe/threshold_search.spice

.control
print threshold_e high_e
quit 0
.endc
.end
