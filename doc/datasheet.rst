=======
dartrim
=======

dartrim is a trimmed PTAT bias-current reference for IHP SG13G2, built as a hard macro. It gives two cascoded 1.00 uA sinks and two cascoded 1.00 uA sources, proportional to absolute temperature, from a supply of 2.7 to 3.6 V over -40 to 125 C. An enable input powers it down, and a five-bit static trim code, set once in production, centres the outputs. A fifth output, the sink isnkz, gives 1.00 uA with a zero temperature coefficient when the static input zen is high, and has a four-bit trim of its own. It is meant for the housekeeping blocks of a power-management chip that idles at tens of microwatts.

Operation
=========

Four diode-connected npn13G2 units (Q1) and thirty-two (Q2) carry equal currents, which an NMOS pair and a PMOS mirror with wide-swing cascodes enforce. At a current density ratio of 8, the VBE difference nf VT ln 8 (54.8 mV at 27 C) stands across a string of rppd units in the emitters of Q2, so the loop current is nf VT ln(8)/R. PMOS copies of the loop current give the two sources, and an NMOS mirror fed by a further copy gives the two sinks. The cascode gates are biased from uncascoded copies of the PMOS mirror, so they are biased as soon as the loop carries current.

The string holds 81 identical units, of which 50 are fixed and 31 form segments of 1, 2, 4, 8 and 16 units. Each segment is shorted by an NMOS switch whose gate is its trim bit, so R(code) = r_u (81 - code) plus the on-resistance of the closed switches. A higher code therefore gives more current. Relative to code 16, the law gives 0.80 at code 0 and 1.30 at code 31, in steps of 1.2 to 2.0 %. Every segment is made of the same unit, so the temperature law of the output is nearly the same at every code.

Pins
====

.. list-table::
   :header-rows: 1
   :widths: 16 11 22 35 16

   * - Pin
     - Direction
     - Range
     - Function
     - Edge and layer
   * - vdd
     - supply
     - 2.7 to 3.6 V
     - supply
     - left, Metal5
   * - vss
     - ground
     - 0 V
     - ground, substrate and npn emitters
     - bottom and right, Metal5
   * - en
     - input
     - CMOS, vdd domain
     - high runs the IP, low turns every branch, the start-up and every output off
     - left, Metal3
   * - trim0 to trim4
     - input
     - CMOS, vdd domain, static
     - trim code, trim4 the MSB, a higher code gives more current
     - bottom, Metal4
   * - isnk0, isnk1
     - output
     - 0.9 V to VDD - 0.5 V
     - 1.00 uA PTAT into the pin
     - top, Metal4
   * - isrc0, isrc1
     - output
     - 0.5 V to VDD - 0.9 V
     - 1.00 uA PTAT out of the pin
     - top, Metal4
   * - zen
     - input
     - CMOS, vdd domain, static
     - high turns the zero-TC sink on, low leaves it off and drawing nothing
     - top, Metal4
   * - tz0 to tz3
     - input
     - CMOS, vdd domain, static
     - the zero-TC sink's own trim code, tz3 the MSB, a higher code gives more current
     - top, Metal4
   * - isnkz
     - output
     - 0.9 V to VDD - 0.5 V
     - 1.00 uA zero-TC into the pin, while zen and en are high
     - top, Metal4

The top level is ``.subckt dartrim vdd vss en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz`` in cells/dartrim.spice. The first twelve ports keep the order that they had before the zero-TC sink was added.

Operating conditions
====================

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 18 18

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Supply voltage VDD
     - 2.7
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Sink pin voltage (isnk0, isnk1)
     - 0.9
     -
     - VDD - 0.5
     - V
   * - Source pin voltage (isrc0, isrc1)
     - 0.5
     -
     - VDD - 0.9
     - V
   * - Zero-TC sink pin voltage (isnkz)
     - 0.9
     -
     - VDD - 0.5
     - V

Every device is an sg13_hv MOSFET at L of at least 0.6 um (NMOS) or 0.5 um (PMOS), the lengths at which the kit rates its gate for 3.3 V. A supply above 3.3 V exceeds that 3.3 V gate rating. The fast_hot corner (3.6 V) is simulated there, but no reliability analysis has been made for operation above 3.3 V.

The characteristics below hold with each output driving its next stage, modelled in the testbenches as a diode-connected sg13_hv device, and with en and the trim bits driven through a source resistance with real edges.

