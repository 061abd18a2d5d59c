* pixel_fe hit delay: OUTD delay for the noiseless threshold plus one ENC, which the hit window must cover
.include testbench.spice
.param enc_e=25
Vpulse pulse 0 pwl(0 0 1u 0 1.001u -0.1)
Vwindow window 0 {hit_window}
Venc enc 0 {enc_e}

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
let half_v = vdd_v / 2
set half = "$&half_v"

* threshold within the hit window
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
let threshold_window_e = high_e

* one ENC above it
let charge_e = high_e + v(enc)
let step_v = charge_e * 1.602177e-19 / 240e-18
alter @vpulse[pwl] = [ 0 0 1u 0 1.001u -$&step_v ]
tran 5n $stop
let fall_s = -1
meas tran fall_s when v(outd)=$half fall=1
if fall_s lt 0
  echo "Error: OUTD did not fall through VDD/2 within the hit window"
  quit 1
end
let delay_ns = (fall_s - 1.001u) * 1e9
print delay_ns
setplot $rest
print threshold_window_e
quit 0
.endc
.end
