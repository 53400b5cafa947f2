# Gayvar

Gayvar is a 500 mV voltage reference for a low-power radio SoC on SKY130, built from MOSFETs and poly resistors only. Two NMOS V_T-extractor generators make CTAT currents at different inversion levels, one in weak inversion (ctat_weak) and one in moderate-to-strong inversion (ctat_strong). A pfet_01v8_lvt mirror array subtracts a1 I1 from a2 I2 and drives the difference into R3, so that VREF = R3 (a2 I2 - a1 I1). The ratio of the two slopes is set by a2/a1 in whole output fingers and by R1/R2 in single resistor units. R3 ends in a 6-bit trim ladder at its ground end, and a 29 pF MIM capacitor filters VREF. An EN-gated start-up cell kicks each generator out of its zero-current state and holds both off while EN is low.

```
                   VDD
                    |
      +-------------+----------------------------------+
      | mirror_sub: pfet_01v8_lvt units, W=20 L=20     |
      |  loop diodes and copies     a1 = 4     a2 = 6  |
      +--+--------+--------+--------+---+---------+----+
         |DA1 DB1 |S1 NB1  |DA2 DB2 |S2 |a1 I1    |a2 I2
         |        |        |        |   v         |
   +-----+--------+--+  +--+--------+--+ M5 flip --+---------+----> VREF
   | ctat_weak       |  | ctat_strong  |  (sinks a1 I1)       |
   | M4 = 24 units   |  | M4 = 1 unit  |                  R3 fixed, 245 u
   | i_f near 0.2    |  | i_f near 6   |                      |  RT
   +-----+-----------+  +------+-------+                  trim_ladder
         | SR1                 | SR2                     6 bits, 1..32 u
       R1, 210 u             R2, 216 u                  29 pF on VREF
         |                     |                            |
   -----+---------------------+----------------------------+----- VSS

   startup: EN buffer, power-down of G1 G2 DA DB, kick into S1 and S2
            until the sense PMOS on DA1 and DA2 reports current
   (u = one res_high_po_1p41 L=10 unit, about 2.6 kohm)
```

## Results

Figures from this landing's `signoff run signoff/gayvar.toml` on the schematic netlists of the six leaf cells (source: schematic). No figure comes from an extracted layout or from the model yet. Where a row takes mismatch samples, the worst sample of that corner is given.

| Row | Limit | tt | slow | fast | Status |
| --- | --- | --- | --- | --- | --- |
| tc, box TC -40 to 85 C after trim at 40 C (ppm/C) | at most 175, extracted core | 70.4 | 65.6 | 92.8 | pending: the row is judged on the extracted core only, which is not drawn yet; figures are the schematic's |
| tc_typical (stretch, ppm/C) | at most 50 | 70.4 | | | pending with tc; missed on the schematic |
| sigma, untrimmed VREF sigma/mean, 40 samples, 40 C | at most 0.015 | 0.0141 | | | met |
| trim_reach, error at the best code, 20 samples, 40 C (%) | at most 0.25 | 0.174 | 0.163 | 0.150 | met |
| trim_step, largest step, 20 samples, 40 C (%) | at most 0.5 | 0.404 | 0.402 | 0.406 | met |
| trim_switch, worst RON over one step | at most 0.25 | | 0.085 | | met |
| line, 1.4 to 1.8 V, worst of -40 and 85 C (mV/V) | at most 50 | 12.2 | 13.7 | 10.6 | met |
| iq, 1.8 V, 27 C (uA) | at most 8 | 4.82 | | | met |
| startup, settling after the supply ramp, -40 and 85 C, 10 samples each (us) | at most 200 | | 137.2 | | met |
| function_typical, untrimmed VREF at 40 C (mV) | 490 to 510 | 500.1 | | | met |
| function_corners, untrimmed VREF (mV) | 430 to 570 | 499.9 | 506.3 | 500.5 | met |
| stability_weak, phase margin (deg) | at least 45 | 82.8 | 84.6 | 83.7 | met |
| stability_strong, phase margin (deg) | at least 45 | 81.4 | 83.9 | 79.7 | met |
| model_agreement (mV) | at most 2 | | | | pending: the model is not built yet |
| noise (stretch), at 10 kHz (uV/rtHz) | at most 1 | 0.760 | | | met |

The corners are tt (1.8 V, 27 C), slow (ss, 1.4 V, -40 C, high resistors and capacitors) and fast (ff, 1.8 V, 85 C, low resistors and capacitors). A row with its own temperature or supply runs there at each of its corners. The planted fault (the weak generator without its kick) turns the startup row into a failing one, and signoff's fault check passes.

![VREF against temperature after trim, bench tc, schematic](doc/plots/vref_temperature.png)

![Start-up at slow, 1.4 V, -40 C: supply ramp, EN restart and a 2 us EN pulse, bench startup, schematic](doc/plots/startup.png)