Enable and start-up
===================

With en low every branch is off, the start-up circuit included, and the outputs carry no current. The IP then draws its standby current from vdd. With en high the IP starts by itself after every supply ramp and every rising edge of en, with no external reset.

A start-up branch senses a dead loop on the NMOS side and, while the loop is dead, pulls the PMOS mirror gate down with a kick of 1.4 to 6.7 uA. The kick is released once the loop carries 10 to 24 % of its nominal current, after which the branch draws 22 to 29 nA from vdd. A seed latch arms the sensing after a supply ramp, and holding en low re-arms it, so the kick acts at once on the enable edge. A loop that dies while en stays high on a steady supply is restarted only by the next enable edge or supply ramp.

During start-up the outputs overshoot before they settle. In the start-up curve below (tt, 27 C) the sources reach 4.1 uA after the supply ramp and 6.6 uA after the enable edge, and the sinks 2.9 and 3.5 uA, for a few microseconds.

Zero-TC sink
============

The zero-TC sink isnkz is a mode, turned on by the static input zen. It adds a block, dartrim_ztc, and its pins, and changes nothing in the PTAT path. Its output is the sum of a CTAT part and a PTAT part:

isnkz = a I_PTAT + (VBE(Q1) + VGS(M1, I_PTAT) - VGS(Mc, I_C)) / Rc(tz)

Mc is a copy of M1 on vbn with M1's length and, at 27 C, M1's current density (13/20 um against 20/20 um, cascoded on vbnc as M1 is). Its source therefore follows Q1's node, and Rc turns that voltage into the CTAT part I_C. M1's current rises with temperature while Mc's falls, so their VGS differ by a few tens of millivolts at the ends of the range. That difference flattens the CTAT part's slope, and it is part of the sizing and of the model. A PMOS mirror copies I_C into the sum, beside a PTAT copy of M4 of 2.85/8 (a = 0.356). The sum feeds a wide-swing cascoded NMOS mirror sized like the PTAT sinks. At 27 C the CTAT part is 0.64 of isnkz and the PTAT part 0.36. The CTAT part falls by about 1870 ppm/K and the PTAT part rises by about 3370 ppm/K, so the two slopes cancel at that share. Both parts are divided by rppd resistances, so the resistors' own coefficient of +170 ppm/K enters both alike.

Rc is made of 60 identical rppd units, 0.5 um wide and 36 um long (18.4 kOhm), of which 45 are fixed and 15 form segments of 1, 2, 4 and 8 units. Each segment is shorted by an NMOS switch whose gate is its trim bit, so Rc(tz) = r_u (60 - tz) and a higher code gives more current. At the typical corner code 7 gives 1.00 uA. Relative to code 7 the law Rc(tz) gives -7.5 % at code 0 and +11.4 % at code 15, in steps of 1.0 to 1.65 %. The circuit's range and steps are narrower, because Mc's VGS rises with its current.

With zen low or en low, a gate in the block turns the CTAT mirror's gate to vdd, opens the PTAT copy's drain with a series switch and pulls the sum's gate to vss, so the block draws no current. Mc draws nothing until vbn rises, so the sink starts with the loop.

Production trim
===============

The IP is trimmed once, at 27 C, by the Python package dartrim. The trim codes are held outside the macro and drive trim0 to trim4 and tz0 to tz3. One PTAT code serves all four PTAT outputs, and the zero-TC sink's own code follows from isnkz at that code.

1. The tester sets code 16 and tz 8 and measures the four output currents.
2. ``python3 -m dartrim.trim RECORD`` reads the record and computes the code from the fixed binary law R(code) = r_u (81 - code). It computes 81 - 65 I/(1.00 uA), where I is the mean of the four currents at code 16, and rounds it to the nearest code, a half upward. The law is never replaced by fitted segment weights, so that a wiring fault in the string shows at verification.
3. The tester sets that code, measures isnkz at tz 8 and adds it to the record as ``isnkz VALUE``.
4. The program computes tz from the fixed law Rc(tz) = r_u (60 - tz) as 60 - 52 (I_z - a I_P)/(1.00 uA - a I_P), where I_z is isnkz at tz 8, a is 2.85/8 and I_P the PTAT current that the binary law predicts at the chosen code, and rounds it the same way.
5. The tester sets tz and measures all five outputs again. Each must lie from 0.95 to 1.05 uA, or the part is rejected (dartrim.trim.verify).

