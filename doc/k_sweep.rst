K sweep
=======

VREF is R3 (a2 I2 - a1 I1), and the temperature slopes of the two terms
cancel only for the right weight K between them. K is set coarsely by the
number of a2 output fingers against a1 = 4, and finely by R2 against R1 in
single res_high_po_1p41 units. The sweep below was run on the final
transistor sizes, that is M1a/M1b W=10 L=4 and mirror_sub units W=20 L=20,
with R1 = 210 units throughout.

Each setting was run through bench tc at tt on the schematic netlists in
``build/sim``. That bench trims to 500 mV at 40 C and gives the box TC from
-40 to 85 C. The untrimmed VREF is from bench trim at tt, 40 C,
``--samples 0``, on the same netlists.

Coarse step
-----------

One a2 finger moves VREF by about 147 mV, so for a2 = 5 and 7 the fixed part
of R3 was scaled to put VREF back inside the trim range.

.. list-table::
   :header-rows: 1

   * - a2 / a1
     - R2 (units)
     - R3 fixed (units)
     - Untrimmed VREF, 40 C (mV)
     - Trim code
     - tc_ppm, tt
   * - 5 / 4
     - 215
     - 357
     - 490.25
     - 40
     - 566.89
   * - 6 / 4
     - 215
     - 242
     - 499.58
     - 32
     - 71.95
   * - 7 / 4
     - 215
     - 180
     - 506.07
     - 29
     - 318.22

a2 = 6 is kept.

Fine step
---------

R3 was left at 242 units here. One R2 unit moves the untrimmed VREF by about
4.6 mV, which the trim takes up, and the box TC is relative, so it does not
depend on where VREF sits.

.. list-table::
   :header-rows: 1

   * - R2 (units)
     - Untrimmed VREF, 40 C (mV)
     - Trim code
     - tc_ppm, tt
   * - 200
     - above 570
     - 0
     - 143.78
   * - 205
     - 547.99
     - 7
     - 119.44
   * - 209
     - 528.04
     - 17
     - 99.08
   * - 211
     - 518.36
     - 22
     - 89.60
   * - 213
     - 508.88
     - 27
     - 80.55
   * - 214
     - 504.21
     - 30
     - 75.87
   * - 215
     - 499.58
     - 32
     - 71.95
   * - 216
     - 495.00
     - 35
     - 70.39
   * - 217
     - 490.47
     - 38
     - 75.59
   * - 219
     - 481.53
     - 43
     - 86.64
   * - 222
     - 468.44
     - 52
     - 105.16
   * - 225
     - 455.72
     - 60
     - 125.17

At R2 = 200 the middle code lies above the 570 mV window of bench trim, which
then reports no untrimmed value. Bench tc still ran at code 0, where VREF at
40 C is 510.14 mV. The TC bottoms out near 70 ppm/C because the residual
is the curvature of VREF(T), about 4 mV higher at both ends than at 40 C,
and K cannot remove it.

Pick
----

R2 = 216 units is kept. R3 then goes from 242 to 245 units to bring the
untrimmed VREF back to 500 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - VREF at 40 C, trimmed (mV)
     - tc_ppm
   * - tt
     - 32
     - 500.14
     - 70.39
   * - slow
     - 31
     - 500.84
     - 65.56
   * - fast
     - 35
     - 500.58
     - 92.80

All three are from bench tc on the final schematic netlists. They meet the tc
row (175 ppm/C). The stretch row tc_typical (50 ppm/C) is still missed. At
tt, 40 C, bench trim gives an untrimmed VREF of 500.15 mV at the middle
code.

Redesign at the curvature null
------------------------------

The sweep above left a U-shaped VREF(T), curvature-limited near 70 ppm/C.
In the redesign the strong M4 moved to the curvature null, the mirror units
became W=80 L=10 with cascoded outputs, and K and R3 were set again. Each
step below was run as a DC temperature sweep from -40 to 85 C at the middle
code, tt, 1.8 V, on the schematic netlists. The box TC at the middle code
equals the trimmed one to within the ladder's own temperature drift. The
curvature is the second derivative of VREF(T) over VREF at 40 C, from a
quadratic fit, at the K of least box TC.

To find that K without a run per setting, the bench also wrote the two
output currents a1 I1 and a2 I2. Scaling a2 I2 by a factor k gives the VREF(T)
of another a2 or R2 to first order, since both R1 and R2 track. The setting
picked from that scan was then run on transistors.

.. list-table::
   :header-rows: 1

   * - Strong M4 (W=1.5 L=20 units)
     - Weak M4 (units)
     - Outputs
     - Curvature (ppm/C2)
     - Least box TC (ppm/C)
   * - 1
     - 24
     - plain
     - -0.33
     - 7.1
   * - 1
     - 48
     - plain
     - +0.10
     - 4.1
   * - 1
     - 24
     - cascoded
     - -1.25
     - 21.1
   * - 2 in parallel
     - 24
     - cascoded
     - +0.59
     - 12.3
   * - 2 in series by 3 in parallel
     - 24
     - cascoded
     - +0.09
     - 5.5

The cascodes moved the null because the plain output fingers' DIBL had been
adding curvature of its own. The last row is the design. With a1 = 2.5 and
a2 = 4 (an output finger is half a generator current), R1 = 252, R2 = 205
and R3 = 246 units, bench tc gives 5.9 ppm/C at tt, 7.9 at slow and 34.8 at
fast (schematic core), and the middle code gives 499.5 mV at tt and 40 C.
The design tool's ideal-mirror model puts the null at a strong M4 W/L of
0.087 against the 0.1125 used here. Its design table explains the gap, which
comes from the mirror gain drifting with temperature.

