Untrimmed VREF spread
=====================

The sigma row of the specification asks for a sigma/mean of the untrimmed
VREF of at most 1.5 % over 40 mismatch samples at tt and 40 C. With the
first-cut sizes the trim bench gave 1.68 %. Two sizing changes were made,
and the second one meets the row, so the third allowed attempt was not
needed.

Every figure below comes from ``signoff sim signoff/gayvar.toml`` on the
schematic netlists in ``build/sim``. The sigma figures are from bench trim,
corner tt, 40 C, 40 samples. The untrimmed VREF is from bench trim, tt,
40 C, ``--samples 0``.

Attempts
--------

Attempt 1 quadruples the area of the V_T extractor pair. M1a and M1b go from
W=5 L=2 to W=10 L=4 in both ctat_weak and ctat_strong. W/L stays the same,
so the bias point barely moves, while the V_T spread of each device halves.

Attempt 2 lengthens every pfet_01v8_lvt unit of mirror_sub from W=20 L=15 to
W=20 L=20. This covers the loop diodes, the copies into S and NB, and the
a1 and a2 output fingers. L=20 sits close to the 20.2 um top of the
pfet_01v8_lvt bin. The gate area goes up by a third, and the lower W/L also
moves the mirrors towards strong inversion, which lowers gm/I and with it
the current error per millivolt of V_T.

.. list-table::
   :header-rows: 1

   * - Sizes
     - R2, R3 fixed (units)
     - Untrimmed VREF (mV)
     - Sigma (mV)
     - Sigma/mean
     - Row (limit 0.015)
   * - First cut
     - 215, 242
     - 500.52
     - 8.42
     - 0.01680
     - missed
   * - Attempt 1, M1a/M1b W=10 L=4
     - 215, 242
     - 500.64
     - 7.73
     - 0.01543
     - missed
   * - Attempt 2, mirror_sub units W=20 L=20
     - 215, 242
     - 499.58
     - 6.99
     - 0.01398
     - met
   * - Attempt 2 with K re-set
     - 216, 245
     - 500.15
     - 7.06
     - 0.01409
     - met

Neither change moved the untrimmed VREF by more than 1 mV, so R3 kept 242
units through both attempts. After the K sweep (see the K sweep note) R2 went
to 216 units, and R3 went to 245 units to bring VREF back to 500 mV. The last
row is the final design.

Where the spread comes from
---------------------------

Attempt 1 gave less than expected, so the next change was picked from a
sensitivity run rather than from the earlier estimate. The run is a DC
operating point at tt, 40 C and the middle code on the attempt 1 schematic
netlists, with mismatch off. A 1 mV source was put in series with the gate
of each transistor of ctat_weak, ctat_strong and mirror_sub in turn. The
change in VREF was weighted with the kit's V_T mismatch for that device
(5.456 mV um for nfet_01v8_lvt, 3.356 mV um for nfet_01v8, 10.89 mV um for
pfet_01v8_lvt, over the square root of W L mult). V_T is the only transistor
parameter that the kit's models vary with mismatch.

.. list-table::
   :header-rows: 1

   * - Group (attempt 1 sizes)
     - Share of VREF variance
   * - mirror_sub pfet_01v8_lvt units, PA2 alone 27 %, PO2 alone 13 %
     - 65 %
   * - M2a/M2b, both generators
     - 15 %
   * - M5a/M5b
     - 10 %
   * - M4, both generators, nearly all from the single unit of ctat_strong
     - 5 %
   * - M1a/M1b, both generators
     - 5 %

The linear sum gives 9.1 mV, against 7.7 mV from the 40 samples of the trim
bench. The shares, not the total, decided attempt 2. If more margin is
wanted later, M2a/M2b (nfet_01v8 W=4 L=8, 32 um2 each) are the cheapest
next step, since they are small and carry 15 % of the variance.

Other benches
-------------

Bench tc is at tt. Bench startup is at slow, 1.4 V, and both temperature ends,
and bench loop is at tt.

