* pmos mirror and output block alone for .noise, m4 fed through its cascode and m3's copy into a held n1p
* the pair of fixture_mirrors is left out, since with it every operating point of a .noise run takes
* seconds of gmin stepping
.param iforce=1u

xctl vdd 0 en en_buf enb dartrim_ctl
vsupply vsupply 0 {vdd}
venable enable 0 {vdd}

xmirror vdd 0 en_buf enb trim0 trim1 trim2 trim3 trim4 vbp vbpc mirror_vbn vbnc mirror_n1p dartrim_core
xbias vdd 0 en_buf enb vbp vbnc vbpc vbnc2 dartrim_bias
xout vdd 0 en_buf enb vbp vbpc vbnc2 isnk0 isnk1 isrc0 isrc1 dartrim_out
imirror vbp 0 dc {iforce} ac 1
vmirrorgate mirror_vbn 0 0
vmirrorcopy mirror_n1p 0 1.3
hmirrorcopy noise_mirrorcopy 0 vmirrorcopy 1

.nodeset v(vbp)={vdd-1.1} v(vbpc)={vdd-1.5} v(vbnc)=1.8 v(vbnc2)=1.0
