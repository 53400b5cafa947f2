cmp_trim, the comparator of the trim search
===========================================

cmp_trim compares VREF with the tester's 500 mV on VTRIM for gayvar_trim. OUT
high means that VREF is above VTRIM. The cell is a pfet_01v8_lvt input pair
with an NMOS mirror, nulled during AZ by an auxiliary pair whose gates are
held on two 1 pF capacitors, then an NMOS gain stage that is AC-coupled and
auto-zeroed at its own threshold, a second gain stage, and a latch that is
transparent while STROBE is high. VREF drives the gate of M1 and nothing else
except the auto-zero switch SXR described below. The cell draws current only
while EN_CMP is high, about 3.4 uA at tt. It is the device list
``cells/src/cmp_trim.cell`` and is simulated as a schematic.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.4 to 1.8 V
   * - VREF
     - input
     - the reference's output, one gate of the input pair
   * - VTRIM
     - input
     - the tester's 500 mV; may float while EN_CMP is low
   * - EN_CMP
     - input
     - high powers the comparator, VDD logic
   * - AZ
     - input
     - high auto-zeroes, VDD logic
   * - STROBE
     - input
     - high makes the latch transparent, VDD logic
   * - OUT
     - output
     - high when VREF is above VTRIM, held from one STROBE to the next

Operation
---------

gayvar_trim raises EN_CMP at least 256 us before the first AZ. Each decision
has 8 us of AZ, 8 us of compare and 1 us of STROBE, and OUT is read 1 us after
STROBE falls.

During AZ the gate X of M2 is switched to VREF, so both inputs see the same
voltage. SH1 closes a loop from the first stage's output through the hold CH1
onto the auxiliary pair MA1/MA2, which steers current into the mirror until
the stage is balanced. SH2 holds the diode node on its twin CH2 at the same
time. The gain stage MI1 has its input shorted to its output by SI1, so the
coupling capacitor CC stores the first stage's output level against MI1's own
threshold. When AZ falls, the switches open in this order, each about 80 ns
after the last (77 ns at tt, 133 ns at slow):

1. SH1 and SH2. Both holds take about the same charge from their switches, and
   the auxiliary pair sees only the difference. What is left moves the first
   stage's output while SI1 is still closed, so CC stores it too.
2. SI1. Its charge lands on CC and MI1's gate, under a millivolt, which the
   first stage's gain of 50 to 60 (gm over output conductance in auto-zero)
   divides at the input.
3. SXR, then SXT connects X to VTRIM.

MI2 is the same device as MI1 on the same load, so it trips at MI1's
auto-zero level. The first stage, MI1 and MI2 each give a gain near 60, so a
0.1 mV overdrive swings MI2's output rail to rail within about a microsecond.

When EN_CMP rises, both holds start from ground. A ramp on CW keeps both loops
in auto-zero for 3.7 us at tt and 7.5 us at slow, with X still on VTRIM, so
the first AZ of the search only trims the holds. Without it the first AZ
charged both holds from ground next to VREF and was the largest kick of the
run. With EN_CMP low, every PMOS source is off, X is held at VDD, and the
holds, the coupled node and both gain outputs are held at ground, so no gate
floats and VTRIM sees only an nfet that is held off.

Sizes
-----

Every PMOS source is a copy of the bias diode MBD (pfet_01v8_lvt W=2 L=4), fed
by four nfet_01v8 W=0.5 L=20 in series with their gates on EN_CMP. The unit
current is 0.85 uA at tt, 0.44 uA at slow and 0.79 uA at fast, each at its own
supply. Standard pfet_01v8 sources would need 1.25 V of V_SG at slow.

The input pair is W=8 L=2. Its W/L of 4 gives 11.5 uS at tt, and its mismatch
is nulled, so its area is chosen for little gate charge on VREF and on X. The
auxiliary pair (W=8 L=4 on half a unit) has a third of M1's gm, so an error on
the holds counts a third at the input, and with 1 pF holds the loop settles
with about 0.3 us. It runs in weak inversion and steers nearly all of its tail
at about 120 mV, by the tanh law. In the auto-zero operating point of the
offset bench's circuit, the hold difference that nulls the first stage lay
within 18 mV of zero over mismatch samples 1 to 10 at tt and at slow. The
mirror is nfet_01v8_lvt W=8 L=8, which keeps the diode node near 0.52 V at
slow, so the auxiliary tail keeps 0.22 V and the pair's tail 0.2 V at 1.4 V.

