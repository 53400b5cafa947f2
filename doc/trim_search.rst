Production trim search
======================

At production test the chip finds its own trim code. The tester holds the die
at 40 C, drives VTRIM with a precise 500 mV, raises SEARCH and clocks CLK at
1 MHz. gayvar_trim runs a successive approximation of the 6-bit code, MSB
first, with cmp_trim comparing VREF against VTRIM, and raises DONE with the
result on CODE[5:0]. The tester reads CODE and programs it into the fuses or
register that drive TRIM_IN. It needs one DC source and no voltmeter.

Three blocks take part:

- cmp_trim, an auto-zeroed comparator in the macro (doc/cmp_trim.rst). Its
  input is the gate of M1, and it draws current only while EN_CMP is high.
- A half segment at the bottom of trim_ladder, two ladder units in parallel
  with a pass and a bypass switch like every other bit. It is in R3 in normal
  use and bypassed while HALF is high, so during the search VREF sits half a
  step low. A successive approximation finds the floor code, the highest code
  whose VREF is not above VTRIM, and with the ladder half a step low that floor
  is the code nearest 500 mV in normal use. R3's fixed part in res_array is a
  whole count (now 266 units), so the middle code holds a count and a half
  (298.5 units), half a unit below a whole count rather than half above.
- gayvar_trim, synthesisable SystemVerilog (logic/gayvar_trim.sv), a separate
  hard block from the stock OpenROAD flow on sky130_fd_sc_hd, placed beside the
  macro by the SoC.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Description
   * - CLK
     - gayvar_trim
     - input
     - 1 MHz during the search, may stop at any time
   * - RST_N
     - gayvar_trim
     - input
     - asynchronous reset, active low
   * - EN
     - gayvar_trim
     - input
     - the reference's EN; low at any time during a search aborts it
   * - SEARCH
     - gayvar_trim
     - input
     - high runs one search; low returns the ladder to TRIM_IN at once
   * - TRIM_IN[5:0]
     - gayvar_trim
     - input
     - the stored code, passed to TRIM while SEARCH is low
   * - TRIM[5:0], HALF
     - gayvar_trim to the macro
     - output
     - TRIM = SEARCH ? trial code : TRIM_IN and HALF = SEARCH, both without a clock
   * - EN_CMP, AZ, STROBE
     - gayvar_trim to the macro
     - output
     - comparator power, auto-zero and latch, low outside a search
   * - CMP
     - the macro to gayvar_trim
     - output of cmp_trim
     - high when VREF is above VTRIM, held from one STROBE to the next
   * - VTRIM
     - the macro
     - input
     - the tester's 500 mV during the search; may float otherwise
   * - DONE, FAIL, RANGE, CODE[5:0]
     - gayvar_trim
     - output
     - the result, held until the next search or RST_N

Operation
---------

SEARCH passes a two-flop synchroniser, and the search starts on the third
clock edge after it rises (the fourth where EN rises with it). The trial code
starts at 100000 and EN_CMP rises. Each decision then takes 274 cycles:

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - What happens
   * - settle
     - 256
     - VREF settles with R3 and the 29 pF filter, 8.7 time constants at slow
   * - auto-zero
     - 8
     - AZ high: cmp_trim nulls its offset with both inputs on VREF
   * - compare
     - 8
     - AZ low: cmp_trim's second input moves to VTRIM
   * - strobe
     - 1
     - STROBE high: cmp_trim's latch follows its decision
   * - decide
     - 1
     - CMP is read one cycle after STROBE falls; the bit is cleared where VREF is above VTRIM, and the next bit is set

Six decisions take 1644 cycles. Where the result is code 0, a seventh decision
at code 0 follows, and RANGE rises if VREF is still above VTRIM there, which
takes 1918 cycles. RANGE also rises for a result of 63, the top of the range.
DONE then rises with CODE, and EN_CMP, AZ and STROBE fall.

EN low at any time during a search, even for less than a clock period, sets a
flag asynchronously. The search stops with DONE low and FAIL high, since a
restart of the reference inside a settling wait would leave a wrong bit with
no other sign. SEARCH dropped during a search stops it with DONE low, and the
ladder is back on TRIM_IN at once, with or without a clock. After power-up the
registers are unknown until RST_N is low at a falling edge or at a clock
edge, and TRIM and HALF are right from the start since they only follow
SEARCH and TRIM_IN.

The timing diagram below comes from bench search at tt, 40 C, mismatch sample
1, with ctat_weak, ctat_strong, mirror_sub and res_array extracted and
trim_ladder, startup and cmp_trim as schematics, and gayvar_trim's RTL in the
loop.

.. image:: plots/search.png

Error budget
------------

