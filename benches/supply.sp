* dartrim supply: vdd pin current after settling, sourced outputs included, and the start-up's own share
.include solver.spice
.include drive.spice
.include loads.spice
.param code=16

* the top level written out, with an ammeter in the start-up's vdd pin
xctl vdd 0 en en_buf enb dartrim_ctl
xcore vdd 0 en_buf enb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc vbn dartrim_core
xbias vdd 0 en_buf enb vbp vbnc vbpc vbnc2 dartrim_bias
xstart vdd_start 0 en_buf enb vbp vbn dartrim_start
xout vdd 0 en_buf enb vbp vbpc vbnc2 isnk0 isnk1 isrc0 isrc1 dartrim_out
xztc vdd 0 en_buf zen tz0 tz1 tz2 tz3 vbn vbnc vbp vbpc vbnc2 isnkz dartrim_ztc
vstart vdd vdd_start 0
.nodeset v(vbn)=1.3 v(vbp)={vdd-1.1} v(vbpc)={vdd-1.5} v(vbnc)=1.8 v(vbnc2)=1.0
+ v(xstart.sense)=0.55 v(xstart.ss)=0.5 v(xstart.seed)={vdd} v(xstart.kick)={vdd-1.1}

vsupply vsupply 0 dc {vdd} pwl(0 0 10u {vdd})
eenable enable 0 vsupply 0 1
btemp temp_c 0 v=temper

.control
.include lawtrim.spice

* the zero-TC sink on, then off
foreach mode 1 0
alterparam zmode = $mode
reset
tran 0.2u 200u
meas tran idd avg i(vidd) from=150u to=200u
let idd_ua = abs(idd) * 1e6
meas tran istart avg i(vstart) from=150u to=200u
let istart_na = abs(istart) * 1e9
meas tran now0 find i(vmsnk0) at=200u
meas tran now1 find i(vmsnk1) at=200u
meas tran now2 find i(vmsrc0) at=200u
meas tran now3 find i(vmsrc1) at=200u
.include alive.spice
if $alive
  echo "zero-TC sink mode $mode"
  print idd_ua
  print istart_na
end
end
.endc
.end
