* pixel_fe hit delay: OUTD delay for the noiseless threshold plus one ENC, which the hit window must cover
.include testbench.spice
.include rest.spice
.param enc_e=25
Vpulse pulse 0 pwl(0 0 1u 0 1.001u -0.1)
Vwindow window 0 {hit_window}
Venc enc 0 {enc_e}
.include threshold_search.spice

.control
let threshold_window_e = high_e
let half_v = vdd_v / 2
set half = "$&half_v"

* one ENC above the threshold within the hit window
let charge_e = high_e + v(enc)
let step_v = charge_e * q / cinj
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
