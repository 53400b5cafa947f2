Extraction review
=================

ctat_weak, ctat_strong and res_array are drawn, and every bench of
``signoff/gayvar.toml`` simulates them as Magic extracts them, with
capacitance only. mirror_sub, trim_ladder and startup stay schematic
netlists. This note records what extraction changed in the three drawn cells
and how far it moved the loop and start-up figures at slow.

Devices
-------

``signoff extract signoff/CELL.toml CELL`` writes ``build/extracted/CELL.spice``,
and netgen reports "Circuits match uniquely" for each of the three cells
against ``build/lvs/CELL.spice``. ``scripts/extraction_summary.py`` reads that
netlist beside the simulation netlist ``build/sim/CELL.spice`` and counts the
devices by model and size. A schematic device counts its ``m``, and a dummy is
a device whose terminals all sit on one net. Resistors are also sorted by the
two ports their string joins.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Schematic instances
     - Schematic units
     - Extracted units
     - Extracted dummies
   * - ctat_weak
     - M4, nfet_01v8_lvt W=1.5 L=20
     - 1 (m=24)
     - 24
     - 24
     - 12
   * - ctat_weak
     - M1a and M1b, nfet_01v8_lvt W=40 L=4
     - 2 (m=4 and 1)
     - 5
     - 5
     - 2
   * - ctat_weak
     - M2a and M2b, nfet_01v8 W=8 L=16
     - 2
     - 2
     - 2
     - 2
   * - ctat_weak
     - CS, cap_mim_m3_1 W=50 L=50
     - 1 (m=2)
     - 2
     - 2
     - 0
   * - ctat_strong
     - M4a and M4b, nfet_01v8_lvt W=1.5 L=20
     - 2 (m=3 each)
     - 6
     - 6
     - 4
   * - ctat_strong
     - M1a and M1b, nfet_01v8_lvt W=40 L=4
     - 2 (m=4 and 1)
     - 5
     - 5
     - 2
   * - ctat_strong
     - M2a and M2b, nfet_01v8 W=8 L=16
     - 2
     - 2
     - 2
     - 2
   * - ctat_strong
     - CS, cap_mim_m3_1 W=50 L=50
     - 1 (m=2)
     - 2
     - 2
     - 0
   * - res_array
     - R1, res_high_po_1p41 L=10, SR1 to VSS
     - 252
     - 252
     - 252
     - 0
   * - res_array
     - R2, the same unit, SR2 to VSS
     - 205
     - 205
     - 205
     - 0
   * - res_array
     - R3, the same unit, VREF to RT
     - 246
     - 246
     - 246
     - 0
   * - res_array
     - RD, the same unit, both ends on VSS
     - 8
     - 8
     - 0
     - 9

Every active unit is there with its schematic size, and LVS confirms its
nets, so extraction adds dummies and capacitance and nothing else. The ninth dummy of
res_array fills the last position of its bottom row, and LVS drops it with
the other shorted dummies. In each extractor one shorted dummy carries the
merged diffusion of the VSS bus (81.2 um\ :sup:`2` in ctat_weak, 65.1 um\ :sup:`2`
in ctat_strong), which adds junction capacitance from VSS to VSS only.

Capacitance on the ports
------------------------

The table gives the capacitance that extraction adds on each net, to VSS and
in total with the coupling to every other net of the cell, in fF. None of
the three schematics holds a capacitor element, so all of it is new. X is the diode node
of M4 and Y the middle of the ctat_strong stack. These come on top of the wire
loads between the blocks in ``gayvar_core``, which both netlists keep.

.. list-table::
   :header-rows: 1

   * - Net
     - ctat_weak to VSS
     - ctat_weak total
     - ctat_strong to VSS
     - ctat_strong total
     - Largest coupling
   * - S
     - 455.3
     - 457.5
     - 455.3
     - 457.5
     - NB, 2.2
   * - G
     - 11.0
     - 49.3
     - 11.0
     - 49.3
     - DA, 15.3
   * - SR
     - 13.0
     - 34.7
     - 13.0
     - 34.7
     - G, 14.8
   * - DA
     - 12.5
     - 35.2
     - 12.4
     - 35.3
     - G, 15.3
   * - DB
     - 4.0
     - 10.3
     - 4.0
     - 10.3
     - G, 4.0
   * - NB
     - 20.8
     - 23.6
     - 20.8
     - 23.6
     - S, 2.2
   * - X
     - 263.2
     - 270.6
     - 74.4
     - 92.0
     - G, 4.1 in ctat_weak and Y, 10.8 in ctat_strong
   * - Y
     -
     -
     - 11.5
     - 23.2
     - X, 10.8

The two extractors share their M1, M2 and MIM rows, so their ports read the
same within 0.1 fF. S gains about 4.5% on its 10 pF, most of it metal4 over
metal3 inside the MIM units (Extractor layouts, Results). The largest new
capacitance elsewhere is on X of ctat_weak, the wiring of 24 M4 units.

