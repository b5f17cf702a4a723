=============
Design review
=============

Before any circuit was designed, the plan went through a review by reading
and arithmetic, with no simulation. The first eleven rows below restate the
findings of that review, and the twelfth comes from a second review of the
plan. The rows after it come from the review of the first stage, which read
its netlists and waveforms, re-ran it at crossings that the three corners
leave out, and checked the plan for the drawn core and the model by
reading and arithmetic. The next seven rows come from a review of the
drawn core and the model, which read their netlists, benches and runs and
started the project from a fresh clone, and from a review by reading and
arithmetic of the plan's zero-TC sink. The last twelve rows come from a
review of the drawn blocks, the macro and its LEF, which ran the macro
outside the locked sequences, and read the plan for the over-temperature
flag. The table keeps each finding with its severity, the
fix that was adopted, and the row, bench or test that covers it now. A
cover that does not exist yet is marked "not built yet".

.. list-table::
   :header-rows: 1
   :widths: 30 14 32 24

   * - Case
     - Severity
     - Fix
     - Covered by
   * - The kit gives every npn13G2 instance the same 10 % area mismatch
       whatever its size. With Q1 as one instance and Q2 as eight, the VBE
       difference has a sigma of 2.8 mV (5.1 %). At fast_hot, where the
       centring code is 6.3, a run of twenty samples would very likely hold
       one below code 2 and probably one beyond code 0.
     - Breaks rows centre_code_mismatch and iout_trimmed_mismatch.
     - Q1 is four instances and Q2 thirty-two, in a 3x3 common centroid of
       2x2 groups, which brings the sigma to 2.6 %. The string has 50 fixed
       units of about 850 Ohm, with steps of 1.2 to 2.0 %. The yield record
       leaves at least 3.8 sigma to codes 2 and 29 (fast_hot, to code 2).
     - Rows centre_code_mismatch and iout_trimmed_mismatch (bench trim,
       20 fixed-seed samples at tt, slow_cold and fast_hot).
   * - The kit's nf of 1.018 makes the VBE difference 54.8 mV instead of
       53.8 mV, and the rppd heads (17.5 Ohm each at -950 ppm/K) do not
       follow the sheet corner. The earlier centring codes of 16, 6.8 and
       23.5 were in fact near 14.8, 6.0 and 22.0.
     - Breaks a budget and adds to the first case.
     - R is sized for nf VT ln 8, so the centring codes at the res bcs and
       wcs corners (10.0 and 22.4) lie on either side of the middle code.
     - Row centre_code at tt, slow_cold and fast_hot.
   * - A model law of g (VT ln 8 + V_os)/R fitted at 27 C ignores the
       temperature coefficient of nf (tnf of 1.5e-4/K). It reads 1.5 % high
       at -40 C and 1.9 % low at 125 C, and predicts a ratio
       I(125 C)/I(-40 C) of 1.658 where the circuit gives about 1.716.
     - Risk to the model and to the figures it records.
     - The model uses nf(T) = nf (1 + tnf (T - 27)), fitted over -40 to
       125 C from the VBE difference of the npn array with 1 uA forced into
       each of Q1 and Q2. The model bench fits nf = 1.0235 and tnf = 170 ppm/K
       at every corner on the extracted core.
     - Row model_agreement at three corners, the model's printed nf and
       tnf, and the model's test of tnf's sign on I(125 C)/I(-40 C).
   * - With enable low the power-down switches hold vbn at ground. A start-up
       circuit without an enable input then sees a dead loop and kicks
       0.5 uA or more into a clamped node, with its sense branch on top, so
       the standby current is 0.7 uA or more at every corner.
     - Breaks row standby_current.
     - dartrim_start takes en and enb. In standby its kick path and its
       pull-up are open, and its sense node is held at VDD so that the kick
       acts at once when enable rises. Its leakage is counted in the
       standby budget.
     - Row standby_current at 125 C at all three corners, and the enable
       edge case of row startup.
   * - A loop that never starts settles within 10 % of its own final value
       of a few picoamps and reads 0 us, and a kick that never releases
       reads the same. At slow_cold the vdd pin behind its source resistance
       never reaches 2.7 V. ngspice answers a failed operating point with a
       10 us transient by default, which can leave every DC bench reading a
       half-started loop.
     - Row startup loses its meaning, and the planted start-up fault
       escapes.
     - Time counts from the supply source reaching the lower of 2.7 V and
       its final value, or from the 50 % point of the enable edge. The final
       value must lie within 10 % of the same code's operating point, or the
       run prints no figure. The transient fallback is off
       (``optran 1 1 1 0 0 0``), and a ``.nodeset`` guides every DC bench to
       the live loop. A bench whose row has only a maximum prints no figure
       unless all four outputs lie within 50 % of 1.00 uA.
     - Row startup, the planted start-up fault, and the bench tests, which
       refuse a trim log that reports an ngspice failure or the transient
       fallback.
   * - The production trim rejected every code computed beyond 0 or 31. A
       fast_hot sample with a VBE difference 10 % high computes code -1.9
       and is rejected, although code 0 gives it 1.019 uA.
     - Breaks row iout_trimmed_mismatch and costs yield.
     - A code computed beyond either end is set to the end code when the
       law predicts that code within 4 % of 1.00 uA, and the part is
       rejected otherwise.
     - The trim tests (computed code -2 set to 0, computed code -5
       rejected) and row iout_trimmed_mismatch.
   * - The trim switches, the power-down switches and the enable buffer
       swing their gates to 3.6 V at L = 0.45 um, while the kit states its
       3.3 V gate rating only at L of 0.6 um (NMOS) and 0.5 um (PMOS).
     - Reliability risk that no row checks.
     - Every device is drawn at L of at least 0.6 um (NMOS) or 0.5 um
       (PMOS). The datasheet is to state that a supply above 3.3 V exceeds
       the kit's gate rating.
     - The length test, which reads every cell and requires L of 0.6 um or
       more for every sg13_hv NMOS and 0.5 um or more for every PMOS.
   * - At slow_cold vbn sits near 1.9 V, which leaves only 0.8 V for M3 and
       its cascode. vbnc sits near 2.24 V, too high for a cascoded PMOS copy
       to feed it.
     - Risk to the rule of 0.2 V of VDS - Vdsat for every device.
     - As built, vbpc is referred to VDD through a PMOS diode, and vbnc is
       fed by one uncascoded PMOS copy of vbp. With the vbpc diode at
       1/21 um, M3 and the PMOS source copies keep 0.209 V above their
       saturation voltage at slow_cold, and M4c keeps 0.120 V at fast_hot.
       M2 keeps 0.1999 V and the sink mirror 0.115 V at slow_cold, short of
       the 0.2 V rule, and both are listed in the operating point record.
     - Rows compliance and line_regulation at slow_cold, and the operating
       point record of every device at slow_cold and fast_hot, made by
       ``make operating``.
   * - The planted slip of trim bits 3 and 4 swapped is trimmed out when the
       production trim uses fitted segment weights, since the outputs then
       land on 1.001, 1.000 and 0.998 uA.
     - The fault check fails.
     - The production trim uses the fixed binary law
       R(code) = r_u (81 - code). By the plan's arithmetic the slip then
       gives 1.206 uA at fast_hot and 1.097 uA at slow_cold.
     - The trim tests cover the fixed law through the known answer. The
       planted fault that swaps trim bits 3 and 4 in the core's schematic
       and layout script fails row iout_trimmed at slow_cold, where the
       production trim sets code 28 and the outputs reach 1.114 uA on the
       extracted core, against the plan's 1.097 uA. The plan's 1.206 uA at
       fast_hot did not hold. At tt the trim sets code 23 (0.980 uA), and
       at fast_hot code 17, which shorts the same segments as the honest
       code 9, so both stay within the row and the catch rests on
       slow_cold alone. Row trim_weights catches the slip at every corner.
   * - A five-step successive approximation always stops on one side of
       1.00 uA, so its error can reach a whole step (1.7 %) instead of half
       a step.
     - Breaks the accuracy budget.
     - The benches' search compares the last code with its neighbour and
       keeps the nearer.
     - Rows main_typical and main_corners (bench main).
   * - The tempco bench takes the loop down to about 0.57 uA (code 0,
       slow_cold, -40 C), only 14 % above a start-up that releases at half
       the nominal current.
     - Risk of a kick that stays on at code 0.
     - The start-up releases below 30 % of the nominal current. As built it
       releases at 10 to 24 %, by a schematic run with M1's current forced
       and ramped.
     - Row tc_across_codes at slow_cold, and row startup.
   * - A kick into vbn cannot start the core. At -40 C after a long standby,
       vbp is at VDD, vbn at ground and vbnc has decayed. The kick turns M1
       and M2 on, but their cascodes stay off because vbnc comes from the
       loop, so branch 2 draws nothing and vbp stays at VDD. A start-up that
       senses vbn even releases while the loop is dead.
     - Breaks start-up.
     - As built, the kick pulls current out of vbp through a kick device
       and an enable device to ground, and a sense node gates it. In
       dartrim_bias vbnc and vbnc2 are fed by uncascoded PMOS copies of vbp,
       and vbpc by an NMOS copy of the vbnc2 diode, so every cascode gate
       rises as soon as vbp is pulled down. The start-up senses the loop on
       the NMOS side, as the rows below describe.
     - Row startup (10 us and 1 ms supply ramps and an enable edge, at -40
       and 125 C) and the planted start-up fault.
   * - The first start-up's weak sink, six 0.5/100 um NMOS in series, drew
       0.19 to 0.26 uA from VDD for as long as the IP ran, where a start-up
       branch must go quiet once the loop settles.
     - Breaks the quiet start-up, and takes 3 % of the supply.
     - dartrim_start was redesigned. Once settled it draws only its
       pull-up, a 0.3/20 um copy of M4 in series with a 0.3/20 um device
       gated by the kick node, which carries 22 to 29 nA on the schematic.
     - Row startup_quiet (figure supply.istart_na, at most 50 nA, three
       corners).
   * - In the same start-up one sink current set the settled current, the
       release point and the current that charged the loop, so a quiet
       start-up would have been a slow one (41.0 us at slow_cold and
       125 C with the sink as it was, about 156 us with it cut to 50 nA).
     - Breaks row startup once the start-up is quiet, and leaves no margin
       for the extracted core.
     - The sense device is a 10/20 um NMOS on vbn over six npn13G2 units,
       against the pull-up. While sense is high a 2/1 um kick device pulls
       vbp down through the enable device xmke (0.5/20 um), which limits
       the kick to 1.4 to 6.7 uA. The kick current lifts the shared emitter
       node, which holds the release off to 10 to 24 % of the nominal
       current, and a seed latch lifts sense on a dead loop at every supply
       ramp and enable edge. With en low the sense node is held at VDD, so
       that the kick acts at once on the enable edge.
     - Row startup at three corners on the extracted core, row
       startup_mismatch (20 fixed-seed samples at slow_cold), the
       crossings record, and the planted start-up fault (sense device on
       vbp), which row startup catches.
   * - At ss with res, cap and hbt at bcs, 2.7 V and -40 C, a crossing that
       the three corners leave out, the startup bench stopped with
       "Timestep too small" in an npn13G2 about 0.9 us after the enable
       edge.
     - A run that aborts gives no figure, so row startup breaks there.
     - The cause lay in the old weak sink, whose floating inner nodes took
       10 to 27 V of channel charge from the kit's MOS model at the edge.
       The new start-up has no device longer than 20 um and no inner node
       that floats at an edge.
     - The crossings record, made by ``make crossings`` on the extracted
       core.
   * - signoff writes each extracted npn13G2 with nx alone, so the kit's
       default selft=1 returns in the extracted core, where the schematic
       sets selft=0 because the thermal node stalls ngspice near zero
       current and cold.
     - Every transient on the extracted core could stop (startup, standby,
       core_current).
     - Rows startup, standby_current and core_current were run on the
       extracted core with selft=1 first, and they ran at every corner.
       The DC benches need the same gmin stepping with selft=1 and with
       selft=0 on the extraction. The core is therefore signed off on
       signoff's own extraction, with no netlist of the project's own.
     - Rows startup, startup_mismatch, standby_current and core_current on
       the extracted core, in every sign-off run.
   * - Once the core has its layout, every bench of the whole circuit
       simulates the extracted GDS, so a trim-wiring slip patched into the
       schematic alone changes nothing that is simulated. Under a layout
       fault only nets labelled in the top cell can be probed, and the
       planned labels left out the nets that the model probes.
     - The trim-wiring fault would be no catch.
     - The layout script labels q1, q2, re and the string's taps t16, t8,
       t4, t2 and t1 on metal in the top cell, beside the ports. One patch
       swaps the gates of the switches of bits 3 and 4 in the schematic and
       the layout script alike, and the fault entries rebuild the GDS with
       ``make layout``.
     - LVS of the core for the labels and of the faulty copy against its
       patched schematic, and the two fault entries of the same patch: one fails row iout_trimmed, the other row trim_weights,
       whose fitted weights over binary weight read 2.0 and 0.5 for bits 3
       and 4 under the slip.
   * - Each npn13G2 cell of the kit carries its own substrate ring about
       1.7 um from its N+ area, so moving the ties beside the npn array
       leaves rule LU.b met and the planned layout fault uncaught.
     - The layout fault would be no catch.
     - The fault moves the tie row of the trim switches 25 um down. No other
       substrate tie lies within 20 um of the switches in the drawn core,
       so their N+ area then breaks LU.b.
     - The layout fault in the core's configuration, which signoff's drc
       catches at five places, one for each switch.
   * - With V_os taken from the running core at code 16, the model
       reproduces the transistors at code 16 by construction, and a model
       that picks its own code can differ from the transistors by a whole
       step (1.4 to 1.7 %), beyond the 1.5 % limit, at fast_hot's code
       near 9.
     - Row model_agreement would test nothing, then fail on quantisation.
     - Every parameter of the model comes from a block driven by bench
       currents of its own: the npn array and the string with the loop off,
       the M1/M2 pair with its sources held and its branch fed by a bench
       current, and M4 with the output block fed by a bench current. The
       model is compared at the code that the production trim chose on the
       transistors in the same ngspice session.
     - Row model_agreement at three corners (0.031 % at worst on the
       extracted core).
   * - The specification asks for LU.b and the wide-metal spacing rules to
       be measured by a script of the project's own as well. signoff's drc
       runs both through the kit's deck (LU.b in the latch-up rules, M1.e
       and M2.e in the metal rules), and the project writes no check that
       signoff makes.
     - A part of the specification that the project does not build.
     - Not built.
     - The pending list keeps it, with this reason.
   * - The string's 81 units with a dummy at each end of every row do not
       fit five rows of 17, and listing dartrim_bias or dartrim_start in
       the core's analog configuration would fail its row as a block with
       no layout.
     - Risk to LVS and to row core_current.
     - The string is drawn in rows of 17, 17, 16, 16 and 15 units, each
       ending in a shorted dummy, which LVS drops. The core's configuration
       lists dartrim_core alone, and bench core includes dartrim_bias,
       dartrim_start and dartrim_ctl as schematics in its deck.
     - LVS of the core, and row core_current at three corners.
   * - On a fresh clone, ``make main``, the first command of the README,
       stopped because the core's layout key needs the drawn GDS and the
       target did not draw it.
     - A new user's first command fails.
     - ``make main`` draws every block and the macro before it simulates,
       and CI runs it first on its clean checkout.
     - .ci/run on a clean clone.
   * - The planted fault startup_sense_on_vbp voided the startup runs of its
       faulty copy with a failed operating point (tt at both temperatures,
       fast_hot at -40 C). signoff counts a void run as a crash, and a crash
       is no catch, so the fault stood as a listed miss.
     - A planted fault that the benches could not catch.
     - The startup bench needs no operating point. It trims by the
       production law from a 27 C transient at code 16, then ramps at the
       bench temperature, and holds the outputs against a PTAT reference of
       1.00 uA at 27 C. An output that never comes within 10 % of it
       prints the whole run as its settling time.
     - The [[fault]] entry on row startup, caught at tt, slow_cold and
       fast_hot.
   * - The model's output noise was four constants copied from a run of
       ``make curves`` outside CI, where the model's parameters must come
       from the block simulations that CI runs.
     - A part of the specification's model not built as asked.
     - The model carries noise as an equation of the string, the npn
       stacks, M1/M2, M3/M4 and each output's own mirror, each scaled to
       the output, with its parameters fitted from .noise runs of the
       blocks in the model bench's session.
     - Row model_noise at tt, the model's density at 10 Hz and 10 kHz
       against .noise on the whole circuit.
   * - With isnkz = a I_PTAT + VBE/Rc and Rc switched by the PTAT trim
       bits, the PTAT code corrects an error that the CTAT part never
       carried, which would put up to 6 % of error into isnkz.
     - Breaks isnkz's own rows.
     - Rc gets a trim of its own, four bits tz0 to tz3 that short its
       segments of 1, 2, 4 and 8 units, set from isnkz at the chosen PTAT
       code by the fixed law Rc = r_u (60 - tz), after the PTAT code.
     - Rows isnkz_trimmed and isnkz_drift at three corners, and their
       mismatch rows over 20 samples at each, all after both trims; the
       trim test of a sample whose code-16 mean of 0.911 uA gives PTAT
       code 22.
   * - Rc of about 1 MOhm in rppd units 2 um wide takes about 26,000 um2,
       twice the drawn core.
     - Breaks the macro's area budget.
     - Rc in 60 rppd units 0.5 um wide and 36 um long, in one row with a
       shorted dummy at each end. dartrim_ztc takes 83.1 by 59.6 um
       (4,953 um2), and the macro grows to 143 by 188.3 um (26,927 um2).
     - The block's area in the report of its own configuration, the
       macro's LEF, and the CI time in the README.
   * - The copy of M1 that forces Q1's node across Rc matches M1's VGS
       only at 27 C, since M1's current is PTAT and the copy's CTAT.
     - Breaks isnkz's drift row and the model's agreement on it.
     - The VGS difference is part of isnkz's equation, in the sizing and
       in the model. The PTAT share of 2.85/8 was sized with it, and the
       model fits M1's VGS against current and temperature from the M1/M2
       pair's block run.
     - Rows isnkz_drift and isnkz_drift_mismatch, and row model_isnkz at
       27 C, -40 C and 125 C at three corners.
   * - The plan claimed at least 4.1 sigma of centring margin at every
       corner. The 1000-sample yield record gives 3.8 sigma at fast_hot (to
       code 2), and the 20-sample transistor run's sigma gives 3.5.
     - An own budget not met, with about 0.5 % risk per 20-sample run to
       row centre_code_mismatch.
     - The recorded margin is stated in the plan, the README and the
       datasheet. A smaller loop spread (more npn units, a larger M1/M2)
       would restore 4.1 sigma and is not planned.
     - The yield record's margin columns, and row centre_code_mismatch.
   * - zen raised and lowered while the loop runs moved vbn by 0.2 V at
       slow_cold, -40 C, as Mc's channel charge (about 1 pC) went onto
       it, and the PTAT outputs swung from -0.19 to +1.18 uA.
     - Upsets every output on a mode change.
     - A charge budget of about 40 fC on vbn and vbp per zen edge, rows
       zen_edge and zen_edge_isnkz, and a planted fault that undoes the
       fix.
     - Not built yet, and listed in signoff/pending.
   * - At tt, 27 C, the sources reached 4.1 uA after the 10 us ramp and
       6.6 uA after the enable edge.
     - No row held it.
     - Row startup_peak, with the outputs bounded rather than the kick.
     - Not built yet, and listed in signoff/pending.
   * - Supply rejection was not characterised: 2 to 3.6 %/V at 100 kHz,
       1.1 to 7.6 %/V at 1 MHz and up to 49 %/V at 10 MHz.
     - A missing datasheet figure.
     - Bench psrr, its curve and table in the datasheet.
     - Row supply_rejection (10 %/V at 100 kHz and 1 MHz) at three
       corners.
   * - The LEF's vdd was a 9.6 by 2 um Metal5 stub and vss a 2 um spine,
       with no USE or DIRECTION on any pin, so a TopMetal1 grid reached
       vdd at one of three offsets and vss at none.
     - A chip cannot power the macro reliably.
     - vdd and vss are Metal5 straps 2.6 um wide across the macro, each
       a pin along its length with USE POWER or GROUND, and every signal
       pin has its DIRECTION and USE.
     - ``make grid`` (layout/grid.tcl in OpenROAD), run by CI, at six
       stripe offsets; signoff's lef and rebuilt checks.
   * - Supply ramps of 10 ms and brown-outs stopped with "Timestep too
       small" in an extracted npn13G2, because signoff's extraction
       brings back selft=1.
     - A run that aborts gives no figure.
     - Slow ramps and brown-outs in the start-up benches, with selft=0
       on the extracted npns.
     - Not built yet, and listed in signoff/pending.
   * - ``make signoff`` and ``make check`` failed on a fresh clone,
       since build/lef was missing.
     - A documented command fails for a new user.
     - ``make signoff`` depends on ``make lef``, and ``make check`` also
       runs ``make grid``.
     - ``make -n signoff`` and ``make lef`` on a fresh clone.
   * - The plan asked the CTAT trim for +-12 % in steps under 1.5 %,
       which sixteen codes cannot give.
     - A self-contradictory budget of the plan.
     - The plan asks for a range that covers every corner and 4 sigma of
       the record's spread in steps under 1.7 %; the law of the built
       trim gives -7.5 % to +11.4 % in steps of 1.0 to 1.65 %.
     - The yield record's tz columns: tz centres 2.02 (sigma 0.39) at
       fast_hot and 10.61 (sigma 0.34) at slow_cold, inside 0 to 15 by
       more than 4 sigma.
   * - A kick limited by a saturated device spreads 4.8 times over the
       corners, so it cannot meet both the start-up peak and the start-
       up time.
     - Breaks startup_peak or startup.
     - Bound the outputs, not the kick: hold the output copies' cascode
       gates off while the sense node is high.
     - Not built yet, and listed in signoff/pending.
   * - The flag's node is pulled up while the kick holds vbn low, so hot
       would pulse high at every start-up.
     - Breaks the flag's definition.
     - A blanking time of at least 50 us.
     - Not built yet, and listed in signoff/pending.
   * - Steering the copies' currents away with zen low keeps 1.0 to 1.7
       uA flowing, and slowing the edges stretches isnkz's turn-on past
       50 us.
     - Breaks zen_edge_isnkz or the zen-low current.
     - A charge budget of about 40 fC net on vbn and vbp per zen edge
       instead of a route.
     - Not built yet, and listed in signoff/pending.
   * - The flag's PTAT copy would put 30 to 50 fC onto vbp at every zen
       edge.
     - Breaks zen_edge once the flag lands.
     - The charge budget covers the flag's zen-switched devices.
     - Not built yet, and listed in signoff/pending.
   * - Compared with the zero-TC sum, the trip's error terms reach 97 C
       in a slow_cold sample.
     - Likely breaks the trip row at slow_cold.
     - Compare the PTAT share with the CTAT part I_C, sized from the
       recorded PTAT ratio.
     - Not built yet, and listed in signoff/pending.
