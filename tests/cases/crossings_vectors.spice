* the crossing counter on vectors set by the test through .param values
.param n0=1 n1=1 n2=1 n3=1
.csparam n0={n0}
.csparam n1={n1}
.csparam n2={n2}
.csparam n3={n3}
Vdummy a 0 0
Rdummy a 0 1

.control
op
set rest = $curplot
compose net values ($&n0) ($&n1) ($&n2) ($&n3)
compose swept values 0.3 0.4 0.5 0.6
.endc
.include ../../blocks/pixel_fe/benches/crossings.spice

.control
print crossings falling_crossings cross_v
quit 0
.endc
.end
