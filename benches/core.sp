* dartrim core: loop current at 27 C after a trim search on that current
.include ../cells/dartrim_ctl.spice
.include ../cells/dartrim_bias.spice
.include ../cells/dartrim_start.spice
.include drive.spice
.param code=16

xctl vdd 0 en en_buf enb dartrim_ctl
xcore vdd 0 en_buf enb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc n1p dartrim_core
xbias vdd 0 en_buf enb vbp vbnc vbpc vbnc2 dartrim_bias
xstart vdd 0 en_buf enb vbp vbn dartrim_start

* branch 1 through an ammeter where the top level ties n1p to vbn
vloop n1p vbn 0

.nodeset v(vbn)=1.3 v(vbp)={vdd-1.1} v(vbpc)={vdd-1.5} v(vbnc)=1.8 v(vbnc2)=1.0
+ v(xstart.sense)=0.55 v(xstart.ss)=0.5 v(xstart.seed)={vdd} v(xstart.kick)={vdd-1.1}

vsupply vsupply 0 {vdd}
venable enable 0 {vdd}

.control
set searched = "i(vloop)"
.include search.spice

op
echo "trim_code = $code"
let iloop_ua = i(vloop) * 1e6
print iloop_ua
.endc
.end
