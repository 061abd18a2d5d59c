* pixel_fe filter loop: net current into nf with the compensation loop opened by a source on nf, the input loop closed
.include testbench.spice
.include rest.spice
Vpulse pulse 0 0
Vforce force 0 0.2
Rforce force xdut.nf 1e18

.control
if $?rest = 0
  echo "Error: the deck does not include rest.spice, so it has no operating point at rest"
  quit 1
end

let nf_op_v = v(xdut.nf)
print nf_op_v

* nf is swept from VSS to above the diode's level at ss_cold
alter rforce = 1k
dc vforce 0 0.8 2m
let net = i(vforce)
let swept = v(xdut.nf)
.endc
.include crossings.spice

.control
let nf_cross_v = cross_v
print crossings falling_crossings nf_cross_v
quit 0
.endc
.end
