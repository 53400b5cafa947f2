Gayvar model bench: start-up from an EN edge with the supply up
* The model bench fills in @HEADER@, @NETLIST@, @ROOT@ and @VDD@. The supply ramps in 10 us
* with EN low; EN rises at 50 us through 1 kohm with a 100 ns edge.

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/gayvar.spice"
.include "@ROOT@/spice/bench_load.spice"
.include "@ROOT@/spice/trim_code.spice"

VSUP vsup 0 PWL(0 0 10u @VDD@)
RSUP vsup vdd 10
VEN enx 0 PWL(0 0 50u 0 50.1u @VDD@)
REN enx en 1k
VCODE code 0 32
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code
Xidle half en_cmp az strobe search_idle

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp gayvar
Xload vref 0 vref_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.2u 450u 0 0.5u
wrdata startup_en.dat v(vdd) v(en) v(vref)
.endc
.end
