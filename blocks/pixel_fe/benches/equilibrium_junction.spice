* pixel_fe equilibrium with M5's drain junction current scaled by at least 3, so that the loop does not rest on one
* junction model cancelling another
.include testbench.spice
.include rest.spice
Vpulse pulse 0 0
Vforce force 0 0.7
Rforce force in 1e18

* more junction current at IN: two copies of M5's width at the kit's least length, with source, drain and gate on IN
* and their well on the bench supply, add four junctions and no channel current (0.2 pA at ff_hot pre-layout,
* twice the 89 fA that M5's drain sources there on the extracted netlist)
Vj5 in junction 0
XJ5_1 junction junction junction vdd sg13_lv_pmos w={m5_w} l=0.13u ng=1
XJ5_2 junction junction junction vdd sg13_lv_pmos w={m5_w} l=0.13u ng=1

.control
if $?rest = 0
  echo "Error: the deck does not include rest.spice, so it has no operating point at rest"
  quit 1
end

* with the 1e18 ohm link the source is detached, so the operating point is the closed loop at rest
let vin_op_v = v(in)
let junction_added_pa = -i(vj5) * 1e12
print vin_op_v junction_added_pa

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