Everything not yet built or met is listed, with its reason, in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| VDD | supply | 1.4 to 1.8 V |
| VSS | ground | |
| EN | input | high enables the reference, VDD logic |
| TRIM5..TRIM0 | input | static trim code, 100000 is the untrimmed middle code, VDD logic |
| VREF | output | 500 mV after trim at 40 C, drives an nfet_01v8 input pair and its wire, no DC load |

## Layout of the repository

| Path | Contents |
| --- | --- |
| `cells/src/*.cell` | device list of each leaf cell, with the reason for each size beside it (hand-written) |
| `cells/*.sch`, `cells/*.sym` | xschem schematics and symbols, generated from the device lists by `scripts/mkschem.py` |
| `spice/gayvar.spice` | hand-written top: `gayvar_core` with the six leaves and named wire loads, and `gayvar`, which joins S to G of each generator |
| `spice/bench_load.spice`, `spice/trim_code.spice` | stimulus and load of the benches: an nfet_01v8 input pair with its wire on VREF, and the trim pins driven from a code through 1 kohm |
| `benches/` | ngspice benches, one a figure group (startup, trim, tc, line, loop, ladder, noise) and the resistor-type decks |
| `layout/` | Magic Tcl scripts of the drawn cells, run by `make layout` (res_array so far, see doc/res_array.rst) |
| `acm/` | the ACM and Pelgrom design tool, `python3 -m acm`: fits of the kit's devices, extractor and VREF predictions, sigma shares, headroom at slow and cold, and proposed sizes |
| `scripts/` | start-up figures, the TC bench's extracted-netlist check, the schematic generator (which also refuses net names that differ only in case) and the datasheet plots |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | design review table, the design tool's generated table, sizing and K sweep records, resistor choice and the notes on each design failure |
| `tests/` | tests of the scripts, their cases and the planted fault |

## Benches

| Bench | Figures | What it does |
| --- | --- | --- |
| startup | settle_us, vref_mv, iq_ua, iq_off_ua | ramps VDD in 10 us with EN high, holds EN low for 100 us at 350 us and raises it, pulses EN low for 2 us at 800 us; every enabled interval lasts at least 300 us. At the end of each interval VREF must lie in 430 to 570 mV, both kick gates must sit within 0.15 V of VDD and both generators must carry more than half their current (V(SR1) above 0.15 V, V(SR2) above 0.22 V). settle_us is the worst time from an edge to the last exit from 1% of the run's final VREF, and the whole run length if any check fails. Currents come from the transient |
| trim | vref_untrimmed_mv, trimmed_error_pct, step_pct | all 64 codes in one DC sweep; kicks and generators are checked at every code and the VREF window at the middle code |
| tc | tc_ppm | best code at 40 C, then VREF from -40 to 85 C. The row is judged only on extracted ctat_weak, ctat_strong and res_array: its post step fails on schematic netlists and reports the schematic figure |
| line | lr_mv_per_v | VDD from 1.4 to 1.8 V at the middle code |
| loop | pm_weak_deg, pm_strong_deg | each loop broken from S to G by voltage and current injection with the DC loop closed |
| ladder | ron_over_step | trim_ladder alone, every pass and bypass switch against one LSB |
| noise | vn_10k_uv | .noise at the middle code |

The line, tc, loop and noise benches apply the same window at their operating point and print a failing figure outside it.

## Use

The project needs the SKY130 kit under `PDK_ROOT`, ngspice, xschem, Python 3 with NumPy, pytest and matplotlib, and the sign-off tool `signoff`. `signoff` judges every row of the specification over the corners and mismatch samples. Its last line gives the verdict, and only SIGNOFF PASS is signed off. This landing ends SIGNOFF OPEN, since the rows in `signoff/pending` are still open.

```
make          # netlists, then the start-up bench at typical, which prints VREF (vref_mv) and IQ (iq_ua)
make test     # tests of the scripts
make layout   # build/layout/res_array.mag from its Magic script
make plots    # the PNG plots in doc/plots, from the last sign-off run
make design   # doc/design_table.rst: ACM fits, curvature null, Pelgrom shares and headroom, about a minute
```

A whole sign-off is `signoff run signoff/gayvar.toml` from the project's root, and `.ci/run` does all of it as CI does.

## Not built yet

The drawn and extracted ctat_weak and ctat_strong in Magic Tcl, the ACM and Pelgrom design tool, the crossings run, the SystemVerilog model with its bench and fault, and the datasheet. res_array is drawn and signs off alone in `signoff/res_array.toml`, with the layout fault, but `signoff/gayvar.toml` does not use its layout yet. The model must hold a supply term fitted at 1.4 and 1.8 V and start its delay only when EN is high and VDD is valid.
The drawn and extracted core (ctat_weak, ctat_strong and res_array in Magic Tcl), the crossings run, the SystemVerilog model with its bench and fault, the layout fault and the datasheet. The model must hold a supply term fitted at 1.4 and 1.8 V and start its delay only when EN is high and VDD is valid.
