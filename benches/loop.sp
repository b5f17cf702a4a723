* dartrim loop: core loop gain with a tian probe between n1p and vbn, 1 Hz to 1 GHz
.include drive.spice
.include loads.spice
.param code=16

* the top level written out, with the probe where it ties n1p to vbn
xctl vdd 0 en en_buf enb dartrim_ctl
xcore vdd 0 en_buf enb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc n1p dartrim_core
xbias vdd 0 en_buf enb vbp vbnc vbpc vbnc2 dartrim_bias
xstart vdd 0 en_buf enb vbp vbn dartrim_start
xout vdd 0 en_buf enb vbp vbpc vbnc2 isnk0 isnk1 isrc0 isrc1 dartrim_out
xztc vdd 0 en_buf zen tz0 tz1 tz2 tz3 vbn vbnc vbp vbpc vbnc2 isnkz dartrim_ztc
vprobe vbn n1p dc 0 ac 1
iprobe 0 vbn dc 0 ac 0
.nodeset v(vbn)=1.3 v(vbp)={vdd-1.1} v(vbpc)={vdd-1.5} v(vbnc)=1.8 v(vbnc2)=1.0
+ v(xstart.sense)=0.55 v(xstart.ss)=0.5 v(xstart.seed)={vdd} v(xstart.kick)={vdd-1.1}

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

* voltage injection, then current injection; with the older plots destroyed the first is ac1
destroy all
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1 1e9
let vx_v = v(vbn)
let ix_v = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1e9
let vx_v = ac1.vx_v
let ix_v = ac1.ix_v
let vx_i = v(vbn)
let ix_i = i(vprobe)
let gain = -1 / (1 - 1 / (2 * (ix_v * vx_i - vx_v * ix_i) + vx_v + ix_i))
let gain_peak = vecmax(mag(gain))
if $alive
  print gain_peak
end
end
.endc
.end
