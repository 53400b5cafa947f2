Search bench stopped by its own time limit in CI
================================================

The CI run of the datasheet notes' commit (767c44d) failed after 6990 s: six
of the twelve search runs, at tt and slow, gave no value, because the
command's deck ``sweep.sp`` ran past the 20 minutes that
``scripts/model_bench.py`` allowed each ngspice run. The same commit had
passed on this machine in 5464 s, where those sweeps took 10 to 18 minutes.

Cause
-----

Two faults together.

- The sweep deck, like the trim and TC benches, solved each of its 64 codes
  by gmin stepping (66 fallbacks in one tt sample). The nodesets on the loop
  nodes, each generator's DA, DB, NB and SR and VREF, no longer held once
  mirror_sub had its follower amplifiers and cascoded flip (failure note
  "DC sweeps four times slower with the followers"): Newton from those
  nodesets alone did not converge, since the mirror's own nodes started from
  the devices' initial guesses.
- The project's scripts limited each ngspice and Icarus run, and the flow, by
  seconds. A limit by seconds passes or fails with the machine's load, so the
  same commit passed here and failed in CI.

Fix
---

- The trim, TC and sweep decks take nodesets on the mirror's own nodes as
  well: each cascode drain (P1, P2), follower amplifier (VC, U, W, X and the
  tail T of each) and the flip (F, ZA, ZB), from the same first operating
  point. One include, ``spice/sweep_start.spice``, now holds every nodeset of
  the three decks, which each deck had repeated, and each deck sets them by
  ``foreach`` loops of ``alterparam``.
- The scripts set no time limit of their own. A run that never ends is
  still stopped, and fails, at signoff's limit for each bench run, which
  the model and search benches raise from 30 to 60 minutes, since their
  runs took 15 and 18 minutes at most in 767c44d's CI run here. Each Icarus
  testbench ends itself after a fixed simulated time.

Runs, one thread each, on this machine with little else running, against
the CI run on this machine (loaded, eight configurations side by side):

- trim, tt, 40 C, sample 1, a copy of the CI run's folder: 65 gmin
  steppings before, one after, and 29 s;
- the search's sweep deck, tt, samples 1 and 2: 66 steppings and 944 and
  901 s in the CI run, one and two steppings and 52 and 92 s after;
- tc, tt: 91 steppings before, 27 after, one at each temperature of its
  sweep, which takes every temperature by gmin stepping on purpose.

The figures stay within the solver's tolerance of the CI run's:

- trim at tt, sample 1: VREF at the middle code 495.85015862 against
  495.85015875 mV, trimmed error 0.16013394 against 0.16013425 %, restart
  check 0.0003 mV;
- tc at tt: 21.08123 against 21.08122 ppm/C, k_least 2.575 as before;
- search at tt, sample 2: every figure the same to the printed digit but the
  sweep's best error, 0.0370035 against 0.0370031 %.

The CI run of a29c4ef on a clean clone here, the first with these decks,
passed in 3493 s against 5464 s for 767c44d; gayvar's spec took 2397 s
against 4567 s. Its trim and tc rows moved from 767c44d's by at most
4.1e-6 ppm/C and 7.8e-7 %, and its search rows not at all.
