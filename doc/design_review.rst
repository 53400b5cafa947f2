Design review
=============

The plan was reviewed from the specification and the plan alone, before any
design work, and each finding was fixed in the plan. The table keeps each
failing case with the run that covers it now. Unless a line says otherwise,
a run is ``signoff run signoff/gayvar.toml`` of this landing on the schematic
netlists of the six leaf cells, and its figures are in the README's results
table.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M4 of the two generators at W/L near 0.3 and near 8 fall in different
       model bins, so K from one fit is about 5% off and TC at tt lands near
       200 ppm/C.
     - serious
     - Both M4 are the nfet_01v8_lvt unit W=3 L=10, 24 units in ctat_weak and
       one in ctat_strong.
     - Bench tc at tt gives 70.4 ppm/C on the schematic, with K from a
       transistor sweep, not from a fit. The design tool's fit at the unit
       geometry is not built yet (pending). The tc row itself waits for the
       extracted core.
   * - 2
     - TC is steep in K (2% error gives about 110 ppm/C), and whole fingers
       alone can't set K closely enough.
     - serious
     - a2/a1 in fingers, then R2 against R1 in single units, from a
       transistor TC sweep at tt.
     - The K sweep note: a2 = 5, 6, 7 fingers, then R2 from 200 to 225
       units, bench tc at tt. The pick, R2 = 216, gives 70.4 ppm/C at tt,
       65.6 at slow and 92.8 at fast.
   * - 3
     - With G and S on one net, the loop bench can only open the positive
       path and its phase margin means nothing.
     - serious
     - The ctat cells have separate ports G and S, joined in the thin
       ``gayvar`` wrapper over ``gayvar_core``.
     - Bench loop breaks each loop from S to G with voltage and current
       injection: 82.8 and 81.4 deg at tt, at least 79.7 deg at any corner.
   * - 4
     - A generator stuck at zero current, or a kick that never releases, gives
       a VREF that still settles and passes a loose test, and a DC sweep of
       the zero state prints 0 mV/V.
     - serious
     - settle_us is the run length unless VREF lies in 430 to 570 mV, both
       kick gates are off and both generators carry half their current; the
       other benches apply the same window.
     - The window in the startup, trim, tc, line, loop and noise benches.
       The planted fault removes the weak generator's kick: VREF then
       settles at 939 mV (bench startup, tt, schematic, run on a patched copy) and
       signoff's fault check sees the startup row fail.
   * - 5
     - At slow, -40 C, 1.4 V the generator 2 drain stack needs up to 1.50 V
       and M1 enters triode.
     - serious
     - M4 and M1 are nfet_01v8_lvt, PMOS diodes in moderate inversion.
     - function_corners at slow, 506.3 mV, and line at slow, 13.7 mV/V at
       -40 C. The crossings run and the design tool's headroom check are
       pending.
   * - 6
     - pfet_01v8_lvt mismatch (10.9 mV um) amplified by the subtraction
       gives about 3% sigma at 100 um2 a unit.
     - serious
     - Mirror units of 300 um2 or more.
     - The sigma row, 1.41% on 40 samples at tt and 40 C with 400 um2 units
       (W=20 L=20) and M1 at W=10 L=4. The attempts are in the note on the
       untrimmed VREF spread. The Pelgrom areas of the design tool are
       pending.
   * - 7
     - Short PMOS output fingers give V_A near 4 V and about 100 mV/V of
       line regulation.
     - serious
     - PMOS L of 10 um or more.
     - The line row at both temperature ends of every corner: at most
       13.7 mV/V (slow, -40 C) with L=20.
   * - 8
     - A 0.69 um ladder unit fails trim_step in most 20-sample sets.
     - serious
     - LSB near 0.37% of R3, unit 1.41 um wide.
     - trim_step with 20 samples at each corner, worst 0.406%, and
       trim_reach, worst 0.174%.
   * - 9
     - With EN low, the sense PMOS reads no current and turns its kick on
       against the power-down devices; no bench drives EN.
     - serious
     - Kicks and their bias gated by EN; the startup bench drives EN.
     - Bench startup holds EN low for 100 us and pulses it for 2 us.
       The worst settling after an EN edge is 129 us (slow, 85 C, one of
       the mismatch samples), and the EN-low supply current is at most
       0.0072 uA (fast). The model's
       delay is pending with the model.
   * - 10
     - 10 to 20 pF on R3 removes little noise at 10 kHz.
     - minor
     - Filter near 30 pF.
     - The noise stretch row, 0.76 uV/rtHz at 10 kHz, and the startup row,
       which carries the filter's RC.
   * - 11
     - Budget currents imply n near 1.0, and R3 from them lands outside the
       trim reach.
     - minor
     - Currents corrected.
     - function_typical, 500.1 mV at tt and 40 C, with R3 set from the
       transistor run.
   * - 12
     - 80 trim runs of 64 operating points each take far longer than the
       plan's estimate.
     - minor
     - Trim budget of 30 s a run.
     - The trim bench sweeps its 64 codes in one DC analysis. A whole
       sign-off spends about 80 s in the spec check on 8 cores, and .ci/run
       prints its own run time.

Cases of the second review
--------------------------

Three more cases were found by reading the plan. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Now
   * - 1
     - The tc row could pass on schematic netlists, since no bench put the
       extracted ctat_weak, ctat_strong and res_array into the reference.
     - Bench tc's post step fails unless those three cells come as extracted
       netlists, and it reports the schematic figure. The tc row stays
       pending until the core is drawn.
   * - 2
     - A failed start from the supply ramp could be hidden by the later EN
       restart, and a short first interval could hide a slow start.
     - The checks now apply at the end of every enabled interval, each
       settling time is taken against the run's final VREF, a VREF that
       never enters the band gives the run length, and the figures script
       refuses a run with an enabled interval under 300 us.
   * - 3
     - The model has no supply term and no delay when VDD rises with EN
       high.
     - The model is not built yet. Its rule is on the pending list: a
       supply term from runs at 1.4 and 1.8 V, a delay that starts when EN
       is high and VDD is valid, and a bench at both supply ends and over a
       supply ramp.
