# Gayvar

Gayvar is a 500 mV voltage reference for a low-power radio SoC on SKY130, built from MOSFETs and poly resistors only. Two NMOS V_T-extractor generators make CTAT currents at different inversion levels, one in weak inversion (ctat_weak) and one in moderate-to-strong inversion (ctat_strong). A pfet_01v8_lvt mirror array subtracts a1 I1 from a2 I2 and drives the difference into R3, so that VREF = R3 (a2 I2 - a1 I1). The weak generator's M4 is 256 units, so that it stays in weak inversion (i_f below 1) at every corner and temperature. The strong generator's M4 is one unit of the same W=1.5 L=20 transistor, the point of the design tool's corner map with the least worst-corner TC that keeps 50 mV of headroom. The weight K between the two slopes is a ratio of matched elements: a2/a1 in half-current output fingers and R1/R2 in single resistor units. Each output finger's drain is held at its loop diode's gate by a small follower amplifier driving its cascode, so the mirror keeps its unit ratio at every temperature, and a cascoded NMOS flip subtracts a1 I1 at equal drain voltages. R3 ends in a 6-bit trim ladder at its ground end, and a 29 pF MIM capacitor filters VREF. An EN-gated start-up cell kicks each generator until its current passes a copy of the other's (near I1 = I2/8 and I2 = I1/4), biases the followers, and holds everything off while EN is low.

At production test the chip trims itself. The tester holds the die at 40 C, drives VTRIM with 500 mV, raises SEARCH and clocks 1 MHz into gayvar_trim, a small synthesised block beside the macro. It runs a successive approximation of the code with cmp_trim, an auto-zeroed comparator in the macro, while HALF bypasses a half-unit segment at the bottom of the ladder, so that the floor code that the search finds is the code nearest 500 mV in normal use. doc/trim_search.rst describes the search, its timing and its error budget.

```
                   VDD
                    |
      +-------------+-----------------------------------------+
      | mirror_sub: pfet_01v8_lvt units W=80 L=10             |
      |  loop diodes 8 units, copies 2   a1 = 1.5   a2 = 3.5  |
      |  PQ cascodes on P1, P2 held at DA1, DA2 by followers  |
      +--+--------+--------+--------+---+----------+----------+
         |DA1 DB1 |S1 NB1  |DA2 DB2 |S2 |a1 I1     |a2 I2
         |        |        |        |   v          |
   +-----+--------+--+  +--+--------+--+ M5 flip --+----------+----> VREF
   | ctat_weak       |  | ctat_strong  |  (sinks a1 I1 under MC)|
   | M4 = 256 units  |  | M4 = 1 unit  |                   R3 fixed, 266 u
   | weak inversion  |  | strong inv.  |                       |  RT
   +-----+-----------+  +------+-------+                   trim_ladder
         | SR1                 | SR2                      6 bits, 1..32 u,
       R1, 274 u             R2, 245 u                   half segment 1/2 u
         |                     |                         29 pF on VREF
   -----+---------------------+-----------------------------+----- VSS

   cmp_trim: VREF (gate) against VTRIM, auto-zeroed, on while EN_CMP is high -> CMP
   gayvar_trim (beside the macro): SEARCH, CLK, CMP -> TRIM5..0, HALF, EN_CMP, AZ, STROBE,
            DONE, FAIL, RANGE, CODE5..0

   startup: EN buffer, power-down of G1 G2 DA DB, a kick into S1 and S2
            until a copy of each generator's I_A beats a copy of the other's,
            and the bias BN of the followers
   (u = one res_high_po_1p41 L=10 unit, about 2.6 kohm; M4 unit nfet_01v8_lvt W=1.5 L=20)
```

ctat_weak, ctat_strong, mirror_sub and res_array are drawn in Magic Tcl and every bench of the reference simulates them extracted (capacitance). trim_ladder, startup and cmp_trim are not drawn yet and are simulated as schematics with estimated wire loads.

## Results

Figures from `signoff run signoff/gayvar.toml` in the CI run of commit 29ea322 on a clean clone (3987 s, far over our 30-minute aim). Its benches simulate the extracted core (ctat_weak, ctat_strong, mirror_sub and res_array from their layouts, capacitance only) with trim_ladder, startup and cmp_trim as schematic netlists. signoff's own table calls every figure of a configuration of kind models "met on the schematic", whatever the cells. The model rows compare the SystemVerilog model, fitted at each corner, with that extracted core. Where a row takes mismatch samples, the worst sample of that corner is given. The datasheet, doc/datasheet.md, gives min, typ and max with each figure's source.

