===============
Design failures
===============

The failures below were seen in schematic runs of ngspice 45 at the corners
named, except the first, which was found by analysis of the plan before any
start-up run.

Start-up kick into vbn
======================

:Seen: No simulation showed this failure. The second review of the plan
   showed by reasoning that a kick into vbn leaves the core NMOS cascodes
   without bias. M1 and M2 turn on, but their cascodes stay off, branch 2
   draws nothing and vbp stays at VDD.
:Cause: vbnc came from the running loop, so it was absent while the loop
   was dead.
:Fix: The design was changed before any start-up run. The kick now pulls
   vbp down, and every cascode gate is derived from uncascoded PMOS copies
   of vbp, so the cascodes are biased as soon as the kick acts.

Headroom and the wide-swing window
==================================

:Seen: The first cut had a PMOS mirror of W/L 0.4 (8/20 um) and an NMOS
   pair of W/L 16 (80/5 um) in weak inversion. At slow_cold (ss, -40 C,
   2.7 V) M1 kept 0.15 V of VDS and M3 kept 0.25 V. Widening the PMOS
   mirror to 16/10 um then left M4c with 0.09 V of VSD at fast_hot (ff,
   125 C, 3.6 V) against a saturation voltage of 0.18 V, and M1c with
   0.11 V of VDS.
:Cause: The strong-inversion bias diodes that set vbpc and vbnc roughly
   double their overdrive from -40 to 125 C, while M1 in weak inversion
   loses 0.3 V of VGS. The window between the saturation of a mirror device
   and that of its cascode therefore shrinks when hot.
:Fix: M1 and M2 are 20/20 um, in moderate inversion, with 0.76 V of VGS at
   fast_hot against 0.55 V before. The PMOS family is back at 8/20 um, and
   the bias diodes are retuned (mb2 at 1/18 um, mb4 and mb5 at 1/24 um,
   mb6 at 1/16 um). The core loop gain rose from about 0.5 to 0.66 in bench
   loop at slow_cold, under the limit of 0.8.

Operating point at ff, -40 C, 2.7 V
===================================

:Seen: At this crossing outside the three corners, plain Newton iteration,
   gmin stepping and source stepping all failed. ngspice's transient
   fallback then returned a half-started loop, with 3 nA in M1 and the
   start-up kick still on.
:Cause: The loop has a dead state as well as the live one, and from their
   default starting point the DC solvers found no solution. The fallback
   then hid the failure behind a wrong answer.
:Fix: Every DC bench gives a ``.nodeset`` near the live loop (vbn 1.3 V,
   vbp VDD - 1.1 V, vbpc VDD - 1.5 V, vbnc 1.8 V, vbnc2 1.0 V). With it,
   dynamic gmin stepping converges at every corner tried. The transient
   fallback is turned off (``optran 1 1 1 0 0 0``), so a failed operating
   point is an error.

Enable edge at -40 C
====================

:Seen: ngspice stopped with "timestep too small" in the VBIC instance of
   the Q1 array about 50 ns after the enable edge, with every core node
   within 2 mV of ground. Clamping the npn nodes to ground in standby did
   not help, and neither did chgtol alone, gmin, abstol or trapezoidal
   integration.
:Cause: The time-step control failed in the VBIC model of the npn array
   while the whole core sat near zero current. The exact mechanism inside
   the model was not isolated.
:Fix: The sign-off options use gear integration with trtol=1 and
   chgtol=1e-15. The start-up bench then runs at -40 C, and settles in
   19.7 us at tt.

Enable edges from a behavioural source
======================================

:Seen: Bench standby stopped with "timestep too small" in the same Q1
   instance at slow_cold and 125 C, 27 ns before the enable fell. Bench
   startup stopped the same way at fast_hot and -40 C, 13 ns before the
   enable rose, once a 50 fF wire load was added on vbn. Both benches then
   drew the enable from a behavioural source that clipped a ramp.
:Cause: A behavioural source gives the time-step control no breakpoint at
   the corners of its edge.
:Fix: The enable of both benches is a piecewise-linear source, which
   follows the supply ramp or steps in 100 ns. Both benches then run at
   every corner, with 2.4 nA of standby current at fast_hot and 41 us of
   worst settling at slow_cold and 125 C.

Labels placed at the origin
===========================

:Seen: In a scratch cell of the layout script, two port labels landed at
   (0, 0) and LVS reported the ports shorted.
