Extraction review
=================

ctat_weak, ctat_strong, res_array and mirror_sub are drawn, and every bench
of ``signoff/gayvar.toml`` simulates them as Magic extracts them, with
capacitance only. trim_ladder and startup stay schematic netlists. This note
records what extraction changes in the four drawn cells and how far it moves
the loop and start-up figures at slow.

The review was made on an earlier landing: the strong M4 a 2 by 3 stack, the
output cascodes biased by PK and M2c, R1 261, R2 221 and R3 247 units. It has
not been repeated on the present cells, whose extracted capacitance is listed
in the layout notes of each cell.

Devices
-------

``signoff extract signoff/CELL.toml CELL`` writes ``build/extracted/CELL.spice``,
and netgen reports "Circuits match uniquely" for each of the four cells
against ``build/lvs/CELL.spice``. ``scripts/extraction_summary.py`` reads that
netlist beside the simulation netlist ``build/sim/CELL.spice`` and counts the
devices by model and size. A schematic device counts its ``m``, and a dummy is
a device whose terminals all sit on one net. Resistors are also sorted by the
two ports their string joins. Unless a paragraph names another run, every
figure in this section and the next comes from these two commands on the
present layouts.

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
     - 1 (m=256)
     - 256
     - 256
     - 64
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
     - 1
     - 1
     - 1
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
     - 261
     - 261
     - 261
     - 0
   * - res_array
     - R2, the same unit, SR2 to VSS
     - 221
     - 221
     - 221
     - 0
   * - res_array
     - R3, the same unit, VREF to RT
     - 247
     - 247
     - 247
     - 0
   * - res_array
     - RD, the same unit, both ends on VSS
     - 8
     - 8
     - 0
     - 11
   * - mirror_sub
     - PA1, PC1, PB1, PN1, PA2, PC2, PB2, PN2, PO1 and PO2, pfet_01v8_lvt
       W=80 L=10, drawn as fingers of W=20 L=10
     - 10 (m=8, 2, 2, 2, 8, 2, 2, 2, 3 and 7)
     - 38
     - 152 fingers
     - 19 fingers
   * - mirror_sub
     - PQ1 and PQ2, pfet_01v8_lvt W=80 L=2, drawn as fingers of W=20 L=2
     - 2 (m=3 and 7)
     - 10
     - 40 fingers
     - 2 fingers
   * - mirror_sub
     - PK, pfet_01v8_lvt W=1 L=20
     - 1
     - 1
     - 1
     - 2
   * - mirror_sub
     - M2c, nfet_01v8 W=8 L=16
     - 1
     - 1
     - 1
     - 2
   * - mirror_sub
     - M5a and M5b, nfet_01v8 W=40 L=20, drawn as fingers of W=10 L=20
     - 2
     - 2
     - 8 fingers
     - 2 fingers

In ctat_weak, ctat_strong and res_array every active unit is there with its
schematic size. mirror_sub cuts each unit of its mirror array and
cascodes, and M5a and M5b, into four fingers of a quarter of its W, as the
Mirror layout note describes in its opening paragraphs. Each device keeps its
total W: 38 units of W=80 are 152 fingers of W=20, 10 cascode units are 40
fingers and M5a and M5b are four fingers each. Grouped by their terminals,
the fingers give each of these devices four times its schematic ``m``. PK and
M2c stay single devices. LVS confirms the nets of
every cell, so extraction adds dummies, the finger cut of mirror_sub and
capacitance, and nothing else.

res_array holds 729 active units in four rows of 183 positions, with an edge
dummy at each row end. The serpentine leaves the last three positions empty,
at the left end of the fourth row, and the layout script fills them with
dummies. That gives 11 extracted dummies against the schematic's 8, and LVS
drops them with the other shorted dummies. In each cell one shorted dummy
carries the merged diffusion of a supply bus: 227.36 um\ :sup:`2` of VSS in
ctat_weak, 65.105 um\ :sup:`2` of VSS in ctat_strong, and in mirror_sub
46.4 um\ :sup:`2` of VSS on an nfet_01v8 dummy and 1126.65 um\ :sup:`2` of
VDD on a pfet_01v8_lvt dummy. These add junction capacitance from a supply to
itself only.

Capacitance on the ports
------------------------

The tables give the capacitance that extraction adds on each net, to VSS and
in total with the coupling to every other net of the cell, in fF. None of the
four schematics holds a capacitor element, so all of it is new. X is the
diode node of M4 and Y the middle of the ctat_strong stack. These come on top
of the wire loads between the blocks in ``gayvar_core``, which the schematic
and extracted run decks both keep: the two loop decks below differ only in
their cells.

.. list-table::
   :header-rows: 1

   * - Net
     - ctat_weak to VSS
     - ctat_weak total
     - ctat_strong to VSS
     - ctat_strong total
     - Largest coupling
   * - S
     - 228.9
     - 230.9
     - 455.3
     - 457.5
     - NB, 2.0 in ctat_weak and 2.2 in ctat_strong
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
     - 23.4
     - 20.8
     - 23.6
     - S, 2.0 in ctat_weak and 2.2 in ctat_strong
   * - X
     - 2385.2
     - 2392.7
     - 74.4
     - 92.0
     - G, 4.1 in ctat_weak and Y, 10.8 in ctat_strong
   * - Y
     -
     -
     - 11.5
     - 23.2
     - X, 10.8

