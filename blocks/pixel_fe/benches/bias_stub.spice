* bias stub: the periphery of one column, standing in for the bias generator
* kit transistors copy the pixel's devices, series repeats included; the currents and the input reference are ideal
.include ../../../build/pixel_fe/pixel_fe_sizes.spice
.param ibiasp=19n ibiasn=1n idb=1.4n ireset=10p k_db=10 vin_ref=0.71
.param ibranch={(ibiasp - ibiasn) * (m0_w / m0_l) / (m2_w / m2_l)}

.subckt bias_stub IBIASN IDB IBIASP IRESET VSHIFT VCASD VCASP VCASN VCASB VDD VSS

* nmos current lines
XR8_1 IBIASN IBIASN NR8 VSS sg13_lv_nmos w={m8_w} l={m8_segment} ng=1
XR8_2 NR8 IBIASN VSS VSS sg13_lv_nmos w={m8_w} l={m8_segment} ng=1
IR8 VDD IBIASN {ibiasn}
XR10 IDB IDB VSS VSS sg13_lv_nmos w={m10_w} l={m10_l} ng=1
IR10 VDD IDB {idb}

* pmos current lines
XRt_1 IBIASP IBIASP NRt VDD sg13_lv_pmos w={mt_w} l={mt_segment} ng=1
XRt_2 NRt IBIASP VDD VDD sg13_lv_pmos w={mt_w} l={mt_segment} ng=1
IRt IBIASP VSS {ibiasp}
XR6 IRESET IRESET VDD VDD sg13_lv_pmos w={m6_w} l={m6_l} ng=1
IR6 IRESET VSS {ireset}

* baseline, a copy of M11 carrying k times IDB
XR11 VCASB VCASB VDD VDD sg13_lv_pmos w={m11_w} l={m11_l} ng=1
IR11 VCASB VSS {k_db * idb}

* input reference, ground-referred so that the input stack keeps its room at ss_cold
VRref VREF VSS {vin_ref}

* drain cascode line, a copy of M1c above the reference
IRd VDD VCASD {ibranch}
XR1d VCASD VCASD VREF VSS sg13_lv_nmos w={m1c_w} l={m1c_l} ng=1

* level shifter line, copies of M1c, M1 and M3 with the follower's gate at the reference
XR1c NR0 VCASD VDD VSS sg13_lv_nmos w={m1c_w} l={m1c_l} ng=1
XR1 NR0 VREF NR1 VSS sg13_lv_nmos w={m1_w} l={m1_l} ng=1
XR3 VSHIFT VSHIFT NR1 NR1 sg13_lv_pmos w={m3_w} l={m3_l} ng=1
IR3 VSHIFT VSS {ibranch}

* cascode gates; the VCASP diode runs at about 50 times the current density of M4, so Mt keeps about 4 UT;
* the VCASN diode is 40 um long so that M8 keeps 100 mV at ff_hot
XR4 VCASP VCASP VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
IR4 VCASP VSS {ibiasp}
XR9 VCASN VCASN NR9 VSS sg13_lv_nmos w=0.3u l=40u ng=1
XR9b NR9 NR9 VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1
IR9 VDD VCASN {ibiasn}
.ends bias_stub
