* pixel_fe response: 600 e- injected, delay from the injection to OUTD falling through VDD/2
.include testbench.spice
.include rest.spice
.param charge_e=600 step_v={charge_e * q / cinj}
Vpulse pulse 0 pwl(0 0 1u 0 1.001u {-step_v})
Vwindow window 0 {hit_window}

.control
if $?rest = 0
  echo "Error: the deck does not include rest.spice, so it has no operating point at rest"
  quit 1
end

let stop = 1.001u + v(window)
set stop = "$&stop"
let half_v = vdd_v / 2
set half = "$&half_v"

* a pulse that does not fire within the hit window leaves fall_s unmeasured, and the run ends with an error
tran 2n $stop
let fall_s = -1
meas tran fall_s when v(outd)=$half fall=1
if fall_s lt 0
  echo "Error: OUTD did not fall through VDD/2 within the hit window"
  quit 1
end
let delay_ns = (fall_s - 1.001u) * 1e9
print delay_ns
quit 0
.endc
.end
