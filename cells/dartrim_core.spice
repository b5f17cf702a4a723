* dartrim_core
.subckt dartrim_core vdd vss en enb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc n1p

* pmos mirror
xm3 p3 vbp vdd vdd sg13_hv_pmos w=8u l=20u ng=2 $ W L of 160 um2 holds the 1:1 ratio to 0.2 %; vov near 0.3 V, as the vbpc diode tracks it
xm4 p4 vbp vdd vdd sg13_hv_pmos w=8u l=20u ng=2 $ same as m3
xm3c n1p vbpc p3 vdd sg13_hv_pmos w=16u l=2u ng=2 $ wide for a low vsg, which leaves m3 its vds at slow_cold
xm4c vbp vbpc p4 vdd sg13_hv_pmos w=16u l=2u ng=2 $ same as m3c

* nmos pair
xm1c vbn vbnc d1 vss sg13_hv_nmos w=20u l=2u ng=2 $ weak inversion for a low vgs, so m1 keeps its vds
xm2c vbp vbnc d2 vss sg13_hv_nmos w=20u l=2u ng=2 $ same as m1c
xm1 d1 vbn q1 vss sg13_hv_nmos w=20u l=20u ng=2 $ W L of 400 um2 for 0.35 mV offset; W/L of 1 keeps 0.76 V of vgs at fast_hot, room for m1c
xm2 d2 vbn q2 vss sg13_hv_nmos w=20u l=20u ng=2 $ same as m1

* power-down
xmpdn vbn enb vss vss sg13_hv_nmos w=1u l=1u $ L of 1 um against standby leakage
xmpdp vbp en vdd vdd sg13_hv_pmos w=1u l=1u $ L of 1 um against standby leakage

* q1, four units
* self-heating is off in every unit, since each dissipates under 0.2 uW and the thermal node stalls ngspice near zero current
xq1_0 q1 q1 vss vss npn13G2 nx=1 selft=0
xq1_1 q1 q1 vss vss npn13G2 nx=1 selft=0
xq1_2 q1 q1 vss vss npn13G2 nx=1 selft=0
xq1_3 q1 q1 vss vss npn13G2 nx=1 selft=0

* q2, thirty-two units
xq2_0 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_1 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_2 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_3 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_4 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_5 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_6 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_7 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_8 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_9 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_10 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_11 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_12 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_13 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_14 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_15 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_16 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_17 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_18 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_19 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_20 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_21 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_22 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_23 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_24 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_25 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_26 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_27 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_28 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_29 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_30 q2 q2 re vss npn13G2 nx=1 selft=0
xq2_31 q2 q2 re vss npn13G2 nx=1 selft=0

* trim string, unit of 850 Ohm (w = 2 um keeps the 1.5 % sheet mismatch per unit small after summing)
* fixed part, fifty units
xr1 re r1 vss rppd w=2u l=6.3u
xr2 r1 r2 vss rppd w=2u l=6.3u
xr3 r2 r3 vss rppd w=2u l=6.3u
xr4 r3 r4 vss rppd w=2u l=6.3u
xr5 r4 r5 vss rppd w=2u l=6.3u
xr6 r5 r6 vss rppd w=2u l=6.3u
xr7 r6 r7 vss rppd w=2u l=6.3u
xr8 r7 r8 vss rppd w=2u l=6.3u
xr9 r8 r9 vss rppd w=2u l=6.3u
xr10 r9 r10 vss rppd w=2u l=6.3u
xr11 r10 r11 vss rppd w=2u l=6.3u
xr12 r11 r12 vss rppd w=2u l=6.3u
xr13 r12 r13 vss rppd w=2u l=6.3u
xr14 r13 r14 vss rppd w=2u l=6.3u
xr15 r14 r15 vss rppd w=2u l=6.3u
xr16 r15 r16 vss rppd w=2u l=6.3u
xr17 r16 r17 vss rppd w=2u l=6.3u
xr18 r17 r18 vss rppd w=2u l=6.3u
xr19 r18 r19 vss rppd w=2u l=6.3u
xr20 r19 r20 vss rppd w=2u l=6.3u
xr21 r20 r21 vss rppd w=2u l=6.3u
xr22 r21 r22 vss rppd w=2u l=6.3u
xr23 r22 r23 vss rppd w=2u l=6.3u
xr24 r23 r24 vss rppd w=2u l=6.3u
xr25 r24 r25 vss rppd w=2u l=6.3u
xr26 r25 r26 vss rppd w=2u l=6.3u
xr27 r26 r27 vss rppd w=2u l=6.3u
xr28 r27 r28 vss rppd w=2u l=6.3u
xr29 r28 r29 vss rppd w=2u l=6.3u
xr30 r29 r30 vss rppd w=2u l=6.3u
xr31 r30 r31 vss rppd w=2u l=6.3u
xr32 r31 r32 vss rppd w=2u l=6.3u
xr33 r32 r33 vss rppd w=2u l=6.3u
xr34 r33 r34 vss rppd w=2u l=6.3u
xr35 r34 r35 vss rppd w=2u l=6.3u
xr36 r35 r36 vss rppd w=2u l=6.3u
xr37 r36 r37 vss rppd w=2u l=6.3u
xr38 r37 r38 vss rppd w=2u l=6.3u
xr39 r38 r39 vss rppd w=2u l=6.3u
xr40 r39 r40 vss rppd w=2u l=6.3u
xr41 r40 r41 vss rppd w=2u l=6.3u
xr42 r41 r42 vss rppd w=2u l=6.3u
xr43 r42 r43 vss rppd w=2u l=6.3u
xr44 r43 r44 vss rppd w=2u l=6.3u
xr45 r44 r45 vss rppd w=2u l=6.3u
xr46 r45 r46 vss rppd w=2u l=6.3u
xr47 r46 r47 vss rppd w=2u l=6.3u
xr48 r47 r48 vss rppd w=2u l=6.3u
xr49 r48 r49 vss rppd w=2u l=6.3u
xr50 r49 t16 vss rppd w=2u l=6.3u