Weak generator in weak inversion
--------------------------------

With 24 units the weak M4 ran at i_f = 1.2 at 40 C, the edge of moderate
inversion. We sized it on the kit's own g_m/I_D. Bench inversion (signoff
configuration headroom, schematic netlists) divides the g_m/I_D of weak M4
in the reference by that of one M4 unit at 1 pA, the weak-inversion
plateau. The plateau keeps falling slowly with current, so the kit's device
reaches a ratio of 0.83 (i_f = 1) at about 0.85 nA a unit at -40 C. That is
less current a unit than the ACM fit promised, and four times the units
(96) still read 0.79 at tt, -40 C. At the generator's current the weak M4
needs about 250 units.

Every run below is a DC temperature sweep from -40 to 85 C at the middle
code on the schematic netlists, with the two output currents a1 I1 and
a2 I2 written out, so that the least-TC K of a setting can be read by
scaling a2 I2 (the scan described in the previous section). The sweep deck
and its reading were run outside CI and are not kept. The curvature
is at the least-TC K of that corner.

.. list-table::
   :header-rows: 1

   * - Weak M4 (units)
     - Strong M4 stack
     - g_m/I_D ratio, tt, -40 C
     - Least-TC K, slow / fast against tt
     - Curvature tt / fast (ppm/C2)
   * - 24
     - 2 by 3
     - 0.70
     - (not run)
     - +0.03 / (not run)
   * - 96
     - 2 by 3
     - 0.78
     - (not run)
     - +0.61 / +1.18
   * - 256
     - 2 by 3
     - 0.86
     - +0.8 % / +3.5 %
     - +1.14 / +1.78
   * - 256
     - 3 by 4
     - 0.86
     - +0.6 % / +4.4 %
     - +0.86 / +1.50
   * - 256
     - 2 by 2
     - 0.86
     - +1.1 % / +7.0 %
     - +0.08 / +0.66
   * - 256
     - 3 by 3
     - 0.86
     - +0.8 % / +7.4 %
     - +0.14 / +0.75

In weak inversion V_G1 bows by -1.56 uV/C2 at tt, against +0.02 uV/C2 at
the old level, so VREF(T) gains a positive curvature that K can't remove.
A longer strong stack (2 by 2, W/L 0.075) moves the null back to tt, but
it does two things we can't accept. First, its higher overdrive makes the
strong generator's slope follow its current, so the least-TC K moves with
the resistor corner. A run at tt with low resistors puts it 13 % above tt,
and at fast it is 7 % above. Second, V_G2 rises by 32 mV at slow, -40 C,
which comes straight out of the strong M1a's V_DS. Bench headroom at slow
read a margin of 117.8 mV and a droop of 0.45 % with it, against 145.3 mV
and 0.33 % before. So the strong stack stays at 2 by 3, near its old null,
and the TC after trim is limited by the weak generator's curvature.

Widening the strong generator's PMOS units to W=160 won the headroom back
(155 mV at slow), but the deeper weak inversion of the copies made the
mirror's gain drift with temperature at ff, and the least-TC K at fast moved
13 % above tt's. That attempt has its own note under doc/failures.

The output current a2 I2 - a1 I1 stays near 0.69 uA, so R3's fixed part
stays above 246 units and the step under 0.5 %. With 256 units V_G1 is
about 272 mV at 40 C, and a1 = 1.5 holds I1 near 100 nA with R1 = 261
units. A smaller a1 would need more I1 and lose the inversion level, and a
larger one would need less. a2 = 3.5 and R2 = 221 units put K between the
least-TC points of tt and fast, and R3 = 247 units centres VREF at tt.

.. list-table::
   :header-rows: 1

   * - Figure (run)
     - tt
     - slow
     - fast
   * - tc_ppm, bench tc, extracted core (mirror_sub schematic)
     - 30.7
     - 21.3
     - 33.5
   * - tc_ppm, bench tc, extracted core with mirror_sub drawn (CI run)
     - 30.67
     - 21.28
     - 33.44
   * - tc_ppm, bench tc, schematic core
     - 30.7
     - 21.3
     - 33.5
   * - Untrimmed VREF at 40 C, bench trim, schematic, no mismatch (mV)
     - 500.46
     - 507.59
     - 498.92
   * - step_pct, bench trim, schematic
     - 0.400
     - 0.398
     - 0.402
   * - g_m/I_D ratio at -40 / 85 C, bench inversion, schematic
     - 0.857 / 0.937
     - 0.860 / 0.936
     - 0.852 / 0.937

The design table gives the weak M4 i_f = 0.35 and g_m/I_D = 27.3 /V at 40 C.
At fast, bench tc shows VREF 1.4 mV above its 40 C value at -40 C and 2.1 mV
above it at 85 C, with its minimum near 30 C. The scan puts that corner's
least-TC K 3.5 % above tt's and its curvature at +1.74 ppm/C2 against +1.10.
We looked for a leakage path and found none: the kick gates sit within
37 mV of VDD at 85 C and V(SR1) tracks V(X) within 0.11 %. The mirror's
gain ratio g2/g1 falls 1.5 % from 40 to 85 C at fast against 0.8 % at tt,
but that lowers VREF at 85 C. What lifts VREF at fast is the extractors'
slope ratio, which follows the resistor corner through the strong
generator's inversion level, and the curvature above. No size mends it
without the headroom loss above.