:Cause: KLayout reads ``DTrans(x, y)`` with two integers as a rotation and
   mirror code, not as a displacement.
:Fix: Labels are placed with ``DTrans(DVector(x, y))``.

Latch-up rule LU.a on the PMOS mirror
=====================================

:Seen: A 20.68 um PMOS finger with a single n-well tie row 22.5 um away
   failed LU.a in signoff's drc on a scratch cell.
:Cause: One tie row cannot reach both ends of a 20 um finger.
:Fix: The PMOS group has tie rows above and below it.

PMOS drain shorted to vdd
=========================

:Seen: LVS of a scratch cell found a PMOS drain on vdd.
:Cause: A vertical Metal1 strap that joined the well ties crossed the drain
   strip.
:Fix: The well ties are joined through the outer straps of the dummy
   columns.

pSD.b and EXTB.b on the trim string
===================================

:Seen: The first DRC of the whole core gave 262 pSD.b and 176 EXTB.b
   errors along the string.
:Cause: At a pitch of 2.4 um the heads of neighbouring rppd units leave
   slivers of pSD and EXTBlock 0.04 um wide.
:Fix: Every string row is covered by one pSD and one EXTBlock rectangle
   along its whole length.

Raising vbnc set off the npn abort
==================================

:Seen: xmb2 lengthened to 19 um, to give M1 and M2 0.209 V of VDS - Vdsat
   at slow_cold, made bench startup stop with "Timestep too small" in the
   Q1 array at slow_cold and -40 C, a sign-off corner.
:Cause: Not isolated beyond the known fragility of the VBIC npn near zero
   current at the enable edge.
:Fix: xmb2 stays at 18 um, and M2 keeps 0.1999 V at slow_cold, 0.1 mV short
   of the plan's 0.2 V, as recorded in the operating point record.

PMOS mirror headroom at both temperature ends
=============================================

:Seen: With the vbpc diode (xmb6) at 1/16 um, M3 and the PMOS source copies
   kept 0.14 V of VDS - Vdsat at slow_cold, short of the plan's 0.2 V.
:Cause: xmb6 runs in strong inversion, and its overdrive about doubles from
   -40 to 125 C, so the voltage that vbpc leaves M3 grows hot while the
   room that M4 and M4c share shrinks. No single size of xmb6 gives both
   M3 at slow_cold and M4c at fast_hot 0.2 V.
:Fix: xmb6 is 1/21 um. M3 keeps 0.209 V at slow_cold, and M4c keeps
   0.120 V at fast_hot, where the plan sets no headroom rule. Rows
   compliance, line_regulation, main_corners and loop_gain stay met at
   every corner.

Sink mirror headroom through vbnc2
==================================

:Seen: The operating point record gives the sink mirror (xmnr, xmn0, xmn1)
   0.115 V of VDS - Vdsat at slow_cold.
:Cause: The mirror devices are 10/40 um, with a saturation voltage of
   0.22 V at slow_cold, and vbnc2 from the 1/24 um diode does not leave
   more. Lengthening xmb4 and xmb5 together to 1/32 um gives the sinks only
   0.167 V at slow_cold and leaves xmnrc 0.068 V at fast_hot.
:Fix: None yet. Two more attempts were run through ``make operating``.
   The sink mirror at 20/20 um gives it 0.196 to 0.199 V at slow_cold but
   leaves xmnrc in triode at fast_hot (-0.067 V). A shorter vbnc2 diode
   (xmb4 and xmb5 at 1/12, 1/6 and 1/3 um) lowers vbnc2 at both ends and
   takes the sinks down to 0.09 V and below at slow_cold. The diode's
   VGS hardly moves with temperature, while the window between the mirror
   and its cascode shrinks from 0.60 V at slow_cold to 0.33 V at fast_hot,
   so a level with a falling temperature coefficient is needed. The sizes
   are left as they were, and the shortfall is listed in the operating
   point record. Row compliance at slow_cold (0.0098 %) shows that the
   sinks hold their current there.

Compliance operating point on the extracted core
================================================

:Seen: With the core extracted and xmb6 still at 1/16 um, bench compliance
   at slow_cold stopped with "The operating point could not be simulated
   successfully" at the start of the source sweep. Dynamic and true gmin
   stepping and source stepping all failed.
