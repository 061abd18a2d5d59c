* the reset loop of the front-end in the form that Magic extracts, the tail and the dump side before the steering device
.subckt pixel_fe IN OUTA VCASB IRESET VSHIFT VDD VSS
X0 n5 OUTA VSS VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=4u pre_layout=0
X1 n5 IRESET VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=14u pre_layout=0
X2 n0 IN n1 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
X3 n1 VSHIFT n2 n1 sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.3u pre_layout=0
X4 n5 VCASB IN VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=14u pre_layout=0
.ends
