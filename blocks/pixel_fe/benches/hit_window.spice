* pixel_fe hit window: noiseless injections of 100 e- and 250 e-, each a hit if OUTD falls below VDD/2 within the window
.include testbench.spice
.include rest.spice
Vpulse pulse 0 pwl(0 0 1u 0 1.001u -0.1)
Vwindow window 0 {hit_window}

.control
if $?rest = 0
  echo "Error: the deck does not include rest.spice, so it has no operating point at rest"
  quit 1
end

let stop = 1.001u + v(window)
set stop = "$&stop"

let step_v = 100 * q / cinj
alter @vpulse[pwl] = [ 0 0 1u 0 1.001u -$&step_v ]
tran 5n $stop
let outd_min = vecmin(v(outd))
set outd_min = "$&outd_min"
setplot $rest
let fires_100 = 0
if $outd_min lt vdd_v / 2
  let fires_100 = 1
end

let step_v = 250 * q / cinj
alter @vpulse[pwl] = [ 0 0 1u 0 1.001u -$&step_v ]
tran 5n $stop
let outd_min = vecmin(v(outd))
set outd_min = "$&outd_min"
setplot $rest
let fires_250 = 0
if $outd_min lt vdd_v / 2
  let fires_250 = 1
end
print fires_100 fires_250
quit 0
.endc
.end
