Extractor layouts
=================

ctat_weak and ctat_strong are drawn by the Magic scripts
``layout/ctat_weak.tcl`` and ``layout/ctat_strong.tcl``, which share the procs
in ``layout/ctat_common.tcl`` and the body in ``layout/ctat_body.tcl``.
``make layout`` writes the flat ``build/layout/CELL.mag`` files. Every
transistor unit and MIM unit comes from the kit's Magic device generators, and
the scripts place them and draw every wire themselves.

Floorplan
---------

Each cell is one p+ tap ring on VSS around rows of transistor units and a
grid of MIM units. Every unit is a separate nf=1 device of the device list's
W and L, all with the drain on the left. Each row has its poly contacts on
top, joined by a metal1 gate bus, and a metal1 VSS bus with a tap line
underneath. Dummies have their gate contact at the bottom instead, so the
gate bus runs over them and their gate, source and drain all sit on the VSS
bus. Sources on VSS drop straight onto that bus. Every other source or drain
goes up to a metal2 track over the row, one track a net. Tracks and gate
buses end on metal3 columns, one column a net, and the ports are labelled on
those columns (VSS on the ring). The M1 row is 40 um tall, so it also has a
tap column in every gap between units to keep every n-diffusion within 15 um
of a p-tap (rule LU.2).

The two cells are arranged differently. ctat_strong is stacked, with the MIM
units at the bottom, the M2, M1 and M4 rows above them and every column in a
channel at the cell's left. ctat_weak is packed, because its 256 M4 units
set a width that the M1, M2 and MIM block fills only a third of. Its M1 row
and MIM unit sit side by side on the ring's bottom side with the M2 row over
them. The X column stands right of that block, short M4 rows fill the
height beside it, and full-width M4 rows run above everything, across the X
column. The other columns stay in the channel at the left, where they are
short stubs that carry the port labels.

.. list-table::
   :header-rows: 1

   * - Row
     - ctat_weak
     - ctat_strong
   * - M4, nfet_01v8_lvt W=1.5 L=20
     - 16 rows of ``D``, four ``M`` and ``D`` beside the block, then 21 rows
       of nine ``M`` and one of three, each between two dummies
     - one unit between two dummies on each side, ``D D M D D``
   * - M1a (A) and M1b (B), nfet_01v8_lvt W=40 L=4
     - ``D A A B A A D``, common centroid
     - the same
   * - M2a (A) and M2b (B), nfet_01v8 L=16
     - W=4, two units each, ``D A B B A D``, common centroid
     - W=8, four units each, ``D A B B A A B B A D``, common centroid
   * - CS, cap_mim_m3_1 W=50 L=50
     - one unit, about 5 pF
     - two units side by side, about 10 pF

The MIM bottom plates are one metal3 plate, tied to the ring's bottom side by
a row of via stacks. Each top plate goes up on a metal4 strap to a metal4 bus
and through a via3 to the S column.

In ctat_weak the M1b source track runs on metal2 under the MIM's bottom plate
to reach the X column, which adds a few fF to X against its 2.35 pF of
wiring. That track ends among the short rows' X tracks, so a metal2 patch on
the column joins it to the nearest one and leaves no gap narrower than the
metal2 spacing.

The outline below is the one each script prints into ``build/layout/CELL.log``
when ``make build/layout/CELL.mag`` runs, between the ring's centre lines.
The area is the ``CELL.area_um2`` figure of ``signoff run
signoff/CELL.toml``, which takes the drawn box and so adds 1 um each way. The
earlier rows are the same scripts before M2 was cut into two units and
before ctat_weak was packed, when its lower part held M1, M2 and the MIM in
its left third and the rest was empty.

.. list-table::
   :header-rows: 1

   * - Cell
     - Layout
     - Outline (um)
     - Area (um^2)
   * - ctat_weak
     - earlier, stacked, M2 drawn ``D A B D``
     - 224.40 x 234.70
     - 53127
   * - ctat_weak
     - packed, M2 drawn ``D A B B A D``
     - 243.66 x 149.60
     - 36846
   * - ctat_strong
     - earlier, M2 drawn ``D A B D``
     - 120.22 x 117.70
     - 14389
   * - ctat_strong
     - M2 drawn ``D A B B A D``, M4 a 2 by 3 stack
     - 120.22 x 113.70
     - 13904
   * - ctat_strong
     - one M4 unit, M2 as four W=8 units each, ``D A B B A A B B A D``
     - 184.40 x 113.80
     - 21284