| Row | Limit | tt | slow | fast | Status |
| --- | --- | --- | --- | --- | --- |
| tc, box TC -40 to 85 C after trim at 40 C (ppm/C) | at most 175 | 21.08 | 29.30 | 30.31 | met |
| tc_typical (stretch, ppm/C) | at most 50 | 21.08 | | | met |
| k_agreement, bench tc's least-TC K against the design table's 2.5367 (our own row) | 2.486 to 2.587 | 2.5750 | | | met |
| sigma, untrimmed VREF sigma/mean, 40 samples, 40 C | at most 0.015 | 0.0067 | | | met |
| trim_reach, error at the best code, 20 samples, 40 C (%) | at most 0.25 | 0.160 | 0.171 | 0.165 | met |
| trim_step, largest step, 20 samples, 40 C (%) | at most 0.5 | 0.385 | 0.385 | 0.385 | met |
| trim_switch, worst RON over one step (LSB) | at most 0.25 | | 0.086 | | met |
| line, 1.4 to 1.8 V, worst of -40 and 85 C (mV/V) | at most 50 | 0.73 | 0.90 | 0.44 | met |
| iq, 1.8 V, 27 C (uA) | at most 8 | 3.78 | | | met |
| startup, settling after the supply ramp, -40 and 85 C, 10 samples each (us) | at most 200 | | 183.6 | | met |
| zero_state, settling from both generators off with VC1 and VC2 at either rail (us, our own row) | at most 200 | 117.3 | 186.1 | 93.8 | met |
| function_typical, untrimmed VREF at 40 C (mV) | 490 to 510 | 501.6 | | | met |
| function_corners, untrimmed VREF (mV) | 430 to 570 | 501.6 | 510.6 | 499.0 | met |
| stability_weak, phase margin (deg) | at least 45 | 64.8 | 65.7 | 71.8 | met |
| stability_strong, phase margin (deg) | at least 45 | 72.1 | 72.2 | 70.4 | met |
| model_agreement, model against the extracted core over -40 to 85 C at the trimmed code (mV) | at most 2 | 0.230 | 0.208 | 0.217 | met |
| ladder_dnl, one code step of R3 against one unit, model bench (LSB, our own row) | at most 0.5 | 0.004 | 0.011 | 0.003 | met |
| noise (stretch), at 10 kHz (uV/rtHz) | at most 1 | 0.39 | | | met |
| psrr_low, supply rejection at 100 Hz (dB, our own row) | at least 26 | 74.0 | 49.9 | 73.8 | met |
| min_supply, lowest supply for VREF within 1 % of its 1.8 V value, worst of -40 and 85 C (V, our own row) | at most 1.4 | 1.20 | 1.25 | 1.17 | met |
| search_error, VREF after the trim search against 500 mV with 3 sigma of VREF's noise, 4 samples, 40 C (%, our own row) | at most 0.3 | 0.205 | 0.170 | 0.189 | met |
| search_time, SEARCH to DONE at 1 MHz, 4 samples, 40 C (us, our own row) | at most 2500 | 1647.0 | 1647.2 | 1647.0 | met |
| half_step, the half segment's step against half a unit, trim_ladder alone (LSB, our own row) | at most 0.05 | 0.00004 | 0.00013 | 0.00006 | met |
| cmp_offset, cmp_trim's residual offset, mean and 3 sigma of 40 samples (uV, our own row) | -250 to 250 | -28.0 to 2.9 | -32.3 to -7.2 | | met |
| cmp_decision, wrong decisions at 0.1 mV of overdrive (our own row) | 0 | 0 | 0 | 0 | met |
| cmp_level, OUT's departure from its rail (mV, our own row) | at most 50 | 0.25 | 0.08 | 0.27 | met |
| cmp_off_current, cmp_trim with EN_CMP low and VTRIM floating (nA, our own row) | at most 20 | 0.13 | 0.09 | 2.23 | met |
| cmp_kick, VREF at a strobe against idle (uV, our own row) | at most 100 | 13.9 | 7.1 | 15.2 | met |

