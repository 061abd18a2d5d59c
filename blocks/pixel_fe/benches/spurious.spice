* pixel_fe spurious current: what the front-end sources into IN with the reset steered off
.include testbench.spice
.include rest.spice
Vpulse pulse 0 0
Vforce force 0 0.7
Rforce force in 1e18
Vlow low 0 0
Rlow low outa 1e18

.control
if $?rest = 0
  echo "Error: the deck does not include rest.spice, so it has no operating point at rest"
  quit 1
end

let vin_op_v = v(in)
set vin_op = "$&vin_op_v"

* IN held at its operating point and OUTA pulled to VSS, so M7 takes the whole of IRESET
alter vforce = $vin_op
alter rforce = 1k
alter rlow = 1k
op
if v(outa) gt 0.05
  echo "Error: OUTA did not follow the pull to VSS"
  quit 1
end
let spurious_pa = (i(vforce) + @ileak[dc]) * 1e12
let vin_op_v = $vin_op
print vin_op_v spurious_pa
quit 0
.endc
.end
