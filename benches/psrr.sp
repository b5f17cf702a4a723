* dartrim psrr: each output's ac change per volt of supply at the trim search's code, outputs held 1.2 V from their rail
.include ../cells/dartrim.spice
.include drive.spice
.include held.spice
.include nodeset.spice
.param code=16

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz dartrim
vsupply vsupply 0 dc {vdd} ac 1
eenable enable 0 vsupply 0 1

.control
set wr_singlescale
set wr_vecnames
.include search.spice
op
echo "trim_code = $code"
.include now.spice
.include alive.spice
let nowz = i(vmsnkz)
set dc_isnk0 = "$&now0"
set dc_isnk1 = "$&now1"
set dc_isrc0 = "$&now2"
set dc_isrc1 = "$&now3"
set dc_isnkz = "$&nowz"

* 20 points a decade from 10 Hz, so 1 kHz is index 40, 100 kHz index 80 and 1 MHz index 100
ac dec 20 10 10meg
let found = abs(frequency[40] / 1e3 - 1) lt 1e-6 and abs(frequency[80] / 100e3 - 1) lt 1e-6
let found = found and abs(frequency[100] / 1e6 - 1) lt 1e-6
set found = "$&found"

* each output's change over its dc current, per volt at the supply pin
let supply = mag(v(vdd))
let isnk0_pct_per_v = 100 * mag(i(vmsnk0)) / supply / abs($dc_isnk0)
let isnk1_pct_per_v = 100 * mag(i(vmsnk1)) / supply / abs($dc_isnk1)
let isrc0_pct_per_v = 100 * mag(i(vmsrc0)) / supply / abs($dc_isrc0)
let isrc1_pct_per_v = 100 * mag(i(vmsrc1)) / supply / abs($dc_isrc1)
let isnkz_pct_per_v = 100 * mag(i(vmsnkz)) / supply / abs($dc_isnkz)
wrdata psrr.txt isnk0_pct_per_v isnk1_pct_per_v isrc0_pct_per_v isrc1_pct_per_v isnkz_pct_per_v

foreach out isnk0 isnk1 isrc0 isrc1 isnkz
  let rejection_1khz_pct_per_v = {$out}_pct_per_v[40]
  if $alive & $found
    print rejection_1khz_pct_per_v
  end
end
foreach out isnk0 isnk1 isrc0 isrc1 isnkz
  let rejection_pct_per_v = {$out}_pct_per_v[80]
  if $alive & $found
    print rejection_pct_per_v
  end
  let rejection_pct_per_v = {$out}_pct_per_v[100]
  if $alive & $found
    print rejection_pct_per_v
  end
end
.endc
.end
