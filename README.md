# dartrim

dartrim is a trimmed PTAT bias-current reference for IHP SG13G2, built as a hard macro. It gives two cascoded 1.00 uA sinks and two cascoded 1.00 uA sources, proportional to absolute temperature, from a supply of 2.7 to 3.6 V. An enable input powers it down, and a five-bit static trim code, set once in production, centres the outputs. A fifth output, the sink isnkz, gives 1.00 uA with a zero temperature coefficient while the static input zen is high, with a four-bit trim of its own. It serves the housekeeping blocks of a power-management chip that idles at tens of microwatts.

Four diode-connected npn13G2 units (Q1) and thirty-two (Q2) carry equal currents, which an NMOS pair and a PMOS mirror with wide-swing cascodes enforce. Their VBE difference, nf VT ln 8 or 54.8 mV at 27 C, stands across a trimmed rppd string in the emitters of Q2, so the loop current is nf VT ln(8)/R. PMOS copies of the loop current give the sources, and an NMOS mirror fed by a further copy gives the sinks. In dartrim_ztc a copy of M1 (Mc) holds Q1's node across a trimmed resistor Rc, and its CTAT current (0.64 of isnkz at 27 C) is summed with a PTAT copy of M4 (0.36) into one cascoded NMOS sink.

```
              vdd ───────┬─────────────────────────┬───────────────────────┐
                         │ dartrim_core            │ dartrim_out           │
 en ─► dartrim_ctl ──────┤  m3:m4 pmos, cascoded ──┼─ vbp, vbpc ──────────►│ 2 sources ──► isrc0, isrc1
       (en_buf, enb)     │  m1:m2 nmos, cascoded   │                       │ copy ─► nmos reference
 trim4..0 ──────────────►│  q1 (4)  q2 (32)        │                       │ 2 sinks ◄─── isnk0, isnk1
                         │          rppd string    │                       │
                         │                         │ dartrim_bias          │
                         │      vbp ──────────────►│  uncascoded vbp copies: vbnc, vbnc2, vbpc
                         │                         │ dartrim_start         │
                         │ vbn ─►, vbp ◄── kick ───│  senses a dead loop on vbn, pulls vbp down
 zen, tz3..0 ───────────►│ vbn, vbnc, vbp, vbpc ──►│ dartrim_ztc: Mc over Rc + ptat copy ──► isnkz
              vss ───────┴─────────────────────────┴───────────────────────┘
```

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 2.7 to 3.6 V | A supply above 3.3 V exceeds the kit's gate rating of its 3.3 V devices. |
| vss | ground | 0 V | substrate and npn emitters |
| en | input | CMOS, vdd domain | high runs the IP, low turns every branch, the start-up and every output off |
| trim0 to trim4 | input | CMOS, vdd domain, static | trim code, trim4 the MSB; a higher code gives more current |
| isnk0, isnk1 | output | 0.9 V to VDD-0.5 V | 1.00 uA PTAT into the pin |
| isrc0, isrc1 | output | 0.5 V to VDD-0.9 V | 1.00 uA PTAT out of the pin |
| zen | input | CMOS, vdd domain, static | high turns the zero-TC sink on; low leaves it off, drawing nothing |
| tz0 to tz3 | input | CMOS, vdd domain, static | the zero-TC sink's own trim code, tz3 the MSB; a higher code gives more current |
| isnkz | output | 0.9 V to VDD-0.5 V | 1.00 uA zero-TC into the pin, while zen and en are high |

The top level is `.subckt dartrim vdd vss en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz` in cells/dartrim.spice, the first twelve ports in the order that they had before the zero-TC sink. It instantiates the six leaf blocks, each in its own file under cells/, and does not include them. Every bench drives zen from the parameter zmode and tz0 to tz3 from zcode (benches/drive.spice), and loads isnkz like the other sinks.

## Start-up