.. list-table::
   :header-rows: 1

   * - res_array net
     - To VSS
     - Total
     - Largest coupling
   * - SR1
     - 1.5
     - 2.7
     - SR2, 0.9
   * - SR2
     - 1.0
     - 3.7
     - RT, 1.5
   * - VREF
     - 2.9
     - 2.9
     - below 0.1
   * - RT
     - 1.4
     - 3.2
     - SR2, 1.5
   * - inner nodes of R1
     - 264.7
     - 737.9
     - 1.9 on one node
   * - inner nodes of R2
     - 235.2
     - 704.1
     - 2.1 on one node
   * - inner nodes of R3
     - 305.2
     - 784.1
     - 1.9 on one node

The ports of res_array gain less than 4 fF each. Each string gains about
1 fF to the substrate on every inner node and about 2 fF of coupling to its
interleaved neighbours. Along strings of 0.5 to 0.7 Mohm that makes a
distributed pole near 0.7 MHz, far above the loops' crossover near 23 kHz.

Loop and start-up at slow
-------------------------

We ran benches loop and startup at slow (ss, 1.4 V, -40 C, high resistors
and capacitors) once on the extracted cells, as the configuration does by
default, and once on the schematic netlists of all six cells. The startup
row runs at -40 and 85 C and 1.4 V with 10 mismatch samples at each, and both
runs took all 10. The margin is the schematic figure's distance from its
limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Margin
     - Moved by extraction
   * - stability_weak, phase margin (deg)
     - at least 45
     - 70.79
     - 72.95
     - 25.79
     - +2.16
   * - stability_strong, phase margin (deg)
     - at least 45
     - 78.47
     - 78.29
     - 33.47
     - -0.18
   * - startup, worst settling of 20 runs (us)
     - at most 200
     - 153.47
     - 155.45
     - 46.53
     - +1.98
   * - function_corners, untrimmed VREF (mV)
     - 430 to 570
     - 503.90
     - 503.88
     - 66.10
     - -0.02

No row moved by as much as a tenth of its margin. The settling times of the
extracted cells sit 1.4 to 2.0 us above those of the schematics, 153.6 to
155.5 us at -40 C against 151.8 to 153.5 us, and 147.2 to 148.0 us at 85 C
against 145.7 to 146.6 us. The nominal run at slow gives 155.07 us extracted
against 153.45 us. We take this to be the extra charge on S and X that the
kick has to supply, although settling grows by only about 1.2% where S grows
by 4.5%.

Bench loop reads the phase at the first point of its 20-a-decade sweep past
unity gain, so a crossover that drops past one point moves the figure by the
phase of one step. The extra capacitance on S lowers the crossover by 3.4 and
3.9%, and in ctat_weak that moved it past one point. We reran copies of both
loop decks from their run folders with ``ac dec 400`` in place of
``ac dec 20``, with ngspice outside signoff. There the phase margins are 73.05
and 79.52 deg extracted against 72.44 and 79.17 deg on the schematics, and
the crossovers 22.3 and 22.9 kHz against 23.0 and 23.9 kHz. Extraction
therefore adds 0.6 and 0.35 deg, and the bench's own figures sit 0.1 to
1.7 deg below the finer sweep.

How it was run
--------------

.. code-block:: sh

   make netlists layout
   signoff extract signoff/ctat_weak.toml ctat_weak
   signoff extract signoff/ctat_strong.toml ctat_strong
   signoff extract signoff/res_array.toml res_array
   python3 scripts/extraction_summary.py build/sim/ctat_weak.spice build/extracted/ctat_weak.spice --net X
   python3 scripts/extraction_summary.py build/sim/ctat_strong.spice build/extracted/ctat_strong.spice --net X --net Y
   python3 scripts/extraction_summary.py build/sim/res_array.spice build/extracted/res_array.spice
   signoff sim signoff/gayvar.toml loop --corner slow -j 1 --out build/xr_loop_ext
   signoff sim signoff/gayvar.toml loop --corner slow -j 1 --schematic --out build/xr_loop_sch
   signoff sim signoff/gayvar.toml startup --corner slow --samples 10 -j 1 --out build/xr_startup_ext
   signoff sim signoff/gayvar.toml startup --corner slow --samples 10 -j 1 --schematic --out build/xr_startup_sch

The finer loop sweeps ran as ``ngspice -b run.sp`` in ``build/xr_dense_ext``
and ``build/xr_dense_sch``, on copies of each run folder's ``run.sp`` and
``cells.spice`` and of signoff's ``.spiceinit``. The extracted netlists that
the benches simulate are the same as those that ``signoff extract`` writes.
The startup runs took 13 minutes extracted and 2 minutes on the schematics.

We did not rerun tt or fast, nor benches trim, tc, line, noise and headroom,
for this review. The mismatch samples of the two startup runs are not paired,
because each extracted unit draws its own mismatch where a schematic device
with m draws once for all its units. The kit scales each draw by the whole
device's area, so the expected spread is the same, but the draws differ. The
spread of VREF over the 10 samples does differ, with a sigma of 4.6 to 5.2 mV
on the schematics and 2.6 to 3.0 mV extracted. Ten samples fix a sigma only
to about 25%, and no row of this review judges it. The sigma row runs at tt
on 40 samples of the extracted cells.