Packing takes 31% off ctat_weak. ctat_strong grew in width with its longer M2
row, which the single-unit M4 needed to keep the sensitivity sum at 0.70 %.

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
   * - ``floorplan``
     - ``stacked`` (ctat_strong) or ``packed`` (ctat_weak)
   * - ``m4_w``, ``m4_l``, ``m4_units``
     - M4 unit and its count
   * - ``m4_per_row``
     - A short row beside the block
       (ctat_weak), which sets the cell's width. The full rows of ctat_weak
       take as many units as that width holds.
   * - ``m1_w``, ``m1_l``, ``m1a_units``, ``m1b_units``
     - M1 unit and the counts of M1a (even) and M1b
   * - ``m2_w``, ``m2_l``, ``m2_units``
     - M2 unit and the count of each of M2a and M2b (even, two give ``D A B B A D``)
   * - ``cap_w``, ``cap_l``, ``cap_units``, ``cap_columns``
     - MIM unit, its count and the columns of the grid

A row has one metal2 track for each net of its sources and drains, spread
over the unit's W, so W must leave 0.54 um a track (M1 has four tracks and
needs W of at least 2.2 um). The script stops with a message otherwise, and
also when M1a or M2 has an odd count. A new internal net needs a column in
``channel_nets``, as Y had in the stacked M4 of ctat_strong's earlier layout.

We checked that the scripts stay parametric by drawing variants in a scratch
folder and running Magic's DRC on them (``drc check``, not the sign-off's
KLayout deck). ctat_strong with M4a and M4b at four units each and four a
row, and at five units of L=10 each, and ctat_weak with 200 M4 units and five
a short row, and with 24, all gave zero errors.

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

Swapping the drains of M2a and M2b changes nothing, because the two devices
are alike, so that case is not in the table.

Results
-------

``signoff run signoff/ctat_weak.toml`` and ``signoff run
signoff/ctat_strong.toml``, run in the working tree on the layouts that the
present scripts draw (M2 in two units, ctat_weak packed), each end SIGNOFF
PASS, with zero DRC errors in the kit's KLayout deck and Magic's full rules
and an LVS match against ``build/lvs/CELL.spice`` (6 devices for ctat_weak and
7 for ctat_strong, 7 ports each). The figures below are theirs, bench
extractor on the extracted layout, with the weak M4 at 256 units and CS at
5 pF. The CI run of the earlier layouts gave the same error_mv to the fourth
decimal.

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
     - -0.43
     - 1.5%
     - 286.5
     - 645.2
     - 104.8
   * - ctat_weak
     - slow
     - -0.0003
     - -1.00
     - 4.0%
     - 380.3
     - 847.6
     - 123.6
   * - ctat_weak
     - fast
     - -0.0226
     - 0.04
     - -0.1%
     - 197.0
     - 453.6
     - 82.5
   * - ctat_strong
     - tt
     - -0.0114
     - -1.45
     - 4.8%
     - 557.4
     - 994.1
     - 233.2
   * - ctat_strong
     - slow
     - -0.0106
     - -2.00
     - 7.6%
     - 606.1
     - 1130.8
     - 225.0
   * - ctat_strong
     - fast
     - -0.0245
     - -1.17
     - 3.4%
     - 517.3
     - 881.0
     - 247.0

The same runs extract 2699 fF of wiring capacitance in ctat_weak (2726 fF on
the earlier layout), 2349 fF of it on X and 237 fF on S, and 681 fF in
ctat_strong, 460 fF of it on S.

The device counts of the extracted netlists and the capacitance that
extraction adds on each net are in the Extraction review, sections Devices
and Capacitance on the ports, with the loop and start-up figures at slow on
extracted and schematic cells. That review was made on the earlier layouts.

Every bench of ``signoff/gayvar.toml`` simulates both cells extracted, beside
the extracted res_array and mirror_sub. The CI run of the earlier layouts
gave phase margins of 63.5, 64.2 and 65.4 deg for the weak loop and 75.6,
77.6 and 76.1 deg for the strong loop at tt, slow and fast in bench ``loop``,
and 30.7, 21.3 and 33.4 ppm/C in bench ``tc``, against the specification's
175. Neither bench has been rerun on the present layouts.

The fault table above was run on the earlier sizes (weak M4 of 24 units, M2
as one W=8 unit) and was not rerun since.

Under ngspice's ``ngbehavior=hsa``, which the sign-off runs use, a kit FET
whose W and L are given as expressions simulates differently at ss and ff from
one with literal W and L (0.15 mV in V_GS of a W=3 L=10 replica at slow). The
fixture therefore writes its replica sizes out.