The same run prints, with no limit, the supply rejection at 1, 10 and 100 kHz, R3, the output resistance and pole, the rms noise from 0.1 to 10 Hz and from 10 Hz to 100 kHz, and the EN-low supply current; the datasheet gives them.

The TC rows are met with a wide margin but miss our own aim of 15 ppm/C at tt and slow and 25 at fast. With the mirror exact, what is left is the curvature of K V_G2 - V_G1 and the move of the least-TC K between corners. Bench tc finds the extractors' own least-TC K from V(SR1) and V(SR2) of its sweep: 2.575, 2.540 and 2.658 at tt, slow and fast in the CI run, so no single K suits all three. K = a2 R1 N1 / (a1 R2 N2) = 3.5 x 274 / (1.5 x 245) = 2.610 sits between slow's and fast's least-TC K, which balances the two outer corners, and the curvature left at tt is about +0.5 ppm/C2 (a quadratic fit of the same sweep). The design table's corner map, solved from exact-mirror figures, chose the single-unit strong M4: every stack of the unit and every other weak M4 count gave a higher worst-corner TC or broke the headroom or weak-inversion limits. Each attempt and its figures are in "TC attempts" below.

The corners are tt (1.8 V, 27 C), slow (ss, 1.4 V, -40 C, high resistors and capacitors) and fast (ff, 1.8 V, 85 C, low resistors and capacitors). A row with its own temperature or supply runs there at each of its corners. Two circuit faults are planted in signoff/gayvar.toml. The weak generator without its kick turns the startup row into a failing one (1149 us, the run length, at slow). The trim ladder's 2^4 segment one unit short fails ladder_dnl at 1.02 LSB in the model bench. A logic fault in signoff/gayvar_trim.toml inverts the comparator's sense in a copy of gayvar_trim, and its logic bench then reads 1217 failed checks. signoff's fault check passes on all three.

The model bench also prints the model's error at the other supply end (at most 0.56 mV, at 1.4 V at fast) and over a 10 us supply ramp, where the model settles 1.1 to 5.0 us before the transistors. doc/model.rst describes the model and its fit, and doc/records.rst holds the long records made with it: TC at all 64 codes, VREF over temperature and supply, and the trim transfer curve.

