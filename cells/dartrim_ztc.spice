* dartrim_ztc
.subckt dartrim_ztc vdd vss en zen tz0 tz1 tz2 tz3 vbn vbnc vbp vbpc vbnc2 isnkz

* on only with zen and en both high: zoff = not (zen and en), zon its inverse
xnl1 zs zen vss vss sg13_hv_nmos w=1u l=0.6u $ same as the control block's inverters
xnl2 zoff en zs vss sg13_hv_nmos w=1u l=0.6u $ same as nl1
xpl1 zoff zen vdd vdd sg13_hv_pmos w=1u l=0.5u $ two in parallel for a threshold near mid-supply
xpl2 zoff en vdd vdd sg13_hv_pmos w=1u l=0.5u $ same as pl1
xnl3 zon zoff vss vss sg13_hv_nmos w=1u l=0.6u $ same as nl1
xpl3 zon zoff vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice the nmos width, as in the control block

* ctat part: mc copies m1 on vbn, so that its source rz follows q1's node, and rc turns that voltage
* into about 0.64 of the output; m1 runs 1.0 uA in 20 um, mc 0.64 uA in 13 um, the same density at
* 27 C, and the difference of their vgs over temperature (mc's current falls where m1's rises) is
* part of the ctat law that sets the ptat share below
xmc dz vbn rz vss sg13_hv_nmos w=13u l=20u ng=2 $ m1's length and density at 27 C
xmcc pz vbnc dz vss sg13_hv_nmos w=13u l=2u ng=2 $ m1c's length and density, so that dz sits like m1's drain
xmpz pz gz vdd vdd sg13_hv_pmos w=8u l=20u ng=2 $ m3's size; takes mc's current
xmpz2 sumz gz vdd vdd sg13_hv_pmos w=8u l=20u ng=2 $ same as mpz, a 1:1 copy into the sum
xmsd pz zoff gz vdd sg13_hv_pmos w=1u l=0.5u $ closes mpz's diode while on; carries no current
xmpu gz zon vdd vdd sg13_hv_pmos w=1u l=0.5u $ holds the ctat mirror off

* ptat part: a copy of m4 of 2.85/8, about 0.36 of the output, the share that cancels the ctat part's
* slope of -1870 ppm/K against the ptat slope of +3370 ppm/K
xmpp pp vbp vdd vdd sg13_hv_pmos w=2.85u l=20u $ m4's length, 0.356 of its width
xmppc ppc vbpc pp vdd sg13_hv_pmos w=6u l=2u $ m4c's length, near its density
xmps ppc zon sumz vss sg13_hv_nmos w=1u l=0.6u $ series switch in the cascoded drain, where its drop costs nothing

* sum into one wide-swing cascoded sink, sized as the ptat sinks
xmnrc sumz vbnc2 nr vss sg13_hv_nmos w=10u l=2u ng=2 $ same as the ptat sinks' mnrc
xmnr nr sumz vss vss sg13_hv_nmos w=10u l=40u ng=2 $ same as the ptat sinks' mnr
xmnc isnkz vbnc2 nz vss sg13_hv_nmos w=10u l=2u ng=2 $ same as mnrc
xmn nz sumz vss vss sg13_hv_nmos w=10u l=40u ng=2 $ same as mnr
xpd sumz zoff vss vss sg13_hv_nmos w=1u l=1u $ holds the sink off; L of 1 um against leakage