dartrim_start senses the loop on the NMOS side. A 10/20 um NMOS with its gate on vbn, over six npn13G2 units (node ss), pulls the sense node low against a pull-up once M1 conducts. The pull-up is a 0.3/20 um copy of M4 in series with a 0.3/20 um device gated by the kick node, and it carries 22 to 29 nA once the loop has settled. While sense is high, a 2/1 um kick device pulls vbp down through the 0.5/20 um enable device, which limits the kick to 1.4 to 6.7 uA. The kick current lifts ss by about 0.1 V, which holds the release off until the loop carries 10 to 24 % of its nominal current. A dead loop has no current for the pull-up to copy, so a seed latch lifts sense after every supply ramp, and a 0.3/20 um copy of M4 turns the seed off once the loop or the kick draws current. With en low the sense node is held at VDD and the seed is re-armed, so that the kick acts at once on the enable edge. A loop that dies while en stays high on a steady supply is restarted only by the next enable edge or supply ramp.

## Layout

Every block is drawn by a short KLayout script of its own under layout/, named after the block, from the kit's own devices (the SG13_dev PCells and the npn13G2 cell of sg13g2_pr.gds), and layout/dartrim.py assembles the macro from their GDS. `make layout` runs them all and writes build/gds, which is never committed, and the two pictures below (the macro on the left, the core on the right). The drawing primitives that the scripts share (a rectangle, a via stack, a label, a placement) are in layout/draw.py.

<img src="doc/dartrim.png" width="320"> <img src="doc/dartrim_core.png" width="480">

| Block | Size (um) | Floorplan and matching |
|---|---|---|
| dartrim_core | 140 by 77 | npn array at the lower left, 36 cells in a 3x3 common centroid of 2x2 groups with Q1's group at the centre; 81 rppd units in rows of 17, 17, 16, 16 and 15 with a shorted dummy at each end of every row; five 56/0.6 um trim switches beside the string's taps; M1/M2 and M3/M4 with their cascodes interdigitated ABBA with dummy fingers, tie rows above and below |
| dartrim_out | 52.7 by 73.5 | the two source copies of M4 and the sink reference interdigitated with dummies in one n-well (dummy, 0, 1, r, r, 1, 0, dummy), cascodes beside them; the sink reference and both sinks in the same order, each with its cascode above it |
| dartrim_bias | 31.5 by 33.3 | the three bias branches side by side, the npn under vbnc's diode from the kit's cell, one substrate tie row |
| dartrim_start | 32.4 by 35.7 | the sense device over its six npn cells, the pull-up, kick and seed devices in one n-well, the seed capacitor as a drawn 4/4 um NMOS |
| dartrim_ctl | 10.7 by 8.0 | two inverters in one row with their ties |
| dartrim_ztc | 83.1 by 59.6 | Rc's 60 rppd units (0.5 by 36 um) in one row with a shorted dummy at each end, the four trim switches in a strip above their taps; Mc with its cascodes in one strip (mcc, mc, mc, mcc) beside a PMOS island with the PTAT copy; the CTAT mirror along the top (mpz2, mpz, mpz, mpz2) under an n-well tie; the sink's four fingers with their cascodes beside the row |

Each block keeps its wiring on Metal1 to Metal3 and brings every port to a Metal3 pad on its edge. The macro places the core at the origin, four blocks in one row above it, and dartrim_ztc over dartrim_ctl, dartrim_bias and dartrim_start, left of dartrim_out. Mc lies about 110 um above M1, because the pair sits at the core's left end between the macro's edge and the core's mirror, and the sink's own trim takes up the gradient between them. The internal nets (vbp, vbpc, vbnc, vbnc2, vbn, en_buf and enb) run as straight Metal3 tracks in the channel between them, joined by Metal4 straps to the block pads and to the core's buses. vdd and vss are Metal5 straps 2.6 um wide across the whole width of the macro, one of vdd over the core's supply band and two of vss, under the core and along the row's pads. The vss straps are joined by a Metal4 spine on the right edge, which passes under the vdd strap, and every block taps the straps. Each strap is a pin along its whole length (a Metal5 pin shape under its label), so a vertical TopMetal1 stripe of a chip's grid crosses both nets wherever it lies over the macro. The width holds two rows of TopVia1 inside the enclosure of a stripe as narrow as TopMetal1's minimum of 1.64 um, because Metal5's minimum-cut rule asks two cuts of a via onto a wire over 1.4 um wide. The straps and the spine are placed from the blocks' extents, so they follow a block that grows. The macro is 143 by 188.3 um (26,927 um2, under the plan's 0.03 mm2), of which the core takes 40 %.

