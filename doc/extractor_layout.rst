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
ports are labelled on those columns (VSS on the ring).

.. list-table::
   :header-rows: 1

   * - Row
     - ctat_weak
     - ctat_strong
   * - M4, nfet_01v8_lvt W=3 L=10
     - three rows of ``D M M M M M M M M D``
     - ``D M D``
   * - M1a (A) and M1b (B), nfet_01v8_lvt W=10 L=4
     - ``D A A B A A D``, common centroid
     - the same
   * - M2a (A) and M2b (B), nfet_01v8 W=4 L=8
     - ``D A B D``
     - the same
   * - CS, cap_mim_m3_1 W=50 L=50
     - two units side by side
     - two units stacked

The MIM bottom plates are one metal3 plate, tied to the ring's bottom side by
a row of via stacks. Each top plate goes up on a metal4 strap to a metal4 bus
and through a via3 to the S column.

The cells measure 125.4 x 93.1 um (ctat_weak, 11675 um^2) and 66.9 x 134.3 um
(ctat_strong, 8979 um^2) over the ring.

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
     - M4 unit and its count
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
needs W of at least 2.2 um). The script stops with a message otherwise.

The bench's fixture, ``spice/extractor_fixture.spice``, also holds the unit
sizes of the M4 and M1 replicas and N, and each deck gives the number of M4
units and the length of R.

Bench
-----

Bench ``extractor`` (``benches/ctat_weak.sp`` and ``benches/ctat_strong.sp``)
closes the cell's loop as the top cell does, with S joined to G and a
``.nodeset`` on G as its kick. The fixture is the load that mirror_sub gives:
pfet_01v8_lvt W=20 L=20 diodes PA (four units) and PB, copies PC into S and PN
into NB, and one res_high_po_1p41 whose length matches R1 (210 units) or R2
(216 units) at tt.

At balance V(SR) equals V_G4 at the loop's current, which is the cell's whole
job. The figure ``error_mv`` is V(SR) less V_G4 of a kit replica of M4 carrying
the same I_B. The load's own error, I_A a few percent above N I_B because PC and
PA sit at different drain voltages, moves V(SR) by up to 1.7 mV. A replica pair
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
     - -0.0006, -0.0004, 0.0095
     - -0.0065, -0.0063, -0.0063
   * - M1b drain open
     - 999 at each corner (I_B = 0)
     - 999 at each corner
   * - M2 diode moved to S (M2a gate on S, M2b diode)
     - 999 at each corner
     - 999 at each corner
   * - one M4 unit missing (23 units)
     - 1.57, 1.35, 1.79
     - M4 open: 999 at each corner
   * - one M1a unit missing (3 units)
     - -9.52, -8.54, -10.54
     - -9.87, -8.70, -11.00

Swapping the drains of M2a and M2b changes nothing, because the two units are
alike, so that case is not in the table.

Results
-------

``signoff run signoff/ctat_weak.toml`` and ``signoff run
signoff/ctat_strong.toml`` each end SIGNOFF PASS in about 14 s, with zero DRC
errors in the kit's KLayout deck and Magic's full rules and an LVS match
against ``build/lvs/CELL.spice``. The figures below are theirs, on the
extracted layout.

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
     - -0.0006
     - -0.67
     - 2.1%
     - 334.2
     - 767.3
     - 151.0
   * - ctat_weak
     - slow
     - -0.0004
     - -1.13
     - 3.9%
     - 418.2
     - 948.4
     - 169.2
   * - ctat_weak
     - fast
     - -0.0037
     - -0.37
     - 1.0%
     - 257.9
     - 605.4
     - 132.6
   * - ctat_strong
     - tt
     - -0.0065
     - -1.14
     - 3.4%
     - 483.4
     - 956.6
     - 209.7
   * - ctat_strong
     - slow
     - -0.0062
     - -1.66
     - 5.5%
     - 544.9
     - 1104.9
     - 211.2
   * - ctat_strong
     - fast
     - -0.0091
     - -0.90
     - 2.4%
     - 432.1
     - 834.3
     - 213.2

The extracted netlist of ctat_weak has 43 devices (30 M4 units with 6
dummies, 7 M1 units with 2 dummies, 4 M2 units with 2 dummies, 2 MIM units),
that of ctat_strong 16. Extraction adds this capacitance (fF, to every other
net):

.. list-table::
   :header-rows: 1

   * - Net
     - ctat_weak
     - ctat_strong
   * - S
     - 455
     - 449
   * - G
     - 23
     - 23
   * - SR
     - 13
     - 13
   * - DA
     - 13
     - 13
   * - DB
     - 5
     - 5
   * - NB
     - 13
     - 13
   * - X (M4 diode)
     - 139
     - 19

About 420 fF of the figure on S is metal4 over metal3 inside the MIM units,
which the kit's Magic extraction rules count on top of the MIM device, so S
reads about 4% above its 10 pF. That errs towards more phase margin. With both
cells extracted in the top cell, bench ``loop`` at tt gives 83.8 and 82.4
degrees (82.8 and 81.4 on the schematic).

Under ngspice's ``ngbehavior=hsa``, which the sign-off runs use, a kit FET
whose W and L are given as expressions simulates differently at ss and ff from
one with literal W and L (0.15 mV in V_GS of the M4 replica at slow). The
fixture therefore writes its replica sizes out.
