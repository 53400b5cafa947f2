Mirror layout
=============

mirror_sub is drawn by the Magic script ``layout/mirror_sub.tcl``, which
sources the row, tap, column and label procs of ``layout/ctat_common.tcl``.
``make layout`` writes the flat ``build/layout/mirror_sub.mag``. As in the
extractor cells, every transistor comes from the kit's Magic device
generator as a separate nf=1 device with its drain on the left, and the
script places the devices and draws every wire.

Each pfet_01v8_lvt unit of the mirror array is cut into four fingers of a
quarter of its W (W=20 L=10 for the W=80 L=10 units), and M5a and M5b into
four fingers of W=10 L=20. MCa and MCb are two fingers of W=10 L=2 each. LVS
merges the parallel fingers again. Every finger W stays above 7 um, in the
same model bin as the device list's W. Each finger draws its own mismatch on
its share of the gate area, so the fingers of a unit spread as the unit does.
At 1 uA, a W=80 L=10 diode and four W=20 L=10 fingers in parallel differ by
0.41 mV in V_SG (tt, one ngspice operating point of the two side by side).
Four fingers a unit make every finger count even, which the common centroid
below needs for odd unit counts such as PO1's three.

The cascodes PQ1 and PQ2 (W=20 L=1) are one finger a unit, and every device
of the two follower amplifiers and the clamps PZ1 and PZ2 is drawn whole, so
each stays in the model bin of its W in the device list. A follower's pairs
share one row where its W has room for the row's metal2 tracks (0.54 um a
track). Otherwise each pair gets a row of its own, and where even a pair does
not fit, each device does. With the present sizes the input pair (W=4) keeps
one row, the loads (W=2 L=8) take a row for each mirror, and the sinks (W=1
L=8) have no room for two tracks, so MX and MY take a row each.

The follower loop capacitors CC1 and CC2 (cap_mim_m3_1, W=16 L=16) come from
the kit's MIM generator, as in the extractor cells, and sit over the array.

Floorplan
---------

The array's n-well sits on top, unchanged. Under it a single p+ tap ring on
VSS holds every other device. M5 runs along the ring's bottom, and above it
stand, from left to right, MCa and MCb, the two cascode wells and the
followers. The cascode wells and the followers' load well are n-wells inside
the p+ ring, each with an n+ tap ring on its own net. There is one VSS, since
two ground nets that both tap the substrate would be shorted. CC1 and CC2
stand over the array's bottom rows, right above the followers. Right of the
channel the array is wired on metal1 and metal2 alone, so the MIMs' metal3
bottom plates and metal4 top plates meet nothing there, and they cost no area.

.. list-table::
   :header-rows: 1

   * - Place
     - Devices
     - Pattern
   * - p+ ring, bottom row
     - M5a (A), M5b (B), nfet_01v8 fingers W=10 L=20
     - ``D A B B A A B B A D``
   * - p+ ring, above M5 at the left
     - MCa (A), MCb (B), nfet_01v8_lvt fingers W=10 L=2
     - ``D A B B A D``
   * - PQ1's well, n+ ring on P1
     - PQ1, W=20 L=1, and PZ1, W=4 L=4, beside it
     - ``D PQ1 PQ1 PQ1 D`` and ``PZ1``
   * - PQ2's well, n+ ring on P2
     - PQ2, W=20 L=1, and PZ2 beside it
     - ``D`` and 7 PQ2 fingers and ``D``, and ``PZ2``
   * - p+ ring, right of the wells
     - each follower's tail, sinks and input pair, four rows from the
       bottom, amplifier 1 left of the followers' columns and amplifier 2
       right of them
     - ``MT``, ``D MX D``, ``D MY D``, ``D MD MF D``
   * - load well above them, n+ ring on VDD
     - each follower's loads, two rows in the same order
     - ``D PV PU D``, ``D PW PX D``
   * - over the array's bottom rows, above the load well
     - CC1 left of VC1's column, CC2 right of VC2's
     - one MIM each, CC1 mirrored
   * - array's n-well, n+ ring on VDD
     - the mirror array, fingers W=20 L=10
     - 9 rows of 17 fingers in common centroid, ``D`` at each end

A cascode's body is its own source, so its well is tied to P1 or P2 through
the n+ ring, and the dummies of that well sit on the same net. The clamp PZ
has the same body and source and shares the well. The wells keep 1.8 um
between their edges and 2.4 um from every p+ tap line.

