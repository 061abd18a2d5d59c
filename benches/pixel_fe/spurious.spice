* pixel_fe spurious current: what the front-end sources into IN with the reset steered off
.include testbench.spice
Vpulse pulse 0 0
Vforce force 0 0.7
Rforce force in 1e18
Vlow low 0 0
Rlow low outa 1e18

.control
op
let vdd_v = v(vdd)
if (v(in) lt 0.4) | (v(in) gt vdd_v - 0.15) | (v(outa) lt 0.3) | (v(outa) gt vdd_v - 0.08) | (v(outd) lt vdd_v / 2)
  echo "Error: operating point outside its window (latched loop)"
  print v(in) v(outa) v(outd)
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
