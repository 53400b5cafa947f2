# Gayvar, 500 mV MOSFET-only voltage reference, SKY130

Gayvar gives a 500 mV reference for a radio SoC from a 1.4 to 1.8 V supply, from -40 to 85 C, with about 4 uA of supply current. It has no bipolar device. Two NMOS V_T-extractor generators make CTAT currents at different inversion levels, a pfet_01v8_lvt mirror takes their weighted difference, and that current flows into a res_high_po resistor R3 whose lower end is a 6-bit trim ladder. The output is trimmed once, at 40 C, to the code nearest 500 mV. A 29 pF MIM capacitor filters VREF. A start-up circuit kicks both generators out of their zero-current state after power-up and after every EN edge.

## Block diagram

```
                VDD                                 VDD
                 │                                   │
       ┌─────────┴──┐  kick     ┌─────────────┐  ┌───┴──────────────┐
 EN ──►│ startup    ├──────────►│ ctat_weak   │◄►│ mirror_sub       │
       │ EN buffer, │  power-   │ I1, weak    │  │ pfet_01v8_lvt,   │  a2 I2 - a1 I1
       │ kicks      ├──down────►│ ctat_strong │◄►│ cascoded outputs ├─────────────┬──► VREF
       └─────────┬──┘           │ I2, strong  │  └───┬──────────────┘             │
                 │              └──────┬──────┘      │                    R3, res_array
                 │               R1, R2, res_array   │                            │
                 │                     │             │         TRIM5..0 ──► trim_ladder, 29 pF
 VSS ────────────┴─────────────────────┴─────────────┴────────────────────────────┴────────
```

## Pins

| Pin | Type | Description |
| --- | --- | --- |
| VDD | supply | 1.4 to 1.8 V |
| VSS | ground | |
| EN | digital input, VDD level | high runs the reference, low powers it down and holds VREF at 0 |
| TRIM5..TRIM0 | digital inputs, VDD level | static trim code, TRIM5 the most significant; 100000 (32) is the untrimmed middle code, and each code adds one unit to R3 |
| VREF | analog output | 500 mV after trim, for a high-impedance load (see Application notes) |

## Electrical characteristics

The corners are tt (1.8 V, 27 C), slow (ss, 1.4 V, -40 C, resistors and capacitors high) and fast (ff, 1.8 V, 85 C, resistors and capacitors low), as the specification sets them. A row with its own temperature or supply runs there at each of its corners. Three more corners hold the crossings of the ranges that once failed: fs_hot (fs, 1.4 V, 85 C), sf_hot_high (sf, 1.8 V, 85 C) and ff_hot_highres (ff, 1.8 V, 85 C, resistors and capacitors high). Min and max are over the corners and the mismatch samples that each row takes, and typ is the tt value.

Each row names its source. "Extracted core" is the whole reference with ctat_weak, ctat_strong, mirror_sub and res_array extracted from their layouts (capacitance only) and trim_ladder and startup as schematics. "trim_ladder schematic alone" is the ladder on its own, in bench ladder, or with the extracted res_array in the model bench's ladder deck. "Schematic" is the whole reference on schematic netlists. "Drawn cell alone" is one drawn cell extracted in its own bench. "Model against the extracted core" is the SystemVerilog model, fitted at that corner from block runs, compared with the extracted core at its trimmed code. The source also names the bench whose run gave the line.

