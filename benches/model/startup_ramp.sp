Gayvar model bench: start-up from a supply ramp with EN high
* The model bench fills in @HEADER@, @NETLIST@, @ROOT@ and @VDD@. The supply ramps in 10 us
* and EN follows it through 1 kohm.

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/gayvar.spice"
.include "@ROOT@/spice/bench_load.spice"
.include "@ROOT@/spice/trim_code.spice"

VSUP vsup 0 PWL(0 0 10u @VDD@)
RSUP vsup vdd 10
BEN enx 0 V = v(vsup)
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
tran 0.2u 400u 0 0.5u
wrdata startup_ramp.dat v(vdd) v(en) v(vref)
.endc
.end
