=============
Design review
=============

Before any circuit was designed, the plan went through a review by reading
and arithmetic, with no simulation. The first eleven rows below restate the
findings of the design review of the plan, and the last row comes from a
second review of the plan. The table keeps each finding with its severity,
the fix that was adopted, and the row, bench or test that covers it now. A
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
       units of about 850 Ohm, with steps of 1.2 to 2.0 %, which leaves at
       least 4.1 sigma to codes 2 and 29 at every corner.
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
     - The model is to use nf(T) = nf (1 + tnf (T - 27)), fitted from the
       npn array's VBE difference, with a ratio target of 1.716. The model
       is not built yet. The production trim does not depend on it and uses
       the fixed binary law, which is built.
     - Row model_agreement, which has no bench yet because the model is not
       built yet. The trim tests cover the fixed law through the known
       answer (0.920 uA at code 16 gives code 21).
   * - With enable low the power-down switches hold vbn at ground. A start-up
       circuit without an enable input then sees a dead loop and kicks
       0.5 uA or more into a clamped node, with its sense branch on top, so
       the standby current is 0.7 uA or more at every corner.
     - Breaks row standby_current.
     - dartrim_start takes en and enb. In standby its kick path and its weak
       sink are open, and its sense node is held low so that the kick acts
       at once when enable rises. Its leakage is counted in the standby
       budget.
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
       fed by one uncascoded PMOS copy of vbp. With the kit's devices vbn
       sits at 1.70 V at slow_cold. M3 then keeps 0.37 V of VSD, which is
       0.14 V above its saturation voltage and short of the plan's 0.2 V,
       and M1 keeps 0.19 V above its own.
     - Rows compliance and line_regulation at slow_cold. The slow_cold
       operating point of every device with its VDS - Vdsat is not yet
       recorded as a project run, and has been looked at in development
       runs only.
   * - The planted slip of trim bits 3 and 4 swapped is trimmed out when the
       production trim uses fitted segment weights, since the outputs then
       land on 1.001, 1.000 and 0.998 uA.
     - The fault check fails.
     - The production trim uses the fixed binary law
       R(code) = r_u (81 - code). By the plan's arithmetic the slip then
       gives 1.206 uA at fast_hot and 1.097 uA at slow_cold.
     - The trim tests cover the fixed law through the known answer. The
       planted trim-bit swap fault, which row iout_trimmed is to catch, is
       not built yet.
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
       releases at 20 to 25 %.
     - Row tc_across_codes at slow_cold, and row startup.
   * - A kick into vbn cannot start the core. At -40 C after a long standby,
       vbp is at VDD, vbn at ground and vbnc has decayed. The kick turns M1
       and M2 on, but their cascodes stay off because vbnc comes from the
       loop, so branch 2 draws nothing and vbp stays at VDD. A start-up that
       senses vbn even releases while the loop is dead.
     - Breaks start-up.
     - As built, the kick pulls current out of vbp through a PMOS kick
       device and an enable switch to ground, and a sense node gates it. In
       dartrim_bias vbnc and vbnc2 are fed by uncascoded PMOS copies of vbp,
       and vbpc by an NMOS copy of the vbnc2 diode, so every cascode gate
       rises as soon as vbp is pulled down. A 1:1 PMOS copy of the loop
       current feeds the sense node against a weak sink of six long NMOS
       devices in series (about 0.19 uA at slow_cold and 0.25 uA at
       fast_hot), so the kick releases at 20 to 25 % of the nominal
       current, below 30 %.
     - Row startup (10 us and 1 ms supply ramps and an enable edge, at -40
       and 125 C) and the planted start-up fault.
