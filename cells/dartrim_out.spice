* dartrim_out
.subckt dartrim_out vdd vss en enb vbp vbpc vbnc2 isnk0 isnk1 isrc0 isrc1

* sources
xmp0 p0 vbp vdd vdd sg13_hv_pmos w=8u l=20u ng=2 $ same as m3 for a 1:1 copy
xmp0c isrc0 vbpc p0 vdd sg13_hv_pmos w=16u l=2u ng=2 $ same as m3c
xmp1 p1 vbp vdd vdd sg13_hv_pmos w=8u l=20u ng=2 $ same as m3
xmp1c isrc1 vbpc p1 vdd sg13_hv_pmos w=16u l=2u ng=2 $ same as m3c

* sink reference
xmpr pr vbp vdd vdd sg13_hv_pmos w=8u l=20u ng=2 $ same as m3
xmprc vbns vbpc pr vdd sg13_hv_pmos w=16u l=2u ng=2 $ same as m3c
xmnrc vbns vbnc2 nr vss sg13_hv_nmos w=10u l=2u ng=2 $ weak inversion for a low vgs
xmnr nr vbns vss vss sg13_hv_nmos w=10u l=40u ng=2 $ W L of 400 um2 for 0.35 % ratio error

* sinks
xmn0c isnk0 vbnc2 n0 vss sg13_hv_nmos w=10u l=2u ng=2 $ same as mnrc
xmn0 n0 vbns vss vss sg13_hv_nmos w=10u l=40u ng=2 $ same as mnr
xmn1c isnk1 vbnc2 n1 vss sg13_hv_nmos w=10u l=2u ng=2 $ same as mnrc
xmn1 n1 vbns vss vss sg13_hv_nmos w=10u l=40u ng=2 $ same as mnr

* power-down
xpd1 vbns enb vss vss sg13_hv_nmos w=1u l=1u

.ends dartrim_out
