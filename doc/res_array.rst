Resistor array layout
=====================

The res_array cell holds R1 (274 units, SR1 to VSS), R2 (245 units, SR2 to
VSS) and the fixed part of R3 (266 units, VREF to RT). Every unit is one
``sky130_fd_pr__res_high_po_1p41`` with L = 10 um, drawn by the kit's Magic
device generator, with its body on the substrate. ``layout/res_array.tcl``
draws the cell and ``make layout`` writes ``build/layout/res_array.mag``.
The unit counts are variables at the top of the script, and the placement and
wiring follow them, so a re-tuned R1 or R2 only needs new counts there, in the
device list and in the ratio bench. ``tests/test_res_array_counts.py`` fails
when the three disagree, because neither LVS nor the bench would see it.

Placement
---------

The 785 active units sit in 4 rows of 197 positions at a pitch of 1.89 um, with the
rows 19 um apart so that each row has its own wiring channel above and below.
Each row ends in a dummy at both sides, the schematic's 8. All dummies are
tied to VSS at both ends. Where the counts leave positions over in the last
row, the script fills them with more dummies next to the edge dummy, which LVS
drops as shorted devices; the present counts leave three.

The three strings are interleaved along one sequence in proportion to their
counts. At each position we place the string that lags furthest behind its
share, so every stretch of the array holds R1, R2 and R3 in the ratio of
their counts. The sequence is laid out as a serpentine, left to right in rows
0 and 2 and right to left in rows 1 and 3, which puts each string's centroid
near the centre of the array in both directions.

Wiring
------

Each unit has a metal1 pad at both ends. Within a row a string is linked in
series with alternate top and bottom links, entered at the bottom of its first
unit. Each link is a metal1 stub from the pad to a metal2 track, and every
string has its own track in each channel, so the three strings cross freely.
A string leaves a row at its far end and climbs to the next row on a metal3
column outside the end dummies. R1 and R2 begin on the guard ring (VSS) at the
bottom left. R3 begins at the VREF pin there, and R1, R2 and R3 end at the
SR1, SR2 and RT pins at the top left.

A p+ substrate ring with li and metal1 runs round the whole cell and carries
VSS. It is the cell's only substrate tap.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - SR1, SR2, RT
     - metal2
     - left edge, top row
   * - VREF
     - metal2
     - left edge, bottom row
   * - VSS
     - metal1
     - guard ring, label on its left side

The cell covers 30425 um² as ``signoff run signoff/res_array.toml`` reports it.

Results
-------

The figures come from ``signoff run signoff/res_array.toml``, whose benches
simulate the netlist that Magic extracts from the layout (capacitance only).
Its bench ``benches/res_array_ratio.sp`` holds SR1, SR2 and VREF at 500 mV
with RT and VSS at 0 V and prints the worst relative error of R2/R1 and R3/R1
against 245/274 and 266/274. The limit of 0.1 % is about a quarter of one R1
unit (0.38 %).

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - tt
     - slow
     - fast
     - Status
   * - resistor_ratio, extracted (%)
     - at most 0.1
     - 4.2e-10
     - 2.7e-10
     - 2.6e-10
     - met
   * - DRC, KLayout deck and Magic's full rules
     - no error
     -
     -
     -
     - met
   * - LVS against build/lvs/res_array.spice
     - match
     -
     -
     -
     - met

R1 reads 650 kohm at tt, 715 kohm at slow and 577 kohm at fast. The ratio
errors are rounding, since all units are drawn alike and the extraction
gives no wire resistance. The run ends SIGNOFF PASS in about 20 s.

The planted fault ``tests/faults/r2_unit_in_r1.patch`` wires the first R2
unit into R1's string. LVS still matches, because series resistors are merged
and their bodies are not compared. The ratio row reads 0.88 % at every corner
and fails, so the fault is caught.

.. figure:: plots/res_array.png

   res_array as drawn, from a flat copy of ``build/layout/res_array.mag``
   drawn by ``scripts/plot_layout.py`` (``make layout-plots``). Rows of units
   with their metal2 tracks in between, metal3 columns at both ends and the
   guard ring round the cell.
