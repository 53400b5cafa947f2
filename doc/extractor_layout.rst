Extractor layouts
=================

ctat_weak and ctat_strong are drawn by the Magic scripts
``layout/ctat_weak.tcl`` and ``layout/ctat_strong.tcl``, which share the procs
in ``layout/ctat_common.tcl``. ``make layout`` writes the flat
``build/layout/CELL.mag`` files. Every transistor unit and MIM unit comes from
the kit's Magic device generators, and the scripts place them and draw every
wire themselves.

Floorplan
---------

Each cell is one p+ tap ring on VSS, with the MIM units at the bottom and the
transistor rows above them. Every unit is a separate nf=1 device of the
device list's W and L, all with the drain on the left. Each row has its poly
contacts on top, joined by a metal1 gate bus, and a metal1 VSS bus with a tap
line underneath. Dummies have their gate contact at the bottom instead, so the
gate bus runs over them and their gate, source and drain all sit on the VSS
bus. Sources on VSS drop straight onto that bus. Every other source or drain
goes up to a metal2 track over the row, one track a net. Tracks and gate buses
end on metal3 columns in a channel at the left, one column a net, and the
ports are labelled on those columns (VSS on the ring). The M1 row is 40 um
tall, so it also has a tap column in every gap between units to keep every
n-diffusion within 15 um of a p-tap (rule LU.2).

.. list-table::
   :header-rows: 1

   * - Row
     - ctat_weak
     - ctat_strong
   * - M4, nfet_01v8_lvt W=1.5 L=20
     - 32 rows of ``D``, eight ``M`` and ``D``
     - M4a (A) over M4b (B) at node Y, interleaved as ``D A B B D`` and ``D A A B D``
   * - M1a (A) and M1b (B), nfet_01v8_lvt W=40 L=4
     - ``D A A B A A D``, common centroid
     - the same
   * - M2a (A) and M2b (B), nfet_01v8 W=8 L=16
     - ``D A B D``
     - the same
   * - CS, cap_mim_m3_1 W=50 L=50
     - one unit, about 5 pF
     - two units side by side, about 10 pF

The MIM bottom plates are one metal3 plate, tied to the ring's bottom side by
a row of via stacks. Each top plate goes up on a metal4 strap to a metal4 bus
and through a via3 to the S column.

The cells measure 224.4 x 234.7 um (ctat_weak, 53127 um^2) and 120.2 x 117.7
um (ctat_strong, 14389 um^2) inside the ring's centre lines, with the areas as
signoff reports them. The weak cell's 256 M4 units in rows of eight set its
width, so the band to the right of the M1 row, which is 40 um tall and only
seven units wide, and the band beside its single MIM unit are empty.

.. figure:: plots/ctat_weak.png

   ctat_weak as drawn by ``layout/ctat_weak.tcl`` (``build/layout/ctat_weak.mag``)

.. figure:: plots/ctat_strong.png

   ctat_strong as drawn by ``layout/ctat_strong.tcl`` (``build/layout/ctat_strong.mag``)

Sizes
-----

Every size and count is a variable at the top of each script, and the
placement and wiring follow from them.

.. list-table::
   :header-rows: 1

   * - Variable
     - Meaning
   * - ``m4_w``, ``m4_l``, ``m4_units``
     - M4 unit and its count (ctat_weak)
   * - ``m4_w``, ``m4_l``, ``m4a_units``, ``m4b_units``
     - M4 unit and the counts of the upper and lower halves of the stack
       (ctat_strong, equal counts)
   * - ``m4_per_row``
     - M4 units a row, which sets the cell's width
   * - ``m1_w``, ``m1_l``, ``m1a_units``, ``m1b_units``
     - M1 unit and the counts of M1a (even) and M1b
   * - ``m2_w``, ``m2_l``, ``m2_units``
     - M2 unit and the count of each of M2a and M2b (two give ``A B B A``)
   * - ``cap_w``, ``cap_l``, ``cap_units``, ``cap_columns``
     - MIM unit, its count and the columns of the grid

A row has one metal2 track for each net of its sources and drains, spread
over the unit's W, so W must leave 0.54 um a track (M1 has four tracks and
needs W of at least 2.2 um). The script stops with a message otherwise. A new
internal net needs a column in ``channel_nets``, as Y has in ctat_strong.

The bench's fixture, ``spice/extractor_fixture.spice``, also holds the unit
size of the M1 replica, the load's devices and N, and each deck holds its M4
replica and the length of R.

Bench
-----

