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