Supply rejection, integrated noise, R3, the output resistance and pole, the EN-low current and the lowest supply are characterisation lines. Of these, the supply rejection at 100 Hz (at least 26 dB, the specification's line limit of 50 mV/V as a ratio) and the lowest supply (at most 1.4 V, the bottom of the specified supply) are rows of our own with a limit, and the others are printed without one.

<!-- table: electrical -->

Written by scripts/datasheet.py from the values.csv that `signoff run` left in build/signoff for gayvar, crossings, headroom, ctat_weak, ctat_strong and res_array. Typ is the value at tt (the mean of its samples where it has samples), and min and max span every corner and sample of the line.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Output voltage, untrimmed | middle code, 40 C, tt | 499.4 | 499.4 | 499.4 | mV | extracted core |
| Output voltage, untrimmed | middle code, each corner's supply and temperature, tt, slow and fast | 499 | 499.5 | 503.9 | mV | extracted core |
| Output spread, untrimmed | middle code, 40 C, tt, sigma/mean of 40 samples | 0.008996 | 0.008996 | 0.008996 |  | extracted core |
| Error from 500 mV after trim | best code, 40 C, tt, slow and fast, 20 samples each | 0.001421 | 0.09332 | 0.1705 | % | extracted core |
| Trim step, largest | adjacent codes, relative to VREF, 40 C, tt, slow and fast, 20 samples each | 0.398 | 0.4013 | 0.4085 | % | extracted core |
| Trim switch resistance over one step | worst switch, slow | 0.08547 |  | 0.08547 |  | extracted core |
| Temperature coefficient, box | -40 to 85 C, trimmed at 40 C, tt, slow and fast | 5.879 | 5.879 | 34.85 | ppm/C | extracted core |
| Temperature coefficient, box, stretch goal | -40 to 85 C, trimmed at 40 C, tt | 5.879 | 5.879 | 5.879 | ppm/C | extracted core |
| Line regulation | VDD 1.4 to 1.8 V, middle code, -40 C, tt, slow and fast | 1.29 | 1.603 | 1.815 | mV/V | extracted core |
| Line regulation | VDD 1.4 to 1.8 V, middle code, 85 C, tt, slow and fast | 0.4038 | 0.5491 | 0.6149 | mV/V | extracted core |
| Supply current | enabled, 27 C, 1.8 V, tt | 4.817 | 4.817 | 4.817 | uA | extracted core |
| Start-up time to within 1 % | 10 us supply ramp, -40 C, 1.4 V, slow, 10 samples | 153.6 |  | 155.4 | us | extracted core |
| Start-up time to within 1 % | 10 us supply ramp, 85 C, 1.4 V, slow, 10 samples | 147.2 |  | 148 | us | extracted core |
| Phase margin, weak generator loop | middle code, tt, slow and fast | 70 | 71.37 | 72.95 | deg | extracted core |
| Phase margin, strong generator loop | middle code, tt, slow and fast | 76.94 | 78.08 | 78.29 | deg | extracted core |
| Output noise density | 10 kHz, middle code, tt | 0.5202 | 0.5202 | 0.5202 | uV/rtHz | extracted core |
| Model error, trimmed VREF(T) | -40 to 85 C, tt, slow and fast | 0.2566 | 0.2566 | 0.2798 | mV | model against the extracted core |
| Trim step error | one code step of R3 against one unit, tt, slow and fast | 0.003 | 0.0039 | 0.012 | LSB | extracted core |
| Start-up time to within 1 % | 10 us supply ramp, fs_hot, 10 samples | 147.9 |  | 151.1 | us | extracted core |
| Line regulation | VDD 1.4 to 1.8 V, middle code, sf_hot_high and ff_hot_highres | 0.4846 |  | 0.5253 | mV/V | extracted core |
| Least V_DS past V_DSsat in the core | devices not diode-connected, slow | 145.3 |  | 145.3 | mV | schematic |
| Fall of VREF from 1.8 to 1.3 V | middle code, slow | 0.3256 |  | 0.3256 | % | schematic |
| ctat_weak extractor error | V(SR) against a replica M4, tt, slow and fast | -0.01373 | -0.0009299 | -0.0006833 | mV | drawn cell alone, extracted |
| ctat_strong extractor error | V(SR) against a replica M4, tt, slow and fast | -0.02488 | -0.01234 | -0.0115 | mV | drawn cell alone, extracted |
| Resistor ratio error | R2/R1 and R3/R1 against their unit counts, tt, slow and fast | 3.162e-10 | 6.011e-10 | 6.011e-10 | % | drawn cell alone, extracted |

<!-- end table -->

### From the model

These figures come from the model, fitted at each corner by the model bench on the extracted core, in the long records that `make records` writes (doc/records.rst).

| Parameter | Condition | tt | slow | fast | Unit |
| --- | --- | --- | --- | --- | --- |
| Trimmed code | nearest 500 mV at 40 C | 32 | 30 | 33 | |
| Box TC at the trimmed code | -40 to 85 C | 5.55 | 4.61 | 26.6 | ppm/C |
| Box TC, any of the 64 codes | -40 to 85 C, trimmed at 40 C to that code's value | 5.55 | 4.61 | 26.6 | ppm/C |
| VREF range over temperature and supply | -40 to 85 C, 1.4 to 1.8 V, trimmed code | 498.9 to 499.8 | 500.5 to 501.6 | 498.1 to 500.5 | mV |
| Trim range | codes 0 to 63, 40 C | 442.1 to 555.2 | 446.5 to 560.6 | 440.5 to 553.1 | mV |
| Trim step | 40 C | 0.324 to 0.406 | 0.324 to 0.406 | 0.324 to 0.406 | % |

The model's box TC is lower than the transistors' at fast (26.6 against 34.9 ppm/C), though the two agree within 0.28 mV at every temperature. The model gives R3 one temperature factor at all codes, so its TC does not move with the code.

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

Trim at 40 C with the supply that the SoC will run at. Power up with EN high and any code, wait at least 200 us, and measure VREF with a meter whose input draws no DC current. Step the code and keep the one nearest 500 mV. Each code adds one unit to the 247 units of R3, so a step is 0.32 % to 0.41 % of VREF and the best code lies within about 0.2 % of 500 mV. The code is static. Hold it in fuses or a register that is set before EN rises; a code that changes while the reference runs was not simulated.

### EN and power-up

VREF is within 1 % of its final value 200 us after EN is high and VDD has reached 1.4 V, at every corner, temperature and mismatch sample that was simulated. The typical start takes about 100 us (the model bench's EN-edge run at tt, extracted core). A supply ramp with EN already high needs no EN edge. With EN low the generators, the mirror and the start-up kicks are off, VREF falls to 0 through R3 (13 mV at fast, where leakage flows into it), and the supply current is leakage only: 0.49 nA at tt, 0.08 nA at slow and 94.6 nA at fast (bench output, a settled transient with EN held low, extracted core), and about 0.31 uA at fs and 85 C (bench startup of the crossings, extracted core). Every EN rising edge restarts the reference through its kicks, and a pulse of EN low as short as 2 us is followed by a full restart.

### Load

VREF comes from a current into R3, which is 638 kohm at fast, 719 kohm at tt and 790 kohm at slow at the middle code (VREF over the output current). The output devices' own resistance lies across it, so the output resistance that a load sees is about 2 % lower: 628, 703 and 765 kohm at 1 Hz. VREF is designed for a MOSFET gate load, such as the nfet_01v8 input pair of the bias generator or ADC with up to about 100 fF of wire, as in every bench. Any DC load current shifts VREF by the current times the output resistance: 1 nA is 0.63 to 0.77 mV, or up to 0.15 %. A resistive or leaky load needs a buffer.

The 29 pF filter capacitor, as the kit models it at each corner, the bench load and the wiring put 26.6 pF on VREF at fast, 29.9 pF at tt and 33.4 pF at slow. With the output resistance they set the output pole at 9.5 kHz, 7.6 kHz and 6.2 kHz, and a load capacitance adds to them and lowers the pole. These figures come from bench output at each corner on the extracted core, with mirror_sub, trim_ladder and startup as schematics.

### Supply

VREF stays within 1 % of its 1.8 V value down to 1.25 V at slow and -40 C, the worst case, and down to 1.01 to 1.20 V at the other corners and temperature ends (bench line, extracted core). Its supply rejection at the middle code is 48 to 66 dB at 100 Hz, 47 to 60 dB at 1 kHz, 41 to 44 dB at 10 kHz and 40 to 42 dB at 100 kHz over tt, slow and fast (bench output, extracted core). Up to 10 kHz it is lowest at slow, where the supply is 1.4 V.

## Not characterised

| Item | Reason |
| --- | --- |
| Production trim search | follows in later work; the trim here is a search over all 64 codes in simulation |
| Low-noise output filter | follows in later work; the noise rows are .noise estimates at the middle code, with the 29 pF filter only |
| Load regulation | no bench draws a DC load current; the output resistance gives its effect |
| Mismatch over temperature on every row | only the rows that take samples do so, at their own corners |
| Long-term drift, ageing and package stress | not in the kit's models |
| trim_ladder and startup drawn | not drawn yet; they are simulated as schematics, and their layout parasitics are estimated wire loads only |
| Extraction with resistance | the drawn cells are extracted with capacitance only |
