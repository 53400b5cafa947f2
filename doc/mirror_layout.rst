Mirror layout
=============

mirror_sub is drawn by the Magic script ``layout/mirror_sub.tcl``, which
sources the row, tap, column and label procs of ``layout/ctat_common.tcl``.
``make layout`` writes the flat ``build/layout/mirror_sub.mag``. As in the
extractor cells, every transistor comes from the kit's Magic device
generator as a separate nf=1 device with its drain on the left, and the
script places the devices and draws every wire.

Each pfet_01v8_lvt unit of the device list is cut into four fingers of a
quarter of its W (W=20 L=10 for the W=80 L=10 mirror units, W=20 L=2 for the
W=80 L=2 cascodes), and M5a and M5b into four fingers of W=10 L=20. LVS merges
the parallel fingers again. The finger W stays above 7 um, in the same model
bin as the device list's W. Each finger draws its own mismatch on a quarter of
the gate area, so four of them spread as one unit does. At 1 uA, a W=80 L=10
diode and four W=20 L=10 fingers in parallel differ by 0.41 mV in V_SG (tt,
one ngspice operating point of the two side by side). Four fingers a unit make
every finger count even, which the common centroid below needs for odd unit
counts such as PO1's three.

Floorplan
---------

The cell holds two rings stacked one over the other, with one channel of
metal3 columns at the left that serves both. The lower ring is a p+ tap ring
on VSS around the NMOS rows. The upper one is an n+ tap ring on VDD around
the pfet_01v8_lvt rows, all in one n-well. There is one VSS, since two ground
nets that both tap the substrate would be shorted.

.. list-table::
   :header-rows: 1

   * - Row, bottom to top
     - Devices
     - Pattern
   * - NMOS 1
     - M2c, nfet_01v8 W=8 L=16
     - ``D M2c D``
   * - NMOS 2
     - M5a (A), M5b (B), nfet_01v8 fingers W=10 L=20
     - ``D A B B A A B B A D``
   * - pfet 1
     - PK, W=1 L=20
     - ``D PK D``
   * - pfet 2
     - PQ1 (1), PQ2 (2), fingers W=20 L=2
     - ``D`` and 20 fingers interleaved in proportion, mirrored into the
       other 20, and ``D``
   * - pfet 3 to 11
     - the mirror array, fingers W=20 L=10
     - 9 rows of 17 fingers in common centroid, ``D`` at each end

Every row has a metal1 bus with a tap line under it on its body net (VSS or
VDD), which joins the ring on both sides. Dummies have every terminal on that
bus, and sources on it drop straight onto it. Every other source or drain
goes up to a metal2 track over the row, one track a net, and the tracks end
on the channel's columns, one column a net. Rows of W=20 also have a tap
column in every gap between fingers. The ports are labelled on the columns
in the schematic's order, VDD on the n-tap ring and VSS on the p-tap ring.
The internal nets F, VC, P1 and P2 have labelled columns too, so the
extracted netlist keeps their names.

A row of the mirror array holds fingers with four different gates (DA1, DB1,
DA2 and DB2). Where a row has more than one gate net, each gate net gets a
track of its own, and a metal1 strap runs from each finger's poly contact
down over its channel to that track. Rows with one gate net keep the gate bus
over the poly contacts, as in the extractor cells.

.. figure:: plots/mirror_sub.png

   mirror_sub as drawn by ``layout/mirror_sub.tcl`` (``build/layout/mirror_sub.mag``)

Common centroid
---------------

The ratios that set VREF are PO2 and PC2 to PA2, PO1 and PC1 to PA1, and PN1
to PB1 and PN2 to PB2. The script puts every device of the array on one
centroid, the array's centre, so each of these groups shares it.

The array has as many rows as make it nearest to square at the finger
pitches (11.98 um across and 22.4 um up), and as many fingers a row as hold
every finger. Half of each device's fingers are interleaved into one
sequence in proportion to their counts, so that each device is spread evenly
along it. The sequence fills the first half of the places, row by row in a
serpentine, and each place's point reflection through the array's centre
gets the same device. Places left over become dummies in pairs, and one sits
on the centre where the count of places is odd. The script then counts every
device's fingers and checks that its mean row and column are the centre, and
stops otherwise.

With today's counts the array has 152 fingers in 9 rows of 17, with one
dummy inside it, on the centre, besides the 18 at the row ends. The bottom row
reads ``D PA1 PA2 PO2 PO1 PC1 PB1 PA1 PA2 PO2 PN1 PC2 PB2 PA1 PA2 PN2 PO2 PA1
D`` and the top row is the same reversed. Magic's log prints every row.

.. list-table::
   :header-rows: 1

   * - Group
     - Fingers (units)
     - Centroid
   * - PA2, PC2, PO2
     - 32, 8, 28 (8, 2, 7)
     - array centre, row 5 of 9, finger 9 of 17
   * - PA1, PC1, PO1
     - 32, 8, 12 (8, 2, 3)
     - array centre
   * - PB1, PN1
     - 8, 8 (2, 2)
     - array centre
   * - PB2, PN2
     - 8, 8 (2, 2)
     - array centre

