Gayvar start-up: supply ramp with EN high, EN restart and a 2 us EN pulse

.include "$ROOT/spice/gayvar.spice"
.include "$ROOT/spice/bench_load.spice"
.include "$ROOT/spice/trim_code.spice"

* supply and pins through source resistance
VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vdd 10
VEN enx 0 PWL(0 0 10u {vdd} 350u {vdd} 350.1u 0 450u 0 450.1u {vdd} 800u {vdd} 800.1u 0 802u 0 802.1u {vdd})
REN enx en 1k
VCODE code 0 32
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code
Xidle half en_cmp az strobe search_idle

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp gayvar
Xload vref 0 vref_load

.control
set num_threads=1
* KLU halves each solve on the extracted core; a reset drops it, so it is set again after each
option klu
tran 0.2u 1150u 0 0.5u
let kick1 = v(xdut.xcore.xstart.k1)
let kick2 = v(xdut.xcore.xstart.k2)
let sr1 = v(xdut.xcore.sr1)
let sr2 = v(xdut.xcore.sr2)
let ivdd = -i(vsup)
set wr_vecnames
set wr_singlescale
wrdata startup.dat v(vdd) v(en) v(vref) kick1 kick2 sr1 sr2 ivdd
.endc
.end