.. list-table::
   :header-rows: 1

   * - Sizes
     - tc_ppm, tt
     - settle_us, slow, -40 / 85 C
     - vref_mv, slow, -40 / 85 C
     - pm_weak_deg / pm_strong_deg, tt
   * - First cut
     - 72.95
     - 129.67 / 134.67
     - 506.47 / 506.05
     - 85.86 / 84.24
   * - Attempt 1
     - 72.85
     - 129.64 / 134.68
     - 506.69 / 506.21
     - 85.68 / 84.06
   * - Attempt 2
     - 71.95
     - 131.12 / 135.64
     - 506.14 / 505.64
     - 82.79 / 81.41
   * - Attempt 2 with K re-set
     - 70.39
     - 132.23 / 136.88
     - 506.31 / 506.39
     - 82.79 / 81.38

The longer mirror units add gate capacitance on DA1 and DA2. This costs
about 3 degrees of phase margin and a few microseconds of settling at slow,
both far from their limits. Bench line at slow gives 13.70 mV/V at -40 C and
10.05 mV/V at 85 C for the final design, against a limit of 50 mV/V.
Bench startup at tt, 40 C gives 500.15 mV and 4.68 uA.
Bench startup at slow, 1.4 V, with 10 mismatch samples at each temperature end
meets the startup row, with settle_us from 130.38 to 137.19.

Redesign from the Pelgrom shares
--------------------------------

The row's 40 samples had found a lucky draw: with the sizes above, 200
samples read 1.48 % and 1.68 % on two seeds, and the sensitivity sum 1.62 %.
The redesign sized for margin from the shares of the design tool
(``make design``) and of the same gate-source sensitivity run as above:

- every pfet_01v8_lvt unit went to W=80 L=10, with 8 units in each loop diode
  and 2 in each copy, four times the gate area per generator current;
- M2a/M2b went from W=4 L=8 to W=8 L=16, and M5a/M5b from W=20 L=10 to
  W=40 L=20, four times the area at the same W/L;
- M1a/M1b went to W=40 L=4, and the strong M4 became a stack of six units.

.. list-table::
   :header-rows: 1

   * - Figure (tt, 40 C, middle code)
     - Run
     - Value
   * - Sensitivity sum
     - gate-source sensitivity run, schematic
     - 0.83 %
   * - Sensitivity sum
     - design tool, Pelgrom shares
     - 0.88 %
   * - Sigma/mean, 40 samples (the row)
     - bench trim, the landing's sign-off run
     - see the README
   * - Sigma/mean, 200 samples
     - ``signoff sim signoff/gayvar.toml trim --corner tt --samples 200 --at temp=40``,
       extracted res_array, other cells schematic
     - 0.744 %

The largest shares in the sensitivity run are PA2 33 %, PO2 21 %, the
strong M2a and M2b 6 % each and PC2 5 %. The same 200 samples give a worst
trim_reach of 0.173 % and a worst trim_step of 0.419 %.

Weak generator in weak inversion
--------------------------------

Moving the weak M4 to 256 units with a1 = 1.5 and a2 = 3.5 (the K sweep
note) lowered the spread, since the output fingers are fewer and the strong
generator's current per copy is less. The sensitivity run was repeated on the
new sizes in the same way: a DC operating point at tt, 40 C and the middle
code on the schematic netlists, each transistor of ctat_weak, ctat_strong and
mirror_sub in turn given 1 mV more threshold (ngspice's delvto on its BSIM4
instance), and the change in VREF weighted with the kit's V_T mismatch over
the square root of its W L mult. The same run on the previous sizes gave
back the 0.83 % above, which checks the method.

.. list-table::
   :header-rows: 1

   * - Figure (tt, 40 C, middle code)
     - Run
     - Value
   * - Sensitivity sum
     - threshold sensitivity run, schematic
     - 0.625 %
   * - Sigma/mean, 40 samples (the row)
     - bench trim, the CI run of the landing, four drawn cells extracted
     - 0.603 %
   * - Sigma/mean, 200 samples
     - bench trim, ``signoff sim signoff/gayvar.toml trim --corner tt
       --samples 200 --at temp=40``, four drawn cells extracted, outside CI
     - 0.628 %

The largest shares are PA2 31 %, PO2 28 %, the strong M2a and M2b 7 % each,
and PC2, PN2 and PB2 about 4.5 % each. The 200-sample run agrees with
the sum within 0.01 %, and both leave the row's 1.5 % with a margin of more
than two. Over those 200 samples the untrimmed VREF spans 491.0 to 508.8 mV,
the best code lands within 0.183 % of 500 mV and the largest step is
0.415 %.
