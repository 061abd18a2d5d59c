* operating point at rest, which fails a latched loop and leaves the name of its plot in rest
* a comment must stay above .control, because ngspice reads $curplot as empty in an include that opens with .control
.control
op
let vdd_v = v(vdd)
if (v(in) lt 0.4) | (v(in) gt vdd_v - 0.15) | (v(outa) lt 0.3) | (v(outa) gt vdd_v - 0.08) | (v(outd) lt vdd_v / 2)
  echo "Error: operating point outside its window (latched loop)"
  print v(in) v(outa) v(outd)
  quit 1
end
set rest = $curplot
.endc
