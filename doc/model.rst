The Gayvar model
================

model/gayvar_model.sv is a real-number SystemVerilog model of the reference.
It gives VREF from die temperature, supply, trim code, HALF and EN:

.. code-block:: text

   VREF = R3(code, T) IOUT(T, VDD)                           once started, else 0
   IOUT = a2 I2 - a1 I1 = c0 + c1 dT + c2 dT^2 + dV (s0 + s1 dT + s2 dT^2)
   R3(code, T)  = (R_UNIT (N_FIXED + code + N_HALF (1 - HALF)) + R_SWITCH) (1 + R_TC1 dT + R_TC2 dT^2)
   dT = T - 40 C, dV = VDD - 1.8 V

IOUT is the current that mirror_sub drives out of its VREF pin, the cascode
PQ2's a2 I2 less the a1 I1 that M5b sinks. It is quadratic in temperature,
with a supply term that is itself quadratic in temperature, fitted from the
pin's current at 1.4 and 1.8 V. The bench reads that current with an ammeter
in series with the pin, so the fit uses no device name inside mirror_sub and
holds for its extracted layout as well as for its schematic. R3 follows the
unit resistor and the binary ladder, so every code is modelled, not only the
trimmed one. N_FIXED, the units of R3's fixed part, is read from the device
list of res_array (cells/src/res_array.cell). N_HALF is the ladder's half
segment, which the trim search bypasses with HALF high; it is fitted as the
mean difference of R3 with the segment in and out over all 64 codes (0.5002
units at tt in a run of the model bench on this landing's netlists).

VREF is 0 while EN is low or VDD is below V_ON, the lowest supply at which the
output current holds within 1 % of its value at 1.4 V. The start-up delay
T_START counts from the moment that both hold, so a supply ramp with EN
already high waits as well, and a drop of either restarts it. The delay is
counted in 100 ns ticks by gayvar_startup_timer, plain logic in the same file.

Fitting
-------

The model bench (bench ``model`` of signoff/gayvar.toml, scripts/model_bench.py)
runs once a corner on the same netlists as the other benches: ctat_weak,
ctat_strong, mirror_sub and res_array extracted from their layouts,
trim_ladder, startup and cmp_trim as schematics. Its block decks are in benches/model.

=================  =====================================================================
Deck               Run
=================  =====================================================================
generators         the core with VREF held at 500 mV, -40 to 85 C at 1.4 and at 1.8 V,
                   reading the current out of mirror_sub's VREF pin
supply             the same core at 40 C from 1.4 V down to 1.0 V, for V_ON
ladder             R3 at each of the 64 codes at 40 C with the half segment in and out,
                   and over temperature at code 32
startup_en         the whole reference, EN rising at 50 us with the supply up
startup_ramp       the whole reference from a 10 us supply ramp with EN high
reference          the whole reference at the trimmed code, -40 to 85 C, at 1.4 and 1.8 V
=================  =====================================================================

scripts/model_fit.py fits the parameters from the first five and writes them
for Icarus. T_START comes from the EN edge. The supply ramp is kept out of the
fit so that the bench can compare the model's ramp with it. The model then
trims itself at 40 C (the code nearest 500 mV), and the bench simulates the
whole reference at that code. A block run fails on an error in its log, and
also where ngspice took an operating point from a transient after gmin and
source stepping both failed, since that transient need not have settled.

Results
-------

Model bench, extracted core (ctat_weak, ctat_strong, mirror_sub and res_array
drawn), in the CI run of this landing on a clean clone:

=======  =====  ==========  ===========  ===========  ==========  =========  ======  =========
Corner   Code   Error at    Error at     Error at     Ramp        EN edge    V_ON    T_START
                corner VDD  1.4 V        1.8 V        settling    settling
=======  =====  ==========  ===========  ===========  ==========  =========  ======  =========
tt       32     0.276 mV    -0.488 mV    0.276 mV     -1.95 us    0.01 us    1.08 V  103.2 us
slow     28     0.246 mV    -0.246 mV    0.433 mV     -5.02 us    -0.05 us   1.12 V  150.2 us
fast     34     0.336 mV    -0.564 mV    0.336 mV     -1.09 us    -0.05 us   1.06 V  86.2 us
=======  =====  ==========  ===========  ===========  ==========  =========  ======  =========

The errors are model minus transistors, the largest over -40 to 85 C in 5 C
steps. The locked row model_agreement takes the corner's own supply (at most
2 mV). The settling errors are the model's time to within 1 % less the
transistors', from the ramp's start and from the EN edge. On a supply ramp
the model starts 1 to 5 us before the transistors: their start from a ramp
takes a little longer than the crossing of V_ON plus the EN-edge delay.

The ladder's step error, the largest departure of one code step of R3 from
one unit, is 0.004, 0.012 and 0.003 LSB at tt, slow and fast. It is held by
the row ladder_dnl (at most 0.5 LSB), which the planted fault
tests/faults/ladder_segment_short.patch (the 2^4 segment one unit short)
fails at 1.02 LSB.

Checks of the model itself
--------------------------

Icarus runs the model in every model bench and in tests/test_model_sv.py,
which checks VREF against the equations with round parameters, the start
after an EN edge and after a ramp, and that the start-up timer's output is
never unknown and VREF always a number. ``make model-check`` runs Verilator's
lint on the whole file and has Yosys synthesise the start-up timer.

Yosys does not synthesise the real-valued module. Its slang front end rejects
every run-time real ("value of type 'real' is unsupported for conversion to
bits"), since a netlist has no real-valued signal. Verilator's lint, which
elaborates the whole file, stands in for that part of the check.