* rc: sixty units of 18.4 kOhm in rppd 0.5 um wide (area goes with the square of the width), rc = (60 - tz)
* units, so tz = 7 gives 53 units, 0.98 MOhm, at the typical corner; range -7.6 % to +11.6 % of the output
* at a step of 1.2 % to 1.44 %; fixed part of forty-five units
xr1 rz f1 vss rppd w=0.5u l=36u
xr2 f1 f2 vss rppd w=0.5u l=36u
xr3 f2 f3 vss rppd w=0.5u l=36u
xr4 f3 f4 vss rppd w=0.5u l=36u
xr5 f4 f5 vss rppd w=0.5u l=36u
xr6 f5 f6 vss rppd w=0.5u l=36u
xr7 f6 f7 vss rppd w=0.5u l=36u
xr8 f7 f8 vss rppd w=0.5u l=36u
xr9 f8 f9 vss rppd w=0.5u l=36u
xr10 f9 f10 vss rppd w=0.5u l=36u
xr11 f10 f11 vss rppd w=0.5u l=36u
xr12 f11 f12 vss rppd w=0.5u l=36u
xr13 f12 f13 vss rppd w=0.5u l=36u
xr14 f13 f14 vss rppd w=0.5u l=36u
xr15 f14 f15 vss rppd w=0.5u l=36u
xr16 f15 f16 vss rppd w=0.5u l=36u
xr17 f16 f17 vss rppd w=0.5u l=36u
xr18 f17 f18 vss rppd w=0.5u l=36u
xr19 f18 f19 vss rppd w=0.5u l=36u
xr20 f19 f20 vss rppd w=0.5u l=36u
xr21 f20 f21 vss rppd w=0.5u l=36u
xr22 f21 f22 vss rppd w=0.5u l=36u
xr23 f22 f23 vss rppd w=0.5u l=36u
xr24 f23 f24 vss rppd w=0.5u l=36u
xr25 f24 f25 vss rppd w=0.5u l=36u
xr26 f25 f26 vss rppd w=0.5u l=36u
xr27 f26 f27 vss rppd w=0.5u l=36u
xr28 f27 f28 vss rppd w=0.5u l=36u
xr29 f28 f29 vss rppd w=0.5u l=36u
xr30 f29 f30 vss rppd w=0.5u l=36u
xr31 f30 f31 vss rppd w=0.5u l=36u
xr32 f31 f32 vss rppd w=0.5u l=36u
xr33 f32 f33 vss rppd w=0.5u l=36u
xr34 f33 f34 vss rppd w=0.5u l=36u
xr35 f34 f35 vss rppd w=0.5u l=36u
xr36 f35 f36 vss rppd w=0.5u l=36u
xr37 f36 f37 vss rppd w=0.5u l=36u
xr38 f37 f38 vss rppd w=0.5u l=36u
xr39 f38 f39 vss rppd w=0.5u l=36u
xr40 f39 f40 vss rppd w=0.5u l=36u
xr41 f40 f41 vss rppd w=0.5u l=36u
xr42 f41 f42 vss rppd w=0.5u l=36u
xr43 f42 f43 vss rppd w=0.5u l=36u
xr44 f43 f44 vss rppd w=0.5u l=36u
xr45 f44 t8 vss rppd w=0.5u l=36u

* segment of 8 units
xr46 t8 u8a vss rppd w=0.5u l=36u
xr47 u8a u8b vss rppd w=0.5u l=36u
xr48 u8b u8c vss rppd w=0.5u l=36u
xr49 u8c u8d vss rppd w=0.5u l=36u
xr50 u8d u8e vss rppd w=0.5u l=36u
xr51 u8e u8f vss rppd w=0.5u l=36u
xr52 u8f u8g vss rppd w=0.5u l=36u
xr53 u8g t4 vss rppd w=0.5u l=36u

* segment of 4 units
xr54 t4 u4a vss rppd w=0.5u l=36u
xr55 u4a u4b vss rppd w=0.5u l=36u
xr56 u4b u4c vss rppd w=0.5u l=36u
xr57 u4c t2 vss rppd w=0.5u l=36u

* segment of 2 units
xr58 t2 u2a vss rppd w=0.5u l=36u
xr59 u2a t1 vss rppd w=0.5u l=36u

* segment of 1 unit
xr60 t1 vss vss rppd w=0.5u l=36u

* end dummies of the one row, shorted
xrd0 vss vss vss rppd w=0.5u l=36u
xrd1 vss vss vss rppd w=0.5u l=36u

* trim switches, a high bit shorts its segment
xs3 t8 tz3 t4 vss sg13_hv_nmos w=4u l=0.6u $ on-resistance under 4 % of a unit at slow_cold
xs2 t4 tz2 t2 vss sg13_hv_nmos w=4u l=0.6u $ same as s3
xs1 t2 tz1 t1 vss sg13_hv_nmos w=4u l=0.6u $ same as s3
xs0 t1 tz0 vss vss sg13_hv_nmos w=4u l=0.6u $ same as s3

.ends dartrim_ztc
