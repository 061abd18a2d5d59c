* pixel_fe threshold: noiseless bisection on the injected charge, a hit being OUTD below VDD/2 within the hit window
.include testbench.spice
Vpulse pulse 0 pwl(0 0 1u 0 1.001u -0.1)
Vwindow window 0 {hit_window}

.control
op
let vdd_v = v(vdd)
if (v(in) lt 0.4) | (v(in) gt vdd_v - 0.15) | (v(outa) lt 0.3) | (v(outa) gt vdd_v - 0.08) | (v(outd) lt vdd_v / 2)
  echo "Error: operating point outside its window (latched loop)"
  print v(in) v(outa) v(outd)
  quit 1
end
set rest = $curplot
let stop = 1.001u + v(window)
set stop = "$&stop"

* the charge is changed with alter and never with reset, which would draw the kit's mismatch again
let low_e = 20
let high_e = 620
let trial = 0
while trial lt 10
  let mid_e = (low_e + high_e) / 2
  let step_v = mid_e * 1.602177e-19 / 240e-18
  alter @vpulse[pwl] = [ 0 0 1u 0 1.001u -$&step_v ]
  tran 5n $stop
  let outd_min = vecmin(v(outd))
  set outd_min = "$&outd_min"
  setplot $rest
  if $outd_min lt vdd_v / 2
    let high_e = mid_e
  else
    let low_e = mid_e
  end
  let trial = trial + 1
end
let threshold_e = (low_e + high_e) / 2
print threshold_e
quit 0
.endc
.end
