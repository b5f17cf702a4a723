* dartrim curve_code: each output at every trim code at 27 C
.include ../cells/dartrim.spice
.include drive.spice
.include loads.spice
.include nodeset.spice
.param code=0

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz dartrim
vsupply vsupply 0 {vdd}
eenable enable 0 vsupply 0 1

.control
set wr_singlescale
set wr_vecnames

* the sweep gathers in the const plot, whose names must differ from those of the written plot
setplot const
let table_code = vector(32)
let table_isnk0 = vector(32)
let table_isnk1 = vector(32)
let table_isrc0 = vector(32)
let table_isrc1 = vector(32)
let sweep = 0
repeat 32
  alterparam code = $&sweep
  reset
  dc temp 27 27 1
  let now0 = i(vmsnk0) * 1e6
  let now1 = i(vmsnk1) * 1e6
  let now2 = i(vmsrc0) * 1e6
  let now3 = i(vmsrc1) * 1e6
  set now0 = "$&now0"
  set now1 = "$&now1"
  set now2 = "$&now2"
  set now3 = "$&now3"
  setplot const
  let table_isnk0[sweep] = $now0
  let table_isnk1[sweep] = $now1
  let table_isrc0[sweep] = $now2
  let table_isrc1[sweep] = $now3
  let sweep = sweep + 1
end

setplot new
let code = table_code
let isnk0_ua = table_isnk0
let isnk1_ua = table_isnk1
let isrc0_ua = table_isrc0
let isrc1_ua = table_isrc1
setscale code
wrdata curve_code.txt isnk0_ua isnk1_ua isrc0_ua isrc1_ua

let mean_ua = (isnk0_ua + isnk1_ua + isrc0_ua + isrc1_ua) / 4
let code0_ua = mean_ua[0]
let code31_ua = mean_ua[31]
let step = mean_ua[1,31] / mean_ua[0,30]
let step_min_pct = (vecmin(step) - 1) * 100
let step_max_pct = (vecmax(step) - 1) * 100
print code0_ua
print code31_ua
print step_min_pct
print step_max_pct
.endc
.end