:Cause: The operating point from the bench's ``.nodeset`` needs gmin
   stepping at every analysis on the extracted core, and there it found no
   solution once. The extraction holds 91 floating nodes, one for the body
   of each rppd unit and dummy, each tied off through 1e15 Ohm.
:Fix: With xmb6 at 1/21 um the same run converges. Taking selft=0 on the
   extracted npn units changed neither the gmin stepping nor the run time,
   so the core is signed off on signoff's own extraction with selft=1.

Start-up abort at ss, passives bcs, 2.7 V, -40 C
================================================

:Seen: Bench startup stopped with "Timestep too small" at 100.93 us, about
   0.9 us after the enable edge, with ngspice naming the Q1 unit xq1_0.
:Cause: The first start-up's weak sink was six 0.5/100 um NMOS in series,
   whose inner nodes float while the devices are off. At the enable edge
   the kit's MOS charge model handed channel charge to those nodes, which
   reached 10 to 27 V on a 2.7 V supply, and Newton failed. ngspice named
   the first npn whose own convergence test failed. Two 0.3 um PMOS in
   series on a 10 us ramp put their middle node at -8.5 V at L = 100 um,
   -0.46 V at 30 um, and showed nothing at 24 um or less.
:Fix: The new start-up has no device longer than 20 um and no inner node
   that floats at an edge. The simulator options are unchanged. The
   crossing now settles in 8.9 us on the schematic. The earlier failure
   "Enable edge at -40 C" above may have had the same cause.

Enable-switched pull-up string
==============================

:Seen: A pull-up of twelve 0.3/100 um PMOS in series, switched by enable,
   pulled sense down by charge sharing at the enable edge. With its gates
   held at vss instead, the 10 us ramp settled only after 44 us at tt and
   -40 C, and one run aborted with an inner node at -8 V.
:Cause: The string's distributed RC delayed the pull-up, and its inner
   nodes took the charge-model artefact above.
:Fix: Shorter devices, then no fixed pull-up at all.

Pull-up strings of 34 to 60 devices
===================================

:Seen: A fixed pull-up of 20 to 40 nA built from 34 to 60 PMOS of 0.3 um
   at 20 to 24 um met every target, but each operating point took three
   times the iterations (tempco 58 s against 19 s at tt), the whole
   sign-off run took 32.6 min on two cores, one of 40 mismatch samples at
   slow_cold and -40 C aborted in the 10 us ramp, and a variant with an
   enb switch at its top aborted at the enable edge with an inner node at
   -14 V.
:Cause: About 1000 um of channel, modelled as a chain of devices.
:Fix: The pull-up is a 0.3/20 um copy of M4 in series with a 0.3/20 um
   device gated by the kick node (22 to 29 nA once settled), and a seed
   lifts sense on a dead loop.

Narrow kick device
==================

:Seen: With the kick's current limit in a narrow, long kick device
   (0.5/25, 0.3/15 and 1/10 um), sense reached only about VDD - 1 V during
   a ramp, the kick was tens of nA, and slow_cold at -40 C took 44 to
   52 us.
:Cause: The limiting device and the sensing gate were the same device.
:Fix: xmk is 2/1 um, and the current limit moved into the enable device
   xmke (0.5/20 um), which gives 1.4 to 6.7 uA over the corners.

Pull-up gated by vbn
====================

:Seen: A pull-up string gated by vbn made the operating point fail during
   the trim search of bench main at tt and slow_cold.
:Cause: The pull-up and the sense device then both depend on vbn, which
   gives the DC solver a second nearly stable state.
:Fix: Abandoned in favour of the copy of M4.

Seed that stayed on when hot
============================

:Seen: A seed made of an NMOS on vbp and a PMOS on vbn kept the kick on at
   fast_hot and 125 C.
:Cause: Its cut-off threshold, about 1.05 V at fast_hot, lay below the
   vbp - vbn of a live loop (1.37 V).
:Fix: The seed is a latch, set low in standby and turned off by M4's
   current through xmsd2 once the loop or the kick draws current.

Floating node between copy devices
==================================

:Seen: With two pull-up copy devices in series, both gated by vbp, the
   node between them floated in standby and reached -1.34 V at the enable
   edge (fast_hot, -40 C).
:Cause: Both devices were off in standby.
:Fix: The lower device's gate sits on the kick node, which is low in
   standby, so the node between them is held.

Operating point with the new start-up on the extracted core
===========================================================