The two extractors share their M1 and M2 rows, so G, SR, DA and DB read the
same within 0.1 fF. S differs because ctat_weak has one MIM unit and
ctat_strong two: S gains 228.9 and 455.3 fF to VSS, about 229 fF a unit and
4.6% of 5 pF and of 10 pF. The Extractor layouts note (Results) puts most of
the figure on S in metal4 over metal3 inside the MIM units. The largest new
capacitance in the two cells is on X of ctat_weak, 2392.7 fF, or 9.3 fF for
each of its 256 M4 units. That is about half of CS.

.. list-table::
   :header-rows: 1

   * - res_array net
     - To VSS
     - Total
     - Largest coupling
   * - SR1
     - 2.1
     - 2.5
     - an inner node of R3, 0.3
   * - SR2
     - 1.4
     - 4.0
     - RT, 1.8
   * - VREF
     - 2.9
     - 2.9
     - below 0.1
   * - RT
     - 1.6
     - 3.8
     - SR2, 1.8
   * - inner nodes of R1
     - 275.5
     - 761.1
     - 2.0 on one node
   * - inner nodes of R2
     - 247.1
     - 752.5
     - 3.0 on one node
   * - inner nodes of R3
     - 313.7
     - 808.0
     - 3.2 on one node

The ports of res_array gain less than 4 fF each. Each string gains 1.1 to 1.3
fF to VSS on every inner node and 1.9 to 2.3 fF of coupling, mostly to its
interleaved neighbours in the other strings. One res_high_po_1p41 L=10 unit
reads 2.84 kohm at slow and -40 C (one unit alone in ngspice with the kit's
models, outside signoff), so R1, R2 and R3 are 0.74, 0.63 and 0.70 Mohm there.
With all the coupling counted as if to ground, the first pole of the impedance
into a string whose far end is held, 2.47/(2 pi R C), lies at 0.69 to 0.83
MHz. That is 15 times the weak loop's crossover and more than 30 times the
strong loop's (next section), and bench loop simulates it with the rest.

.. list-table::
   :header-rows: 1

   * - mirror_sub net
     - To VSS
     - Total
     - Largest coupling
   * - DA1
     - 21.4
     - 781.7
     - VDD, 410.9
   * - DB1
     - 3.3
     - 330.2
     - VDD, 135.3
   * - NB1
     - 16.5
     - 193.5
     - DB1, 49.6
   * - S1
     - 1.2
     - 171.5
     - VDD, 44.3
   * - DA2
     - 11.3
     - 925.3
     - VDD, 490.7
   * - DB2
     - 3.4
     - 366.8
     - VDD, 169.6
   * - NB2
     - 0.9
     - 181.7
     - VDD, 70.9
   * - S2
     - 1.2
     - 164.6
     - VDD, 44.7
   * - VREF
     - 16.4
     - 180.9
     - VDD, 55.3
   * - F
     - 83.4
     - 171.3
     - VDD, 27.2
   * - VC
     - 5.9
     - 212.1
     - VDD, 58.9
   * - P1
     - 2.2
     - 302.5
     - VDD, 119.0
   * - P2
     - 5.1
     - 483.4
     - VDD, 163.6
   * - VDD
     - 6545.7
     - 8383.3
     - DA2, 490.7

F is the gate of the M5 flip, VC the cascode bias, and P1 and P2 the drains
of PO1 and PO2 under their cascodes. Every pfet_01v8_lvt sits in one n-well on
VDD, so the mirror's nets gain little to VSS and most of their new
capacitance couples to VDD, which is an AC ground in bench loop (10 ohm to
the source). The loop diodes gain the most: 781.7 fF on DA1 and 925.3 fF on
DA2, the gates of 52 and 68 fingers, and 330.2 and 366.8 fF on DB1 and DB2.
These are the largest additions on any node of the two loops after X of
ctat_weak. VREF gains 180.9 fF, against the 100 fF of the bench load and the
60 fF wire load that the decks already put there. VDD gains 6545.7 fF to VSS,
across the supply.

Loop and start-up at slow
-------------------------

We compare benches loop and startup at slow (ss, 1.4 V, -40 C, high resistors
and capacitors) on the extracted cells and on the schematic netlists of all
six cells. The extracted figures come from CI's sign-off run of
``signoff/gayvar.toml`` on the present design, whose four extracted netlists
are identical to those of the sections above. The schematic figures come from
our run of the same two benches at slow with ``--schematic``. The startup row
runs at -40 and 85 C and 1.4 V with 10 mismatch samples at each, and both
runs took all 10. function_corners reads VREF from the nominal startup run at
slow. The margin is the schematic figure's distance from its limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, our run
     - Extracted, CI run
     - Margin
     - Moved by extraction
   * - stability_weak, phase margin (deg)
     - at least 45
     - 62.90
     - 64.20
     - 17.90
     - +1.30
   * - stability_strong, phase margin (deg)
     - at least 45
     - 77.22
     - 77.56
     - 32.22
     - +0.34
   * - startup, worst settling of 20 runs (us)
     - at most 200
     - 160.31
     - 163.01
     - 39.69
     - +2.70
   * - function_corners, untrimmed VREF (mV)
     - 430 to 570
     - 507.59
     - 507.56
     - 62.41
     - -0.03

