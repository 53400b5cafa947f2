Design review
=============

The plan was reviewed from the specification and the plan alone, before any
design work, and each finding was fixed in the plan. The table keeps each
failing case with the run that covers it now. Unless a line says otherwise,
a run is ``signoff run signoff/gayvar.toml`` of this landing, whose benches
simulate the extracted ctat_weak, ctat_strong, mirror_sub and res_array with
trim_ladder, startup and cmp_trim as schematic netlists, and its figures are in the
README's results table.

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
     - Both M4 are built from the nfet_01v8_lvt unit W=1.5 L=20, 256 units
       in parallel in ctat_weak and a stack of 2 in series by 3 in parallel
       in ctat_strong.
     - The design tool fits the unit and sweeps the stack as drawn (its design
       table). Bench tc gives 30.7 ppm/C at tt, 21.3 at slow and 33.4 at
       fast, with K set by a transistor sweep.
   * - 2
     - TC is steep in K (2% error gives about 110 ppm/C), and whole fingers
       alone can't set K closely enough.
     - serious
     - a2/a1 in fingers, then R2 against R1 in single units, from a
       transistor TC sweep at tt.
     - The K sweep note of that landing, since removed. Output fingers are half a generator current, so
       a2/a1 = 4/2.5 moves in steps of an eighth of a finger pair, and R2 in
       single units sets the rest. The pick, R1 = 252 and R2 = 205, gives the
       tc figures of finding 1.
   * - 3
     - With G and S on one net, the loop bench can only open the positive
       path and its phase margin means nothing.
     - serious
     - The ctat cells have separate ports G and S, joined in the thin
       ``gayvar`` wrapper over ``gayvar_core``.
     - Bench loop breaks each loop from S to G with voltage and current
       injection: 71.4 and 78.1 deg at tt, at least 70.0 deg at any corner.
   * - 4
     - A generator stuck at zero current, or a kick that never releases, gives
       a VREF that still settles and passes a loose test, and a DC sweep of
       the zero state prints 0 mV/V.
     - serious
     - settle_us is the run length unless VREF lies in 430 to 570 mV, both
       kick gates are off and both generators carry half their current; the
       other benches apply the same window.
     - The window in the startup, trim, tc, line, loop, noise and headroom
       benches. The planted fault removes the weak generator's kick, and
       signoff's fault check sees the startup row fail at slow with the run
       length, 1149 us, in all 20 samples.
   * - 5
     - At slow, -40 C, 1.4 V the generator 2 drain stack needs up to 1.50 V
       and M1 enters triode.
     - serious
     - M4 and M1 are nfet_01v8_lvt, PMOS diodes in moderate inversion.
     - The headroom configuration: at slow, -40 C and 1.4 V the least margin
       past V_DSsat is 145 mV (strong M1a) and VREF falls 0.33 % from 1.8 to
       1.3 V. function_corners at slow reads 503.9 mV. The design tool's
       headroom check is in its design table.
   * - 6
     - pfet_01v8_lvt mismatch (10.9 mV um) amplified by the subtraction
       gives about 3% sigma at 100 um2 a unit.
     - serious
     - Mirror units of 300 um2 or more.
     - The sigma row, 0.60 % on 40 samples at tt and 40 C, with 800 um2
       units (W=80 L=10) at eight to a loop diode. The sensitivity sum is
       0.625 % on transistors, and 200 samples outside CI give 0.628 % (the
       note on the untrimmed VREF spread).
   * - 7
     - Short PMOS output fingers give V_A near 4 V and about 100 mV/V of
       line regulation.
     - serious
     - PMOS L of 10 um and cascoded output fingers. The Early voltage of the
       kit's PMOS follows the overdrive, not the length, so the cascodes do
       the work once the units run in weak inversion (the note on line
       regulation in weak inversion).
     - The line row at both temperature ends of every corner: at most
       1.8 mV/V (slow, -40 C).
   * - 8
     - A 0.69 um ladder unit fails trim_step in most 20-sample sets.
     - serious
     - LSB near 0.37% of R3, unit 1.41 um wide.
     - trim_step with 20 samples at each corner, worst 0.408 %, and
       trim_reach, worst 0.170 %. Over 200 samples at tt they reach 0.419 %
       and 0.173 %.
   * - 9
     - With EN low, the sense PMOS reads no current and turns its kick on
       against the power-down devices; no bench drives EN.
     - serious
     - Kicks and their bias gated by EN; the startup bench drives EN.
     - Bench startup holds EN low for 100 us and pulses it for 2 us. The
       worst settling after an EN edge is 146 us (slow, -40 C, one of the
       mismatch samples). The EN-low supply current is 0.094 uA at fast and
       0.31 uA at fs and 85 C (crossings, 200 samples), leakage of the large
       lvt mirror. Outside CI, the startup row with 200 samples at slow reads
       at most 157.9 us, mean 155.0 us and sigma 0.9 us at -40 C. The model's delay
       comes from the model bench's EN-edge run at each corner (98, 143 and
       77 us at tt, slow and fast).
   * - 10
     - 10 to 20 pF on R3 removes little noise at 10 kHz.
     - minor
     - Filter near 30 pF.
     - The noise stretch row, 0.52 uV/rtHz at 10 kHz, and the startup row,
       which carries the filter's RC.
   * - 11
     - Budget currents imply n near 1.0, and R3 from them lands outside the
       trim reach.
     - minor
     - Currents corrected.
     - function_typical, 500.3 mV at tt and 40 C, with R3 set from the
       transistor run.
   * - 12
     - 80 trim runs of 64 operating points each take far longer than the
       plan's estimate.
     - minor
     - Trim budget of 30 s a run.
     - The trim bench sweeps its 64 codes in one DC analysis, each code
       started from nodesets of one operating point of the sample. A run
       takes 9 to 17 s with the four drawn cells extracted (200 samples at
       tt, eight at a time), against 40 to 200 s before (the failure note on
       gmin stepping in the trim bench). .ci/run prints its own run time.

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
       netlists. They now do, and the tc row is met at every corner.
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
     - The model carries a supply term fitted from generator runs at 1.4
       and 1.8 V, and its delay starts when EN is high and VDD is at least
       V_ON. The model bench compares it with the extracted core at both
       supply ends (at most 0.52 mV off) and over a 10 us supply ramp (it
       settles 1 to 5 us before the transistors).

