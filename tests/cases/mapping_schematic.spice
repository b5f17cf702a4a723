* mirror
.subckt mirror vdd vss in out
xm1 in in vss vss sg13_hv_nmos w=20u l=20u ng=2
xm2 mid in vss vss sg13_hv_nmos w=20u l=20u ng=2
xm2c out vdd mid vss sg13_hv_nmos w=10u l=2u ng=2
xmp in vss vdd vdd sg13_hv_pmos w=1u l=1u
xq0 in in vss vss npn13G2 nx=1 selft=0
xq1 in in vss vss npn13G2 nx=1 selft=0
.ends mirror