No row moves by as much as a tenth of its margin. The settling times of the
extracted cells sit 2.4 to 2.7 us above those of the schematics: 161.08 to
163.01 us at -40 C against 158.64 to 160.31 us, and 153.29 to 153.98 us at
85 C against 150.57 to 151.28 us. The nominal run at slow gives 161.95 us
extracted against 159.32 us, 1.7% more. Extraction adds capacitance on S, on X
of ctat_weak and on the mirror's diodes, all of which the kick has to charge.
We did not run the cells extracted one at a time, so this review does not
split the 2.6 us among them.

Bench loop reads the phase at the first point of its 20-a-decade sweep past
unity gain, so a crossover that drops past one point moves the figure by the
phase of one step. On the schematics the bench takes the weak loop's phase at
50.1 kHz and the strong loop's at 25.1 kHz, and on the extracted cells at 44.7
and 22.4 kHz: both crossovers dropped past one point. To read the crossovers
more finely, we reran copies of both loop decks with ``ac dec 400`` in place
of ``ac dec 20``, with ngspice outside signoff:

.. list-table::
   :header-rows: 1

   * - Loop at slow, ac dec 400
     - Schematic, PM (deg)
     - Extracted, PM (deg)
     - Schematic, crossover (kHz)
     - Extracted, crossover (kHz)
   * - weak
     - 65.98
     - 64.45
     - 46.5
     - 44.4
   * - strong
     - 78.77
     - 78.23
     - 22.5
     - 21.4

On the finer sweep extraction lowers the crossovers by 4.5 and 5.0% and takes
1.54 and 0.54 deg from the phase margins, where the bench's own figures show
it adding 1.30 and 0.34 deg. The sign in the table above comes from the
sweep's grid, not from extraction. The extracted weak loop keeps 19.45 deg
above its limit on the finer sweep. The bench's own figures sit 0.24 to 3.08
deg below the finer sweep, so the row errs on the safe side. The DC loop gains
do not move: 37.96 and 33.20 dB in both bench runs.

How it was run
--------------

.. code-block:: sh

   make netlists layout
   signoff extract signoff/ctat_weak.toml ctat_weak
   signoff extract signoff/ctat_strong.toml ctat_strong
   signoff extract signoff/res_array.toml res_array
   signoff extract signoff/mirror_sub.toml mirror_sub
   python3 scripts/extraction_summary.py build/sim/ctat_weak.spice build/extracted/ctat_weak.spice --net X
   python3 scripts/extraction_summary.py build/sim/ctat_strong.spice build/extracted/ctat_strong.spice --net X --net Y
   python3 scripts/extraction_summary.py build/sim/res_array.spice build/extracted/res_array.spice
   python3 scripts/extraction_summary.py build/sim/mirror_sub.spice build/extracted/mirror_sub.spice --net F --net VC --net P1 --net P2
   signoff sim signoff/gayvar.toml loop startup --corner slow --schematic --out build/xr/schematic -j 2

The extracted loop and startup figures are those of CI's sign-off run, whose
run folders hold each deck with its cells; we did not rerun them. signoff's
table and ``values.csv`` mark every row of both runs as met "on the
schematic". The cell list that heads each run folder's ``cells.spice`` tells
the two apart: in the CI run it names ctat_weak, ctat_strong, mirror_sub and
res_array "extracted by Magic", and in ours it names none.

The finer loop sweeps ran as ``ngspice -b run.sp`` in ``build/xr/dense_ext``
and ``build/xr/dense_sch``, one ngspice thread each, on copies of the loop
run folder's ``run.sp`` and ``cells.spice`` (the CI run's and ours) and of
signoff's ``.spiceinit``. They took 105 s extracted and 17 s on the
schematics. The unit resistance came from a one-unit deck in
``build/xr/unit_res`` with the same corner header.

We did not rerun tt or fast, nor any other bench, on the schematics for this
review. The mismatch samples of the two startup runs are not paired, because
each extracted unit or finger draws its own mismatch where a schematic device
with m draws once for all its units. The kit scales each draw by
1/sqrt(W L mult) of the whole device, so the expected spread is the same, but
the draws differ. The spread of VREF over the 10 samples has a sigma of 3.86
and 3.46 mV at -40 and 85 C on the schematics and 4.65 and 3.89 mV extracted.
Ten samples fix a sigma only to about a quarter, and no row of this review
judges it. The sigma row runs at tt on 40 samples of the extracted cells.
