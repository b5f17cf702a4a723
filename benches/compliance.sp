* dartrim compliance: sinks from 0.9 V to VDD-0.5 V, sources from 0.5 V to VDD-0.9 V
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
let top = v(vbus) - 0.5
set top = "$&top"

* sinks swept, sources held
dc vhsnk 0.9 $top 0.02
foreach out vmsnk0 vmsnk1
  let current = i($out)
  let change_pct = (vecmax(current) - vecmin(current)) / mean(current) * 100
  if $alive
    print change_pct
  end
end
if $mode = 1
  let current = i(vmsnkz)
  let isnkz_change_pct = (vecmax(current) - vecmin(current)) / mean(current) * 100
  if $alive
    print isnkz_change_pct
  end
end

* sources swept by their drop from the rail, from 0.9 V to VDD-0.5 V
dc vhsrc 0.9 $top 0.02
foreach out vmsrc0 vmsrc1
  let current = i($out)
  let change_pct = (vecmax(current) - vecmin(current)) / mean(current) * 100
  if $alive
    print change_pct
  end
end
end
.endc
.end