Bench ``extractor`` (``benches/ctat_weak.sp`` and ``benches/ctat_strong.sp``)
closes the cell's loop as the top cell does, with S joined to G and a
``.nodeset`` on G as its kick. The fixture is the load that mirror_sub gives:
pfet_01v8_lvt W=80 L=10 diodes PA (8 units) and PB (2 units), copies PC (2
units) into S and PN (2 units) into NB, and one res_high_po_1p41 whose length
matches R1 (261 units) or R2 (221 units) at tt.

At balance V(SR) equals V_G4 at the loop's current, which is the cell's whole
job. The figure ``error_mv`` is V(SR) less V_G4 of a kit replica of M4 carrying
the same I_B. The load's own error, I_A a few percent above N I_B because PC and
PA sit at different drain voltages, moves V(SR) by up to 2.1 mV. A replica pair
of M1 at the cell's gate and drain voltages measures that part (``load_mv``)
and the figure removes it. The figure is forced to 999 unless I_B is above
5 nA, G is 0.15 V below the supply, SR is above 50 mV and I_A is within 15% of
N I_B. That last test catches a fault that the replicas would follow.

The row holds ``error_mv`` within 0.5 mV of zero at every corner. We checked
what it catches by running the bench at each corner on hand-edited copies of
the schematic netlist (``signoff sim ... --schematic``, outside CI):

.. list-table::
   :header-rows: 1

   * - Fault
     - ctat_weak error_mv (tt, slow, fast)
     - ctat_strong error_mv (tt, slow, fast)
   * - none
     - -0.0010, -0.0007, 0.0038
     - -0.012, -0.012, -0.012
   * - M1b drain open
     - 999 at each corner (I_B = 0)
     - 999 at each corner
   * - M2 diode moved to S (M2a gate on S, M2b diode)
     - 999 at each corner
     - 999 at each corner
   * - one M4 unit missing (23 units, or 2 in M4a)
     - 1.72, 1.51, 1.94
     - 18.4, 15.6, 20.7
   * - one M1a unit missing (3 units)
     - -8.57, -7.51, -9.75
     - -8.99, -7.90, -10.21

Swapping the drains of M2a and M2b changes nothing, because the two units are
alike, so that case is not in the table.

Results
-------

In the CI run of this landing on a clean clone, ``signoff run
signoff/ctat_weak.toml`` and ``signoff run signoff/ctat_strong.toml`` each
end SIGNOFF PASS, with zero DRC errors in the kit's KLayout deck and Magic's
full rules and an LVS match against ``build/lvs/CELL.spice``. The figures
below are theirs, bench extractor on the extracted layout, with the weak M4
at 256 units and CS at 5 pF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - error_mv
     - load_mv
     - I_A / (N I_B) - 1
     - V(SR) (mV)
     - V(G) (mV)
     - I_B (nA)
   * - ctat_weak
     - tt
     - -0.0008
     - -0.46
     - 1.6%
     - 286.4
     - 645.1
     - 104.6
   * - ctat_weak
     - slow
     - -0.0003
     - -1.06
     - 4.3%
     - 380.1
     - 847.4
     - 123.3
   * - ctat_weak
     - fast
     - -0.0226
     - 0.02
     - -0.1%
     - 196.9
     - 453.5
     - 82.4
   * - ctat_strong
     - tt
     - -0.0114
     - -1.51
     - 5.0%
     - 557.1
     - 993.8
     - 232.6
   * - ctat_strong
     - slow
     - -0.0106
     - -2.09
     - 8.0%
     - 605.7
     - 1130.4
     - 224.1
   * - ctat_strong
     - fast
     - -0.0245
     - -1.21
     - 3.5%
     - 517.1
     - 880.8
     - 246.6

The device counts of the extracted netlists and the capacitance that
extraction adds on each net are in the Extraction review, sections Devices
and Capacitance on the ports, with the loop and start-up figures at slow on
extracted and schematic cells.

Every bench of ``signoff/gayvar.toml`` simulates both cells extracted, beside
the extracted res_array and mirror_sub. In the same CI run bench ``loop``
gives phase margins of 63.5, 64.2 and 65.4 deg for the weak loop and 75.6,
77.6 and 76.1 deg for the strong loop at tt, slow and fast, and bench ``tc``
gives 30.7, 21.3 and 33.4 ppm/C, against the specification's 175.

The fault table above was run on the earlier sizes (weak M4 of 24 units)
and was not rerun at 256 units.

Under ngspice's ``ngbehavior=hsa``, which the sign-off runs use, a kit FET
whose W and L are given as expressions simulates differently at ss and ff from
one with literal W and L (0.15 mV in V_GS of a W=3 L=10 replica at slow). The
fixture therefore writes its replica sizes out.