Outside CI, on the sizes of the previous landing (R3's fixed part at 247 units and no half segment, otherwise as now) with the four drawn cells extracted: `signoff sim signoff/gayvar.toml trim --corner tt --samples 200 --at temp=40` gives a sigma/mean of 0.628 %, and the sensitivity sum of every transistor's V_T mismatch is 0.625 % (doc/sigma_attempts.rst). Bench tc with 30 mismatch samples (`signoff sim signoff/gayvar.toml tc --corner tt,slow,fast --samples 30`) gives 17.2 to 45.8 ppm/C at tt, 11.3 to 36.4 at slow and 29.1 to 43.5 at fast. The start-up rows, judged on 10 samples, were run with 200: `signoff sim signoff/gayvar.toml startup --corner slow --samples 200 --at temp=-40,85` reads 160.1 to 163.7 us at -40 C (mean 161.9, sigma 0.62) and 153.0 to 154.5 us at 85 C (mean 153.7, sigma 0.26), and `signoff sim signoff/crossings.toml startup --corner fs_hot --samples 200` reads 138.7 to 152.8 us (mean 146.3, sigma 2.4). Each mean lies at least 22 sigma below the 200 us limit.

### TC attempts

Each attempt below changed the sizes and was judged by bench tc. "V(SR) map" means the box TC of K V(SR2) - V(SR1) from one tc run, swept over K in Python, which predicts VREF's TC well at tt and slow and reads about 7 ppm/C low at fast.

| Attempt | Strong M4, R1 / R2 / R3 fixed | Netlists | TC tt / slow / fast (ppm/C) |
| --- | --- | --- | --- |
| 1. Exact mirror, K kept at 2.76 | 2 in series by 3, 261 / 221 / 246 | ctat and res_array extracted, mirror_sub schematic | 150.4 / 160.6 / 118.8 |
| 1a. The same, best common K by the V(SR) map | as 1 | as 1 | 35.7 / 41.5 / 41.6 (map) |
| 2. Single-unit strong M4 from the corner map | 1 unit, 261 / 225 / 231 | all four cells extracted | 19.1 / 29.5 / 32.4 |
| 3. Resistors 5 % up for IQ, K re-set | 1 unit, 274 / 243 / 259 | all four extracted (CI run, stopped in bench trim) | 25.7 / 35.5 / 26.1 |
| 4. K re-set on attempt 3's tc run | 1 unit, 274 / 247 / 266 | all four extracted (CI run, stopped after bench trim) | 18.9 / 26.8 / 33.4 |
| 5. K re-set on attempt 4's tc run, allowing for the map's offset at fast | 1 unit, 274 / 245 / 266 | all four extracted (CI run) | 21.1 / 29.3 / 30.3 |

Other strong M4 shapes were tried on the V(SR) map with the schematic ctat_strong: 1 in series by 2 gave 45.0 / 48.7 / 48.8, 2 by 2 gave 20.4 / 29.4 / 29.4 and 2 by 1 put VREF above the trim range at every corner (578 mV at code 0, fast) with a least-TC K outside the searched 1.5 to 3.5. The aim of 15 / 15 / 25 is missed at slow (and at fast by the map's offset) after these attempts, because the least-TC K moves by about 4.5 % from slow to fast, a resistor-corner and process effect that one K can only split.

### Crossings and blocks

`signoff/crossings.toml` keeps the crossings of the ranges that once failed and were mended, and runs on the same extracted core. `signoff/headroom.toml` holds the headroom of the core at slow and cold on the schematic netlists, since its bench probes each device by its schematic name.

| Configuration | Row | Corner | Limit | Figure | Status |
| --- | --- | --- | --- | --- | --- |
| crossings | startup_fs_hot, 10 samples (us) | fs, 1.4 V, 85 C | at most 200 | 159.4 | met |
| crossings | line_kick_floor (mV/V) | sf, 1.8 V, 85 C and ff with high resistors, 1.8 V, 85 C | at most 50 | 0.44 | met |
| headroom | headroom_margin, least V_DS past V_DSsat = U_T (sqrt(1 + i_f) + 3) (mV) | slow | at least 50 | 81.3 | met |
| headroom | headroom_droop, VREF from 1.8 to 1.3 V (%) | slow | at most 1 | 0.24 | met |
| headroom | weak_inversion, g_m/I_D of weak M4 over the weak-inversion plateau, -40 and 85 C | tt, slow and fast | at least 0.83 | 0.855 | met |

The other crossings were run once with benches startup, line and loop and met every limit on the schematic core: ss at 85 C, ff at -40 and 85 C at 1.4 V, sf and fs at both ends at 1.4 V, ss with low resistors and ff with high resistors at both ends. The worst were 146 us of settling (ss, 85 C), 2.2 mV/V of line regulation (ss, low resistors, -40 C) and 67 deg of phase margin.

Each drawn cell also signs off alone, on its extracted layout, with zero DRC errors and an LVS match:

| Configuration | Row | tt | slow | fast |
| --- | --- | --- | --- | --- |
| signoff/ctat_weak.toml | extractor.error_mv, V(SR) against a replica M4 (mV, -0.5 to 0.5) | -0.0008 | -0.0003 | -0.0239 |
| signoff/ctat_strong.toml | extractor.error_mv (mV, -0.5 to 0.5) | -0.0138 | -0.0128 | -0.0296 |
| signoff/res_array.toml | resistor_ratio, worst R2/R1 and R3/R1 error (%, at most 0.1) | 4.2e-10 | 2.7e-10 | 2.6e-10 |
| signoff/mirror_sub.toml | output_matching, sigma/mean of a2 I2 - a1 I1 over 40 samples (at most 0.01) | 0.0046 | | |
| signoff/mirror_sub.toml | mirror_drift, the output error's spread over -40, 27 and 85 C with the currents held (%, at most 0.25, our own row) | 0.011 | 0.012 | 0.033 |

The search logic signs off in signoff/gayvar_trim.toml, on its RTL and on the block that the kit's stock OpenROAD flow routes on sky130_fd_sc_hd:

| Row | Limit | Figure |
| --- | --- | --- |
| logic_bench, failed checks against the model, comparator offset 0.25 mV either way | 0 | 0 of 679438 checks |
| reset_unknown, X or Z output bits after RST_N, CLK held and running | 0 | 0 (91 output changes read) |
| setup_slow and hold_slow, ss, 1.4 V, -40 C, 1 MHz, 5 % derate (ns) | at least 0 | 394.0 and 1.11 |
| setup_fast and hold_fast, ff, 1.95 V, -40 C (ns) | at least 0 | 398.2 and 0.21 |
| drc_route, drc_gds, antenna, antenna_pins | 0 | 0, 0, 0, 0 |
| cell_count and area (no limit) | | 335 cells, 2556 um2 |

The layout fault (one R2 unit wired into R1's string) passes LVS, since series resistors merge, and is caught by resistor_ratio at 0.88 %.

doc/extraction_review.rst, on the previous landing's sizes (R3's fixed part at 247 units), reads the four extracted netlists against their schematics (every active unit is there at its size, and netgen matches each cell) and lists the capacitance that extraction adds: 2.39 pF on X of ctat_weak from the wiring of its 256 M4 units, 0.78 and 0.93 pF on the mirror's loop diodes DA1 and DA2, 231 and 458 fF on S of the two generators, and under 4 fF on each port of res_array. It reruns loop and startup at slow on the schematic netlists beside the CI run's extracted ones. No row moved by as much as a tenth of its margin: the worst start-up of 20 samples by +2.7 us (163.0 against 160.3 us), and the phase margins by -1.5 deg (weak) and -0.5 deg (strong) in a sweep of 400 points a decade, which bench loop's 20 points a decade read as +1.3 and +0.3 deg.

![VREF against temperature after trim, bench tc, extracted core](doc/plots/vref_temperature.png)

![Start-up at slow, 1.4 V, -40 C: supply ramp, EN restart and a 2 us EN pulse, bench startup, extracted core](doc/plots/startup.png)

![Trim search at tt, 40 C, mismatch sample 1: VREF against VTRIM, the trial code, the search pins and the first decision, bench search, extracted core with trim_ladder, startup and cmp_trim as schematics and gayvar_trim's RTL in Icarus](doc/plots/search.png)

![ctat_weak as drawn](doc/plots/ctat_weak.png) ![ctat_strong as drawn](doc/plots/ctat_strong.png)

![res_array as drawn](doc/plots/res_array.png) ![mirror_sub as drawn](doc/plots/mirror_sub.png)

Everything not yet built or met is listed, with its reason, in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| VDD | supply | 1.4 to 1.8 V |
| VSS | ground | |
| EN | input | high enables the reference, VDD logic |
| TRIM5..TRIM0 | input | trim code from gayvar_trim, 100000 is the untrimmed middle code, VDD logic |
| HALF | input | high bypasses the ladder's half segment, from gayvar_trim during a search, VDD logic |
| VREF | output | 500 mV after trim at 40 C, drives an nfet_01v8 input pair and its wire, no DC load |
| VTRIM | input | the tester's 500 mV during a search, may float otherwise |
| EN_CMP, AZ, STROBE | input | cmp_trim's power, auto-zero and latch, from gayvar_trim, low outside a search, VDD logic |
| CMP | output | high when VREF is above VTRIM, held from one STROBE to the next, to gayvar_trim |

gayvar_trim (logic/gayvar_trim.sv) has CLK, RST_N, EN, SEARCH, CMP and TRIM_IN[5:0] in, and TRIM[5:0], HALF, EN_CMP, AZ, STROBE, DONE, FAIL, RANGE and CODE[5:0] out. With SEARCH low it passes TRIM_IN to TRIM and holds HALF low with no clock, so the static code of normal use comes through it.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `cells/src/*.cell` | device list of each leaf cell, with the reason for each size beside it (hand-written) |
| `cells/*.sch`, `cells/*.sym` | xschem schematics and symbols, generated from the device lists by `scripts/mkschem.py` |
| `spice/gayvar.spice` | hand-written top: `gayvar_core` with the seven leaves and named wire loads between blocks, and `gayvar`, which joins S to G of each generator |
| `spice/bench_load.spice`, `spice/trim_code.spice`, `spice/extractor_fixture.spice`, `spice/sweep_start.spice` | stimulus and loads of the benches: an nfet_01v8 input pair with its wire on VREF, the trim pins driven from a code through 1 kohm, the search pins held low as gayvar_trim leaves them outside a search, the PMOS load and replicas of the extractor benches, and the nodesets from which the code sweeps start |
| `benches/` | ngspice benches, one a figure group, and the resistor-type decks; `benches/model/` holds the model bench's block decks and `benches/search/` the search bench's decks and its clock wrapper of gayvar_trim |
| `logic/` | gayvar_trim in SystemVerilog, its self-checking Icarus bench and reset test, and its stock OpenROAD flow (`logic/flow/`) |
| `model/` | the real-number SystemVerilog model (`gayvar_model.sv`), its Icarus bench and the records bench |
| `layout/` | Magic Tcl scripts of the drawn cells (ctat_weak, ctat_strong and mirror_sub with their shared procs, res_array), run by `make layout` |
| `acm/` | the ACM and Pelgrom design tool, `python3 -m acm`: fits of the kit's devices, extractor and VREF predictions, sigma shares, headroom at slow and cold, and proposed sizes |
| `scripts/` | start-up figures, the TC bench's extracted-netlist check, the schematic generator (which also refuses net names that differ only in case), the model bench and its fit, the model's records, the search bench, the logic's benches and flow reader, the datasheet's table and plots, the layout plots and the extraction summary |
| `signoff/` | the locked limits, the configurations (gayvar, crossings, headroom, gayvar_trim for the search logic and one for each drawn cell) and the pending list |
| `doc/` | the datasheet, design review table, the design tool's generated table, sizing and K sweep records, resistor choice, the layout notes, the extraction review, the model and its records, the trim search and cmp_trim, and the notes on each design failure |
| `tests/` | tests of the scripts and the design tool, their cases and the planted faults |

## Benches

| Bench | Figures | What it does |
| --- | --- | --- |
| startup | settle_us, vref_mv, iq_ua, iq_off_ua | ramps VDD in 10 us with EN high, holds EN low for 100 us at 350 us and raises it, pulses EN low for 2 us at 800 us; every enabled interval lasts at least 300 us. At the end of each interval VREF must lie in 430 to 570 mV, both kick gates must sit within 0.15 V of VDD and both generators must pass the window below (V(SR1) above 0.16 V, V(SR2) above 0.31 V). settle_us is the worst time from an edge to the last exit from 1% of the run's final VREF, and the whole run length if any check fails. Currents come from the transient. iq_off_ua is taken 99 us after EN falls, which at tt and slow is before the current has settled, so the output bench gives the EN-low current |
| trim | vref_untrimmed_mv, trimmed_error_pct, step_pct | all 64 codes in one DC sweep, each started from nodesets of one operating point of the sample; kicks and generators are checked at every code and the VREF window at the middle code |
| tc | tc_ppm, k_least, k_slope, tc_least | best code at 40 C, searched from nodesets as in trim, then VREF from -40 to 85 C, and from V(SR1) and V(SR2) of the same sweep the K that gives K V(SR2) - V(SR1) its least box TC, the slope ratio at 40 C and that least TC. The row is judged only on extracted ctat_weak, ctat_strong, mirror_sub and res_array: its post step fails on schematic netlists and reports the schematic figure |
| line | lr_mv_per_v, min_supply_v | VDD from 1.4 to 1.8 V at the middle code, with VREF against the supply in line.dat, then down from 1.4 to 1.0 V for the lowest supply with VREF within 1% of its 1.8 V value |
| loop | pm_weak_deg, pm_strong_deg | each loop broken from S to G by voltage and current injection with the DC loop closed |
| ladder | ron_over_step, half_step_lsb, half_error_lsb | trim_ladder alone, every pass and bypass switch against one LSB, and the half segment's step against half a unit |
| noise | vn_10k_uv, vn_low_uv, vn_wide_uv | .noise at the middle code: the density at 10 kHz and the rms noise from 0.1 to 10 Hz and from 10 Hz to 100 kHz, with the output density in noise.dat |
| output | psrr_100_db, psrr_1k_db, psrr_10k_db, psrr_100k_db, r3_kohm, rout_kohm, pole_khz, c_vref_pf, iq_off_na | at the middle code: supply rejection by .ac from the supply source behind its 10 ohm, R3 from a replica res_array and trim_ladder at the same code held at 500 mV, the output impedance from an AC current into VREF (its value at 1 Hz and its 3 dB pole), then the supply current from a settled transient with EN held low |
| headroom | margin_mv, margin_bsim_mv, gate_room_mv, droop_pct | least V_DS past V_DSsat of the core devices that are not diode-connected, room of G under VDD, and the fall of VREF from 1.8 to 1.3 V. margin_mv takes V_DSsat = U_T (sqrt(1 + i_f) + 3) with i_f from each device's g_m/I_D and the design tool's n, margin_bsim_mv takes BSIM4's vdsat, and the log names the worst device |
| inversion | gmid_ratio, gmid_weak, gmid_plateau, if_weak, m4_na | the g_m/I_D of weak M4 in the running reference at the middle code, over that of one M4 unit at 1 pA (the weak-inversion plateau), with the i_f that the ratio implies and M4's current; the ratio reads 0 outside the window |
| ctat_weak, ctat_strong | error_mv | one extracted generator with S joined to G, a kit PMOS load and R: V(SR) against a replica of M4 at the loop's I_B, corrected for the load's own error |
| res_array_ratio | ratio_error_pct, r1_kohm | the extracted array with every string at 500 mV: R2/R1 and R3/R1 against their unit counts |
| mirror | iout_na, error_pct, headroom_mv, error_m40_pct, error_27_pct, error_85_pct, drift_pct | mirror_sub alone with the generators' tt, 27 C currents on its loop diodes, S held at its loop voltage, M2a replicas on NB, a copy of the start-up cell's bias stack on BN and VREF held at 500 mV: the output current, its error from the unit counts' ratio, and the least V_SD of the output fingers and cascodes at the corner's temperature (iout_na is 0 unless the error is within 5% and every one keeps 100 mV); then the same currents at -40, 27 and 85 C, printing each output finger's V_SD beside its loop diode's V_SG, and the spread of the three errors |
| zero_state | settle_us, settle_high_us, settle_low_us, vref_high_mv, vref_low_mv | the supply already up, both generators in their zero-current state (G and S at ground, the loop diodes' gates at VDD) and the output cascode gates VC1 and VC2 at VDD, then at VSS: the time for VREF to come within 1 % of its final value, failing unless both generators run, both kicks have let go and VREF is in its window |
| model | max_error_mv, supply_error_mv, ramp_error_us, ladder_dnl_lsb and the fit's figures | a command bench, scripts/model_bench.py: block runs of benches/model at the corner, the fit, the model in Icarus (trim at 40 C, both supply ends, EN edge, supply ramp), then the whole reference at the model's trimmed code over temperature at 1.4 and 1.8 V |
| search | error_pct, error_noiseless_pct, search_us, search_code, best_code, code_miss, range_flag, vn_rms_uv | a command bench, scripts/search_bench.py, at 40 C: one deck sweeps all 64 codes in normal mode and runs .noise, the other runs the search on transistors with gayvar_trim in Icarus through d_cosim, on the same sample. error_pct is the final VREF's error from 500 mV with three times VREF's rms noise (0.1 Hz to 100 kHz) added, and reads over 100 unless DONE rose, FAIL stayed low, the code bits sit at logic levels and the window holds at the end |
| cmp_offset, cmp_decision, cmp_kick | offset_uv; wrong_decisions, level_mv, iq_off_na, iq_search_ua; kick_uv | cmp_trim alone: its trip point against the 500 mV behind R3 by successive decisions, and six decisions at 0.1 and 50 mV of overdrive in the search's timing with its supply currents; then the whole reference with cmp_trim cycling and VTRIM at VREF's own value, VREF at each strobe against idle |
| trim_logic, trim_reset, trim_flow (signoff/gayvar_trim.toml) | logic_failures, logic_checks; reset_xz, reset_value_errors, reset_changes; slack at slow and fast, DRC, antenna, cells, area | command benches of scripts/trim_logic_bench.py: gayvar_trim against the model in Icarus, the reset test, and the stock OpenROAD flow on sky130_fd_sc_hd with the final timing at slow and fast |

The line, tc, loop, noise, output and headroom benches apply the same window at their operating point and print a failing figure outside it. The output bench also checks that VREF and both generators are down with EN low.

The window is VREF within 430 to 570 mV, both kick gates within 0.15 V of VDD, V(SR1) above 0.16 V and V(SR2) above 0.31 V. V(SR) is the drop on the generator's R, so each threshold certifies a share of that generator's current. V(SR1) falls from 380 mV at slow and -40 C to 180 mV at sf and 85 C, so no one threshold on it certifies half of I1 everywhere, and 0.16 V is as high as the hot crossings allow. The shares below come from V(SR) in a DC temperature sweep at the middle code on the schematic netlists.

| Corner, temperature | V(SR1) (mV) | I1 certified | V(SR2) (mV) | I2 certified |
| --- | --- | --- | --- | --- |
| tt, -40 / 27 / 85 C | 362 / 287 / 215 | 44 / 56 / 74 % | 591 / 560 / 529 | 52 / 55 / 59 % |
| slow, -40 / 85 C | 380 / 235 | 42 / 68 % | 606 / 543 | 51 / 57 % |
| fast, -40 / 85 C | 344 / 197 | 47 / 81 % | 578 / 517 | 54 / 60 % |
| fs_hot, sf_hot_high, ff_hot_highres, 85 C | 249, 180, 182 | 64, 89, 88 % | 562, 495, 489 | 55, 63, 63 % |

## Use

The project needs the SKY130 kit under `PDK_ROOT`, ngspice, xschem, Magic, Icarus Verilog, Verilator, Yosys, Python 3 with NumPy, pytest and matplotlib, and the sign-off tool `signoff`. `signoff` judges every row of the specification over the corners and mismatch samples, and checks DRC and LVS of the drawn cells. Its last line gives the verdict, and only SIGNOFF PASS is signed off.

Set up and test:

```
python3 -m pip install numpy pytest matplotlib && make netlists layout
make test
```

`make test` runs the tests of the scripts, the design tool and the model. Other targets:

```
make               # netlists, then the start-up bench at typical, which prints VREF (vref_mv) and IQ (iq_ua)
make model-check   # Verilator's lint of the model and of gayvar_trim, and Yosys's synthesis of the start-up timer and gayvar_trim
make logic-bench logic-reset logic-flow   # the search logic's Icarus bench, reset test and stock flow, in build/logic
make layout        # build/layout/*.mag from the Magic scripts
make design        # doc/design_table.rst: ACM fits, the corner map of curvature and K, Pelgrom shares and headroom, under a minute
make plot-runs     # the line and noise runs behind the plots, in build/plots
make plots         # the curve plots in doc/plots, from the last sign-off run and build/plots
make datasheet     # the electrical table of doc/datasheet.md, from the last run of each configuration
make layout-plots  # the layout plots in doc/plots
make records       # doc/records.rst and its plots: the model, fitted at each corner, at every trim code, temperature and supply, about 6 minutes
```

A whole sign-off is `signoff run signoff/NAME.toml` from the project's root for each configuration, and `.ci/run` does all of it as CI does.

## Not built, and not run

Every row, cell and fault of the specification is built, and so is the production trim search. The low-noise output filter follows in later work, as the specification says. trim_ladder, startup and cmp_trim are not drawn yet. Yosys does not synthesise the model's real-valued module, since its front end takes no run-time real; it synthesises the model's start-up timer, and Verilator's lint elaborates the whole file (doc/model.rst). The datasheet lists what is not characterised.

Three aims of our own are not reached on this landing. The TC aim of 15, 15 and 25 ppm/C is missed at slow and fast (see "TC attempts"). Start-up at slow and 1.4 V takes up to 183.6 us over 10 samples at -40 and 85 C (CI run), within the 200 us limit but over our aim of 170 us, because the cascoded flip and the followers settle after the generators (failure note "Start-up slowed by the flip and the followers"). The CI run takes longer than its 30-minute aim. Nodesets on the mirror's own nodes now start each code of the trim, TC and search sweeps near its answer, so that a trim sample at tt takes 26 to 40 s (`signoff sim` of bench trim, four samples side by side) where it took 166 to 311 s in the CI run of 767c44d, by gmin stepping at every code (failure note "Search bench stopped by its own time limit in CI"); the TC bench's temperature sweep, the model bench's decks and each search transient still take minutes a run. The CI run of a29c4ef on a clean clone took 3493 s on this machine, against 5464 s for 767c44d, and .ci/run prints its own run time. The 30-sample TC run outside CI was started on these sizes and stopped to give the CI run the machine, so the mismatch spread of TC after trim is not known for this landing.