* segment of sixteen units
xr51 t16 u16a vss rppd w=2u l=6.3u
xr52 u16a u16b vss rppd w=2u l=6.3u
xr53 u16b u16c vss rppd w=2u l=6.3u
xr54 u16c u16d vss rppd w=2u l=6.3u
xr55 u16d u16e vss rppd w=2u l=6.3u
xr56 u16e u16f vss rppd w=2u l=6.3u
xr57 u16f u16g vss rppd w=2u l=6.3u
xr58 u16g u16h vss rppd w=2u l=6.3u
xr59 u16h u16i vss rppd w=2u l=6.3u
xr60 u16i u16j vss rppd w=2u l=6.3u
xr61 u16j u16k vss rppd w=2u l=6.3u
xr62 u16k u16l vss rppd w=2u l=6.3u
xr63 u16l u16m vss rppd w=2u l=6.3u
xr64 u16m u16n vss rppd w=2u l=6.3u
xr65 u16n u16o vss rppd w=2u l=6.3u
xr66 u16o t8 vss rppd w=2u l=6.3u

* segment of eight units
xr67 t8 u8a vss rppd w=2u l=6.3u
xr68 u8a u8b vss rppd w=2u l=6.3u
xr69 u8b u8c vss rppd w=2u l=6.3u
xr70 u8c u8d vss rppd w=2u l=6.3u
xr71 u8d u8e vss rppd w=2u l=6.3u
xr72 u8e u8f vss rppd w=2u l=6.3u
xr73 u8f u8g vss rppd w=2u l=6.3u
xr74 u8g t4 vss rppd w=2u l=6.3u

* segment of four units
xr75 t4 u4a vss rppd w=2u l=6.3u
xr76 u4a u4b vss rppd w=2u l=6.3u
xr77 u4b u4c vss rppd w=2u l=6.3u
xr78 u4c t2 vss rppd w=2u l=6.3u

* segment of two units
xr79 t2 u2a vss rppd w=2u l=6.3u
xr80 u2a t1 vss rppd w=2u l=6.3u

* segment of one unit
xr81 t1 vss vss rppd w=2u l=6.3u

* end dummies
xrd0 vss vss vss rppd w=2u l=6.3u
xrd1 vss vss vss rppd w=2u l=6.3u

* trim switches, a high bit shorts its segment
xs4 t16 trim4 t8 vss sg13_hv_nmos w=56u l=0.6u ng=4 $ on-resistance 31 Ohm at slow_cold, under 5 % of a unit
xs3 t8 trim3 t4 vss sg13_hv_nmos w=56u l=0.6u ng=4 $ same as s4
xs2 t4 trim2 t2 vss sg13_hv_nmos w=56u l=0.6u ng=4 $ same as s4
xs1 t2 trim1 t1 vss sg13_hv_nmos w=56u l=0.6u ng=4 $ same as s4
xs0 t1 trim0 vss vss sg13_hv_nmos w=56u l=0.6u ng=4 $ same as s4

.ends dartrim_core
