* gate-referred 1/f noise of a 1 um by 1 um lv nmos and pmos at 2 nA, as sfl/gm^2 (V^2 at 1 Hz times W*L of 1 um^2)
.option gmin=1e-15
Vdd vdd 0 1.2
In vdd dn 2n
Xn dn dn 0 0 sg13_lv_nmos w=1u l=1u ng=1
Ip dp 0 2n
Xp dp dp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
.control
op
let k_nmos = @n.xn.nsg13_lv_nmos[sfl] / @n.xn.nsg13_lv_nmos[gm]^2
let k_pmos = @n.xp.nsg13_lv_pmos[sfl] / @n.xp.nsg13_lv_pmos[gm]^2
print k_nmos k_pmos
quit 0
.endc
.end
