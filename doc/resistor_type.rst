Resistor type
=============

Every resistor in the Gayvar reference is a precision poly resistor of one
type and one width. This covers R1, R2, R3 and the trim ladder. The kit
offers two candidates, ``sky130_fd_pr__res_high_po`` (about 325 ohm/sq)
and ``sky130_fd_pr__res_xhigh_po`` (about 2 kohm/sq). We chose
``res_high_po`` at W = 1.41 um.

Comparison
----------

We biased one unit of each type at W = 1.41 um, L = 10 um with 0.3 V across
it and swept temperature from -40 to 85 C in 1 K steps. The run is
``benches/restype.sp`` at corner tt with the kit's combined ngspice models.
Resistance is read at 27 C. The TC is the least-squares slope over the whole
sweep, divided by the 27 C value.

.. list-table::
   :header-rows: 1

   * - Device
     - R at 27 C (ohm)
     - Simulated TC (ppm/K)
     - Model card body tc1 (ppm/K)
   * - res_high_po_1p41, L = 10
     - 2580.961
     - +453.9
     - +514
   * - res_xhigh_po_1p41, L = 10
     - 14818.29
     - -3.35
     - -2470

The simulated TC of ``res_high_po`` sits a little below the card's body
value because the contact head of about 220 ohm carries no TC in the model,
and the tc2 term pulls the slope down below 30 C. That is what the model says
silicon does, and we take it as is.

Why the xhigh_po TC reads near zero
-----------------------------------

In the kit's continuous resistor models, section "2K Ohm/sq Poly
Resistors", subcircuit ``sky130_fd_pr__res_xhigh_po``, the body resistor
``rbody`` uses model ``resbody`` with
``tc1 = -1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs``,
``tc2 = 2.7e-6`` and ``tnom = 25``. The nominal sheet resistance parameter
is 2000, so the card's tc1 is -2.47e-3/K.

The body's value is an expression of ``v(t1,t2)`` and ``v(sub,r1)`` for the
voltage coefficients. ngspice turns such a resistor into a behavioural
element and drops the model's tc1 and tc2 without a warning. Only the two
heads keep their TC (-4.3e-4/K on about 130 ohm), and that is all the
-3.35 ppm/K in the table shows. A reference simulated with ``res_xhigh_po``
would therefore look flat in temperature while the real resistor moves by
about -2.5e-3/K. The card value would have to be patched in by hand for
every bench.

The team's "Kit and tool notes" (section SKY130 devices) also warn that the behavioural body is
slow in larger decks and can settle on a false operating point of hundreds of
volts. We did not measure either here: on a lone resistor the run time is
mostly the loading of the models.

Noise check
-----------

We also checked that ``res_high_po`` produces thermal noise in ``.noise``.
A chain of five ``res_high_po_1p41`` units (W = 1.41 um, L = 432 um) was fed
from a 1 uA current source to ground, and the output noise density on the
top node was taken at 10 kHz, tt, 27 C. The run is
``benches/restype_noise.sp``. It pins the Sparse solver, since ``.noise``
aborts under KLU in this ngspice.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Chain resistance from the operating point
     - 498852.4 ohm
   * - vn_sim_nv, simulated density
     - 90.93345 nV/rtHz
   * - vn_4ktr_nv, sqrt(4kTR) at 300.15 K
     - 90.93411 nV/rtHz

The two agree to better than 0.01 %, so noise budgets built on
``res_high_po`` can be taken straight from ``.noise``.

Choice
------

We use ``res_high_po`` at W = 1.41 um for R1, R2, R3 and the trim ladder.
Its TC of about +0.5e-3/K is modest and predictable, and ngspice applies it,
so the temperature sweeps of the reference show the resistor as it is.
The output depends on resistor ratios, and with one type and one width
throughout, the TC and the process spread track from resistor to resistor and
largely cancel in those ratios. ``res_xhigh_po`` would save area, but
its TC is about five times larger, of opposite sign and invisible in simulation,
and the warnings above come with it. We give up the area.

Reproducing
-----------

Both decks run from the project's root with ``ngspice -b``, one thread each::

   ngspice -b benches/restype.sp
   ngspice -b benches/restype_noise.sp
