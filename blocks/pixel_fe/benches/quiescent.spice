* pixel_fe quiescent: supply current, input capacitance, headroom and trip level at rest
.include testbench.spice
.include rest.spice
Vpulse pulse 0 0
Iprobe 0 in dc 0 ac 1
Iprobe_outa 0 outa dc 0 ac 0
Vtrip trip 0 0.7
Rtrip trip outa 1e18
Btemp celsius 0 v=temper

* copies of M0, M8 and M7 and of the junctions on nf, held at the pixel's node voltages after the first op
VcM0 cm0 0 0.4
XcM0_1 cm0 ibias cm0a 0 sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XcM0_2 cm0a ibias cm0b 0 sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XcM0_3 cm0b ibias 0 0 sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
VcM8 cm8 0 0.2
XcM8_1 cm8 ibiasn cm8s 0 sg13_lv_nmos w={m8_w} l={m8_segment} ng=1
XcM8_2 cm8s ibiasn 0 0 sg13_lv_nmos w={m8_w} l={m8_segment} ng=1
VcN5 cn5 0 1
VcOUTA couta 0 0.7
VcNF cnf 0 0.2
XcM7 cnf couta cn5 vdd sg13_lv_pmos w={m7_w} l={m7_l} ng=1
* the junction copies have source, drain and gate on nf, so their channels carry nothing
VcJ cj 0 0.2
XcJf cj cj cj 0 sg13_hv_nmos w={mf_w} l={mf_l} ng=1
XcJc cj cj cj 0 sg13_hv_nmos w={mc_w} l={mc_l} ng=1
XcJ7 cj cj cj vdd sg13_lv_pmos w={m7_w} l={m7_l} ng=1

.control
if $?rest = 0
  echo "Error: the deck does not include rest.spice, so it has no operating point at rest"
  quit 1
end

let half_v = vdd_v / 2
set half = "$&half_v"
set top = "$&vdd_v"
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"

let current_na = -i(vcell) * 1e9
let vin_v = v(in)
let outa_base_v = v(outa)
let vcasb_v = v(vcasb)
let vds_m0_v = v(xdut.n1)
let vsd_m3_v = v(xdut.n1) - v(xdut.n2)
let vsd_m6_v = vdd_v - v(xdut.n5)
let vds_m8_v = v(xdut.n8)
let vsd_mt_v = vdd_v - v(xdut.n4)
let vsd_m4_v = v(xdut.n4) - v(outa)
let vsd_m5_v = v(xdut.n5) - v(in)
let vdg_m1_v = v(xdut.n0) - v(in)
let vgd_m5_v = v(vcasb) - v(in)

* IBIASN against IBIAS's device, and nf's junction and gate current against its charging current, from the copies
alter vcm0 = v(xdut.n1)
alter vcm8 = v(xdut.n8)
alter vcn5 = v(xdut.n5)
alter vcouta = v(outa)
alter vcnf = v(xdut.nf)
alter vcj = v(xdut.nf)
op
let ibias_na = -i(vcm0) * 1e9
let ibiasn_na = -i(vcm8) * 1e9
let ibiasn_ratio = ibiasn_na / ibias_na
let nf_charge_pa = i(vcnf) * 1e12
let nf_leak_pa = abs(i(vcj)) * 1e12
let nf_leak_ratio = nf_leak_pa / nf_charge_pa
print ibias_na ibiasn_na ibiasn_ratio nf_charge_pa nf_leak_pa nf_leak_ratio
setplot $rest
print current_na vin_v outa_base_v vcasb_v vds_m0_v vsd_m3_v vsd_m6_v vds_m8_v vsd_mt_v vsd_m4_v vsd_m5_v vdg_m1_v vgd_m5_v

* input capacitance from the admittance of IN at 1 MHz, where the reset loop is far too slow to act
ac lin 1 1meg 1meg
let cin_ff = 1e15 / (2 * pi * 1e6 * mag(v(in)))
print cin_ff

* capacitance on OUTA the same way, the probe moved from IN to OUTA
alter @iprobe[acmag] = 0
alter @iprobe_outa[acmag] = 1
ac lin 1 1meg 1meg
let couta_ff = 1e15 * imag(1 / v(outa)) / (2 * pi * 1e6)
print couta_ff
alter @iprobe_outa[acmag] = 0

* trip level: OUTA forced through 1 kohm, which opens the loop, and swept until OUTD falls through VDD/2
alter rtrip = 1k
dc vtrip 0.3 $top 1m
meas dc trip_v when v(outd)=$half fall=1
let vdd_minus_trip_v = $top - trip_v
* Mt and M4 in weak inversion saturate at about 4 UT each
let vsat_mt_m4_v = 8 * 1.380649e-23 * $kelvin / q
let trip_margin_v = vdd_minus_trip_v - vsat_mt_m4_v
print vdd_minus_trip_v vsat_mt_m4_v trip_margin_v
alter rtrip = 1e18

* standby of the discriminator: the supply current that goes with IDB
alter @i.xbias.ir10[dc] = 0
op
let standby_na = {$rest}.current_na + i(vcell) * 1e9
print standby_na
quit 0
.endc
.end