:Seen: Bench core failed its operating point at tt, and after a nodeset on
   the start-up's nodes it failed at slow_cold instead. A sweep of every
   code at slow_cold failed at codes 8, 16 and 24, with ngspice warning of
   a singular matrix at nodes of the trim string.
:Cause: The extracted core holds one floating node for the body of each
   rppd unit, tied off only through 1e15 Ohm, and the added start-up
   devices left the solver less margin from its starting point. Changing
   the nodeset alone moved the failure from code to code.
:Fix: The simulator options add rshunt=1e14, a 10 fA/V path from every node
   to ground, which is negligible against the loop's 1 uA and the standby
   current of about 1 nA. With it every code converged at slow_cold, and the
   nodeset also covers the start-up's sense, ss, seed and kick nodes.

Second state of the model's pair fixture
========================================

:Seen: The first model bench at tt stopped because the mirror's copy never
   crossed the 1 uA forced into M1. vbn sat at 11 V, vbnc at 1.2 V and
   M4 carried about 7 nA, and a nodeset on vbn, vbp, vbpc and vbnc left the
   operating point in that state.
:Cause: The pair fixture took its cascode gates from a dartrim_bias fed by
   its own vbp, which only moves once M2 conducts through its cascode.
   With vbnc low both cascodes starve, so the fixture had a second, dead
   state, and the bench current into vbn then had no path but junction
   leakage.
:Fix: The pair now shares its cascode gates with the mirror fixture, whose
   M4 is fed by a bench current of its own, so vbnc and vbpc are those of a
   loop at 1 uA whatever the pair does. Both fixtures sit in one circuit
   of the model bench's ngspice session.

Trim bench voided by a falling current
======================================

:Seen: Under the planted swap of trim bits 3 and 4 the trim bench exited
   with an error at every corner, so signoff counted the fault as a crash
   and not as a catch.
:Cause: The current falls from code 15 to code 16 under the slip, and the
   centring code, interpolated on a table of every code, refused a table
   that is not monotonic. The bench stopped before it printed the trimmed
   currents.
:Fix: The bench prints the trimmed currents whatever the centring code
   does. It now finds the centring code by walking from the trimmed code
   to the two codes around 1.00 uA, and leaves the figure out only where
   the current falls between them.

Start-up bench voided by its operating point
============================================

:Seen: Under the planted fault startup_sense_on_vbp the startup bench's
   operating point failed at tt at both temperatures and at fast_hot at
   -40 C, and signoff counted each void run as a crash, so the fault stood
   as a listed miss.
:Cause: The bench took its trim code and its reference from an operating
   point and a search on the live loop, which a loop that cannot start
   voids before any figure is printed.
:Fix: The bench uses no operating point and no search. A short transient
   reads the bench temperature, a 10 us ramp at 27 C and code 16 gives the
   production trim's code, and the ramps at the bench temperature are held
   against a PTAT reference of 1.00 uA at 27 C. An output that never comes
   within 10 % of it prints the whole run as its settling time, so the
   fault is now caught at every corner.

Trim code taken at the bench temperature
========================================

:Seen: The first version of that start-up bench gave codes near the ends
   of the range at -40 and 125 C, and its outputs settled far from 1 uA.
:Cause: It measured the code-16 current at the bench temperature, where
   the PTAT current is about 22 % below or 33 % above its 27 C value, and
   fed that to the production law, which expects a measurement at 27 C.
:Fix: The code comes from a transient at 27 C (``option temp``), and the
   temperature is set back to the bench's before the ramps, as on the
   tester, which trims once at 27 C.

Metal4 notch between stubs of one net
=====================================

:Seen: The first assembled macro failed the kit's Metal4 spacing and
   Via3 rules where two stubs of one net came down 0.4 um apart onto the
   same channel track.
:Cause: Each stub landed on the track with a via of its own, and two vias
   of one net closer than the via pitch leave a notch and a via space
   under the minimum.
:Fix: Stubs of one net closer than 1.2 um share one via to the track and
   one Metal4 bar across them.

Start-up faults that no longer reached the simulated block
==========================================================

:Seen: With dartrim_start drawn, the planted faults startup_sense_on_vbp
   and startup_seed_on_en were no longer caught. Every startup run of the
   faulty copies stopped on a .nodeset syntax error.
