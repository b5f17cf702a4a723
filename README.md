# dartrim

dartrim is a trimmed PTAT bias-current reference for IHP SG13G2, built as a hard macro. It gives two cascoded 1.00 uA sinks and two cascoded 1.00 uA sources, proportional to absolute temperature, from a supply of 2.7 to 3.6 V. An enable input powers it down, and a five-bit static trim code, set once in production, centres the outputs. It serves the housekeeping blocks of a power-management chip that idles at tens of microwatts.

Four diode-connected npn13G2 units (Q1) and thirty-two (Q2) carry equal currents, which an NMOS pair and a PMOS mirror with wide-swing cascodes enforce. Their VBE difference, nf VT ln 8 or 54.8 mV at 27 C, stands across a trimmed rppd string in the emitters of Q2, so the loop current is nf VT ln(8)/R. PMOS copies of the loop current give the sources, and an NMOS mirror fed by a further copy gives the sinks.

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
                         │      vbp ◄── kick ──────│  senses a dead loop, pulls vbp down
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

The top level is `.subckt dartrim vdd vss en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1` in cells/dartrim.spice. It instantiates the five leaf blocks, each in its own file under cells/, and does not include them.

## Results

Every figure below comes from the schematic (no block is drawn yet), in one run of `signoff run signoff/dartrim.toml` on the circuits and benches as committed here, with ngspice 45 and the kit's models. The corners are tt (3.3 V, 27 C), slow_cold (ss, res, cap and hbt wcs, 2.7 V, -40 C) and fast_hot (ff, res, cap and hbt bcs, 3.6 V, 125 C). The mismatch rows use 20 fixed-seed samples at each of the three corners.

| Row | Limit | Worst | Where |
|---|---|---|---|
| main_typical | 0.95 to 1.05 uA | 0.9968 uA | tt, each output |
| main_corners | 0.95 to 1.05 uA | 0.9949 uA | fast_hot (0.9949 to 1.0006 over the corners) |
| iout_trimmed | 0.95 to 1.05 uA | 0.9949 uA | fast_hot |
| iout_trimmed_mismatch | 0.95 to 1.05 uA | 0.9866 uA | slow_cold, sample 19 (0.9866 to 1.0115 over 60 samples) |
| iout_trimmed_stretch (stretch) | 0.98 to 1.02 uA | 0.9866 uA | slow_cold, sample 19 |
| centre_code | 2 to 29 | 21.96 | slow_cold (9.35 at fast_hot) |
| centre_code_mismatch | 2 to 29 | 4.03 | fast_hot, sample 10 (4.03 to 25.43 over 60 samples) |
| line_regulation | under 2 %/V | 0.044 %/V | fast_hot |
| compliance | under 2 % | 0.0098 % | slow_cold at 2.7 V |
| supply_current | under 12 uA | 6.75 uA | tt |
| standby_current | under 100 nA | 2.4 nA | fast_hot at 125 C |
| startup | under 50 us | 41.0 us | slow_cold at 125 C (10 us ramp, 1 ms ramp and enable edge, -40 and 125 C) |
| loop_gain | under 0.8 | 0.660 | slow_cold |
| tc_across_codes | under 1 % | 0.41 % | slow_cold |
| ptat_ratio_stretch (stretch) | 1.6226 to 1.7934 | 1.7215 | fast_hot (1.7182 to 1.7215) |
| model_agreement | under 1.5 % | no figure | the model is not built yet |

The model row has no figure, because the Python model is not built yet. That row and every part of the specification still to be built are listed in signoff/pending, which CI prints.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches over the corners and mismatch samples and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (the kit's OSDI models are loaded by signoff).
- Python 3.11. pytest comes from pip.

## Use

Set-up and the two everyday commands:

```
make main    # the whole IP at the typical corner, trim search and the four outputs
make test    # installs pytest and runs the trim, bench and length tests
```

`make signoff` runs every configuration in signoff/ in full, as CI does with `.ci/run`.

## Production trim

The trim is Python product code in the package dartrim. `python3 -m dartrim.trim RECORD` reads the tester's record of the four outputs at code 16, computes the code from the fixed binary law R(code) = r_u (81 - code), and prints it. A code computed beyond 0 or 31 is set to the end code while the law predicts that code within 4 % of 1.00 uA, and the part is rejected otherwise. The record holds one `name value` pair a line, with currents in uA.

```
code 16
isnk0 0.921
isnk1 0.918
isrc0 0.923
isrc1 0.920
```

A garbled or incomplete record ends the program with exit code 2. The trim bench (`python3 -m dartrim.bench`, run by signoff) applies the same flow to the transistors, one ngspice session a mismatch sample.

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, and the top level |
| benches | plain ngspice decks for the rows of the specification, and their shared fixture and control steps |
| dartrim | the production trim and the trim bench |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| doc | the design review table and the notes on design failures |