A record of the four PTAT outputs alone is trimmed exactly as before, to the same PTAT code.

A code computed beyond 0 or 31 is set to that end code while the law predicts the end code within 4 % of 1.00 uA. The part is rejected otherwise. A part is therefore accepted only if its mean at code 16 lies from 0.7385 to 1.296 uA. For example, a mean of 0.920 uA gives code 21, and a mean of 0.75 uA gives a computed code of 32.3, which is set to 31, where the law predicts 0.975 uA. tz is treated alike at its end codes 0 and 15, with the law of Rc predicting isnkz there.

The record holds one ``name value`` pair a line, with currents in uA. Blank lines and lines that begin with ``#`` are ignored. The four PTAT outputs are taken at code 16, and isnkz, where the record holds it, at the chosen code and tz 8. The record below gives code 21 and tz 3.

::

   code 16
   isnk0 0.921
   isnk1 0.918
   isrc0 0.923
   isrc1 0.920
   isnkz 1.060

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Exit code
     - Meaning
   * - 0
     - the code is printed as ``code N``, and tz as ``tz N`` when the record holds isnkz
   * - 1
     - the part is rejected, and the reason is printed
   * - 2
     - the record is garbled, incomplete, or taken at a code other than 16

Electrical characteristics
==========================

.. include:: characteristics.rst

Supply rejection
================

A ripple on vdd reaches every output. The rejection below is each output's ac change over its dc current, per volt of ac at the vdd pin, at the code of the trim search, with the outputs held 1.2 V from their rail (the sources' hold follows vdd) and en and the trim inputs driven from the supply. It rises with frequency above a few hundred hertz. A DC-DC converter's ripple sits between 100 kHz and a few MHz, and row supply_rejection holds every output at 100 kHz and at 1 MHz at each corner. The sources rise further towards 10 MHz. The table is written by ``make curves`` together with the curve. The table and the curve come from the six extracted blocks joined by the schematic top level. They leave out the macro's wiring between the blocks, and the extracted macro's figures are higher.

.. include:: supply_rejection.rst

.. figure:: curve_supply_rejection.png

   Each output's change per volt of supply from 10 Hz to 10 MHz at tt, slow_cold and fast_hot, each at the code of its trim search, outputs held 1.2 V from their rail. The shaded band is the row's 100 kHz to 1 MHz. Transistors with the extracted blocks, without the macro's wiring, ac analysis, made by ``make curves``.

Model
=====

The Python model (dartrim.model) gives each output current as I_k = g_k (nf(T) VT ln 8 + V_os) / R(code, T) (1 + s (VDD - 3.3 V)), with nf(T) = nf (1 + tnf (T - 27 C)) and R(code, T) = r_u(T) (81 - code) plus the closed switches. Its parameters are fitted at each corner from simulations of the blocks on their own, each driven by bench currents, with every block extracted. The model bench fits them and compares the model's current at the code chosen by the production trim with the trimmed transistors' current, which is row model_agreement. The figures below come from the model bench's runs in ``signoff run signoff/dartrim.toml`` on commit 20b3542, with every block extracted.

The fitted emission coefficient is nf = 1.0235 with tnf = 170 ppm/K.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Unit resistance r_u (Ohm)
     - 849.3
     - 930.7
     - 767.8
   * - Trim switch on-resistance (Ohm)
     - 32
     - 39
     - 28
   * - Model against trimmed transistors (%, at most 1.5)
     - 0.014
     - 0.018
     - 0.031
   * - Model's noise against .noise, worst of four points (%, at most 20 at tt)
     - 1.72
     - 1.52
     - 1.74

Zero-TC sink
------------

