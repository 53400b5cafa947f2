# Gayvar, 500 mV MOSFET-only voltage reference, SKY130

Gayvar gives a 500 mV reference for a radio SoC from a 1.4 to 1.8 V supply, from -40 to 85 C, with about 4 uA of supply current. It has no bipolar device. Two NMOS V_T-extractor generators make CTAT currents at different inversion levels, a pfet_01v8_lvt mirror takes their weighted difference, and that current flows into a res_high_po resistor R3 whose lower end is a 6-bit trim ladder. The output is trimmed once, at 40 C, to the code nearest 500 mV. A 29 pF MIM capacitor filters VREF. A start-up circuit kicks both generators out of their zero-current state after power-up and after every EN edge.

## Block diagram

```
                VDD                                 VDD
                 │                                   │
       ┌─────────┴──┐  kick     ┌─────────────┐  ┌───┴──────────────┐
 EN ──►│ startup    ├──────────►│ ctat_weak   │◄►│ mirror_sub       │
       │ EN buffer, │  power-   │ I1, weak    │  │ pfet_01v8_lvt,   │  a2 I2 - a1 I1
       │ kicks      ├──down────►│ ctat_strong │◄►│ exact outputs    ├─────────────┬──────┬──► VREF
       └─────────┬──┘           │ I2, strong  │  └───┬──────────────┘             │      │
                 │              └──────┬──────┘      │                    R3, res_array  │
                 │               R1, R2, res_array   │                            │   ┌──┴───────┐
                 │                     │             │   TRIM5..0, HALF ──► trim_ladder │ cmp_trim │◄── VTRIM
                 │                     │             │                     29 pF  │   │ EN_CMP AZ├──► CMP
 VSS ────────────┴─────────────────────┴─────────────┴────────────────────────────┴───┴─STROBE───┴──

 beside the macro:  ┌──────────────────────────────────────────┐
 CLK, RST_N, EN ───►│ gayvar_trim                              ├──► TRIM5..0, HALF, EN_CMP, AZ, STROBE
 SEARCH, CMP ──────►│ successive approximation, MSB first      ├──► DONE, FAIL, RANGE, CODE5..0
 TRIM_IN5..0 ──────►│ TRIM = SEARCH ? trial : TRIM_IN          │
                    └──────────────────────────────────────────┘
```

## Pins

| Pin | Type | Description |
| --- | --- | --- |
| VDD | supply | 1.4 to 1.8 V |
| VSS | ground | |
| EN | digital input, VDD level | high runs the reference, low powers it down and holds VREF at 0 |
| TRIM5..TRIM0 | digital inputs, VDD level | trim code, TRIM5 the most significant; 100000 (32) is the untrimmed middle code, and each code adds one unit to R3. gayvar_trim drives them, from TRIM_IN outside a search |
| HALF | digital input, VDD level | high bypasses the half segment at the bottom of R3, VREF half a step low; gayvar_trim holds it high during a search and low otherwise |
| VREF | analog output | 500 mV after trim, for a high-impedance load (see Application notes) |
| VTRIM | analog input | the tester's 500 mV during a search; may float otherwise, and draws no DC current |
| EN_CMP, AZ, STROBE | digital inputs, VDD level | power, auto-zero and latch of cmp_trim, from gayvar_trim, low outside a search |
| CMP | digital output, VDD level | high when VREF is above VTRIM, held from one STROBE to the next |

gayvar_trim, the search logic, is a separate block from its own flow, placed beside the macro:

| Pin | Type | Description |
| --- | --- | --- |
| CLK | input | 1 MHz during a search; it may stop at any time |
| RST_N | input | asynchronous reset, active low |
| EN | input | the reference's EN; low at any time during a search aborts it with FAIL |
| SEARCH | input | high runs one search; low returns TRIM to TRIM_IN and HALF low at once, with no clock |
| TRIM_IN5..0 | inputs | the stored code for normal use |
| TRIM5..0, HALF, EN_CMP, AZ, STROBE | outputs | to the macro's pins of the same names |
| CMP | input | from the macro |
| DONE | output | high when a search has ended with a code |
| FAIL | output | high when EN fell during a search |
| RANGE | output | high when the result is code 63, or code 0 with VREF still above VTRIM there |
| CODE5..0 | outputs | the code nearest VTRIM, held until the next search or RST_N |

