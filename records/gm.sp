* dartrim gm over ID of the matched devices, each alone at 1 uA
xm1 d1 d1 s1 0 sg13_hv_nmos w=20u l=20u ng=2
xm3 d3 d3 vdd vdd sg13_hv_pmos w=8u l=20u ng=2
xmn dn dn 0 0 sg13_hv_nmos w=10u l=40u ng=2

* m1's source sits one VBE up, as on q1
vsource s1 0 0.7
vsupply vdd 0 {vdd}
ipair vdd d1 1u
imirror d3 0 1u
isink vdd dn 1u

.control
op
let pair = @n.xm1.nsg13_hv_nmos[gm] / @n.xm1.nsg13_hv_nmos[ids]
let mirror = @n.xm3.nsg13_hv_pmos[gm] / @n.xm3.nsg13_hv_pmos[ids]
let sink = @n.xmn.nsg13_hv_nmos[gm] / @n.xmn.nsg13_hv_nmos[ids]
echo "pair_gm_over_id = $&pair"
echo "mirror_gm_over_id = $&mirror"
echo "sink_gm_over_id = $&sink"
.endc
.end
