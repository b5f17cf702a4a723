* dartrim_start
.subckt dartrim_start vdd vss en enb vbp

* loop sense, a copy of m3
xms sense vbp vdd vdd sg13_hv_pmos w=8u l=20u ng=2 $ 1:1 copy, so release follows the loop current itself

* weak sink of 0.19 to 0.26 uA over the corners; six long devices in series set the release point
xmw1 sense en w1 vss sg13_hv_nmos w=0.5u l=100u
xmw2 w1 en w2 vss sg13_hv_nmos w=0.5u l=100u
xmw3 w2 en w3 vss sg13_hv_nmos w=0.5u l=100u
xmw4 w3 en w4 vss sg13_hv_nmos w=0.5u l=100u
xmw5 w4 en w5 vss sg13_hv_nmos w=0.5u l=100u
xmw6 w5 en vss vss sg13_hv_nmos w=0.5u l=100u

* kick, pulls vbp down while the sense node is low
xmk vbp sense kick vdd sg13_hv_pmos w=2u l=0.5u $ strong enough to pull vbp a volt down in a microsecond
xmke kick en vss vss sg13_hv_nmos w=2u l=1u $ opens the kick path in standby; L of 1 um against leakage

* standby clamp, so the kick acts at once on the enable edge
xmsc sense enb vss vss sg13_hv_nmos w=1u l=1u

.ends dartrim_start
