* pixel_fe loop: AC from PULSE to OUTA with the loop closed
.include testbench.spice
.include rest.spice
Vpulse pulse 0 dc 0 ac 1
Vcf cf 0 {cf_design}

.control
if $?rest = 0
  echo "Error: the deck does not include rest.spice, so it has no operating point at rest"
  quit 1
end

let ideal = cinj / v(cf)
set ideal = "$&ideal"

* the band centre is where the response, inverting, is real, between the reset corner and the amplifier's roll-off
ac dec 50 100 10meg
let response = mag(v(outa))
let imaginary = imag(v(outa))
let real_part = real(v(outa))
meas ac response_max max response
let centre_hz = -1
meas ac centre_hz when imaginary=0 cross=1
if centre_hz lt 0
  echo "Error: the response is nowhere real between 100 Hz and 10 MHz, so it has no band centre"
  print response_max
  quit 1
end
meas ac centre_real find real_part when imaginary=0 cross=1
let midband_gain = abs(centre_real)
let peaking_db = 20 * log10(response_max / midband_gain)
let midband_ratio = midband_gain / $ideal
print midband_gain midband_ratio peaking_db centre_hz
quit 0
.endc
.end