:Cause: Both patches changed only the schematic, while the benches now
   simulate the block's extraction, which the patches left as it was. The
   faulty copies run no LVS, so the extracted inner nets kept Magic's own
   names, and the nodeset lines that name sense, ss, seed and kick then
   failed.
:Fix: Each patch changes the schematic and the block's layout script alike,
   and its entry redraws the layout. The layout script labels the inner
   nets sense, ss, seed and kick on metal, so the extraction keeps their
   names with or without LVS.

Operating-point probe of a missing device
=========================================

:Seen: While the operating-point record was moved to the extracted
   blocks, a probe of a device name that the extraction did not hold
   printed the values of the device probed before it, with no error.
:Cause: ngspice leaves a vector unchanged when the device of an @ probe
   does not exist, so the record read the old value.
:Fix: Every value is cleared before its device is probed, and a device
   whose line is short counts as missing, which fails the record.

Noise tests that passed on any density
======================================

:Seen: A planted factor of 2 in the mirror's share of the model's output
   noise went through the model's tests.
:Cause: The tests compared densities near 1e-25 A2/Hz with an absolute
   tolerance of 1e-12 (pytest's default), so every comparison passed. A
   known answer at a loop transfer of 1 also cannot tell (1 + x)^2 from
   (2x)^2.
:Fix: Every noise comparison is relative only, and a case at a transfer
   of 2 was added.

Shot noise of the npn stacks against temperature
================================================

:Seen: The model's npn shot-noise term grew with the square of the
   absolute temperature.
:Cause: The diode's noise voltage goes with (nf(T) VT)^2 / I, and the
   term had left out nf's own coefficient.
:Fix: The term follows (nf(T) VT)^2. Nothing changes at 27 C, where the
   row model_noise is held.

Gmin stepping in every noise run of the pair fixture
====================================================

:Seen: With the M1/M2 pair in the fixture, every operating point of the
   model bench's .noise runs took 3 to 5 s of gmin stepping.
:Cause: Each .noise run makes its own operating point, and the pair
   fixture converges only by gmin stepping.
:Fix: The noise of the mirror and of the output mirrors comes from a
   fixture without the pair, which adds about 11 s a corner to the model
   bench.

Fault builds that broke each other
==================================

:Seen: Under signoff's fault check, the builds of two planted faults
   stopped in the kit's PCell library with a missing file
   (/tmp/NoFillerStack_code_pre.py, or a module of the library itself),
   so both faults counted as failed builds and not as catches.
:Cause: The kit's PCell library writes each preprocessed module under a
   fixed name in the temporary folder, loads it and deletes it. The fault
   copies draw their layouts side by side, and one draw deleted the files
   that another was loading.
:Fix: The shared drawing module gives every draw a temporary folder of its
   own before it loads the library, and removes it at exit. Four
   ``make layout`` runs side by side now draw the same GDS.

Switches of the zero-TC sink below the kit's length
===================================================

:Seen: The first schematic of dartrim_ztc failed the project's length
   test: its four trim switches and the PTAT copy's series switch were
   NMOS of 0.5 um.
:Cause: The sizes were taken from the PMOS of the control block, whose
   minimum is 0.5 um, where an sg13_hv NMOS needs 0.6 um.
:Fix: Every NMOS of the block is at least 0.6 um long.

Tie row inside the thick-oxide marker's edge
============================================

:Seen: The first drawing of dartrim_ztc failed TGO.a in the kit's DRC.
:Cause: The bottom substrate tie row sat 0.05 um inside the edge of the
   thick-oxide marker.
:Fix: The tie row was raised to y = 0.27 um and the sink above it to
   y = 1.33 um, so the row lies wholly inside the marker.

Slivers and small shapes in dartrim_ztc
=======================================

:Seen: pSD.b, M1.d, M2.d and M1.b errors in the first drawings of the
   block.
:Cause: A 0.05 um pSD notch between two PMOS of the island, lone gate
   contacts and short Metal2 jogs under the minimum area, and a Metal1
   bar that left a notch beside a via pad.
:Fix: One pSD fill over the island's PMOS, a 0.30 by 0.32 um Metal1 pad
   on every gate contact, 0.4 um tall jogs and a 0.26 um bar, and the
   island's vdd bus moved 0.15 um from pl3's contacts.

Short between pz and zoff
=========================

:Seen: LVS of dartrim_ztc merged the nets pz and zoff.
:Cause: The shared via primitive from Metal1 to Metal3 draws a 0.62 um
   wide Metal2 landing, which reached the gate riser of the diode switch
   beside it.
:Fix: A narrow via stack drawn in place (a 0.29 by 0.52 um Metal2
   landing), moved 0.1 um away from the riser.

Ties that met only through the substrate
========================================

:Seen: LVS reported vss pieces of dartrim_ztc that reach their net only
   through the substrate.
:Cause: The tie row under the sink, the tie row over Rc and the small tie
   beside the series switch had no metal between them.
:Fix: The shorting rail of Rc's right dummy runs on to the tie row over
   Rc, and a Metal1 strap on the block's right edge joins the small tie
   to the bottom row.

Temperature sweep of the trim bench from the cold end
=====================================================

:Seen: In the trim bench, a dc temperature sweep of the whole circuit
   started at -40 C needed gmin stepping twice and took about 12 s a
   sample, with a warning from the OSDI model of one of Rc's units.
:Cause: The sweep's first point has no solution near it to start from,
   and at -40 C the loop's operating point converges slowly.
:Fix: Two sweeps from 27 C, one up to 125 C and one down to -40 C, each
   starting from the 27 C solution. They take 4.6 s together and give
   the same figures.

Temperature curve without the PTAT currents
===========================================

:Seen: The first temperature curve with the zero-TC sink stopped with an
   empty ``alterparam zcode`` line.
:Cause: The deck read the four PTAT currents, measured in the previous
   analysis, after a reset and a new analysis had made another plot the
   current one, so the vectors were not found.
:Fix: The PTAT part is kept in a control variable before the reset.

Start-up runs four times slower on the extracted sink
=====================================================

:Seen: With dartrim_ztc extracted, one run of the startup bench took
   about 196 s against 55 s without the block, and the whole of
   signoff/dartrim.toml took about 30 minutes.
:Cause: The extraction gives Rc's row about 300 coupling capacitors
   between its own nodes. They leave the number of time points unchanged
   (1,799 against 1,810 in the first transient) but make each
   factorisation of the default sparse solver five times slower.
:Fix: The start-up, supply and standby decks, which take no operating
   point of their own, run on KLU (6 s against 33 s for the first
   transient), and the supply and standby decks trim by the production
   law from a transient, as the start-up decks do, in place of the
   operating-point search that failed under KLU at fast_hot. The figures
   are the same to every printed digit. The dc benches keep the default
   solver, since KLU failed some operating points of the trim search at
   slow_cold, and the .noise runs keep it because KLU breaks .noise.

Model of isnkz 1.4 % off at 125 C
=================================

:Seen: The first fit of the sink's model missed the transistors by 1.4 %
   at 125 C, with a VGS difference of 56.7 mV where the transistors gave
   41.9 mV.
:Cause: M1's source moves with Q1's VBE as its current is swept, so the
   fit turned the body effect into a slope against current density.
:Fix: A second current into Q1 moves M1's source at a fixed current in
   the gate fixture, and the body term is fitted from it. The model then
   holds within 0.11 %.

Operating points of the model bench's new fixtures
==================================================

:Seen: Singular-matrix warnings at 95 and 125 C with Q1's node held by a
   voltage source, a failed operating point of the sum fixture's supply
   sweep while the CTAT mirror carried no current, and a failed operating
   point of its temperature sweep at -40 C at slow_cold. A sweep of M1's
   current and temperature in one analysis ran for over ten minutes.
:Cause: A held node under a diode stack leaves the matrix singular when
   the stack's current vanishes, a mirror with no current has no
   operating point near the guess, and a sweep that starts at -40 C has
   no solution to start from.
:Fix: A current into Q1 in place of the held voltage, the supply sweep
   with the CTAT current forced, temperature walks that start at 27 C,
   and M1's gate fixture of its own, with the temperature set before each
   current sweep.

CI over its time with the sink
==============================

:Seen: With dartrim_ztc drawn and extracted, ``.ci/run`` took about 25
   minutes on 8 cores, against 12 before and the plan's 20.
:Cause: The extracted sink adds about 300 coupling capacitors among Rc's
   nodes, which every sparse factorisation carries, dc operating points
   included (4.5 s against 1.3 s for one from scratch), and the planted
   faults on the fitted weights ran the whole model bench at every
   corner.
:Fix: Four attempts were made. The transient decks moved to KLU (the
   start-up run from 196 s to about 26 s). The supply and standby decks
   trim from a transient so that they can run on KLU too. The
   configurations run at once in ``.ci/run``, and the weights rows read a
   bench of their own that runs the model's fit of the strings alone
   (19 s for three corners against about 200 s a corner). A sweep of
   tempco in 5 C steps was tried and was slower than the single step, so
   it was dropped. The final ``.ci/run`` took 18 min 54 s.

Block configurations without the sink
======================================

:Seen: In the first ``.ci/run`` with the sink, the configurations of
   dartrim_bias and dartrim_start failed their rows: ngspice stopped on
   the unknown subcircuit dartrim_ztc.
:Cause: Their benches simulate the whole top level, which now holds the
   sink, and their include lists named only the other four blocks.
:Fix: Both include lists name cells/dartrim_ztc.spice. bias_headroom
   reads 0.129 V and start_settle 9.63 us, both passing.

Power pins out of a chip grid's reach
=====================================

:Seen: ``make grid`` on the LEF of the commit before the power straps
   stopped at once, because vdd and vss had no USE and would have been
   routed as signals. With USE POWER and GROUND added to the same
   geometry, pdngen failed at five of the six stripe offsets (PDN-0233)
   and landed no TopVia1 on either net at the sixth.
:Cause: Magic takes a pin's LEF geometry from the shape under its label,
   so vdd was a 9.6 by 2 um stub of its Metal5 rail at the left edge and
   vss the 2 um spine on the right edge, which no vertical stripe
   crosses. ``port makeall`` sets no direction or use.
:Fix: vdd and vss are Metal5 straps across the whole macro, each under a
   Metal5 pin shape along its length, with the vss spine moved to Metal4
   under the vdd strap, and layout/lef.tcl sets every pin's direction and
   use. A trial with a stripe of TopMetal1's minimum width (1.64 um) found
   no via on a 2 um strap, since Metal5's minimum-cut rule asks two cuts
   and only one row fits, so the straps are 2.6 um wide. The grid passes
   on vdd and vss at all six offsets.

A grid check that passed with no grid
=====================================

:Seen: On the old pin geometry with its uses added, at one stripe offset
   check_power_grid reported every shape of vdd and of vss connected,
   though no stripe reached the macro.
:Cause: pdngen removes the stripes that connect to nothing, so both nets
   were left with no shapes, and check_power_grid found nothing
   unconnected.
:Fix: layout/grid.tcl also counts the TopVia1 arrays that land on each
   Metal5 port of vdd and vss, and fails an offset where a port has none.

Sign-off on a fresh clone
=========================

:Seen: A review of the macro found that ``make signoff`` and ``make
   check`` on a fresh clone fail the macro's rebuilt check, since
   build/lef/dartrim.lef is missing. ``make -n signoff`` in a fresh clone
   of the commit before the fix lists the drawing scripts and no run of
   Magic.
:Cause: The target depended on ``make layout``, which writes no LEF.
:Fix: ``make signoff`` depends on ``make lef``, which draws the layout
   first, and ``make check`` also runs ``make grid``.

The sixth stage's trial designs
===============================

:Seen: A redesign of dartrim_ztc for a quiet zen edge (Mc's gate from a
   five-transistor follower of vbn, slow switching through starved
   inverters, a PTAT copy of 1.43/10 um behind a weak series switch, and
   the CTAT copy cascoded on a held gate) and a hold of the outputs'
   cascode gates in dartrim_start met zen_edge (2.94 %), startup_peak
   (1.30) and the brownout rows on the extracted blocks. In the .ci/run of
   that design, isnkz's drift in the mismatch run reached 2.09 % (slow_cold,
   sample 4, row isnkz_drift_mismatch, limit 2 %), isnkz's supply rejection
   at slow_cold 11.3 %/V (row supply_rejection, limit 10 %/V), and bench
   tempco ran past signoff's 30 minutes at tt.
:Cause: The smaller PTAT copy doubles its mismatch and moves isnkz's
   temperature balance at slow_cold (nominal drift 1.72 % against 0.97 %).
   The start-up hold's MOS capacitor on its release node, extracted with
   its sources and drains merged (as=0), makes every operating point take
   2.4 times the Newton iterations (1,659 against 679 at tt).
:Fix: Open. Neither design is on main; their rows stand in
   signoff/pending.
