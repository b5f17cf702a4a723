* dartrim curve_supply: each output from 2.7 to 3.6 V at the trim search's code, outputs on their next stages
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
op
echo "trim_code = $code"
.include now.spice
.include alive.spice

dc vsupply 2.7 3.6 0.01
let isnk0_ua = i(vmsnk0) * 1e6
let isnk1_ua = i(vmsnk1) * 1e6
let isrc0_ua = i(vmsrc0) * 1e6
let isrc1_ua = i(vmsrc1) * 1e6
wrdata curve_supply.txt isnk0_ua isnk1_ua isrc0_ua isrc1_ua
let mean_ua = (isnk0_ua + isnk1_ua + isrc0_ua + isrc1_ua) / 4
let low_supply_ua = mean_ua[0]
let high_supply_ua = mean_ua[length(mean_ua) - 1]
let slope_pct_per_v = (high_supply_ua - low_supply_ua) / mean(mean_ua) / 0.9 * 100
if $alive
  print low_supply_ua
  print high_supply_ua
  print slope_pct_per_v
end
.endc
.end
