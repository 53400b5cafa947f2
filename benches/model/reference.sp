Gayvar model bench: the whole reference on transistors over temperature at one code and supply
* The model bench fills in @HEADER@, @NETLIST@, @ROOT@, @VDD@ and @CODE@ (the trimmed code),
* and @NAME@ for the output file.

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/gayvar.spice"
.include "@ROOT@/spice/bench_load.spice"
.include "@ROOT@/spice/trim_code.spice"

VSUP vsup 0 @VDD@
RSUP vsup vdd 10
BEN enx 0 V = v(vsup)
REN enx en 1k
VCODE code 0 @CODE@
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code
Xidle half en_cmp az strobe search_idle

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp gayvar
Xload vref 0 vref_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp -40 85 5
let quiet = (v(vdd) - v(xdut.xcore.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xcore.xstart.k2) lt 0.15)
wrdata @NAME@.dat v(vref) quiet
.endc
.end