The cascodes, PK, M2c and the M5 pair sit outside the array. PQ1 and PQ2
share their row's centre by the mirrored sequence, and M5a and M5b alternate
in mirrored pairs. A cascode passes its finger's current whatever its V_T, so
the cascodes carry no share of the VREF variance and their row needs no
two-dimensional centroid.

Sizes
-----

Every size and count is a variable at the top of the script, and the
placement and wiring follow from them. A test compares them with the device
list, and the counts of PA1, PO1, PA2 and PO2 also with bench mirror.

.. list-table::
   :header-rows: 1

   * - Variable
     - Meaning
   * - ``unit_w``, ``unit_l``
     - mirror unit (PA, PC, PB, PN, PO)
   * - ``units(NAME)``
     - units of each array device, and of PQ1 and PQ2 (one a PO unit)
   * - ``cascode_w``, ``cascode_l``, ``pk_w``, ``pk_l``, ``m2c_w``,
       ``m2c_l``, ``m5_w``, ``m5_l``
     - the devices outside the array
   * - ``fingers``
     - fingers a pfet unit, even
   * - ``m5_fingers``
     - fingers of each of M5a and M5b

The script was run with PO1/PO2 (and PQ1/PQ2) at 5/8 and at 3/7 units, with
odd counts of every array device (PA1 7, PC1 1, PB1 3, PN1 1, PA2 9, PC2 3,
PB2 1, PN2 3, PO1 3, PO2 7), and with two fingers a unit, each on a scratch
copy whose device list was edited to match. Each drew with zero DRC errors
and an LVS match (``signoff run signoff/mirror_sub.toml --only drc,lvs``).
With one finger a unit, an odd unit count such as PO1's three gives an odd
finger count, and the script stops with a message.

Area
----

The cell measures 249.6 x 258.1 um, 64427 um^2 by signoff's LVS figure. The
fingers of the array cover 30400 um^2 of gate. The NMOS ring is narrower
than the n-well above it, so a strip to its right is empty, as are the ends
of the PK and cascode rows.

Bench
-----

