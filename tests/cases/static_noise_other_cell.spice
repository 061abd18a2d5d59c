* a netlist of another cell
.subckt inverter a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends inverter
