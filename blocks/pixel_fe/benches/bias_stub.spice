* bias stub: the periphery of one column, standing in for the bias generator
* kit transistors copy the pixel's devices, series repeats included; IBIAS, IDB, IRESET, the input reference
* and the threshold step are ideal, and IBIASN and the folding current are mirrored from IBIAS.
* IBIAS, IDB, the input reference and the threshold step come from the [bias] table of sizes.toml, which the
* sizes file below sets as ibias, idb, vin_ref and vth_step
.include ../../../build/pixel_fe/pixel_fe_sizes.spice
.param ireset=10p icasn=2n
* the folding current, IBIASN at one tenth of IBIAS, and the current that M3 passes into Md when M2 carries the rest
.param ibiasp={3 * ibias} ibiasn={ibias / 10}
.param ishift={(ibiasp - ibiasn) * (md_w / md_l) / (m2_w / m2_l)}

.subckt bias_stub IBIAS IBIASN IDB IBIASP IRESET VSHIFT VCASD VCASP VCASN VCASB VDD VSS

* IBIAS: a copy of M0 carrying the reference current
XR0_1 IBIAS IBIAS NR0a VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XR0_2 NR0a IBIAS NR0b VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XR0_3 NR0b IBIAS VSS VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
IR0 VDD IBIAS {ibias}

* IBIASN: a copy of M0 under a copy of M1 at the reference, so at the VDS of the pixel's M0 and at its current, into a pmos mirror of ten to one and a copy of M8
XQn_1 NQn0 IBIAS NQn1 VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XQn_2 NQn1 IBIAS NQn2 VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XQn_3 NQn2 IBIAS VSS VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XQnc NPd VREF NQn0 VSS sg13_lv_nmos w={m1_w} l={m1_l} ng=1
XPd_1 NPd NPd VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XPd_2 NPd NPd VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XPd_3 NPd NPd VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XPd_4 NPd NPd VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XPd_5 NPd NPd VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XPd_6 NPd NPd VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XPd_7 NPd NPd VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XPd_8 NPd NPd VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XPd_9 NPd NPd VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XPd_10 NPd NPd VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XPn NR8d NPd VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XR9c NR8d VCASN NR8s VSS sg13_lv_nmos w={m9_w} l={m9_l} ng=1
XR8_1 NR8s IBIASN NR8 VSS sg13_lv_nmos w={m8_w} l={m8_segment} ng=1
XR8_2 NR8 IBIASN VSS VSS sg13_lv_nmos w={m8_w} l={m8_segment} ng=1
* the copy of M8 sits under a copy of M9, so at M8's VDS, and takes its gate from a follower below the
* cascode's drain, because its own gate voltage (about 40 mV at ff_hot) is below the cascode's source; a thick-oxide follower gives the shift that a thin-oxide one loses at ff_hot
XF8 VDD NR8d IBIASN VSS sg13_hv_nmos w=0.3u l=4u ng=1
IF8 IBIASN VSS {ibiasn}

* folding current: three copies of M0 side by side at the IBIAS gate, under a cascode at the reference, into a copy of Mt
XQpa_1 NQp0 IBIAS NQpa1 VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XQpa_2 NQpa1 IBIAS NQpa2 VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XQpa_3 NQpa2 IBIAS VSS VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XQpb_1 NQp0 IBIAS NQpb1 VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XQpb_2 NQpb1 IBIAS NQpb2 VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XQpb_3 NQpb2 IBIAS VSS VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XQpc_1 NQp0 IBIAS NQpc1 VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XQpc_2 NQpc1 IBIAS NQpc2 VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XQpc_3 NQpc2 IBIAS VSS VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XQpc IBIASP VREF NQp0 VSS sg13_lv_nmos w={3 * m1_w} l={m1_l} ng=1
XRt_1 IBIASP IBIASP NRt VDD sg13_lv_pmos w={mt_w} l={mt_segment} ng=1
XRt_2 NRt IBIASP VDD VDD sg13_lv_pmos w={mt_w} l={mt_segment} ng=1

XR10 IDB IDB VSS VSS sg13_lv_nmos w={m10_w} l={m10_l} ng=1
IR10 VDD IDB {idb}
XR6 IRESET IRESET VDD VDD sg13_lv_pmos w={m6_w} l={m6_l} ng=1
IR6 IRESET VSS {ireset}

* baseline: a copy of M11 at IDB sits at the trip level, and the threshold step below it is a level of the
* bias generator, so that the distance from baseline to trip does not follow n*UT
XR11 NTRIP NTRIP VDD VDD sg13_lv_pmos w={m11_w} l={m11_l} ng=1
IR11 NTRIP VSS {idb}
Vstep NTRIP NSTEP {vth_step}
* the generator's output resistance and the line's capacitance along a column; without them the ideal step
* drives a node that only gates load, and noisy transients stop on its branch current
Rstep NSTEP VCASB 1meg
Cvcasb VCASB VDD 1p

* input reference, ground-referred so that the input stack keeps its room at ss_cold
VRref VREF VSS {vin_ref}

* drain cascode line, a copy of M1c above the reference at M1's current
IRd VDD VCASD {ibias + ishift}
XR1d VCASD VCASD VREF VSS sg13_lv_nmos w={m1c_w} l={m1c_l} ng=1

* level shifter line, copies of M1c, M1, M0 and M3 with the follower's gate at the reference
XR1c NR0 VCASD VDD VSS sg13_lv_nmos w={m1c_w} l={m1c_l} ng=1
XR1 NR0 VREF NR1 VSS sg13_lv_nmos w={m1_w} l={m1_l} ng=1
XR0b_1 NR1 IBIAS NR0c VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XR0b_2 NR0c IBIAS NR0d VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XR0b_3 NR0d IBIAS VSS VSS sg13_lv_nmos w={m0_w} l={m0_segment} ng=1
XR3 VSHIFT VSHIFT NR1 NR1 sg13_lv_pmos w={m3_w} l={m3_l} ng=1
IR3 VSHIFT VSS {ishift}

* cascode gates; the VCASP diode runs at about 50 times the current density of M4, so Mt keeps about 4 UT;
* the VCASN diode is 40 um long so that M8 keeps 100 mV at ff_hot
XR4 VCASP VCASP VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
IR4 VCASP VSS {ibiasp}
XR9 VCASN VCASN NR9 VSS sg13_lv_nmos w=0.3u l=40u ng=1
XR9b NR9 NR9 VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1
IR9 VDD VCASN {icasn}
.ends bias_stub