Bench ``mirror`` (``benches/mirror_sub.sp``) drives the cell as it sits in
the reference at tt and 27 C. Current sinks draw the generators' drain
currents from the loop diodes (I_A1 425 nA, I_B1 105 nA, I_A2 977 nA, I_B2
233 nA, read from the reference's schematic operating point there), an
nfet_01v8 W=8 L=16 replica of each generator's M2a loads NB, and S1 and S2
are held at their loop voltages (645 and 994 mV) through 1 kohm. VREF is
held at 500 mV through 1 kohm, beside the input pair of ``bench_load``.

The figure ``iout_na`` is the current into VREF, a2 I2 - a1 I1. It is forced
to 0 unless it lies within 5% of the ratio the unit counts give
(``nominal_na``), which one output unit more or less leaves, and every output
device keeps 100 mV of V_SD or V_DS (``headroom_mv``). A sample forced to 0
blows up the sigma, and a run where every sample is forced prints the same
figure each time, which signoff reports as not measured.

The row ``output_matching`` takes the sigma/mean of ``iout_na`` over 40
samples at tt, where every extracted finger draws its own mismatch. PA2, PO2,
PA1, PO1, M5a and M5b are the devices whose mismatch it sees, and they carry
62% of the VREF variance in the design tool's share table. Their part of the
specification's 1.5% untrimmed sigma is 1.5 sqrt(0.62) = 1.18%, and the limit
of 0.01 keeps a sixth of that as margin for the 40-sample estimate. The shares
predict 0.53% (sensitivity sum 0.68 % in the design table). The loop copies
PC, PB and PN set the generators' balance rather than the output, so this
figure does not see them.

Results
-------

``signoff run signoff/mirror_sub.toml`` ends SIGNOFF PASS, with zero DRC
errors in the kit's KLayout deck and Magic's full rules, an LVS match against
``build/lvs/mirror_sub.spice``, and the row met.

.. list-table::
   :header-rows: 1

   * - Run (bench mirror, tt)
     - Netlist
     - Figure
   * - ``signoff run signoff/mirror_sub.toml``, row output_matching
     - extracted
     - sigma/mean 0.0046 (limit 0.01)
   * - ``signoff sim signoff/mirror_sub.toml mirror --corner tt --samples
       200``, outside CI
     - extracted
     - sigma/mean 0.0042, iout_na 686.6 to 701.3 nA
   * - ``signoff sim signoff/mirror_sub.toml mirror --corner tt --samples 40
       --schematic -D netlist=sim``
     - schematic, ``build/sim``
     - sigma/mean 0.0047, iout_na 687.8 to 702.9 nA
   * - ``signoff sim signoff/mirror_sub.toml mirror --corner tt --samples 0``
     - extracted
     - iout_na 694.26, error_pct -0.18, headroom_mv 378
   * - the same with ``--corner slow`` and ``--corner fast``
     - extracted
     - error_pct -2.09 and 1.34, headroom_mv 311 and 424

The schematic run needs ``-D netlist=sim``. Under ``--schematic`` alone the
configuration simulates its LVS netlist, whose devices carry ``m=`` without
the kit's ``mult`` and so share one mismatch draw, and the row then reads
0.0163. The row only runs at tt, and the slow and fast figures come from the
tt currents and S voltages, which the generators do not hold there.

The extracted netlist has 228 devices: 152 array fingers with 19 dummies, 40
cascode fingers with 2 dummies, PK with 2, M2c with 2 and 8 M5 fingers with 2.
Extraction adds this capacitance (fF, ``scripts/extraction_summary.py`` on
``build/sim/mirror_sub.spice`` and ``build/extracted/mirror_sub.spice``):

.. list-table::
   :header-rows: 1

   * - Net
     - Added
     - Largest neighbour
   * - DA1, DA2
     - 782, 925
     - VDD, 411 and 491
   * - DB1, DB2
     - 330, 367
     - VDD, 135 and 170
   * - NB1, NB2
     - 194, 182
     - DB1 50, VDD 71
   * - S1, S2
     - 172, 165
     - VDD, 44 and 45
   * - VREF
     - 181
     - VDD, 55

Each is small beside what the node already carries: the gates of the loop
diodes and their copies on DA, 10 pF on S and 29 pF on VREF.

In the reference
----------------

``signoff/gayvar.toml`` and ``signoff/crossings.toml`` give mirror_sub its
layout, so every bench of the reference simulates it extracted, and the TC
bench's post step now also refuses a schematic mirror_sub. Before the weak
generator moved into weak inversion (weak M4 24 units, a1 = 2.5, a2 = 4),
each bench was run once at tt with ``signoff sim signoff/gayvar.toml BENCH
--corner tt --samples 0 -j 2``, on this configuration and on a copy without
mirror_sub's ``[[cell]]`` entry, so that the two differ only in mirror_sub's
netlist. ctat_weak, ctat_strong and res_array are extracted in both, and
trim_ladder and startup are schematic. The figures of today's sizes are in
the README's results table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure (tt)
     - mirror_sub schematic
     - mirror_sub extracted
   * - ladder
     - ron_over_step
     - 0.0725
     - 0.0725
   * - loop
     - pm_weak_deg, pm_strong_deg
     - 71.37, 78.08
     - 69.72, 77.01
   * - line
     - lr_mv_per_v at -40 and 85 C
     - 1.603, 0.549
     - 1.610, 0.556
   * - noise
     - vn_10k_uv
     - 0.520
     - 0.518
   * - tc
     - tc_ppm
     - 5.879, printed by the deck and refused by the post step
     - 5.869
   * - trim
     - vref_untrimmed_mv, trimmed_error_pct, step_pct
     - 499.52, 0.0957, 0.398
     - 499.52, 0.0954, 0.398
   * - startup
     - settle_us, vref_mv, iq_ua
     - 105.28, 499.52, 4.817
     - 106.64, 499.52, 4.818
   * - model
     - max_error_mv
     - 0.257
     - no figure, see below

The extra capacitance on DA1 and DA2 costs 1.6 and 1.1 degrees of phase
margin and 1.4 us of settling. Every other figure moves by less than a
hundredth of its margin.

The rows with mismatch samples were run on the same pair of configurations.
Every extracted finger draws its own mismatch, so the two netlists see
different draws of the same spread, and a sigma from 40 samples is known to
about 11%.

.. list-table::
   :header-rows: 1

   * - Run
     - Row
     - mirror_sub schematic
     - mirror_sub extracted
   * - ``signoff sim signoff/gayvar.toml trim --corner tt --samples 40 -j 2``
       (tt, 40 C)
     - sigma, trim_reach, trim_step (worst of 40)
     - 0.0090, 0.164 %, 0.408 %
     - 0.0081, 0.164 %, 0.413 %
   * - ``signoff sim signoff/gayvar.toml startup --corner slow -j 2``
     - startup, worst of 10 samples at -40 and 10 at 85 C (us)
     - 155.4, the sign-off run of those sizes
     - 157.6
   * - ``signoff sim signoff/crossings.toml startup -j 2``
     - startup_fs_hot, worst of 10 samples (us)
     - 151.1, the sign-off run of those sizes
     - 158.4
   * - ``signoff sim signoff/crossings.toml line --samples 0 -j 2``
     - line_kick_floor (mV/V)
     - 0.53, the sign-off run of those sizes
     - 0.533

On those runs the model bench still read its output copies as the drain
currents of PQ2 and M5b by their schematic names, which the extracted netlist
does not have, so it stopped with an error. It now reads the current at
mirror_sub's VREF pin (the model note), and runs on the extracted cell.
