* m1 fed through its cascode by a bench current, its source on q1's own diodes as in the loop, and
* a second bench current into q1 that moves the source at a fixed m1 current; m3's copy into a held
* n1p, the cascode gates held at the sum fixture's bias
.param iforce=1u

xctl vdd 0 en en_buf enb dartrim_ctl
vsupply vsupply 0 {vdd}
venable enable 0 {vdd}

xgate vdd 0 en_buf enb trim0 trim1 trim2 trim3 trim4 gate_vbp vbpc gate_vbn vbnc gate_n1p dartrim_core
igate 0 gate_vbn {iforce}
igatelift 0 xgate.q1 0
vgatevbp gate_vbp 0 {vdd-1.1}
vgatecopy gate_n1p 0 1.3
vgatecascode vbnc 0 1.8
vgatepcascode vbpc 0 {vdd-1.5}

.nodeset v(gate_vbn)=1.5
