* dartrim curve_temperature: each output from -40 to 125 C at the trim search's code and the zero-TC sink's own code
.include ../cells/dartrim.spice
.include drive.spice
.include loads.spice
.include nodeset.spice
.param code=16

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz dartrim
vsupply vsupply 0 {vdd}
eenable enable 0 vsupply 0 1

.control
set wr_singlescale
set wr_vecnames
.include search.spice
dc temp 27 27 1
echo "trim_code = $code"
.include now.spice
.include alive.spice

* the zero-TC sink's code by the production trim's law, from isnkz at its middle code 8
let ptat_part = 0.35625 * (now0 + now1 + now2 + now3) / 4
set ptat_part = "$&ptat_part"
alterparam zcode = 8
reset
dc temp 27 27 1
let ptat_part = $ptat_part
let ctat_part = i(vmsnkz) - ptat_part
let chosen = floor(60 - 52 * ctat_part / (1e-6 - ptat_part) + 0.5)
if chosen < 0
  let chosen = 0
end
if chosen > 15
  let chosen = 15
end
set zcode = "$&chosen"
echo "tz_code = $zcode"
alterparam zcode = $zcode
reset

* 1 C steps, so that -40, 27 and 125 C are indices 0, 67 and 165
dc temp -40 125 1
let isnk0_ua = i(vmsnk0) * 1e6
let isnk1_ua = i(vmsnk1) * 1e6
let isrc0_ua = i(vmsrc0) * 1e6
let isrc1_ua = i(vmsrc1) * 1e6
let isnkz_ua = i(vmsnkz) * 1e6
wrdata curve_temperature.txt isnk0_ua isnk1_ua isrc0_ua isrc1_ua isnkz_ua
let mean_ua = (isnk0_ua + isnk1_ua + isrc0_ua + isrc1_ua) / 4
let cold_ua = mean_ua[0]
let room_ua = mean_ua[67]
let hot_ua = mean_ua[165]
let ratio = hot_ua / cold_ua
if $alive
  print cold_ua
  print room_ua
  print hot_ua
  print ratio
  let isnkz_drift_pct = (vecmax(isnkz_ua) - vecmin(isnkz_ua)) / isnkz_ua[67] * 100
  print isnkz_drift_pct
end
.endc
.end
