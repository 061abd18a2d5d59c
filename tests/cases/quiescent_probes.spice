* device currents of M0, M8 and M7 read from the pre-layout netlist's instances, against the quiescent bench's copies
.include ../../blocks/pixel_fe/benches/testbench.spice
.include ../../blocks/pixel_fe/benches/rest.spice
Vpulse pulse 0 0

.control
let probe_m0_na = @n.xdut.xm0_1.nsg13_lv_nmos[ids] * 1e9
let probe_m8_na = @n.xdut.xm8_1.nsg13_lv_nmos[ids] * 1e9
let probe_m7_pa = @n.xdut.xm7.nsg13_lv_pmos[ids] * 1e12
print probe_m0_na probe_m8_na probe_m7_pa
quit 0
.endc
.end
