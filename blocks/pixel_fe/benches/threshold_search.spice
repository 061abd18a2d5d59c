* noiseless bisection on the injected charge within the window set by Vwindow, a hit being OUTD below VDD/2;
* leaves threshold_e, the last charge that fired in high_e, and fails when the search ends at either bound
.control
if $?rest = 0
  echo "Error: the deck does not include rest.spice, so it has no operating point at rest"
  quit 1
end

let stop = 1.001u + v(window)
set stop = "$&stop"

* the charge is changed with alter and never with reset, which would draw the kit's mismatch again.
* A step of at most 25 ns, against the default of the 5 ns print step, puts the threshold 0 to 0.6 e- (one step of
* the bisection) higher at the five corners and both leakage ends, pre-layout, and takes 4 s a bisection instead of 10.5
let low_e = 20
let high_e = 620
let fired = 0
let missed = 0
let trial = 0
while trial lt 10
  let mid_e = (low_e + high_e) / 2
  let step_v = mid_e * q / cinj
  alter @vpulse[pwl] = [ 0 0 1u 0 1.001u -$&step_v ]
  tran 5n $stop 0 25n
  let outd_min = vecmin(v(outd))
  set outd_min = "$&outd_min"
  setplot $rest
  if $outd_min lt vdd_v / 2
    let high_e = mid_e
    let fired = fired + 1
  else
    let low_e = mid_e
    let missed = missed + 1
  end
  let trial = trial + 1
end

* a search that never moved one of its ends has found no threshold
if fired = 0
  echo "Error: no charge up to 620 e- fired within the window, so the search ended at its upper bound"
  quit 1
end
if missed = 0
  echo "Error: every charge down to 20 e- fired within the window, so the search ended at its lower bound"
  quit 1
end
let threshold_e = (low_e + high_e) / 2
.endc
