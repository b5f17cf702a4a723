* dartrim_bias
.subckt dartrim_bias vdd vss en enb vbp vbnc vbpc vbnc2

* core nmos cascode gate, one vbe up
xmb1 vbnc vbp vdd vdd sg13_hv_pmos w=4u l=20u $ half of m3; uncascoded, so it conducts as soon as the kick pulls vbp
xmb2 vbnc vbnc qb vss sg13_hv_nmos w=1u l=18u $ vgs 0.3 V above m1c's, the vds left to m1
xqb qb qb vss vss npn13G2 nx=1 selft=0 $ tracks the vbe under m1

* sink cascode gate
xmb3 vbnc2 vbp vdd vdd sg13_hv_pmos w=4u l=20u $ same as mb1
xmb4 vbnc2 vbnc2 vss vss sg13_hv_nmos w=1u l=24u $ vgs 0.3 V above the sink cascodes'

* pmos cascode gate, referred to vdd
xmb5 vbpc vbnc2 vss vss sg13_hv_nmos w=1u l=24u $ copy of mb4, 0.5 uA
xmb6 vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=21u $ m3 keeps vdsat + 0.2 V at slow_cold, and m4c 0.12 V at fast_hot

* power-down
xpd1 vbnc enb vss vss sg13_hv_nmos w=1u l=1u
xpd2 vbnc2 enb vss vss sg13_hv_nmos w=1u l=1u
xpd3 vbpc en vdd vdd sg13_hv_pmos w=1u l=1u

.ends dartrim_bias
