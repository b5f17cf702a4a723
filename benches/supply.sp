* dartrim supply: vdd pin current after settling, sourced outputs included
.include ../cells/dartrim.spice
.include drive.spice
.include loads.spice
.include nodeset.spice
.param code=16

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 dartrim
vsupply vsupply 0 dc {vdd} pwl(0 0 10u {vdd})
eenable enable 0 vsupply 0 1

.control
.include search.spice
tran 0.2u 200u
meas tran idd avg i(vidd) from=150u to=200u
let idd_ua = abs(idd) * 1e6
meas tran now0 find i(vmsnk0) at=200u
meas tran now1 find i(vmsnk1) at=200u
meas tran now2 find i(vmsrc0) at=200u
meas tran now3 find i(vmsrc1) at=200u
.include alive.spice
if $alive
  print idd_ua
end
.endc
.end
