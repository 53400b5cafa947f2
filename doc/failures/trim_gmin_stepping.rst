Trim bench solved every code by gmin stepping
=============================================

A run of bench trim at tt, 40 C, mismatch sample 1 (extracted ctat_weak,
ctat_strong and res_array) took 91 s, and its log showed dynamic gmin stepping
at 58 of its 64 codes. CI runs the bench 80 times, which was most of its
22 minutes.

Cause
-----

The kit's models need ngspice's HSPICE mode (``set ngbehavior=hsa``, written
by the sign-off tool). In that mode a dc sweep solves every point as a new
operating point from the devices' initial junction voltages, and does not
start Newton from the previous point. Our two self-biased loops with their
start-up do not converge from there, so each point falls back to gmin
stepping, about 500 Newton iterations against 12 from a nearby solution.
The extracted res_array makes each iteration about six times slower than its
schematic, since its 3470 parasitic capacitors add matrix entries even in DC.

Copies of the run, each timed with ``ngspice -b`` on one thread, ruled out
the other suspects:

- A sweep over one code (32 to 32.4 in steps of 0.1) still stepped at every
  point, so the code steps of trim_code are not the cause.
- itl2=500 still stepped at every point and took 209 s.
- reltol=1e-3 still stepped at every point.
- The extracted netlists have no floating node: every resistor string of
  res_array reaches a port, and no node of either generator is a gate alone.
- Without HSPICE mode the sweep converged from point to point, but the kit's
  models then read differently (VREF 496.1 mV against 499.5 mV), so the mode
  stays.

Fix
---

The bench first takes one operating point at code 0. Its V(N1), V(N2) and
VREF become the values of ``.nodeset`` parameters by ``alterparam``, and
``reset`` reloads the circuit with them. Each code then starts from the
nodesets, which are exact for the loop nodes, and only the first operating
point needs gmin stepping. The sweep's code 0 must come out within 0.05 mV
of the first operating point, which checks that the reload kept the sample's
mismatch (it reads 0.00005 to 0.0004 mV). The TC bench searches its code the
same way.

Times are for ``ngspice -b`` on a copy of each run folder, two runs at a time
on the shared machine, with reltol=1e-4 as before:

===========================  ======================  =====================
Run (extracted core)         Before                  After
===========================  ======================  =====================
trim, tt, 40 C, sample 1     90.7 s, 58 steppings    7.8 s, 1 stepping
trim, slow, 40 C, sample 1   76.3 s, 60 steppings    6.6 s, 1 stepping
tc, tt                       138.9 s, 84 steppings   41.0 s, 27 steppings
===========================  ======================  =====================

The trim figures move by less than 2e-6 mV, and the TC bench's VREF at any
temperature by less than 1e-4 mV at tt, slow and fast:

=================  =============================  =============================
Figure             trim, tt, sample 1             trim, slow, sample 1
=================  =============================  =============================
vref_untrimmed_mv  499.47879174 to 499.47879217   504.19263587 to 504.19263632
trimmed_error_pct  0.10424165 to 0.10424157       0.11619277 to 0.11619285
step_pct           0.40748961 to 0.40748956       0.40649361 to 0.40649371
code_high_mv       553.87703557 to 553.87703407   559.02344807 to 559.02344813
=================  =============================  =============================

Sweeps of temperature and supply
--------------------------------

Nodesets from one point help only while the swept quantity leaves the loop
nodes where they were. Over temperature V(N1) and V(N2) move, and over the
supply the DA and DB nodes move with VDD. The line bench fell back to gmin
stepping from 60 mV above its starting supply. In the TC bench's temperature
sweep a Newton start from the 40 C nodesets met reltol up to 5.4 uV from a
cold start, so that sweep takes every temperature by gmin stepping
(``option noopiter``), within 3e-6 mV of a run at reltol=1e-7. The model
bench's reference deck at fast, 1.4 V fell back at 10 of 26 temperatures
from nodesets, and with KLU and reltol=1e-5 one temperature was taken from a
transient operating point 2.1 mV off. KLU alone was two to four times faster
but missed a run at reltol=1e-7 by up to 3e-4 mV in that deck, and put R3
1.2e-4 off at codes 33 to 63 of the ladder deck at fast after failed gmin
stepping. noopiter with gminfactor=100 saved about 30 % on the reference deck
and nothing on the line deck.

The line, headroom and model decks are left as they were. At tt they take
49 s (line, -40 C), 4 s (headroom at slow, schematic) and, for the model
bench's block decks, 29 s and 28 s (generators at 1.8 and 1.4 V), 23 s
(supply), 8 s (ladder), 12 s and 10 s (start-up) and 43 s and 42 s
(reference). The model bench now fails a block run whose log shows a
transient operating point.

With mirror_sub drawn
---------------------

Once mirror_sub was simulated extracted, the nodesets on N1, N2 and VREF no
longer held the tt samples. In the CI run on a clean clone (four drawn
cells, seven configurations side by side on 8 cores) the trim runs at tt
took 11 to 208 s and most of them between 40 and 200 s, against 10 to 25 s
at slow and fast. A copy of trim, tt, 40 C, sample 1 stepped at all 64 codes
and took 137 s of analysis on the loaded machine.

The fix adds nodesets on each generator's DA, DB, NB and SR, the nodes
between the generators and the mirror, taken from the same first operating
point. The same copy then stepped once and took 9.9 s of analysis, and
``signoff sim signoff/gayvar.toml trim --corner tt --samples 2`` took 16 s
and 14 s a sample with one stepping between them. VREF at the middle code
moved by 2e-6 mV (sample 1) and 6e-7 mV (sample 2), and the restart check
reads 0.0002 and 0.0011 mV. Bench tc takes the same nodesets: at tt its TC
moved from 30.66736 to 30.66749 ppm/C, and it still steps at its 27
temperatures, as the previous section says.

``.ci/run`` on a clean clone took 1327 s before this fix and 1065 s after it,
with the seven configurations side by side on 8 cores.