The model gives isnkz as g_s (g_p I + g_c Ic) (1 + s_z (VDD - 3.3 V)), where I is the loop current and Ic solves Ic Rc(T, tz) = VBE(Q1, I) + VGS(M1, I) - VGS(Mc, Ic). VBE(Q1, I) is Q1's VBE at 1 uA plus nf(T) VT ln(I / 1 uA). VGS(Mc, Ic) is M1's VGS at the current 20/13 Ic, since Mc is 13 um wide against M1's 20 um at the same length, with a body term for each device's own source voltage. Rc(T, tz) = r_c(T) (60 - tz) plus the closed switches, with each segment's weight fitted. The gains g_s of the sink mirror, g_p of the PTAT copy and g_c of the CTAT mirror are fitted over temperature. Every term comes from a block driven by bench currents in the model bench's session, and the bench compares the model with the whole circuit at 27, -40 and 125 C at tz = 7.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - VBE of Q1 at 1 uA and 27 C (mV)
     - 628.6
     - 636.6
     - 622.5
   * - Its slope (uV/K)
     - -1536
     - -1508
     - -1557
   * - VGS(M1) - VGS(Mc) at -40, 27 and 125 C (mV)
     - -23.8, 0.5, 42.5
     - -18.5, 6.2, 48.6
     - -29.7, -5.8, 35.6
   * - Rc's unit r_c at 27 C (kOhm)
     - 18.42
     - 20.25
     - 16.59
   * - Rc's unit coefficient (ppm/K)
     - 161
     - 162
     - 161
   * - Rc's switch on-resistance (Ohm)
     - 462 to 473
     - 558 to 572
     - 409 to 418
   * - PTAT copy gain g_p
     - 0.3592
     - 0.3591
     - 0.3593
   * - isnkz at code 7, transistors and model at 27 C (uA)
     - 1.0015, 1.0023
     - 0.9571, 0.9574
     - 1.0580, 1.0592
   * - Model's isnkz against the transistors, worst of -40, 27 and 125 C (%, at most 1.5)
     - 0.092
     - 0.063
     - 0.114

The fitted PTAT copy gain lies 0.8 % above the drawn ratio of 2.85/8 (0.356) that the production trim's law of Rc uses. The law takes the PTAT part as fixed, so that difference moves isnkz by about 0.3 %, well under a step of tz.


Output noise
------------

The model computes the output noise density from the noise of each device group, fitted at each corner from .noise runs of the same blocks that give the current's parameters. Each group is carried as K/f^a + W and reaches the output through the loop. The string, each diode stack and the M1/M2 pair act in series with the VBE difference, so they reach the loop current as 1/R. A relative error of M3 against M4 moves the loop current by x times itself, with x = (nf VT + V_s) / (nf VT ln 8 + V_os) and V_s the pair's I/gms, and M4 enters once more directly because the outputs copy its gate. Each output's own mirror adds its noise directly. With V_s = 73 mV at tt, x is 1.8, so M3 and M4 carry about two thirds of the noise power at 10 Hz. The model holds below the loop's bandwidth, up to about 10 kHz. Above that the transistors' density falls (0.77 pA/sqrt(Hz) at 100 kHz on isnk0), while the model's stays white.

The transistors' figures come from a .noise run at tt, 27 C and code 16, with the extracted blocks (bench noise of ``make curves``). The model's come from the parameters that the model bench fitted at tt in the same ``make curves``, at the same code. isnk0 stands for both sinks and isrc0 for both sources. Row model_noise holds the model within 20 % of the whole circuit's .noise at 10 Hz and 10 kHz at tt.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Output
     - At 10 Hz (pA/sqrt(Hz))
     - At 10 kHz (pA/sqrt(Hz))
     - 0.1 Hz to 100 kHz (pA rms)
   * - isnk0, transistors
     - 14.72
     - 1.430
     - 386.3
   * - isnk0, model
     - 14.75
     - 1.455
     - not modelled
   * - isrc0, transistors
     - 14.37
     - 1.368
     - 366.1
   * - isrc0, model
     - 14.39
     - 1.391
     - not modelled

A separate rppd unit in the same run has a voltage noise density at 100 kHz of 1.00001 times 4kTR, so the kit's poly resistors make their thermal noise in ngspice.

Typical curves
==============

.. figure:: curve_temperature.png

   Mean of the four outputs against temperature from -40 to 125 C at tt, slow_cold and fast_hot, each at the code of its trim search, with the model's prediction at tt at the same code. Transistors with the extracted blocks, and the model with the parameters that the model bench fitted at tt. Made by ``make curves``.

.. figure:: curve_sink.png

   isnkz against temperature from -40 to 125 C at tt, slow_cold and fast_hot, each after both trims by the production laws at its corner, with the model's prediction at each corner (dashed) at the same codes. Transistors with the extracted blocks, and the model with the parameters that the model bench fitted at each corner. Made by ``make curves``.

.. figure:: curve_supply.png

   Each output against VDD from 2.7 to 3.6 V at tt, 27 C and code 16, each output on its next stage. The mean moves by 0.031 %/V. Transistors with the extracted blocks, made by ``make curves``.