.. figure:: plots/mirror_sub.png

   mirror_sub as drawn by ``layout/mirror_sub.tcl`` (``build/layout/mirror_sub.mag``)

Wiring
------

Every row has a metal1 bus with a tap line under it on its body net, which
joins its ring. Dummies have every terminal on that bus, and sources on it
drop straight onto it. Every other source or drain goes up to a metal2 track
over the row, one track a net, and the tracks and gate buses end on metal3
columns, one column a net. A row with more than one gate net gives each gate
a track of its own, with a metal1 strap from each finger's poly contact down
to it.

The channel at the cell's left holds the columns of the ports DA1 to S2 and
VREF, and of P1 and P2, which the array's output fingers drive. F, ZA and ZB
only join M5 to MCa and MCb, which start at the channel, so their columns
stand over those rows' first fingers instead of widening the channel. Each
cascode well has its own columns inside its ring, the cascode's drain and
gate on the left and the clamp's gate and drain on the right. The followers
share one set of columns between the two amplifiers, which runs from their
NMOS rows up into the load well.

VC1 and VC2 carry on up their columns, over the rings and into the array's
first row, and a metal4 strap joins each to its MIM's top plate. That adds
about 18 um of column and 10 um of strap to each net. The kit's MIM cell
carries its bottom plate up to metal4 through a via3 strip along one side, so
CC1 is mirrored and both strips face away from the columns, out of the
straps' way. Each MIM keeps 2 um from its column, because a bottom plate
needs 1.2 um to other metal3 (capm.2b). The bottom plates go on down in
metal3 to the p+ ring's top side, with a via stack every 2 um.

Where a net has columns in two places, a metal4 strap joins them, each strap
at a height of its own. These straps also reach the cascode wells' rings for
P1 and P2. The load well's ring reaches VDD by a metal3 strap over the p+
ring to the array's ring. The ports are labelled on their columns in the
schematic's order (BN on the followers' column), VDD on the array's ring and
VSS on the p+ ring. The inner nets F, ZA, ZB, P1, P2, VC1, VC2 and the
followers' T, U, W and X are labelled too, so the extracted netlist keeps
their names for the bench's probes.

Matching
--------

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

M5a and M5b alternate in mirrored pairs of fingers, and so do MCa and MCb,
whose V_GS difference is the difference of M5's drain voltages. MCa and MCb
sit right over M5's left end, between dummies.

The followers' offsets set V_SD(PO) - V_SG(PA), which is a few mV (see
Results). Each pair stands in the same orientation between dummies. MD
stands beside MF, and each load mirror has a row of its own with its diode
beside its copy (PV PU, PW PX). MX and MY stand one above the other, at the
same x, each between dummies of its own. A cascode passes its finger's
current whatever its V_T, so the cascodes need no centroid.

Sizes
-----

Every size and count is a variable at the top of the script, and the
placement and wiring follow from them. ``tests/test_mirror_sub_counts.py``
compares them with the device list, the MIMs included, and the counts of PA1,
PO1, PA2 and PO2 also with bench mirror.

.. list-table::
   :header-rows: 1

   * - Variable
     - Meaning
   * - ``unit_w``, ``unit_l``
     - mirror unit (PA, PC, PB, PN, PO)
   * - ``units(NAME)``
     - units of each array device, and of PQ1 and PQ2 (one a PO unit)
   * - ``cascode_w``, ``cascode_l``, ``m5_w``, ``m5_l``, ``mc_w``, ``mc_l``
     - PQ, M5 and MC
   * - ``input_w``, ``load_w``, ``sink_w``, ``tail_w``, ``clamp_w`` and
       their ``_l``
     - MD and MF, PU to PX, MX and MY, MT, and PZ
   * - ``cap_w``, ``cap_l``
     - CC1 and CC2
   * - ``fingers``, ``cascode_fingers``, ``m5_fingers``, ``mc_fingers``
     - fingers of a mirror unit (even), of a cascode unit, and of each of
       M5a, M5b, MCa and MCb

The script was run on scratch copies whose device list was edited to match,
with PO1/PO2 and PQ1/PQ2 at 5/8 and at 2/5 units, and with odd counts of
every array device (PA1 7, PC1 1, PB1 3, PN1 1, PA2 9, PC2 3, PB2 1, PN2 3,
PO1 3, PO2 7). Each drew with zero DRC errors and an LVS match
(``signoff run --only drc,lvs`` on a copy of ``signoff/mirror_sub.toml``
pointed at the scratch layout and LVS netlist), at 68294, 59223 and 62247
um^2. A copy with wider follower devices (loads W=4 L=8, sinks W=2 L=8, MT
W=0.5), PZ at W=0.42 L=4 and 23 by 23 um MIMs drew the loads and the sinks
in one row each, again with zero DRC errors and an LVS match, at 61458 um^2.

