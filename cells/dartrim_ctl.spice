* dartrim_ctl
.subckt dartrim_ctl vdd vss en en_buf enb

xn1 enb en vss vss sg13_hv_nmos w=1u l=0.6u
xp1 enb en vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice the nmos width for a threshold near mid-supply
xn2 en_buf enb vss vss sg13_hv_nmos w=1u l=0.6u
xp2 en_buf enb vdd vdd sg13_hv_pmos w=2u l=0.5u $ same as p1

.ends dartrim_ctl