Findings of the first landing's review
--------------------------------------

The first working reference was reviewed on its schematic netlists, with
larger mismatch draws, the crossings of the ranges and other supply ramps.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The sigma row's 1.41 % on 40 samples was a low draw. 200 samples read
       1.48 % and 1.68 %, and the sensitivity sum 1.62 %.
     - serious
     - Mirror, M2 and M5 areas from the Pelgrom shares, to a sensitivity sum
       near 0.8 %.
     - Sensitivity sum 0.625 % (transistor run), 200 samples 0.628 %, the
       row 0.60 % on its 40. The failure note on the sigma draw and the note
       on the untrimmed VREF spread.
   * - 14
     - VREF(T) was U-shaped and K alone stopped near 70 ppm/C at tt.
     - serious
     - Strong M4 at the curvature null, then K and R3 again.
     - The K sweep note of that landing (since removed): the strong M4 became a 2 by 3 stack of the unit, at
       +0.09 ppm/C2 against +4.4 before, and bench tc on the extracted core
       gave 5.9, 7.9 and 34.9 ppm/C. With the weak M4 in weak inversion
       (finding 19) the curvature is back at +1.1 ppm/C2, since the stack
       that nulls it costs 32 mV of headroom at slow, and bench tc gives
       30.7, 21.3 and 33.4 ppm/C at tt, slow and fast. tc_typical is met.
   * - 15
     - At slow, -40 C and 1.4 V the strong M1a had 114 mV of V_DS, and the
       curvature move would put it in triode.
     - serious
     - PMOS units at W/L 8 with V_SG near 0.61 V, wide M1, cascoded outputs.
     - The headroom configuration, margin 95.2 mV with V_DSsat = U_T
       (sqrt(1 + i_f) + 3) (155.1 mV on BSIM4's vdsat) and droop 0.26 % at
       slow.
       The crossings were run once with benches startup, line, loop and
       headroom at every corner of the finding and all met their limits.
   * - 16
     - At fs, 85 C and 1.4 V start-up took 305 us and 4 of 10 samples kept a
       generator near zero current.
     - serious
     - Each kick holds until its generator carries about a third of its
       current, its sense a copy of the generator's own I_A against a copy of
       the other's I_A and a floor 20 times the sense leakage.
     - The row startup_fs_hot of the crossings configuration, 142.7 to
       149.0 us over 10 samples on the extracted core. Outside CI, 200
       samples (``signoff sim signoff/crossings.toml startup --corner
       fs_hot --samples 200``) read 138.7 to 152.8 us, mean 146.3 us and
       sigma 2.4 us, 22 sigma below the 200 us limit. The failure note on
       the fs start-up, and the one on the kick half on at 1.8 V, whose
       corners are the row line_kick_floor.
   * - 17
     - TC after trim over 30 mismatch samples reached 125 to 152 ppm/C on the
       schematic, while the rows judge the nominal.
     - minor
     - Follows from 13 and 14, recorded outside CI on the extracted core.
     - ``signoff sim signoff/gayvar.toml tc --corner X --samples 30`` on the
       extracted core, outside CI: 17.2 to 45.8 ppm/C at tt, 11.3 to 36.4 at
       slow and 29.1 to 43.5 at fast, against 175. The nominal rows read
       30.7, 21.3 and 33.4.

Findings of the second landing's review
---------------------------------------

The reference with ctat_weak, ctat_strong and res_array drawn was reviewed on
its extracted core, with the crossings of the ranges, other supply ramps,
minimum supply, supply rejection, integrated noise, a trim code changed while
running and another draw of mismatch. The plan's later steps were reviewed
with the ACM fits and short sweeps of the weak M4 alone (findings 25 and 26).
From this landing on, every bench of signoff/gayvar.toml and
signoff/crossings.toml simulates ctat_weak, ctat_strong, mirror_sub and
res_array extracted, with trim_ladder and startup as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Sigma and TC rows were labelled "extracted core" while mirror_sub,
       which carries most of the VREF variance, was a schematic.
     - serious
     - mirror_sub drawn by layout/mirror_sub.tcl, every ratio group on the
       array's centroid, dummies, an n-tap ring on the PMOS and a p-tap
       ring on the NMOS.
     - signoff/mirror_sub.toml (DRC, LVS and the row output_matching,
       sigma/mean 0.46 % of the output current over 40 samples at tt on
       the extracted block, limit 1 %). The gayvar and crossings
       configurations give mirror_sub its layout key, and bench tc's check
       refuses a schematic mirror_sub. The mirror layout note.
   * - 19
     - The weak M4 ran at i_f = 1.21 at 40 C, the edge of moderate
       inversion.
     - serious
     - 256 units of the M4 unit, with a1 = 1.5, a2 = 3.5, R1 = 261,
       R2 = 221 and R3 = 247 units.
     - Bench inversion of signoff/headroom.toml and its row weak_inversion:
       g_m/I_D of weak M4 is 0.852 to 0.937 of the plateau at tt, slow and
       fast, -40 and 85 C (limit 0.83). The design table gives i_f = 0.35 at
       40 C. The K sweep note of that landing, since removed.
   * - 20
     - The datasheet labelled the trim switch and trim step error rows
       "extracted core", though both come from trim_ladder alone.
     - minor
     - Each row names its netlist.
     - The datasheet's table (scripts/datasheet.py).
   * - 21
     - The datasheet's load note gave R3 as 720 to 820 kohm, and no bench
       printed R3.
     - minor
     - Bench output prints R3, the output resistance and the pole at each
       corner.
     - Bench output in every gayvar run; the datasheet's load note quotes
       it.
   * - 22
     - The window thresholds certified 32 to 47 % of each generator's
       current where the text said half.
     - minor
     - V(SR1) above 0.16 V and V(SR2) above 0.31 V. SR2's threshold
       certifies at least half of I2 at every corner and temperature. SR1
       can't: V(SR1) falls from 380 mV at slow, -40 C to 180 mV at sf, 85 C,
       so 0.16 V is as far as the crossings allow.
     - Every bench's window. The README gives the share that each threshold
       certifies at each corner.
   * - 23
     - crossings.toml gave fs as fast NMOS and slow PMOS.
     - minor
     - The kit's fs parameters move nfet_01v8_lvt 27 mV slower and
       pfet_01v8_lvt 155 mV faster, and the configuration says so.
     - signoff/crossings.toml.
   * - 24
     - headroom_margin took BSIM4's vdsat, 35 mV for PO2 at slow in weak
       inversion, where the plan takes U_T (sqrt(1 + i_f) + 3).
     - minor
     - Bench headroom computes V_DSsat by the plan's definition from each
       device's g_m/I_D and prints BSIM4's beside it.
     - headroom_margin: 95.2 mV at the strong M1a (BSIM4 155.1 mV), against
       85.2 mV on the old sizes.
   * - 25
     - Moving the weak M4 with a2 alone would have raised a2 I2 - a1 I1 by
       half and cut R3 to about 180 units, a trim step of 0.67 %.
     - serious
     - a1, a2 and R2 re-set together, R3's fixed part kept at 247 units.
     - trim_step, 0.400 to 0.409 % over 20 samples at each corner; the
       output current is 0.69 uA at tt (bench output). The K sweep note of that landing, since removed.
   * - 26
     - A check of 0.85 of the plateau would fail at slow, -40 C, though
       i_f stays below 1.
     - serious
     - The criterion is i_f below 1, a ratio of at least 0.83.
     - The row weak_inversion, least 0.852 at fast, -40 C.

Findings on the trim search
---------------------------

The plan's production trim search was reviewed from the plan alone (findings
27 to 31; finding 28 is on the macro). The search was then built with
cmp_trim, the half segment and gayvar_trim, and every bench of
signoff/gayvar.toml now has cmp_trim as a schematic beside trim_ladder and
startup.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - CLK stopped, then SEARCH dropped, or power-up in the field with no
       clock: a registered TRIM and HALF would keep the last trial code,
       anywhere from 441 to 557 mV.
     - serious
     - TRIM = SEARCH ? trial : TRIM_IN and HALF = SEARCH, both
       combinational, with EN_CMP, AZ and STROBE gated by SEARCH; RST_N is
       asynchronous.
     - The logic bench of signoff/gayvar_trim.toml drops SEARCH with CLK
       running and with CLK held and checks the pins at once (0 failures);
       its reset test counts X and Z on every output with CLK held and
       running (0).
   * - 28
     - The macro's LVS against gayvar_core, which holds 14 ideal wire-load
       capacitors, fails, and rows judged at the pins alone lose the window
       on kick gates and generator currents.
     - serious
     - An LVS netlist of the top without the wire loads; the macro's benches
       keep the full window on the flat names.
     - Open: the top cell is not drawn yet. Every bench of this landing
       keeps the full window on the schematic names, bench search included.
   * - 29
     - The 0.3 % search budget left out VREF's own noise, which a noiseless
       transient can't show.
     - minor
     - Three sigma of VREF's noise from .noise is added to each sample's
       error in full.
     - search_error, 0.073 to 0.222 % over 4 samples at each of tt, slow and
       fast (bench search), with VREF's noise of 71 to 80 uV rms from its
       .noise; cmp_trim's estimated noise is printed beside it in
       search_error_both_noises (at most 0.276 %).
   * - 30
     - A 2 us EN pulse inside a settling wait restarts the reference for
       about 150 us, so a kept bit can be wrong by up to 32 steps while the
       search still ends with DONE.
     - minor
     - EN into gayvar_trim; EN low, however short, sets a flag
       asynchronously and the search ends with DONE low and FAIL high.
     - The logic bench's 200 ns EN pulses at several points of the search,
       some across a clock edge (0 failures).
   * - 31
     - A floor search that ends at code 0 made its last decision at code 1,
       and one that ends at 63 at code 62, so RANGE would flag every part
       that lands at an end code.
     - minor
     - A seventh decision at code 0; code 63 is reported as the top of the
       range.
     - The logic bench's targets beyond both ends and at codes 0 and 63
       (0 failures).

