* dartrim_start
.subckt dartrim_start vdd vss en enb vbp vbn

* loop sense
xms sense vbn ss vss sg13_hv_nmos w=10u l=20u $ half of m1 at its length, so that its vgs tracks m1's
xqs0 ss ss vss vss npn13G2 nx=1 selft=0 $ six units; the kick lifts ss by about 0.1 V, which holds the release off to 10 to 25 % of the nominal current
xqs1 ss ss vss vss npn13G2 nx=1 selft=0
xqs2 ss ss vss vss npn13G2 nx=1 selft=0
xqs3 ss ss vss vss npn13G2 nx=1 selft=0
xqs4 ss ss vss vss npn13G2 nx=1 selft=0
xqs5 ss ss vss vss npn13G2 nx=1 selft=0

* pull-up
xmp1 p1 vbp vdd vdd sg13_hv_pmos w=0.3u l=20u $ 1:27 copy of m4 while the kick acts
xmp2 sense kick p1 vdd sg13_hv_pmos w=0.3u l=20u $ the kick node sits at vbp once the kick is off, which halves the copy to 20 to 30 nA; it sits low in standby, so p1 never floats

* kick
xmk kick sense ss vss sg13_hv_nmos w=2u l=1u $ wide, so that it passes the whole kick with sense a volt below vdd
xmke vbp en kick vss sg13_hv_nmos w=0.5u l=20u $ sets the kick, 1.4 to 6.8 uA over the corners, and opens its path in standby

* seed
* the pull-up copies a current that a dead loop does not have, so the seed lifts sense until vbp moves
xmsd1 sense seed vdd vdd sg13_hv_pmos w=1u l=2u $ strong, so that sense rises with a fast supply ramp
xmsd2 seed vbp vdd vdd sg13_hv_pmos w=0.3u l=20u $ turns the seed off once the loop or the kick draws current from m4
xmsd3 seed enb vss vss sg13_hv_nmos w=1u l=1u $ re-arms the seed in standby
xmsd4 vss seed vss vss sg13_hv_nmos w=4u l=4u $ about 80 fF, so that seed stays low through a supply ramp

* standby hold
xmh sense en vdd vdd sg13_hv_pmos w=1u l=1u $ keeps sense at vdd with en low, so that the kick acts at once on the enable edge

.ends dartrim_start
