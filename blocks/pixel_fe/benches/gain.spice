* pixel_fe gain: OUTA step per electron for 200 e- injected
.include testbench.spice
.include rest.spice
.param charge_e=200 step_v={charge_e * q / cinj}
Vpulse pulse 0 pwl(0 0 1u 0 1.001u {-step_v})

.control
if $?rest = 0
  echo "Error: the deck does not include rest.spice, so it has no operating point at rest"
  quit 1
end

tran 2n 6u
meas tran outa_base find v(outa) at=0.99u
meas tran outa_peak max v(outa) from=1u to=6u
let gain_mv_per_e = (outa_peak - outa_base) * 1e3 / 200
print gain_mv_per_e
quit 0
.endc
.end
