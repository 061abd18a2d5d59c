* pixel_fe recovery: 600 e- and then 200 e- after 50, 100 and 200 us
.include testbench.spice
.include rest.spice
.param first_e=600 second_e=200
Vpulse pulse 0 pwl(0 0 1u 0 1.001u -0.1)
Vwindow window 0 {hit_window}
Vfirst first 0 {first_e}
Vsecond second 0 {second_e}

.control
if $?rest = 0
  echo "Error: the deck does not include rest.spice, so it has no operating point at rest"
  quit 1
end

let base_v = v(outa)
let half_v = vdd_v / 2
set base = "$&base_v"
set half = "$&half_v"
let first_v = v(first) * q / cinj
let both_v = (v(first) + v(second)) * q / cinj
set first_step = "$&first_v"
set both_step = "$&both_v"

* one transient for each delay, the charge changed with alter; settle is OUTA's distance from its baseline
foreach delay 50 100 200
  setplot $rest
  let second_s = 1.001u + $delay * 1u
  let second_end_s = second_s + 1n
  let before_s = second_s - 0.1u
  let stop_s = second_s + v(window)
  set second_at = "$&second_s"
  set second_end = "$&second_end_s"
  set before = "$&before_s"
  set stop = "$&stop_s"
  alter @vpulse[pwl] = [ 0 0 1u 0 1.001u -$first_step $second_at -$first_step $second_end -$both_step ]
  tran 20n $stop 0 50n
  meas tran outd_before find v(outd) at=$before
  meas tran outd_after min v(outd) from=$second_at to=$stop
  meas tran outa_low min v(outa) from=1.001u to=$second_at
  meas tran outa_then find v(outa) at=$second_at
  let fires = (outd_before gt $half) & (outd_after lt $half)
  let undershoot = ($base - outa_low) * 1e3
  let late = abs($base - outa_then) * 1e3
  set fires_$delay = "$&fires"
  set undershoot_$delay = "$&undershoot"
  set late_$delay = "$&late"
end
setplot $rest
let fires_50 = $fires_50
let fires_100 = $fires_100
let fires_200 = $fires_200
let undershoot_mv = $undershoot_200
let settle_50us_mv = $late_50
print fires_50 fires_100 fires_200 undershoot_mv settle_50us_mv
quit 0
.endc
.end