SH1, SH2, SI1 and SXT are nfet_01v8_lvt W=0.42 L=0.42. An nfet_01v8 switch
has 0.17 Mohm at 0.5 V and 1.5 Mohm at 0.57 V at slow (a DC run of the device
alone), and with MI1 as an
nfet_01v8, whose threshold sits at 0.66 V there, SI1 did not close and the
first decision after EN_CMP failed. SXR keeps the standard device, since its
charge lands on VREF. All logic has L=0.5, because at ff and 85 C an
L=0.15 inverter leaks about 30 nA.

VREF's load
-----------

VREF sees M1's gate and SXR, an nfet_01v8 W=0.42 L=0.15 whose other side is
X. SXR's channel holds about 0.2 fC, which is 7 uV on the 29 pF filter. When
SXR closes, X's own capacitance, about 50 fF of M2's gate and the switch
junctions, shares its charge with VREF. That moves VREF towards VTRIM by about
0.2 % of the overdrive, which decays with R3 and the filter and can never
change the sign of a decision. With VTRIM at VREF's own value, which the
cmp_kick bench sets, the switching moves VREF by at most 17 uV at a strobe.
When EN_CMP rises, M1's channel forms and VREF moves by about 0.6 mV at tt,
which has decayed to under a microvolt before the first AZ, 256 us later (a
copy of bench cmp_kick that writes out VREF, corners tt and fast).

Results
-------

The figures come from ``signoff sim signoff/gayvar.toml BENCH --corner C``,
with cmp_trim as the schematic netlist ``build/sim/cmp_trim.spice``. Bench
cmp_kick runs the whole gayvar with ctat_weak, ctat_strong, mirror_sub and
res_array extracted from their layouts and trim_ladder, startup and cmp_trim
as schematics. The offset bench finds the trip point of VTRIM against the
500 mV behind R3 by eleven successive decisions after two end checks, to
about 2 uV, so the kick on VREF is part of the offset it reads.

.. list-table::
   :header-rows: 1

   * - Row, bench
     - Limit
     - tt
     - slow
     - fast
   * - cmp_offset, mean and 3 sigma of 40 samples (uV)
     - -250 to 250
     - -12.6 and 15.5
     - -19.8 and 12.6
     - -10.0 and 26.9
   * - cmp_offset, no mismatch (uV)
     -
     - -12.7
     - -18.6
     - -8.8
   * - cmp_decision, wrong decisions of six
     - 0
     - 0
     - 0
     - 0
   * - cmp_level, OUT's departure from its rail (mV)
     - at most 50
     - 0.25
     - 0.08
     - 0.27
   * - cmp_off_current, EN_CMP low, VTRIM floating (nA)
     - at most 20
     - 0.13
     - 0.09
     - 2.23
   * - cmp_search_current, over one decision (uA)
     -
     - 3.43
     - 1.72
     - 3.19
   * - cmp_kick, VREF at a strobe against idle (uV)
     - at most 100
     - 15.8
     - 7.9
     - 16.9

The row judges the offset at tt and slow. The 40 samples at fast come from
the same bench with ``--corner fast``, which draws the row's samples there
too.

The six decisions of bench cmp_decision put VTRIM - VREF at -0.1, +0.1, -50,
+0.1, +50 and -0.1 mV, so each 0.1 mV decision follows one of the other sign
and two follow a 50 mV one. The first comes 256 us after EN_CMP rises.

A 200-sample run outside CI, ``signoff sim signoff/gayvar.toml cmp_offset
--corner tt,slow --samples 200 -j 2``, gives a mean of -12.7 uV and a sigma of
5.2 uV at tt (3 sigma 15.6 uV, samples from -30.3 to +1.0 uV), and a mean of
-19.9 uV and a sigma of 4.5 uV at slow (3 sigma 13.6 uV, samples from -34.2
to -6.8 uV). The 40 samples of the row are samples 1 to 40 of the same draw.

Crossings
---------

Benches cmp_decision and cmp_offset were run once outside CI, without
mismatch, at sf and fs at 1.4 V and at -40 and 85 C, at fs, 1.8 V, 85 C, at
ss, 1.4 V, 85 C with high resistors and capacitors, and at ff, 1.4 V, -40 C
with low ones (a configuration of these corners with the two benches and the project's
reltol of 1e-4, kept outside the project). Every decision was right, the
offset lay between -28.3 uV (fs, 1.4 V, 85 C) and -12.7 uV (sf, -40 C), and
the current with EN_CMP low was at most 7.1 nA (fs, 1.8 V, 85 C).

Not run
-------

The comparator's noise is in none of the rows here, since ngspice's transient
is noiseless. Bench search estimates it from .noise in the compare state with
the holds tied to their auto-zeroed levels (doc/trim_search.rst, "Error
budget"); the kT/C of the holds is not in that estimate. Wire loads inside the cell are not modelled, and the cell is not
drawn.
