# Gayvar datasheet

<!-- table: electrical -->

Written by scripts/datasheet.py from the values.csv that `signoff run` left in build/signoff for gayvar, crossings, headroom, ctat_weak, ctat_strong and res_array. Typ is the value at tt (the mean of its samples where it has samples), and min and max span every corner and sample of the line.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Output voltage, untrimmed | middle code, 40 C, tt | 499.4 | 499.4 | 499.4 | mV | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Output voltage, untrimmed | middle code, each corner's supply and temperature, tt, slow and fast | 499 | 499.5 | 503.9 | mV | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Output spread, untrimmed | middle code, 40 C, tt, sigma/mean of 40 samples | 0.008996 | 0.008996 | 0.008996 |  | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Error from 500 mV after trim | best code, 40 C, tt, slow and fast, 20 samples each | 0.001421 | 0.09332 | 0.1705 | % | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Trim step, largest | adjacent codes, relative to VREF, 40 C, tt, slow and fast, 20 samples each | 0.398 | 0.4013 | 0.4085 | % | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Trim switch resistance over one step | worst switch, slow | 0.08547 |  | 0.08547 |  | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Temperature coefficient, box | -40 to 85 C, trimmed at 40 C, tt, slow and fast | 5.879 | 5.879 | 34.85 | ppm/C | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Temperature coefficient, box | -40 to 85 C, trimmed at 40 C, tt | 5.879 | 5.879 | 5.879 | ppm/C | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Line regulation | VDD 1.4 to 1.8 V, middle code, -40 C, tt, slow and fast | 1.29 | 1.603 | 1.815 | mV/V | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Line regulation | VDD 1.4 to 1.8 V, middle code, 85 C, tt, slow and fast | 0.4038 | 0.5491 | 0.6149 | mV/V | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Supply current | enabled, 27 C, 1.8 V, tt | 4.817 | 4.817 | 4.817 | uA | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Start-up time to within 1 % | 10 us supply ramp, -40 C, 1.4 V, slow, 10 samples | 153.6 |  | 155.4 | us | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Start-up time to within 1 % | 10 us supply ramp, 85 C, 1.4 V, slow, 10 samples | 147.2 |  | 148 | us | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Phase margin, weak generator loop | middle code, tt, slow and fast | 70 | 71.37 | 72.95 | deg | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Phase margin, strong generator loop | middle code, tt, slow and fast | 76.94 | 78.08 | 78.29 | deg | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Output noise density | 10 kHz, middle code, tt | 0.5202 | 0.5202 | 0.5202 | uV/rtHz | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Model error, trimmed VREF(T) | -40 to 85 C, tt, slow and fast | 0.2566 | 0.2566 | 0.2798 | mV | SystemVerilog model against the transistors |
| Model trim ladder step error | one code step of R3 against one unit, tt, slow and fast | 0.003 | 0.0039 | 0.012 | LSB | SystemVerilog model against the transistors |
| Start-up time to within 1 % | 10 us supply ramp, fs_hot, 10 samples | 147.9 |  | 151.1 | us | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Line regulation | VDD 1.4 to 1.8 V, middle code, sf_hot_high and ff_hot_highres | 0.4846 |  | 0.5253 | mV/V | whole reference, extracted ctat_weak, ctat_strong and res_array, other blocks schematic |
| Least V_DS past V_DSsat in the core | devices not diode-connected, slow | 145.3 |  | 145.3 | mV | whole reference, schematic |
| Fall of VREF from 1.8 to 1.3 V | middle code, slow | 0.3256 |  | 0.3256 | % | whole reference, schematic |
| ctat_weak extractor error | V(SR) against a replica M4, tt, slow and fast | -0.01373 | -0.0009299 | -0.0006833 | mV | ctat_weak extracted, alone |
| ctat_strong extractor error | V(SR) against a replica M4, tt, slow and fast | -0.02488 | -0.01234 | -0.0115 | mV | ctat_strong extracted, alone |
| Resistor ratio error | R2/R1 and R3/R1 against their unit counts, tt, slow and fast | 3.162e-10 | 6.011e-10 | 6.011e-10 | % | res_array extracted, alone |

<!-- end table -->
