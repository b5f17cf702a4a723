* dartrim tempco: I(125 C)/I(-40 C) at every code, and after trim
.include ../cells/dartrim.spice
.include drive.spice
.include loads.spice
.include nodeset.spice
.param code=16

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz dartrim
vsupply vsupply 0 {vdd}
eenable enable 0 vsupply 0 1

.control
set lowest = 1e9
set highest = 0
let sweep = 0
repeat 32
  alterparam code = $&sweep
  reset
  dc temp -40 125 165
  let total = i(vmsnk0) + i(vmsnk1) + i(vmsrc0) + i(vmsrc1)
  let ratio = total[1] / total[0]
  if ratio < $lowest
    set lowest = "$&ratio"
  end
  if ratio > $highest
    set highest = "$&ratio"
  end
  let sweep = $&sweep + 1
end
let spread = ($highest - $lowest) / (($highest + $lowest) / 2) * 100
set spread = "$&spread"

.include search.spice
dc temp 27 27 1
.include now.spice
.include alive.spice
dc temp -40 125 165
let total = i(vmsnk0) + i(vmsnk1) + i(vmsrc0) + i(vmsrc1)
let ratio = total[1] / total[0]
let ratio_spread_pct = $spread
if $alive
  print ratio_spread_pct
  print ratio
end
.endc
.end