.. figure:: curve_code.png

   Mean of the four outputs against trim code at tt and 27 C, from 0.800 uA at code 0 to 1.292 uA at code 31, in steps of 1.20 to 1.95 %. Transistors with the extracted blocks, made by ``make curves``.

.. figure:: curve_startup.png

   Supply, enable and the four outputs after a 10 us supply ramp with en high (left) and after an enable edge (right), at tt, 27 C and code 16. The outputs settle within 10 % of their final value in 7.8 to 9.0 us. Transistors with the extracted blocks, made by ``make curves``.

.. figure:: curve_noise.png

   Output current noise density of isnk0 and isrc0 at tt, 27 C and code 16, with the rms noise from 0.1 Hz to 100 kHz, and the model's density up to 10 kHz (dashed), within 1.7 % of the transistors'. Transistors with the extracted blocks, .noise, and the model with the parameters that the model bench fitted at tt. Made by ``make curves``.

Yield
=====

The trim yield is a 1000-sample sweep on the model at each corner, trimmed by the production trim as on the tester, beside the spread of the transistors' mismatch run. At every corner all 1000 samples lie within 2 % after trim, with none rejected, and the worst trimmed output is 0.9848 uA (slow_cold). The centring code keeps at least 3.8 sigma from codes 2 and 29 (fast_hot, to code 2). The same samples, trimmed further by tz, hold isnkz within 2 % at every corner (worst 0.9890 uA at slow_cold and 1.0136 uA at fast_hot), with tz codes from 1 to 12 and none beyond 0 to 15. Their drift stays under 2 % in every sample and under 1 % in 59.7 % of them at slow_cold, 97.8 % at fast_hot and all of them at tt. The method and the full tables are in the Yield record.

.. figure:: yield.png

   Trimmed output currents and centring codes of the model's 1000 samples at each corner. Model, made by ``make yield``.

Layout
======

dartrim is a hard macro of 143 by 188.3 um (26,927 um2), drawn from the kit's own devices by one KLayout script a block and assembled by a further script (``make layout``). The core (dartrim_core, 140 by 77 um) lies at the bottom. dartrim_ctl, dartrim_bias, dartrim_start and dartrim_out lie in one row above it, with the straps of the internal nets in a Metal3 channel between them, and dartrim_ztc (83.1 by 59.6 um) lies over the first three of them, left of dartrim_out. vdd is a Metal5 rail across the macro's left edge at y = 74 to 76 um, and vss a Metal5 rail along the bottom edge with a spine up the right edge. Each pin is labelled on metal in the top cell at the macro's edge, as listed in Pins. The macro uses Metal1 to Metal5, and a LEF abstract (lef/dartrim.lef, written by Magic from the GDS) gives its size, pins and obstructions for placement and routing.

The npn array of the core lies at the lower left as a 3x3 common centroid of 2x2 groups with Q1's group at the centre, the trim string of 81 rppd units with dummy ends in the centre, and the five trim switches at the right. The NMOS pair and its cascodes lie at the upper left and the PMOS mirror with its cascodes at the upper right, both interdigitated with dummy fingers. In dartrim_out the source copies of M4 and the sink reference are interdigitated with dummies in one n-well, and the sink reference and both sinks are interdigitated with dummies below them. In dartrim_ztc, Rc's 60 units lie in one row with a shorted dummy at each end and the four trim switches above their taps, Mc lies between its two cascode halves, and the CTAT mirror is interdigitated (mpz2, mpz, mpz, mpz2). Mc lies about 110 um from M1, since the pair sits at the core's left end between the macro's edge and the core's mirror. The gradient between them is a scale error of the CTAT part, which the sink's own trim removes.

In the CI run of commit 1f774e6, each block's own configuration and the macro's found them clean with the kit's DRC decks, latch-up rules included, and matched them in LVS, the macro flattened against the top level with its blocks. The same run held the LEF to the layout and re-simulated the extracted macro (each output 0.9948 to 1.0006 uA after a trim search at the three corners). The characteristics table, the model's figures and the curves in this datasheet come from benches that simulate the six extracted blocks.

.. figure:: dartrim.png

   Layout of the macro dartrim. Made by ``make layout``, which also writes build/gds/dartrim.gds.

.. figure:: dartrim_core.png

   Layout of dartrim_core. Made by ``make layout``, which also writes build/gds/dartrim_core.gds.