Area
----

``make build/layout/mirror_sub.mag`` prints 245.42 x 251.30 um between the
outer rings' centre lines, and ``signoff run signoff/mirror_sub.toml``
measures 62247 um^2 (246.6 x 252.4 um in the plot). The layout before CC1,
CC2 and the long follower devices, drawn from the committed script and
device list on a scratch copy, printed 245.42 x 248.10 um and measured 61458
um^2 by the same check (``--only drc,lvs``). The MIMs take no area of their
own. The 789 um^2 (1.3%) come from the follower rows that the narrow loads
and sinks add, which raise the load well, and the array with it, by 3.2 um.
The fingers of the array cover 30400 um^2 of gate. A strip right of the load
well and the space above MCa and MCb stay empty.

Bench
-----

Bench ``mirror`` (``benches/mirror_sub.sp``) drives the cell as it sits in
the reference at tt and 27 C. Current sinks draw the generators' drain
currents from the loop diodes (I_A1 425 nA, I_B1 105 nA, I_A2 977 nA, I_B2
233 nA, read from the reference's schematic operating point there), an
nfet_01v8 replica of each generator's M2a loads NB, and S1 and S2 are held
at their loop voltages (645 and 994 mV) through 1 kohm. A copy of the
start-up cell's bias stack feeds BN, and VREF is held at 500 mV through
1 kohm, beside the input pair of ``bench_load``.

The figure ``iout_na`` is the current into VREF, a2 I2 - a1 I1. It is forced
to 0 unless it lies within 5% of the ratio the unit counts give
(``nominal_na``), which one output unit more or less leaves, and every output
finger and cascode keeps 100 mV of V_SD or V_DS (``headroom_mv``). A sample
forced to 0 blows up the sigma, and a run where every sample is forced prints
the same figure each time, which signoff reports as not measured. The bench
then holds the same currents and runs the cell at -40, 27 and 85 C, and
``drift_pct`` is the largest less the smallest error against the unit ratio.

The row ``output_matching`` takes the sigma/mean of ``iout_na`` over 40
samples at tt, where every extracted finger draws its own mismatch. PA2, PO2,
PA1, PO1, M5a and M5b are the devices whose mismatch it sees, and they carry
62% of the VREF variance in the design tool's share table. Their part of the
specification's 1.5% untrimmed sigma is 1.5 sqrt(0.62) = 1.18%, and the limit
of 0.01 keeps a sixth of that as margin for the 40-sample estimate. The loop
copies PC, PB and PN set the generators' balance rather than the output, so
this figure does not see them. The row ``mirror_drift`` takes ``drift_pct``
without mismatch at tt, slow and fast, at most 0.25%.

Results
-------

``signoff run signoff/mirror_sub.toml -j 2`` ends SIGNOFF PASS, with zero DRC
errors in the kit's KLayout deck and Magic's full rules, an LVS match against
``build/lvs/mirror_sub.spice`` (38 devices and 12 ports after merging), and
both rows met on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Row (bench mirror, extracted)
     - Limit
     - tt
     - slow
     - fast
   * - output_matching, sigma/mean of 40 samples
     - at most 0.01
     - 0.0051
     -
     -
   * - mirror_drift (%)
     - at most 0.25
     - 0.0088
     - 0.0072
     - 0.032

Other runs of the same bench:

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Figure
   * - ``signoff sim signoff/mirror_sub.toml mirror --corner tt --samples
       200 -j 2``, outside CI
     - extracted
     - sigma/mean 0.0046, iout_na 688.5 to 704.6 nA
   * - ``signoff sim signoff/mirror_sub.toml mirror --corner tt --samples 40
       -j 2 --schematic -D netlist=sim``
     - schematic, ``build/sim``
     - sigma/mean 0.0046, iout_na 689.1 to 703.9 nA
   * - ``signoff sim signoff/mirror_sub.toml mirror --corner tt,slow,fast
       --samples 0 -j 2``
     - extracted
     - iout_na 695.58, 695.56 and 695.81, error_pct 0.012, 0.008 and 0.045,
       headroom_mv 344, 271 and 146
   * - the same with ``--schematic -D netlist=sim``
     - schematic, ``build/sim``
     - drift_pct 0.0089, 0.0065 and 0.032

The same extracted run prints each output finger's V_SD beside its loop
diode's V_SG. At tt the difference grows with temperature from about 1 mV at
-40 C to 4 mV at 85 C, and it reaches 5.9 mV (PO1) and 4.9 mV (PO2) at fast
and 85 C, the corner with the largest drift. The previous layout, with the
followers' loads and sinks at L=4, read 15.5 and 14.4 mV there. The
schematic run reads the same differences within 0.01 mV.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - V_SG(PA1), V_SD(PO1) (mV)
     - V_SG(PA2), V_SD(PO2) (mV)
     - error (%)
   * - tt, -40 / 27 / 85 C
     - 487.5, 488.8 / 341.0, 343.6 / 221.8, 225.7
     - 525.7, 526.7 / 383.1, 385.4 / 267.5, 271.1
     - 0.014 / 0.012 / 0.021
   * - slow, -40 / 27 / 85 C
     - 569.1, 567.9 / 423.1, 423.9 / 304.0, 306.3
     - 607.2, 605.5 / 464.9, 465.2 / 349.5, 351.3
     - 0.008 / 0.001 / 0.007
   * - fast, -40 / 27 / 85 C
     - 406.0, 408.0 / 259.0, 262.1 / 140.1, 145.9
     - 444.4, 446.0 / 301.5, 304.3 / 185.9, 190.8
     - 0.013 / 0.017 / 0.045

The schematic run needs ``-D netlist=sim``. Under ``--schematic`` alone the
configuration simulates its LVS netlist, whose devices carry ``m=`` without
the kit's ``mult``. The kit then scales each device's mismatch by 1/sqrt(W L)
alone, which overstates its sigma by sqrt(m). Both rows use the tt, 27 C
currents and S voltages at every corner, which the generators do not hold
there. In the 200-sample run ``drift_pct`` itself spreads from 0.002 to
0.22% (sigma 0.052), since a V_T mismatch moves the current of a weakly
inverted unit by a share that changes with temperature. The row is judged
without mismatch.

The extracted netlist has 243 devices: 152 array fingers with 19 dummies, 10
cascode fingers with 4 dummies, the two clamps, 8 M5 fingers with 2 dummies,
4 MC fingers with 2 dummies, the followers' 18 devices with 20 dummies, and
the two MIMs. Extraction adds this capacitance (fF,
``scripts/extraction_summary.py`` on ``build/sim/mirror_sub.spice`` and the
extracted netlist of the sign-off run above):

.. list-table::
   :header-rows: 1

   * - Net
     - Added
     - Largest neighbour
   * - DA1, DA2
     - 817, 963
     - VDD, 411 and 491
   * - DB1, DB2
     - 332, 372
     - VDD, 134 and 168
   * - NB1, NB2
     - 173, 184
     - DB1 49, VDD 70
   * - S1, S2
     - 170, 166
     - VDD, 43 and 42
   * - VREF
     - 58
     - P2, 25
   * - P1, P2
     - 368, 540
     - VDD 84, DA2 111
   * - VC1, VC2
     - 67, 72
     - P1 10, P2 16
   * - F, ZA, ZB
     - 126, 37, 35
     - ZA 18, F 18, F 10
   * - BN
     - 11
     - T1, 1

Each is small beside what the node already carries: the gates of the loop
diodes and their copies on DA, 10 pF on S, 29 pF on VREF and the MIMs on VC.
Against the previous layout, DA1 and DA2 gained 8 fF each and P1 and P2 15
and 14 fF.

In the reference
----------------

``signoff/gayvar.toml`` and ``signoff/crossings.toml`` give mirror_sub its
layout, so every bench of the reference simulates it extracted, and the TC
bench's post step also refuses a schematic mirror_sub. The comparison below
was made on the layout before this one (cascodes biased by PK and M2c) and
before the weak generator moved into weak inversion (weak M4 24 units, a1 =
2.5, a2 = 4). Each bench was run once at tt with ``signoff sim
signoff/gayvar.toml BENCH --corner tt --samples 0 -j 2``, on this
configuration and on a copy without mirror_sub's ``[[cell]]`` entry, so that
the two differ only in mirror_sub's netlist. ctat_weak, ctat_strong and
res_array are extracted in both, and trim_ladder and startup are schematic.
It has not been repeated on the present layout.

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

The extra capacitance on DA1 and DA2 cost 1.6 and 1.1 degrees of phase
margin and 1.4 us of settling. Every other figure moved by less than a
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
