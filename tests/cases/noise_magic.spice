* two devices in the form that Magic extracts, one of them on a continuation line
.subckt pixel_fe IN OUTA VDD VSS
X0 n5 OUTA VSS VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=4u pre_layout=0
X1 IN VSS nk VSS
+ sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 IN OUTA 1.1e-16
.ends
