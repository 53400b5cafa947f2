Gayvar line regulation: VREF from 1.4 to 1.8 V at the middle code

.include "$ROOT/spice/gayvar.spice"
.include "$ROOT/spice/bench_load.spice"

VSUP vsup 0 {vdd}
RSUP vsup vdd 10
BEN enx 0 V = v(vsup)
REN enx en 1k
* trim code as a voltage, split into bits; 0.5 keeps floor() off the step edges
VCODE code 0 32
BT0 t0x 0 V = v(vsup)*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
BT1 t1x 0 V = v(vsup)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
BT2 t2x 0 V = v(vsup)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
BT3 t3x 0 V = v(vsup)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
BT4 t4x 0 V = v(vsup)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
BT5 t5x 0 V = v(vsup)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
RT0 t0x t0 1k
RT1 t1x t1 1k
RT2 t2x t2 1k
RT3 t3x t3 1k
RT4 t4x t4 1k
RT5 t5x t5 1k

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 vref gayvar
Xload vref 0 vref_load

.control
set num_threads=1
dc vsup 1.4 1.8 0.02
let vrefs = v(vref)
let inside = (v(vref) gt 0.43) and (v(vref) lt 0.57)
let quiet = (v(vdd) - v(xdut.xcore.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xcore.xstart.k2) lt 0.15)
let alive = (v(xdut.xcore.sr1) gt 0.15) and (v(xdut.xcore.sr2) gt 0.22)
let running = inside and quiet and alive
let failed = length(running) - length(running)*mean(running)

* end-point slope, failing unless every supply point ran
let last = length(vrefs) - 1
let lr_mv_per_v = abs(vrefs[last] - vrefs[0]) / 0.4 * 1000
let spread_mv = (vecmax(vrefs) - vecmin(vrefs)) * 1000
if failed > 0
  echo "note: $&failed supply points out of the VREF window, kick or generator check"
  let lr_mv_per_v = 1e4 + lr_mv_per_v
end
let vref_low_mv = vrefs[0]*1000
let vref_high_mv = vrefs[last]*1000
print lr_mv_per_v spread_mv vref_low_mv vref_high_mv
.endc
.end
