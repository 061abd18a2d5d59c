* pixel_fe equilibrium: net current into IN with the loop opened by a source on IN
.include testbench.spice
.include rest.spice
Vpulse pulse 0 0
Vforce force 0 0.7
Rforce force in 1e18

.control
if $?rest = 0
  echo "Error: the deck does not include rest.spice, so it has no operating point at rest"
  quit 1
end

* with the 1e18 ohm link the source is detached, so the operating point is the closed loop at rest
let vin_op_v = v(in)
print vin_op_v

alter rforce = 1k
dc vforce 0.3 1.0 2m
let net = i(vforce)
let swept = v(in)
.endc
.include crossings.spice

.control
let vin_cross_v = cross_v
let top_net_pa = net[points - 1] * 1e12
let top_sink_ratio = -net[points - 1] / @ileak[dc]
print crossings falling_crossings vin_cross_v top_net_pa top_sink_ratio
quit 0
.endc
.end
