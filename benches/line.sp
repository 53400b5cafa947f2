Gayvar line regulation: VREF from 1.4 to 1.8 V at the middle code

.include "$ROOT/spice/gayvar.spice"
.include "$ROOT/spice/bench_load.spice"
.include "$ROOT/spice/trim_code.spice"

VSUP vsup 0 {vdd}
RSUP vsup vdd 10
BEN enx 0 V = v(vsup)
REN enx en 1k
* trim code as a voltage
VCODE code 0 32
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code
Xidle half en_cmp az strobe search_idle

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp gayvar
Xload vref 0 vref_load

.control
set num_threads=1
* KLU halves each solve on the extracted core; a reset drops it, so it is set again after each
option klu
dc vsup 1.4 1.8 0.02
let vrefs = v(vref)
let inside = (v(vref) gt 0.43) and (v(vref) lt 0.57)
let quiet = (v(vdd) - v(xdut.xcore.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xcore.xstart.k2) lt 0.15)
let alive = (v(xdut.xcore.sr1) gt 0.16) and (v(xdut.xcore.sr2) gt 0.31)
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
let top = vrefs[last]
let outside = length(vrefs) - length(vrefs)*mean(abs(vrefs - top) le 0.01*top)
set top = "$&top"
set outside = "$&outside"
set failed = "$&failed"
print lr_mv_per_v spread_mv vref_low_mv vref_high_mv
set wr_vecnames
wrdata line.dat v(vref)

* lowest supply with VREF within 1% of its 1.8 V value, down from 1.4 V
dc vsup 1.4 1.0 -0.05
let error = abs(v(vref) - $top) - 0.01*$top
let supply = v(vdd)
let min_supply_v = supply[8]
let k = 0
repeat 8
  let k = k + 1
  if error[k] gt 0
    let share = error[k - 1] / (error[k - 1] - error[k])
    let min_supply_v = supply[k - 1] + share*(supply[k] - supply[k - 1])
    break
  end
end
if error[8] le 0
  echo "note: VREF holds 1% down to the end of the sweep, so the lowest supply is at most 1.0 V"
end
if $outside > 0
  echo "note: VREF leaves 1% of its 1.8 V value between 1.4 and 1.8 V"
  let min_supply_v = 1.8
end
if $failed > 0
  let min_supply_v = 1e4
end
print min_supply_v
.endc
.end
