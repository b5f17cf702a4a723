* dartrim noise: output current noise at the trim search's code, and the thermal noise of one rppd unit
.include ../cells/dartrim.spice
.include drive.spice
.include loads.spice
.include nodeset.spice
.param code=16

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz dartrim

vsupply vsupply 0 dc {vdd} ac 1
venable enable 0 {vdd}

* .noise reads only node voltages, so a noiseless 1 V/A copy of each output's ammeter current gives
* its noise in A/sqrt(Hz). The next stage's own noise stays in its 1/gm, far below the output's impedance.
hsnk0 noise_isnk0 0 vmsnk0 1
hsrc0 noise_isrc0 0 vmsrc0 1

* one trim string unit on its own, fed by a bench current equal to the loop's
irppd 0 rppd_top dc 1u ac 1
xrppd rppd_top 0 0 rppd w=2u l=6.3u

* circuit temperature for 4kTR
btemp temp_c 0 v=temper

.control
set wr_singlescale
set wr_vecnames
.include search.spice
op
echo "trim_code = $code"
.include now.spice
.include alive.spice
let unit_ohm = v(rppd_top) / 1e-6
let kelvin_now = v(temp_c) + 273.15
set unit_ohm = "$&unit_ohm"
set kelvin_now = "$&kelvin_now"

* 20 points a decade, so 10 Hz is index 40, 10 kHz index 100 and 100 kHz index 120;
* every noise run starts from destroyed plots, so that its spectrum is noise1 and its total noise2
foreach out isnk0 isrc0
  destroy all
  noise v(noise_$out) vsupply dec 20 0.1 100k
  setplot noise1
  let found = abs(frequency[40] / 10 - 1) lt 1e-6 and abs(frequency[100] / 10e3 - 1) lt 1e-6
  let low = onoise_spectrum[40] * 1e12
  let high = onoise_spectrum[100] * 1e12
  let spectrum_pa_rthz = onoise_spectrum * 1e12
  wrdata noise_{$out}.txt spectrum_pa_rthz
  set found = "$&found"
  set low = "$&low"
  set high = "$&high"
  setplot noise2
  let total = onoise_total * 1e12
  set total = "$&total"
  if $alive & $found
    echo "{$out}_density_10hz_pa_rthz = $low"
    echo "{$out}_density_10khz_pa_rthz = $high"
    echo "{$out}_rms_pa = $total"
  end
end

* against 4kTR at 100 kHz, far above the unit's flicker corner
destroy all
noise v(rppd_top) irppd dec 20 0.1 100k
setplot noise1
let found = abs(frequency[120] / 100e3 - 1) lt 1e-6
let rppd_thermal_ratio = onoise_spectrum[120]^2 / (4 * 1.380649e-23 * $kelvin_now * $unit_ohm)
let rppd_density_100khz_nv_rthz = onoise_spectrum[120] * 1e9
let rppd_unit_ohm = $unit_ohm
let spectrum_nv_rthz = onoise_spectrum * 1e9
wrdata noise_rppd.txt spectrum_nv_rthz
if found
  print rppd_unit_ohm
  print rppd_density_100khz_nv_rthz
  print rppd_thermal_ratio
end
.endc
.end
