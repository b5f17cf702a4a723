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
