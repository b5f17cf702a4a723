* mirror, extracted by Magic
.subckt mirror vdd vss in out
X0 vss in in vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=20u pre_layout=0
X1 a_12_40# in vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=20u pre_layout=0
X2 vss vss vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=20u pre_layout=0
X3 in in vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=20u pre_layout=0
X4 vss in a_12_40# vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=20u pre_layout=0
X5 out vdd a_12_40# vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X6 vdd vss in vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X7 in in vss vss npn13g2 nx=1
X8 in in vss vss npn13g2 nx=1
Cw0 in vss 1.2e-15
.ends mirror