Findings of the third landing's review
--------------------------------------

The reference with four drawn cells was reviewed on its extracted core: the
mirror bench at -40, 27 and 85 C with the generator currents held, a fit of
bench tc's VREF(T), another draw of mismatch samples, and the plan's next
steps (findings 40 to 48, of which 42 to 45 and 48 belong to the low-noise
filter and are not built yet).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - K = 2.76 was not a ratio of matched elements: the output fingers ran
       at the cascode's V_SD and the loop diodes at their V_SG, and the
       mirror's error moved from -1.41 to +0.63 % between -40 and 85 C at tt,
       which the TC rested on.
     - serious
     - A follower per generator holds each output finger's drain at its loop
       diode's gate, and MCa/MCb hold both flip devices at one V_DS. K was
       re-set from bench tc's own least-TC K.
     - mirror_drift on the extracted mirror_sub: 0.011, 0.012 and
       0.033 % at tt,
       slow and fast, against 0.25 %. k_agreement and the tc rows.
   * - 33
     - The documents said K nulled the slope at tt and M4 sat at the
       curvature null; neither held. The K sweep note tabulated old sizes.
     - minor
     - The README and the cells say where K and the curvature sit, the design
       table's corner map picks the strong M4, and the old K sweep is gone.
     - The design table's "Curvature and K over the corners"; the tc rows.
   * - 34
     - startup.cell said each kick holds until about a third of its current.
     - minor
     - The comment gives each release point: I1 near I2/8 and I2 near I1/4,
       plus twice the floor.
     - startup rows.
   * - 35
     - M2a/M2b drawn D A B D, not common centroid.
     - minor
     - Two W=4 L=16 units each in ctat_weak (D A B B A D) and four W=8 L=16
       units each in ctat_strong (D A B B A A B B A D).
     - sigma row; extractor LVS in signoff/ctat_weak.toml and
       signoff/ctat_strong.toml.
   * - 36
     - output.sp passed its settled check when both standby measures failed.
     - minor
     - A failed measure fails the run and prints the failing figures.
     - output bench.
   * - 37
     - mirror_sub.toml blamed a shared mismatch draw for the LVS netlist.
     - minor
     - The comment says that the LVS netlist's m= without mult= overstates
       sigma by sqrt(m).
     - signoff/mirror_sub.toml.
   * - 38
     - The r3 row said "VREF over the output current".
     - minor
     - The row, README and datasheet say that the bench holds a replica R3 at
       500 mV.
     - output bench.
   * - 39
     - ctat_weak was 225 by 236 um with its lower half mostly empty.
     - minor
     - M1, M2 and the MIM sit beside the M4 array.
     - 53,127 um2 before and 36,846 um2 after (signoff/ctat_weak.toml's area).
   * - 40
     - A cascode on the diode side would sit in triode from 27 C up.
     - serious
     - The output fingers' drains follow the loop diodes' gates instead.
     - Bench mirror prints V_SG(PA) beside V_SD(PO) at -40, 27 and 85 C:
       within 6 mV at every corner on the extracted cell.
   * - 41
     - A cascode bias taken from I1 had a zero-current state of its own.
     - serious
     - The followers' tail runs from BN, the start-up cell's bias stack,
       which runs whenever EN is high and needs neither generator.
     - zero_state: both generators off and VC1, VC2 at VDD, then at VSS,
       117, 186 and 94 us at tt, slow and fast.
   * - 46
     - PC into S has too little gate room for a cascode.
     - minor
     - PC keeps its drain, stated beside it in mirror_sub.cell.
     - headroom_margin, 81.3 mV (headroom configuration) at slow.
   * - 47
     - The curvatures behind the TC aim included the mirror's drift.
     - minor
     - The design table maps the corners from exact-mirror figures and gives
       each point's tt-to-fast slope spread (+13.5 uV/C at the chosen point).
     - tc rows: 21.1, 29.3 and 30.3 ppm/C at tt, slow and fast.
   * - -
     - The datasheet's notes kept an earlier landing's R3, pole, supply
       rejection and search figures, and claimed EN-low VREF below 50 mV at
       fs_hot.
     - minor
     - Notes and search budget follow the electrical table's run.
     - output and search benches.
   * - -
     - In CI the search's sweep deck ran past the scripts' own 20-minute
       limit: with the followers, every code fell back to gmin stepping.
     - serious
     - Nodesets on the mirror's own nodes; the scripts limit no run by
       seconds.
     - trim, tc and search benches at tt.
