* dartrim out: each output of the output block at 27 C after the trim search, the other blocks beside it
.include drive.spice
.include loads.spice
.param code=16

xctl vdd 0 en en_buf enb dartrim_ctl
xcore vdd 0 en_buf enb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc vbn dartrim_core
xbias vdd 0 en_buf enb vbp vbnc vbpc vbnc2 dartrim_bias
xstart vdd 0 en_buf enb vbp vbn dartrim_start
xout vdd 0 en_buf enb vbp vbpc vbnc2 isnk0 isnk1 isrc0 isrc1 dartrim_out

.nodeset v(vbn)=1.3 v(vbp)={vdd-1.1} v(vbpc)={vdd-1.5} v(vbnc)=1.8 v(vbnc2)=1.0
+ v(xstart.sense)=0.55 v(xstart.ss)=0.5 v(xstart.seed)={vdd} v(xstart.kick)={vdd-1.1}

vsupply vsupply 0 {vdd}
venable enable 0 {vdd}

.control
.include search.spice
op
echo "trim_code = $code"
let iout_ua = i(vmsnk0) * 1e6
print iout_ua
let iout_ua = i(vmsnk1) * 1e6
print iout_ua
let iout_ua = i(vmsrc0) * 1e6
print iout_ua
let iout_ua = i(vmsrc1) * 1e6
print iout_ua
.endc
.end
