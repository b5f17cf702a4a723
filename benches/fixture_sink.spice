* the zero-TC sink's sum with bench currents: m4 fed through its cascode as in the mirror fixture,
* mc held off, a bench current drawn from the ctat mirror's diode and one pushed into the sink's diode
.param iforce=1u

xctl vdd 0 en en_buf enb dartrim_ctl
vsupply vsupply 0 {vdd}
venable enable 0 {vdd}

xmirror vdd 0 en_buf enb trim0 trim1 trim2 trim3 trim4 vbp vbpc mirror_vbn vbnc mirror_n1p dartrim_core
xbias vdd 0 en_buf enb vbp vbnc vbpc vbnc2 dartrim_bias
xout vdd 0 en_buf enb vbp vbpc vbnc2 isnk0 isnk1 isrc0 isrc1 dartrim_out
imirror vbp 0 {iforce}
vmirrorgate mirror_vbn 0 0
vmirrorcopy mirror_n1p 0 1.3

xsum vdd 0 en_buf zen tz0 tz1 tz2 tz3 sum_vbn vbnc vbp vbpc vbnc2 isnkz dartrim_ztc
vsumgate sum_vbn 0 0
isumctat xsum.pz 0 0
isumsink 0 xsum.sumz 0

.nodeset v(vbp)={vdd-1.1} v(vbpc)={vdd-1.5} v(vbnc)=1.8 v(vbnc2)=1.0
