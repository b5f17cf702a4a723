* dartrim ztc: the zero-TC sink at 27 C, at the trim search's code and the sink's typical code 7, the other blocks beside it
.include drive.spice
.include loads.spice
.param code=16

xctl vdd 0 en en_buf enb dartrim_ctl
xcore vdd 0 en_buf enb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc vbn dartrim_core
xbias vdd 0 en_buf enb vbp vbnc vbpc vbnc2 dartrim_bias
xstart vdd 0 en_buf enb vbp vbn dartrim_start
xout vdd 0 en_buf enb vbp vbpc vbnc2 isnk0 isnk1 isrc0 isrc1 dartrim_out
xztc vdd 0 en_buf zen tz0 tz1 tz2 tz3 vbn vbnc vbp vbpc vbnc2 isnkz dartrim_ztc

.nodeset v(vbn)=1.3 v(vbp)={vdd-1.1} v(vbpc)={vdd-1.5} v(vbnc)=1.8 v(vbnc2)=1.0
+ v(xstart.sense)=0.55 v(xstart.ss)=0.5 v(xstart.seed)={vdd} v(xstart.kick)={vdd-1.1}

vsupply vsupply 0 {vdd}
venable enable 0 {vdd}

.control
.include search.spice
alterparam zcode = 7
reset
op
echo "trim_code = $code"
let isnkz_ua = i(vmsnkz) * 1e6
print isnkz_ua
.endc
.end
