* dartrim linereg: output change from 2.7 to 3.6 V, outputs held 1.2 V from their rail
.include ../cells/dartrim.spice
.include drive.spice
.include held.spice
.include nodeset.spice
.param code=16

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz dartrim
vsupply vsupply 0 {vdd}
eenable enable 0 vsupply 0 1

.control
.include search.spice

* the zero-TC sink on, then off
foreach mode 1 0
alterparam zmode = $mode
reset
op
.include now.spice
.include alive.spice
dc vsupply 2.7 3.6 0.05
foreach out vmsnk0 vmsnk1 vmsrc0 vmsrc1
  let current = i($out)
  let reg_pct_per_v = (vecmax(current) - vecmin(current)) / mean(current) / 0.9 * 100
  if $alive
    print reg_pct_per_v
  end
end
if $mode = 1
  let current = i(vmsnkz)
  let isnkz_reg_pct_per_v = (vecmax(current) - vecmin(current)) / mean(current) / 0.9 * 100
  if $alive
    print isnkz_reg_pct_per_v
  end
end
end
.endc
.end