The search aims at the code nearest 500 mV, so its error is at most half the
largest step, plus what moves the decision. The table lists each term at 40 C.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
     - Figure, and its run
   * - half the largest step
     - 0.205 %
     - 0.193 %, from the largest step of 0.385 % (bench trim, 20 samples at each corner, fast sample 3)
   * - comparator residual offset, 3 sigma
     - 0.05 %
     - 0.0065 %, from -32.3 uV, the mean less 3 sigma of 40 samples at slow (bench cmp_offset); no sample of 200 outside CI went past -34.2 uV
   * - VREF's own noise, 3 sigma
     - 0.06 %
     - 0.043 to 0.048 %, from 71.9 to 80.3 uV rms from 0.1 Hz to 100 kHz (bench search's .noise at the middle code, 12 samples)
   * - the half segment's error
     - 0.01 %
     - 0.00005 %, from 0.00013 LSB at slow (bench ladder)
   * - settling after 256 cycles
     - 0.01 %
     - 0.002 %: the output pole of 5.44 kHz at slow (bench output) is a time constant of 29 us, so 256 us is 8.7 of them, and a change of 32 steps (12.8 %) leaves 0.002 %

The row search_error is judged on four samples a corner, so its margin comes
from this sum rather than from the draw. Added in full, not by root-sum-square,
the terms give at most 0.193 + 0.007 + 0.048 + 0.002 = 0.25 %, where the
largest step is the worst of 60 samples of bench trim and the offset the worst
of 200 samples of bench cmp_offset, so no sample of the same corners can miss
0.3 % through these terms. The comparator's noise, below, is outside this sum.

ngspice's transient carries no device noise, so bench search adds three times
VREF's rms noise from 0.1 Hz to 100 kHz, from .noise of the same sample at the
middle code, to each sample's error in full, and the row search_error judges
that sum. The bench also estimates cmp_trim's own input noise: it auto-zeroes
the cell alone in an operating point, ties the holds and the coupled node to
those levels through 1 Gohm in a copy of the netlist (an operating point of
the compare state leaves them floating), and takes the noise at the first
gain stage from 20 kHz up, over that stage's gain. The estimate depends on
where the tie leaves the gain stage, so it is printed, and added with VREF's
noise by root-sum-square in a stretch row (search_error_both_noises), but it
gates nothing. Over the 12 samples below it reads 136 to 248 uV rms, and the
holds' kT/C would add about 30 uV by hand (64 uV on each 1 pF hold, a third
of it at the input, two holds). With both noises the worst error is
0.297 % (fast, sample 2), against 0.189 % with VREF's noise alone and 0.141 %
noiseless. The comparator's noise is then the largest random term, two to
three times VREF's, and a narrower bandwidth in its gain stages would cut it.

Results
-------

The figures come from bench search in the CI run of this landing: 40 C,
mismatch samples 1 to 4 at tt, slow and fast, with ctat_weak, ctat_strong,
mirror_sub and res_array extracted and trim_ladder, startup and cmp_trim as
schematics. Every search ended with DONE 1646.5 to 1647.2 us after SEARCH
rose, with FAIL and RANGE low, and the reference inside its window.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Found code
     - Nearest code of the sweep
     - Error, noiseless (%)
     - With VREF's noise (%)
     - With both noises (%)
     - cmp_trim noise estimate (uV rms)
   * - tt, 1
     - 35
     - 35
     - 0.160
     - 0.205
     - 0.259
     - 147
   * - tt, 2
     - 29
     - 29
     - 0.037
     - 0.082
     - 0.165
     - 199
   * - tt, 3
     - 32
     - 32
     - 0.104
     - 0.149
     - 0.215
     - 169
   * - tt, 4
     - 32
     - 32
     - 0.038
     - 0.083
     - 0.136
     - 146
   * - slow, 1
     - 30
     - 30
     - 0.036
     - 0.079
     - 0.129
     - 136
   * - slow, 2
     - 25
     - 25
     - 0.046
     - 0.090
     - 0.151
     - 160
   * - slow, 3
     - 27
     - 27
     - 0.127
     - 0.170
     - 0.226
     - 149
   * - slow, 4
     - 28
     - 28
     - 0.070
     - 0.114
     - 0.164
     - 138
   * - fast, 1
     - 37
     - 37
     - 0.042
     - 0.090
     - 0.153
     - 167
   * - fast, 2
     - 32
     - 32
     - 0.141
     - 0.189
     - 0.297
     - 248
   * - fast, 3
     - 34
     - 34
     - 0.087
     - 0.135
     - 0.221
     - 208
   * - fast, 4
     - 35
     - 35
     - 0.104
     - 0.152
     - 0.214
     - 165

In each of the 12 samples the search found the code that the sweep of all 64
codes gives as nearest.

How the search is checked
-------------------------

- Bench search (scripts/search_bench.py) runs the search on transistors at
  tt, slow and fast, 40 C, with mismatch samples, gayvar_trim's RTL in
  Icarus through d_cosim and the tester's clock on Icarus's side. A second
  deck on the same sample sweeps all 64 codes in normal mode and runs .noise,
  since a d_cosim instance runs one analysis only, and two short decks
  estimate cmp_trim's noise. The bench prints the found code, the code nearest 500 mV of the sweep and their difference, the error
  with and without the noise term, and the time from SEARCH to DONE.
- signoff/gayvar_trim.toml holds the logic's checks. Its Icarus bench runs
  gayvar_trim against the reference's SystemVerilog model with a comparator
  model whose offset is 0.25 mV either way: every code as the nearest in
  turn, at its middle and a quarter step toward each neighbour, both ends and
  beyond them, SEARCH dropped with CLK running and with CLK held, RST_N during
  a search, 200 ns EN pulses at several points, and EN raised with SEARCH
  before VREF has started. The reset test counts X and Z on every output with
  CLK held and running. The stock flow is timed at slow (ss, 1.4 V, -40 C) and
  fast (ff, 1.95 V, -40 C) with a 5 % derate, and the routed block is checked
  for DRC and antenna violations. A planted fault inverts the comparator's
  sense in a copy of the RTL, and the logic bench must fail on it.
- Benches cmp_offset, cmp_decision and cmp_kick hold the comparator's rows.
- Bench ladder holds the half segment's step against half a unit.