| Pin | Edge | Layer | Position (um) | LEF direction and use |
|---|---|---|---|---|
| vdd | left and right | Metal5 | strap across the macro from y = 73.7 to 76.3 | INOUT, POWER |
| vss | left and right | Metal5 | straps across the macro from y = 0 to 2.6 and from y = 91.4 to 94.0 | INOUT, GROUND |
| en | left | Metal3 | y = 96.0 | INPUT, SIGNAL |
| trim0 to trim4 | bottom | Metal4 | x = 126.71, 120.21, 113.71, 107.21 and 100.71 | INPUT, SIGNAL |
| isnk1, isnk0 | top | Metal4 | x = 108.9 and 123.9 | OUTPUT, ANALOG |
| isrc1, isrc0 | top | Metal4 | x = 128.0 and 135.0 | OUTPUT, ANALOG |
| tz3, tz2, tz1, tz0 | top | Metal4 | x = 42.71, 44.21, 45.71 and 47.21 | INPUT, SIGNAL |
| zen | top | Metal4 | x = 48.79 | INPUT, SIGNAL |
| isnkz | top | Metal4 | x = 63.0 | OUTPUT, ANALOG |

Each block has a configuration of kind analog of its own (signoff/dartrim_core.toml, dartrim_out.toml, dartrim_bias.toml, dartrim_start.toml, dartrim_ctl.toml and dartrim_ztc.toml), which checks it with the kit's DRC decks (latch-up rules included), matches it in LVS, extracts its capacitance with Magic and holds one row on the extracted block with the other blocks as schematics beside it. signoff/dartrim_macro.toml checks the whole macro in DRC, matches the flattened macro in LVS against cells/dartrim.spice with its blocks, holds the LEF to the layout, and simulates the extracted macro (row macro_current). Every bench of signoff/dartrim.toml simulates the six extracted blocks in place of their schematics. signoff writes each extracted npn13G2 with nx alone, so the kit's default selft=1 applies there, and every bench ran with it.

## Views

| View | Where |
|---|---|
| SPICE netlist | cells/dartrim.spice (top level) with one file a block under cells/ |
| GDS | build/gds/dartrim.gds, drawn by `make layout` |
| LEF abstract | lef/dartrim.lef, written by Magic from the GDS by `make lef` (layout/lef.tcl) and committed; the macro's configuration holds it equal to the one just built |
| Chip check of the LEF | `make grid` (layout/grid.tcl in OpenROAD) places the committed LEF in a small die with the kit's tech and cell LEFs and routes every signal pin to the die's edge with no violation. It then lays a grid of TopMetal1 stripes as the kit's flow draws them (2.2 um wide, a vdd and a vss stripe every 75.6 um) at six offsets over one pitch, and at each offset check_power_grid must pass on vdd and vss with TopVia1 landed on every strap. CI runs it. |
| xschem symbol | cells/dartrim.sym, written by `make symbol` (cells/symbol.py) from the top level's ports, in their order |
| Extracted netlist | `signoff extract signoff/dartrim_macro.toml` for the macro, or the same on a block's configuration |

## Results

The figures below come from the `.ci/run` of commit 1f774e6 in a clean clone with an empty HOME, with ngspice 45 and the kit's models. It ran `signoff run` on every configuration in signoff/, every row and every planted fault included, and each ended SIGNOFF PASS. Every figure comes from the extracted blocks: signoff/dartrim.toml gives a layout to all six leaf blocks, so every bench simulates their extracted netlists (capacitance extracted by Magic) and no block as a schematic. The corners are tt (3.3 V, 27 C), slow_cold (ss, res, cap and hbt wcs, 2.7 V, -40 C) and fast_hot (ff, res, cap and hbt bcs, 3.6 V, 125 C). The mismatch rows use 20 fixed-seed samples at each corner they name. Unless a row says otherwise, the zero-TC sink is on (zen high, tz at code 7 where the bench does not trim it). Rows main_typical, main_corners, line_regulation, compliance, supply_current, standby_current and loop_gain run with the sink on and again with it off, and every value of both runs is judged. Row startup runs with the sink on, isnkz among its outputs, and row startup_zen_low repeats it with the sink off. Rows tc_across_codes and ptat_ratio_stretch run with the sink on only. The sink loads vbn, vbnc, vbp, vbpc and vbnc2 with gates alone, and bench main reads the same PTAT outputs to eight digits with the sink on and off.