## Electrical characteristics

The corners are tt (1.8 V, 27 C), slow (ss, 1.4 V, -40 C, resistors and capacitors high) and fast (ff, 1.8 V, 85 C, resistors and capacitors low), as the specification sets them. A row with its own temperature or supply runs there at each of its corners. Three more corners hold the crossings of the ranges that once failed: fs_hot (fs, 1.4 V, 85 C), sf_hot_high (sf, 1.8 V, 85 C) and ff_hot_highres (ff, 1.8 V, 85 C, resistors and capacitors high). Min and max are over the corners and the mismatch samples that each row takes, and typ is the tt value.

Each row names its source. "Extracted core" is the whole reference with ctat_weak, ctat_strong, mirror_sub and res_array extracted from their layouts (capacitance only) and trim_ladder, startup and cmp_trim as schematics. "trim_ladder schematic alone" is the ladder on its own, in bench ladder, or with the extracted res_array in the model bench's ladder deck. "Schematic" is the whole reference on schematic netlists. "Drawn cell alone" is one drawn cell extracted in its own bench. "Model against the extracted core" is the SystemVerilog model, fitted at that corner from block runs, compared with the extracted core at its trimmed code. The source also names the bench whose run gave the line.

Supply rejection, integrated noise, R3, the output resistance and pole, the EN-low current and the lowest supply are characterisation lines. Of these, the supply rejection at 100 Hz (at least 26 dB, the specification's line limit of 50 mV/V as a ratio) and the lowest supply (at most 1.4 V, the bottom of the specified supply) are rows of our own with a limit, and the others are printed without one.

<!-- table: electrical -->

Written by scripts/datasheet.py from the values.csv that `signoff run` left in build/signoff for gayvar, gayvar_trim, crossings, headroom, ctat_weak, ctat_strong, res_array and mirror_sub. Typ is the value at tt (the mean of its samples where it has samples), and min and max span every corner and sample of the line. The source names the netlist and the bench of each line.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Output voltage, untrimmed | middle code, 40 C, tt | 501.6 | 501.6 | 501.6 | mV | extracted core, bench startup |
| Output voltage, untrimmed | middle code, each corner's supply and temperature, tt, slow and fast | 499 | 501.6 | 510.6 | mV | extracted core, bench startup |
| Output spread, untrimmed | middle code, 40 C, tt, sigma/mean of 40 samples | 0.6656 | 0.6656 | 0.6656 | % | extracted core, bench trim |
| Error from 500 mV after trim | best code, 40 C, tt, slow and fast, 20 samples each | 0.005711 | 0.07722 | 0.1706 | % | extracted core, bench trim |
| Trim step, largest | adjacent codes, relative to VREF, 40 C, tt, slow and fast, 20 samples each | 0.3737 | 0.3789 | 0.3854 | % | extracted core, bench trim |
| Trim switch resistance over one step | worst switch, slow | 0.0857 |  | 0.0857 | LSB | trim_ladder schematic alone, bench ladder |
| Temperature coefficient, box | -40 to 85 C, trimmed at 40 C, tt, slow and fast | 21.08 | 21.08 | 30.31 | ppm/C | extracted core, bench tc |
| Least-TC K of the extractors | from V(SR1) and V(SR2) over -40 to 85 C, tt | 2.575 | 2.575 | 2.575 | - | extracted core, bench tc |
| Temperature coefficient, box, stretch goal | -40 to 85 C, trimmed at 40 C, tt | 21.08 | 21.08 | 21.08 | ppm/C | extracted core, bench tc |
| Line regulation | VDD 1.4 to 1.8 V, middle code, -40 C, tt, slow and fast | 0.4432 | 0.7305 | 0.9048 | mV/V | extracted core, bench line |
| Line regulation | VDD 1.4 to 1.8 V, middle code, 85 C, tt, slow and fast | 0.02363 | 0.04477 | 0.391 | mV/V | extracted core, bench line |
| Lowest supply for VREF within 1 % of its 1.8 V value | middle code, -40 C, tt, slow and fast | 1.173 | 1.197 | 1.249 | V | extracted core, bench line |
| Lowest supply for VREF within 1 % of its 1.8 V value | middle code, 85 C, tt, slow and fast | 1 | 1.036 | 1.066 | V | extracted core, bench line |
| Supply rejection | 100 Hz, middle code, tt, slow and fast | 49.9 | 73.99 | 73.99 | dB | extracted core, bench output |
| Supply rejection | 1 kHz, middle code, tt, slow and fast | 47.03 | 59.41 | 61.25 | dB | extracted core, bench output |
| Supply rejection | 10 kHz, middle code, tt, slow and fast | 35.82 | 44.1 | 44.1 | dB | extracted core, bench output |
| Supply rejection | 100 kHz, middle code, tt, slow and fast | 31.57 | 44.15 | 44.15 | dB | extracted core, bench output |
| Supply current | enabled, 27 C, 1.8 V, tt | 3.778 | 3.778 | 3.778 | uA | extracted core, bench startup |
| Supply current, EN low | EN held low, each corner's supply and temperature, tt, slow and fast | 0.1771 | 0.5813 | 73.84 | nA | extracted core, bench output |
| Start-up time to within 1 % | 10 us supply ramp, -40 C, 1.4 V, slow, 10 samples | 178.6 |  | 183.6 | us | extracted core, bench startup |
| Start-up time to within 1 % | 10 us supply ramp, 85 C, 1.4 V, slow, 10 samples | 163.6 |  | 164.1 | us | extracted core, bench startup |
| Start-up time to within 1 % from the zero-current state | supply up, output cascode gates at VDD, then at VSS, tt, slow and fast | 93.83 | 117.3 | 186.1 | us | extracted core, bench zero_state |
| Phase margin, weak generator loop | middle code, tt, slow and fast | 64.83 | 64.83 | 71.76 | deg | extracted core, bench loop |
| Phase margin, strong generator loop | middle code, tt, slow and fast | 70.44 | 72.14 | 72.22 | deg | extracted core, bench loop |
| Output resistor R3 | middle code, a replica held at 500 mV, tt, slow and fast | 685.1 | 771.7 | 848.3 | kohm | extracted core, bench output |
| Output resistance | 1 Hz, middle code, tt, slow and fast | 685 | 771.5 | 846.9 | kohm | extracted core, bench output |
| Output pole | middle code, 29 pF filter and the bench load, tt, slow and fast | 5.442 | 6.809 | 8.657 | kHz | extracted core, bench output |
| Output noise density | 10 kHz, middle code, tt | 0.391 | 0.391 | 0.391 | uV/rtHz | extracted core, bench noise |
| Output noise, rms | 0.1 to 10 Hz, middle code, tt, slow and fast | 17.61 | 18.31 | 19.36 | uV | extracted core, bench noise |
| Output noise, rms | 10 Hz to 100 kHz, middle code, tt, slow and fast | 61.89 | 72.02 | 81.77 | uV | extracted core, bench noise |
| Model error, trimmed VREF(T) | -40 to 85 C, tt, slow and fast | 0.2084 | 0.23 | 0.23 | mV | model against the extracted core, bench model |
| Trim step error | one code step of R3 against one unit, tt, slow and fast | 0.0028 | 0.0036 | 0.0111 | LSB | trim_ladder schematic with the extracted res_array, bench model |
| Error from 500 mV after the trim search | searched code, 3 sigma of VREF's noise added, 40 C, tt, slow and fast, 4 samples each | 0.07949 | 0.1299 | 0.2051 | % | extracted core, bench search |
| Error from 500 mV after the trim search, noiseless transient | searched code, 40 C, tt, slow and fast, 4 samples each | 0.03637 | 0.08465 | 0.1601 | % | extracted core, bench search |
| Error from 500 mV after the trim search, with comparator noise | searched code, 3 sigma of VREF's and cmp_trim's noise added, 40 C, tt, slow and fast, 4 samples each | 0.1287 | 0.1937 | 0.2972 | % | extracted core, bench search |
| Searched code against the nearest code | sweep of all 64 codes, 40 C, tt, slow and fast, 4 samples each | 0 | 0 | 0 | codes | extracted core, bench search |
| Trim search time | SEARCH high to DONE, 1 MHz clock, 40 C, tt, slow and fast, 4 samples each | 1647 | 1647 | 1647 | us | extracted core, bench search |
| Half segment error | its step against half a unit, tt, slow and fast | 4.345e-05 | 4.345e-05 | 0.0001311 | LSB | trim_ladder schematic alone, bench ladder |
| Comparator residual offset | after auto-zero, VTRIM trip point, tt and slow, 3sigma of 40 samples | -32.34 | -12.55 | 2.947 | uV | cmp_trim schematic alone, bench cmp_offset |
| Comparator wrong decisions | 0.1 mV of overdrive, both signs, in the search's timing, tt, slow and fast | 0 | 0 | 0 | decisions | cmp_trim schematic alone, bench cmp_decision |
| Comparator output, departure from its rail | held between STROBEs, tt, slow and fast | 0.07691 | 0.2499 | 0.266 | mV | cmp_trim schematic alone, bench cmp_decision |
| Comparator supply current, off | EN_CMP low, VTRIM floating, tt, slow and fast | 0.08515 | 0.1304 | 2.226 | nA | cmp_trim schematic alone, bench cmp_decision |
| Comparator supply current, searching | over one 274 us decision, tt, slow and fast | 1.719 | 3.425 | 3.425 | uA | cmp_trim schematic alone, bench cmp_decision |
| Disturbance of VREF by the comparator | at each strobe, VTRIM at VREF's own value, tt, slow and fast | 7.143 | 13.9 | 15.24 | uV | extracted core, bench cmp_kick |
| Search logic, failed checks | against the model, comparator offset 0.25 mV | 0 | 0 | 0 | checks | gayvar_trim RTL in Icarus, bench trim_logic |
| Search logic, checks run | every target code, aborts and resets | 6.794e+05 | 6.794e+05 | 6.794e+05 | checks | gayvar_trim RTL in Icarus, bench trim_logic |
| Search logic, unknown output bits | after RST_N, CLK held and running | 0 | 0 | 0 | bits | gayvar_trim RTL in Icarus, bench trim_reset |
| Search logic, outputs off their reset values | RST_N low | 0 | 0 | 0 | outputs | gayvar_trim RTL in Icarus, bench trim_reset |
| Search logic, output changes read by the reset test |  | 91 | 91 | 91 | changes | gayvar_trim RTL in Icarus, bench trim_reset |
| Search logic, setup slack | ss, 1.4 V, -40 C, 1 MHz, 5 % derate | 394 | 394 | 394 | ns | gayvar_trim routed by the stock flow, OpenROAD timing, bench trim_flow |
| Search logic, hold slack | ss, 1.4 V, -40 C, 5 % derate | 1.114 | 1.114 | 1.114 | ns | gayvar_trim routed by the stock flow, OpenROAD timing, bench trim_flow |
| Search logic, setup slack | ff, 1.95 V, -40 C, 1 MHz, 5 % derate | 398.2 | 398.2 | 398.2 | ns | gayvar_trim routed by the stock flow, OpenROAD timing, bench trim_flow |
| Search logic, hold slack | ff, 1.95 V, -40 C, 5 % derate | 0.2126 | 0.2126 | 0.2126 | ns | gayvar_trim routed by the stock flow, OpenROAD timing, bench trim_flow |
| Search logic, router violations |  | 0 | 0 | 0 | violations | gayvar_trim routed by the stock flow, OpenROAD timing, bench trim_flow |
| Search logic, DRC violations | the kit's KLayout deck on the final GDS | 0 | 0 | 0 | violations | gayvar_trim routed by the stock flow, OpenROAD timing, bench trim_flow |
| Search logic, antenna nets |  | 0 | 0 | 0 | nets | gayvar_trim routed by the stock flow, OpenROAD timing, bench trim_flow |
| Search logic, antenna pins |  | 0 | 0 | 0 | pins | gayvar_trim routed by the stock flow, OpenROAD timing, bench trim_flow |
| Search logic, standard cells | taps and buffers included, fill excluded | 335 | 335 | 335 | cells | gayvar_trim routed by the stock flow, OpenROAD timing, bench trim_flow |
| Search logic, cell area |  | 2556 | 2556 | 2556 | um2 | gayvar_trim routed by the stock flow, OpenROAD timing, bench trim_flow |
| Start-up time to within 1 % | 10 us supply ramp, fs_hot, 10 samples | 151 |  | 159.4 | us | extracted core, bench startup |
| Line regulation | VDD 1.4 to 1.8 V, middle code, sf_hot_high and ff_hot_highres | 0.005248 |  | 0.4369 | mV/V | extracted core, bench line |
| Least V_DS past V_DSsat in the core | devices not diode-connected, V_DSsat = U_T (sqrt(1 + i_f) + 3), slow | 81.26 |  | 81.26 | mV | schematic, bench headroom |
| Fall of VREF from 1.8 to 1.3 V | middle code, slow | 0.2368 |  | 0.2368 | % | schematic, bench headroom |
| ctat_weak extractor error | V(SR) against a replica M4, tt, slow and fast | -0.02393 | -0.0008125 | -0.0003261 | mV | drawn cell alone, extracted, bench extractor |
| ctat_strong extractor error | V(SR) against a replica M4, tt, slow and fast | -0.02963 | -0.0138 | -0.01276 | mV | drawn cell alone, extracted, bench extractor |
| Weak M4 g_m/I_D, share of its weak-inversion plateau | in the reference, against one M4 unit at 1 pA, -40 C, tt, slow and fast | 85.47 | 85.97 | 86.3 | % | schematic, bench inversion |
| Weak M4 g_m/I_D, share of its weak-inversion plateau | in the reference, against one M4 unit at 1 pA, 85 C, tt, slow and fast | 93.8 | 93.87 | 93.9 | % | schematic, bench inversion |
| Resistor ratio, wiring check | R2/R1 and R3/R1 against their unit counts, tt, slow and fast | 2.635e-10 | 4.188e-10 | 4.188e-10 | % | drawn cell alone, extracted, bench res_array_ratio |
| mirror_sub output current spread | a2 I2 - a1 I1 into 500 mV, the generators' tt currents, tt, sigma/mean of 40 samples | 0.4569 | 0.4569 | 0.4569 | % | drawn cell alone, extracted, bench mirror |
| mirror_sub output error, change over temperature | -40, 27 and 85 C, the generators' tt currents held, tt, slow and fast | 0.01124 | 0.01124 | 0.03297 | % | drawn cell alone, extracted, bench mirror |

<!-- end table -->

The untrimmed spread row takes the 40 samples of the sign-off run. Outside CI, 200 samples of the same bench (trim, tt, 40 C, extracted core) give a sigma/mean of 0.628 %, with VREF from 491.0 to 508.8 mV, and the sum of every transistor's threshold sensitivity weighted by its mismatch gives 0.625 % (schematic, tt, 40 C). The mirror_sub spread row also takes 40 samples, and 200 samples of bench mirror on the extracted cell at tt give 0.42 %.

### From the model

These figures come from the model, fitted at each corner by the model bench on the extracted core, in the long records that `make records` writes (doc/records.rst).

| Parameter | Condition | tt | slow | fast | Unit |
| --- | --- | --- | --- | --- | --- |
| Trimmed code | nearest 500 mV at 40 C | 32 | 28 | 34 | |
| Box TC at the trimmed code | -40 to 85 C | 32.9 | 23.3 | 28.0 | ppm/C |
| Box TC, any of the 64 codes | -40 to 85 C, trimmed at 40 C to that code's value | 32.9 | 23.3 | 28.0 | ppm/C |
| VREF range over temperature and supply | -40 to 85 C, 1.4 to 1.8 V, trimmed code | 499.9 to 502.4 | 499.2 to 501.5 | 499.9 to 502.1 | mV |
| Trim range | codes 0 to 63, 40 C | 443.1 to 555.9 | 448.5 to 562.7 | 440.1 to 552.1 | mV |
| Trim step | 40 C | 0.323 to 0.404 | 0.323 to 0.404 | 0.323 to 0.404 | % |

The model's box TC differs from the transistors' by up to 5.5 ppm/C (28.0 against 33.4 ppm/C at fast, bench tc), though the two agree within 0.34 mV at every temperature. A box TC of 30 ppm/C is only 1.9 mV over the 125 C range, so 0.34 mV moves it by up to 5.4 ppm/C. The model gives R3 one temperature factor at all codes, so its TC does not move with the code.

## Typical curves

![VREF against temperature after trim at 40 C, tt, slow and fast, bench tc, extracted core](plots/vref_temperature.png)

![Start-up at slow, 1.4 V, -40 C: a 10 us supply ramp with EN high, an EN restart and a 2 us EN pulse, bench startup, extracted core](plots/startup.png)

![VREF against supply at the middle code, -40 and 85 C, tt, slow and fast, bench line, extracted core](plots/line_regulation.png)

![Output noise density at the middle code, tt, bench noise (.noise estimate), extracted core](plots/noise.png)

![Trim transfer curve at 40 C, tt, slow and fast, the model fitted at each corner on the extracted core](plots/records_transfer.png)

## Layout of the drawn core

![ctat_weak as drawn by layout/ctat_weak.tcl](plots/ctat_weak.png) ![ctat_strong as drawn by layout/ctat_strong.tcl](plots/ctat_strong.png)

![res_array as drawn by layout/res_array.tcl](plots/res_array.png) ![mirror_sub as drawn by layout/mirror_sub.tcl](plots/mirror_sub.png)

## Application notes

### Trim

The code is found once, at production test, by the on-chip search. The test procedure:

1. Hold the die at 40 C and the supply at the level that the SoC will run at. Drive VTRIM with 500 mV from a source of up to about 1 kohm; it carries no DC current.
2. Hold RST_N low for at least one CLK edge, raise EN, and start CLK at 1 MHz.
3. Raise SEARCH at least 200 us after EN, or with EN: the first decision waits 256 cycles after the search starts, which covers the start-up.
4. Wait for DONE, 1.65 ms after SEARCH at 1 MHz (1.92 ms where the result is code 0), and read CODE5..0. Read FAIL and RANGE too: FAIL means that EN fell during the search, and RANGE that the part needs a code beyond the ladder's reach.
5. Store CODE where TRIM_IN reads it (fuses or a register) and drop SEARCH. TRIM follows TRIM_IN at once, HALF falls, and VREF settles to the stored code within about 300 us.

On transistors (bench search, 40 C, mismatch samples 1 to 4 at tt, slow and fast, extracted core with trim_ladder, startup and cmp_trim as schematics and gayvar_trim's RTL in the loop) every search ended 1646.5 to 1647.2 us after SEARCH rose, and VREF at the found code in normal use lay 0.036 to 0.160 % from 500 mV in the noiseless transient. With three times VREF's rms noise (72 to 80 uV from 0.1 Hz to 100 kHz, .noise) added in full, the error is 0.079 to 0.205 %, against our own limit of 0.3 %; with cmp_trim's estimated noise as well it is at most 0.297 %. In each of the 12 samples the search found the code that a sweep of all 64 codes gives as nearest. doc/trim_search.rst gives each sample.

During the search the ladder's half segment is bypassed, so VREF sits half a step below its normal value, and the search's floor code is the code nearest 500 mV in normal use. Each code adds one unit to the 266 units of R3's fixed part and its half unit. The code is static in normal use. Hold it in fuses or a register that is set before EN rises; a code that changes while the reference runs was not simulated outside the search.

![Trim search on transistors at tt, 40 C, mismatch sample 1: VREF against VTRIM, the trial code, the search pins, and the first decision; bench search, extracted core with trim_ladder, startup and cmp_trim as schematics and gayvar_trim's RTL in Icarus](plots/search.png)

![Error from 500 mV after the search at every corner and sample, with and without 3 sigma of VREF's noise; bench search, extracted core](plots/search_errors.png)

### EN and power-up

VREF is within 1 % of its final value 200 us after EN is high and VDD has reached 1.4 V, at every corner, temperature and mismatch sample that was simulated. The typical start takes about 100 us (the model bench's EN-edge run at tt, extracted core). A supply ramp with EN already high needs no EN edge. With EN low the generators, the mirror and the start-up kicks are off, VREF falls toward 0 through R3 (below 50 mV at tt, slow and fast, which bench output checks; at fs, 1.4 V and 85 C the lvt mirror's leakage into R3 holds it above 50 mV), and the supply current is leakage only: 0.58 nA at tt, 0.18 nA at slow and 73.8 nA at fast, cmp_trim included (bench output, a settled transient with EN held low, extracted core), and about 0.26 uA at fs, 1.4 V and 85 C (bench startup of the crossings, 99 us after EN falls, 10 samples, extracted core). With EN high and no search, cmp_trim adds 0.13 nA at tt, 0.09 nA at slow and 2.2 nA at fast (bench cmp_decision, EN_CMP low and VTRIM floating). Every EN rising edge restarts the reference through its kicks, and a pulse of EN low as short as 2 us is followed by a full restart.

### Load

VREF comes from a current into R3, which is 685 kohm at fast, 772 kohm at tt and 848 kohm at slow at the middle code (a replica of res_array and trim_ladder at that code, held at 500 mV). The output current is VREF over R3: 0.73, 0.65 and 0.60 uA, with VREF at 499.0, 501.6 and 510.7 mV. The output devices' own resistance lies across R3, so the output resistance that a load sees is at most 0.2 % lower: 685, 772 and 847 kohm at 1 Hz. VREF is designed for a MOSFET gate load, such as the nfet_01v8 input pair of the bias generator or ADC with up to about 100 fF of wire, as in every bench. Any DC load current shifts VREF by the current times the output resistance: 1 nA is 0.69 to 0.85 mV, or up to 0.17 %. A resistive or leaky load needs a buffer.

The 29 pF filter capacitor, as the kit models it at each corner, the bench load and the wiring put 26.8 pF on VREF at fast, 30.3 pF at tt and 34.5 pF at slow. With the output resistance they set the output pole at 8.66 kHz, 6.81 kHz and 5.44 kHz, and a load capacitance adds to them and lowers the pole. These figures come from bench output at each corner on the extracted core (ctat_weak, ctat_strong, mirror_sub and res_array extracted, trim_ladder, startup and cmp_trim as schematics), the capacitance from the output resistance and the pole of the same run.

### Supply

VREF stays within 1 % of its 1.8 V value down to 1.25 V at slow and -40 C, the worst case, and down to 1.00 to 1.20 V at the other corners and temperature ends (bench line, extracted core). Its supply rejection at the middle code is 49.9 to 74.0 dB at 100 Hz, 47.0 to 61.3 dB at 1 kHz, 35.8 to 44.1 dB at 10 kHz and 31.6 to 44.1 dB at 100 kHz over tt, slow and fast (bench output, extracted core). At each of these frequencies it is lowest at slow, where the supply is 1.4 V.

## Not characterised

| Item | Reason |
| --- | --- |
| Comparator noise in the search | ngspice's transient is noiseless; cmp_trim's noise is an estimate from .noise with its holds tied to their auto-zeroed levels, without the holds' kT/C, and gates nothing |
| Low-noise output filter | follows in later work; the noise rows are .noise estimates at the middle code, with the 29 pF filter only |
| Load regulation | no bench draws a DC load current; the output resistance gives its effect |
| Mismatch over temperature on every row | only the rows that take samples do so, at their own corners |
| Long-term drift, ageing and package stress | not in the kit's models |
| trim_ladder, startup and cmp_trim drawn | not drawn yet; they are simulated as schematics, and their layout parasitics are estimated wire loads only |
| gayvar_trim after routing | its routed netlist was timed by OpenROAD at slow and fast but not simulated; the search on transistors runs its RTL |
| Extraction with resistance | the drawn cells are extracted with capacitance only |
