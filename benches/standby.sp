* dartrim standby: vdd pin current with enable low, after the loop has run
.include ../cells/dartrim.spice
.include solver.spice
.include drive.spice
.include loads.spice
.include nodeset.spice
.param code=16

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz dartrim
vsupply vsupply 0 dc {vdd} pwl(0 0 10u {vdd})
venable enable 0 dc {vdd} pwl(0 0 10u {vdd} 100u {vdd} 100.1u 0)
btemp temp_c 0 v=temper

.control
.include lawtrim.spice

* the zero-TC sink on, then off
foreach mode 1 0
alterparam zmode = $mode
reset
tran 0.2u 300u
meas tran now0 find i(vmsnk0) at=95u
meas tran now1 find i(vmsnk1) at=95u
meas tran now2 find i(vmsrc0) at=95u
meas tran now3 find i(vmsrc1) at=95u
.include alive.spice
meas tran idd avg i(vidd) from=250u to=300u
let idd_na = abs(idd) * 1e9
if $alive
  echo "zero-TC sink mode $mode"
  print idd_na
end
end
.endc
.end