| Row | Limit | Worst | Where |
|---|---|---|---|
| main_typical | 0.95 to 1.05 uA | 0.9968 uA | tt, each output |
| main_corners | 0.95 to 1.05 uA | 0.9948 uA | fast_hot (0.9948 to 1.0006 over the corners) |
| iout_trimmed | 0.95 to 1.05 uA | 0.9948 uA | fast_hot |
| iout_trimmed_mismatch | 0.95 to 1.05 uA | 0.9904 uA | slow_cold, sample 9 (0.9904 to 1.0091 over 60 samples) |
| iout_trimmed_stretch (stretch) | 0.98 to 1.02 uA | 0.9904 uA | slow_cold, sample 9 |
| centre_code | 2 to 29 | 21.97 | slow_cold (9.36 at fast_hot) |
| centre_code_mismatch | 2 to 29 | 25.10 | slow_cold, sample 10 (6.79 to 25.10 over 60 samples) |
| line_regulation | under 2 %/V | 0.043 %/V | fast_hot |
| compliance | under 2 % | 0.010 % | slow_cold at 2.7 V |
| supply_current | under 12 uA | 8.15 uA | tt, sink on (6.51 uA with it off) |
| standby_current | under 100 nA | 1.79 nA | fast_hot at 125 C |
| startup | under 50 us | 10.09 us | slow_cold at -40 C (10 us ramp, 1 ms ramp and enable edge, -40 and 125 C) |
| startup_quiet (own row) | under 50 nA | 29.0 nA | fast_hot (21.7 at slow_cold) |
| startup_mismatch (own row) | under 50 us | 10.36 us | slow_cold at -40 C, sample 2 |
| startup_zen_low (own row) | under 50 us | 8.50 us | fast_hot at 125 C |
| loop_gain | under 0.8 | 0.660 | slow_cold |
| tc_across_codes | under 1 % | 0.42 % | slow_cold |
| ptat_ratio_stretch (stretch) | 1.6226 to 1.7934 | 1.7217 | fast_hot (1.7182 to 1.7217) |
| model_agreement | under 1.5 % | 0.031 % | fast_hot |
| trim_weights (own row) | 0.98 to 1.02 | 0.99995 | slow_cold, each bit's fitted weight over its binary weight |
| model_noise (own row) | under 20 % | 1.72 % | tt, isnk0 at 10 kHz |
| isnkz_trimmed (own row) | 0.95 to 1.05 uA | 1.0043 uA | fast_hot (1.0005 to 1.0043 over the corners) |
| isnkz_trimmed_mismatch (own row) | 0.95 to 1.05 uA | 1.0133 uA | fast_hot, sample 9 (0.9897 to 1.0133 over 60 samples) |
| isnkz_trimmed_stretch (stretch) | 0.98 to 1.02 uA | 1.0133 uA | fast_hot, sample 9 |
| isnkz_drift (own row) | under 2 % | 0.97 % | slow_cold (0.19 % at tt, 0.56 % at fast_hot) |
| isnkz_drift_mismatch (own row) | under 2 % | 1.75 % | slow_cold, sample 16 |
| isnkz_drift_stretch (stretch) | under 1 % | 1.75 %, missed | 13 of 60 samples above 1 % |
| isnkz_line_regulation (own row) | under 2 %/V | 0.087 %/V | fast_hot |
| isnkz_compliance (own row) | under 2 % | 0.012 % | slow_cold at 2.7 V |
| model_isnkz (own row) | under 1.5 % | 0.114 % | fast_hot, worst of 27, -40 and 125 C |
| rc_weights (own row) | 0.98 to 1.02 | 0.99986 | slow_cold, each bit of Rc over its binary weight |

Each drawn block and the macro are judged in their own configurations, with zero DRC errors and an LVS match, and one row each on the extracted block:

| Configuration | Row | Limit | Worst | Area (um2) |
|---|---|---|---|---|
| dartrim_core | core_current, loop current at the trim search's code | 0.95 to 1.05 uA | 0.9948 uA (fast_hot) | 10,767 |
| dartrim_out | out_current, each output | 0.95 to 1.05 uA | 0.9949 uA (fast_hot) | 3,873 |
| dartrim_bias | bias_headroom, least VDS - Vdsat of the devices that its outputs bias | at least 0.1 V | 0.129 V (fast_hot) | 1,050 |
| dartrim_start | start_settle, start-up | under 50 us | 9.63 us (slow_cold, -40 C) | 1,157 |
| dartrim_ctl | ctl_threshold, enable threshold over VDD | 0.3 to 0.7 | 0.456 (slow_cold) | 86 |
| dartrim_ztc | ztc_current, isnkz at code 7 before its own trim | 0.9 to 1.1 uA | 1.058 uA (fast_hot; 0.957 at slow_cold) | 4,953 |
| dartrim_macro | macro_current, each output of the extracted macro | 0.95 to 1.05 uA | 0.9948 uA (fast_hot) | 26,927 |

Every configuration ends SIGNOFF PASS. signoff/pending, which CI prints, still holds the specification's own rule script (a script of the project's own for LU.b and the wide-metal spacing rules, which signoff's drc runs through the kit's deck), the headroom shortfall of the sink mirror, the missed stretch row of the sink's drift, and the plan's CTAT trim step, which four bits cannot meet over the plan's range. Every planted fault is caught. The start-up sense device gated by vbp and the seed device gated by en (each in the schematic and the start-up block's layout script alike) fail row startup, the swap of trim bits 3 and 4 fails rows iout_trimmed and trim_weights, the swap of the sink's bits tz3 and tz2 (schematic and layout alike) fails rows isnkz_trimmed (1.0956 uA at fast_hot) and rc_weights (2.0 and 0.5), the trim switches' tie row moved 25 um away fails the core's DRC (LU.b), and the missing vbnc2 strap of the macro fails the macro's LVS.

`make crossings` runs benches main, startup, standby and supply at the eight crossings of process, passives and supply that the three corners leave out, and writes doc/crossings.rst. `make operating` records the operating point of every device of the extracted blocks at slow_cold and fast_hot with its VDS - Vdsat in doc/operating_point.rst. Both are generated files, made outside CI before the zero-TC sink was added, and each says which run made it.

On 8 cores that CI run took 18 min 54 s in all, layout, LEF, tests and the eight sign-off runs included, with the configurations running at once. Most of it goes to the whole circuit's 20-sample mismatch runs of the startup and trim benches, and to its dc operating points, which the extracted sink's coupling capacitors make about 3.5 times slower than before it was added.

## Model

