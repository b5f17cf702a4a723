* pmos mirror, output block and m1/m2 pair, each driven by bench currents with the loop open
.param iforce=1u

xctl vdd 0 en en_buf enb dartrim_ctl
vsupply vsupply 0 {vdd}
venable enable 0 {vdd}

* mirror: m4 fed through its cascode, the nmos pair off, m3's copy into a held n1p
xmirror vdd 0 en_buf enb trim0 trim1 trim2 trim3 trim4 vbp vbpc mirror_vbn vbnc mirror_n1p dartrim_core
xbias vdd 0 en_buf enb vbp vbnc vbpc vbnc2 dartrim_bias
xout vdd 0 en_buf enb vbp vbpc vbnc2 isnk0 isnk1 isrc0 isrc1 dartrim_out
imirror vbp 0 {iforce}
vmirrorgate mirror_vbn 0 0
vmirrorcopy mirror_n1p 0 1.3

* pair: m1 fed through its cascode, the sources of m1 and m2 held, m3's copy into a held n1p
* its cascode gates come from the mirror's bias, since a pair that biased itself through its own
* vbp has a second, starved state
xpair vdd 0 en_buf enb trim0 trim1 trim2 trim3 trim4 pair_vbp vbpc pair_vbn vbnc pair_n1p dartrim_core
ipair 0 pair_vbn {iforce}
vq1 xpair.q1 0 0.7
vq2 xpair.q2 0 0.7
vpaircopy pair_n1p 0 1.3

* noiseless 1 V/A copy of m3's current, since .noise reads only node voltages
hpaircopy noise_paircopy 0 vpaircopy 1

.nodeset v(vbp)={vdd-1.1} v(pair_vbp)={vdd-1.1} v(pair_vbn)=1.3 v(vbpc)={vdd-1.5} v(vbnc)=1.8
+ v(vbnc2)=1.0