The model in dartrim/model.py gives each output as I_k(T, VDD, code) = g_k (nf(T) VT ln 8 + V_os) / R(code, T) (1 + s (VDD - 3.3 V)), with nf(T) = nf (1 + tnf (T - 27)) and R(code, T) = r_u(T) (81 - sum of the set bits' weights) plus the closed switches. The model bench (`python3 -m benches.model`, run by signoff at each corner) fits its parameters in one ngspice session from blocks of the extracted circuit driven by bench currents of their own, never by the running loop:

| Block | Drive | Parameters |
|---|---|---|
| npn array and trim string | loop off (en low), 1 uA into each of Q1 and Q2, -40 to 125 C | nf and tnf from the VBE difference, r_u(T) from the whole string at code 0, each switch from the taps at code 31, each segment's weight from codes 1, 2, 4, 8 and 16 |
| M1/M2 pair | sources held, 1 uA into M1's diode, M3's copy held at vbn | V_os, with the density term of the mirror ratio |
| M4 and the output block | 1 uA through M4, supply swept from 2.7 to 3.6 V | g_k of each output, s |

In the same session the whole circuit is trimmed as in production, and error_pct compares the model with the transistors at the code that the production trim chose. The figures below come from the model bench's runs in the same CI run, on the extracted blocks.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| nf | 1.0235 | 1.0236 | 1.0234 |
| tnf (ppm/K) | 169.7 | 169.8 | 169.7 |
| r_u at 27 C (Ohm) | 849.3 | 930.7 | 767.8 |
| switch on-resistance (Ohm) | 31.8 to 33.0 | 38.5 to 40.0 | 28.2 to 29.2 |
| V_os (uV) | 2.6 | -0.1 | 4.2 |
| trim code | 16 | 22 | 9 |
| model against transistors (%) | 0.014 | 0.018 | 0.031 |

The zero-TC sink isnkz follows the same pattern. Its equation is

isnkz(T, VDD, code, tz) = g_s(T) (g_p(T) I + g_c(T) Ic) (1 + s_z (VDD - 3.3 V)), with Ic Rc(T, tz) = VBE(Q1, I) + VGS(M1, I) - VGS(Mc, Ic)

where I is the loop current above, VBE(Q1, I) = VBE(T, 1 uA) + nf(T) VT ln(I / 1 uA) and Rc(T, tz) = r_c(T) (60 - sum of the set bits' weights) plus the closed switches. Mc has M1's length and 13 um of width against 20 um, so VGS(Mc, Ic) is M1's VGS at the current 20/13 Ic. Each VGS also carries a body term for its own source voltage, because Mc's source (Ic Rc) lies up to 45 mV from Q1's and the threshold moves by about 0.28 V per volt there. Without that term the model missed the transistors by 1.4 % at 125 C. Ic stands on both sides of its equation and is found by fixed-point iteration. The model bench fits the sink's terms in the same session:

| Block | Drive | Parameters |
|---|---|---|
| npn array | 1 uA into Q1, -40 to 125 C | VBE(T) of Q1 at 1 uA as a cubic in T; the current term uses nf(T) from the VBE difference |
| dartrim_ztc beside the array (benches/fixture_array.spice) | Mc off, 0.64 uA into rz at tz codes 0, 1, 2, 4, 8 and 15 | r_c(T), each segment's weight and each switch, as for the trim string |
| M1 over its own Q1 (benches/fixture_gate.spice) | 0.4 to 1.4 uA into M1 at eight temperatures from -40 to 125 C, and at 1 uA a second current of -0.9 to 9 uA into Q1 that moves M1's source by -45 to +60 mV | VGS(M1, I, T) in powers of ln(I / 1 uA) and T, and its body term in powers of the source's lift and T |
| M4, the bias block and the sink's sum (benches/fixture_sink.spice) | 1 uA through M4, Mc off, 0.64 uA drawn from the CTAT mirror's diode or pushed into the sink mirror's diode, -40 to 125 C and 2.7 to 3.6 V | g_s of the sink mirror, g_p of the PTAT copy (2.85/8 of M4) and g_c of the CTAT mirror, each quadratic in T, and s_z |

In the same session the whole circuit, at the PTAT code of the production trim and tz = 7, gives isnkz at 27, -40 and 125 C. isnkz_error_pct is the worst of the model's three errors against it, and rc_weight_ratio is each Rc segment's fitted weight over its binary weight. The weights bench (`python3 -m benches.weights`) runs the same fit of the two strings' segment weights alone, on the same fixture, and rows trim_weights and rc_weights read it, so that their planted faults need not run the whole model bench at every corner.

The model's mismatch spread comes from the kit's mismatch coefficients (dartrim/spread.py), and `make yield` runs 1000 samples a corner through the production trim on the model. Every sample lies within 2 % after trim, and the centring code keeps at least 3.8 sigma from codes 2 and 29. The spread of the 20-sample transistor run (`make spread`, on the extracted blocks) lies about 16 % below the model's (2.35 % against 2.79 % at code 16), at the edge of the uncertainty of a sigma from 20 samples (about 16 %, one sigma). The run draws different samples since the sink's devices joined the netlist, and its earlier draw lay 5 % above the model. The model's 1000 samples also hold isnkz after both trims within 2 % at every corner, with its drift under 2 % in every sample and under 1 % in 60 % of them at slow_cold. doc/yield.rst keeps the record. doc/datasheet.rst gathers the characteristics and curves.

The output noise is an equation of the same circuit. In the same session the model bench runs .noise on the blocks, driven by the same bench currents, and fits each device group's noise as S(f) = K/f^a + W from 0.1 Hz to 10 kHz. The groups reach output k as

S_k(f, T, code) = g_k^2 [(S_string + S_q1 + S_q2 + V_s^2 S_pair) / R(code, T)^2 + I^2 S_mirror (x^2 + (1 + x)^2)] + I_k^2 S_own,k

with I the loop current, I_k the output's current and x = (nf VT + V_s) / (nf VT ln 8 + V_os). A voltage noise in series with the VBE difference reaches the loop current as 1/R. This covers the string, each diode stack and the M1/M2 pair, whose current noise is referred to its sources by V_s, the pair's I/gms. A relative error e of M3 against M4 puts e more current into Q1's branch, which lifts Q1's diode by nf VT e and M1's source by V_s e, so the loop current moves by x e. M4 enters once more directly, since the outputs copy its gate and not its current. Each output's own mirror adds its noise directly. White terms follow 4kTR, the npn's shot noise (nf VT)^2/I and the MOSFETs' 1/I, while flicker terms and V_s stay at their 27 C fits.

| Group | Block run | Carried as |
|---|---|---|
| String | npn array and string fixture at code 0, voltage across the string | one unit's relative resistance noise, and its white noise over 4kTR |
| Q1, Q2 | the same run, voltage across each diode stack | voltage noise |
| M1/M2 | pair fixture, M3's copy less the mirror's | relative current noise, and V_s from the pair's sweep |
| M3/M4 | mirror fixture without the pair (benches/fixture_mirror_noise.spice), M3's copy | relative current noise of one device |
| Own mirrors | the same fixture, isnk0 and isrc0 less M4's half of the copy | relative current noise of each output's own mirror |

The mirror fixture for .noise leaves the pair out. With the pair, every operating point takes 3 to 5 s of gmin stepping, and each .noise run makes its own. The noise runs add about 11 s to the model bench at each corner. With V_s = 73 mV, x is 1.8 at tt, so M3 and M4 carry about two thirds of the output noise power at 10 Hz and the M1/M2 pair about a quarter.

In the same session a .noise run of the whole circuit at the trimmed code gives the transistors' density on isnk0 and isrc0, and row model_noise holds the model within 20 % of it at 10 Hz and 10 kHz at tt. The model holds below the loop's bandwidth. From 0.1 Hz to 10 kHz its rms on isnk0 at tt is 209.5 pA, against 209.0 pA from a trapezoidal sum over the transistors' spectrum (bench noise of `make curves`, extracted blocks). From 0.1 Hz to 100 kHz it gives 476 pA against 392 pA, because the transistors' density falls above about 20 kHz while the model's stays white. `python3 -m dartrim.model PARAMETERS --output isnk0 --code 16` prints the model's density and its rms over a band (0.1 Hz to 10 kHz unless given).

The noise figures below come from the model bench's runs in the same CI run at each corner, on the extracted blocks.

| Noise figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| V_s, the pair's I/gms (mV) | 73.3 | 74.3 | 72.0 |
| isnk0 at 10 Hz, model / transistors (pA/sqrt(Hz)) | 14.75 / 14.72 | 15.10 / 15.11 | 14.37 / 14.34 |
| isnk0 at 10 kHz, model / transistors (pA/sqrt(Hz)) | 1.455 / 1.433 | 1.460 / 1.441 | 1.448 / 1.426 |
| isrc0 at 10 Hz, model / transistors (pA/sqrt(Hz)) | 14.39 / 14.37 | 14.74 / 14.76 | 14.01 / 14.00 |
| isrc0 at 10 kHz, model / transistors (pA/sqrt(Hz)) | 1.391 / 1.371 | 1.397 / 1.380 | 1.383 / 1.362 |
| worst noise_error_pct (%, at most 20 at tt) | 1.52 | 1.32 | 1.54 |

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches over the corners and mismatch samples, checks each drawn block and the macro in DRC and LVS, extracts them, holds the LEF to the layout, and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (the kit's OSDI models are loaded by signoff).
- KLayout's Python module with the kit's PCells, in the Python of `PYTHON_EXE` (default /opt/eda/bin/python3), for `make layout`.
- Magic with the kit's rc file, for `make lef`.
- OpenROAD (`openroad`) with the flow's platform folder under `FLOW_HOME`, for `make grid`.
- Python 3.11. pytest, numpy and matplotlib come from pip.

## Use

Set-up and the everyday commands:

```
make main       # draws every block and the macro, writes the lef, then runs the whole IP at the typical corner
make layout     # draws every block and the macro into build/gds and renders doc/dartrim.png and doc/dartrim_core.png
make lef        # the macro's lef abstract into build/lef, from the drawn gds, by magic
make grid       # the committed lef in a small chip, its signal pins routed and its power grid checked at six offsets
make symbol     # the xschem symbol cells/dartrim.sym from the top level's ports
make test       # installs pytest, numpy and matplotlib and runs the tests
make crossings  # the eight crossings, written to doc/crossings.rst (not in CI)
make operating  # every device's operating point, written to doc/operating_point.rst (not in CI)
make model      # the model fitted at the three corners, into build/records/model (not in CI)
make curves     # the datasheet's curves and the noise run, drawn into doc/ (not in CI)
make spread     # the trim bench's 20-sample mismatch run at each corner (not in CI)
make yield      # the 1000-sample trim-yield sweep on the model, written to doc/yield.rst (not in CI)
make characteristics  # the datasheet's table from the last signoff run's values
```

`make signoff` draws every block, writes the lef and runs every configuration in signoff/ in full, as CI does with `.ci/run`. `make check` runs the tests, `make signoff` and `make grid`.

## Production trim

The trim is Python product code in the package dartrim. `python3 -m dartrim.trim RECORD` reads the tester's record of the four outputs at code 16, computes the code from the model's fixed binary law R(code) = r_u (81 - code), never from fitted segment weights, and prints it. A code computed beyond 0 or 31 is set to the end code while the law predicts that code within 4 % of 1.00 uA, and the part is rejected otherwise. The record holds one `name value` pair a line, with currents in uA.

```
code 16
isnk0 0.921
isnk1 0.918
isrc0 0.923
isrc1 0.920
```

A record may also hold a line `isnkz VALUE`, measured at the chosen code with tz at its middle code 8. The trim then also computes tz from the fixed law of the zero-TC sink, rc = r_u (60 - tz) with a PTAT share of 2.85/8, taking the PTAT part from the outputs' current that the binary law predicts at the chosen code. tz is rounded as the code is, and printed on a second line (`tz N`). A tz computed beyond 0 or 15 is set to the end code while the law predicts isnkz there within 4 % of 1.00 uA, and the part is rejected otherwise. Verification then covers isnkz as well, at both chosen codes. A record of the four outputs alone is trimmed as before.

A garbled or incomplete record ends the program with exit code 2. The trim bench (`python3 -m benches.trim`, run by signoff from the project's root) applies the same flow to the transistors, one ngspice session a mismatch sample, driven in pipe mode: code 16, the computed code, isnkz there at tz 8, the computed tz, then the neighbouring codes up to the two around 1.00 uA for the centring code. In the same session it sweeps the temperature from 27 C up to 125 C and down to -40 C at both chosen codes, and prints isnkz at 27 C, -40 C and 125 C, its drift (max - min over the sweep, against its value at 27 C) and tz. A part rejected on either code is shown at the end code nearest the computed one, and a rejected tz is printed as computed, beyond 0 to 15.

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, the top level, and the macro's xschem symbol with its generator |
| benches | plain ngspice decks for the rows of the specification and the curves, their shared fixture and control steps, the block fixtures of the model, and the scripts of the trim and model benches |
| dartrim | the production trim, the model and its mismatch spread |
| layout | one script a block that draws it, the macro's assembly script, the shared drawing primitives, the Magic script that writes the lef, and the one that renders the pictures |
| lef | the macro's lef abstract, generated by `make lef` and committed |
| records | the configurations and scripts of the records kept outside CI: crossings, operating point, curves, yield and the datasheet's table |
| signoff | the sign-off configurations of the whole circuit, of each drawn block and of the macro, the locked limits and the pending list |
| tests | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| doc | the datasheet and its curves, the design review table, the notes on design failures, the crossings, operating-point and yield records, and the pictures of the macro and the core |
