Gayvar trim: VREF at every code of TRIM5..TRIM0

.include "$ROOT/spice/gayvar.spice"
.include "$ROOT/spice/bench_load.spice"
.include "$ROOT/spice/trim_code.spice"

VSUP vsup 0 {vdd}
RSUP vsup vdd 10
BEN enx 0 V = v(vsup)
REN enx en 1k
* trim code as a voltage
VCODE code 0 0
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code
Xidle half en_cmp az strobe search_idle

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp gayvar
Xload vref 0 vref_load

* every code starts from one operating point of this sample (spice/sweep_start.spice)
.include "$ROOT/spice/sweep_start.spice"

.control
set num_threads=1
* KLU halves each solve on the extracted core; a reset drops it, so it is set again after each
option klu

* starting point at code 0; reset keeps the sample's mismatch
op
foreach node n1 n2
  let node_v = v(xdut.$node)
  alterparam start_$node = $&node_v
end
foreach node da1 db1 nb1 sr1 da2 db2 nb2 sr2
  let node_v = v(xdut.xcore.$node)
  alterparam start_$node = $&node_v
end
foreach node p1 p2 vc1 vc2 f za zb u1 w1 x1 t1 u2 w2 x2 t2
  let node_v = v(xdut.xcore.xmirror.$node)
  alterparam start_m$node = $&node_v
end
let start_vref = v(vref)
alterparam start_vref = $&start_vref
set start = "$&start_vref"
reset
option klu

dc vcode 0 63 1
let vrefs = v(vref)

* window: both kicks off and both generators above half current at every code,
* VREF in range at the middle code; the end codes may leave the range by design
let quiet = (v(vdd) - v(xdut.xcore.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xcore.xstart.k2) lt 0.15)
let alive = (v(xdut.xcore.sr1) gt 0.16) and (v(xdut.xcore.sr2) gt 0.31)
let running = quiet and alive
let inside = (vrefs[32] gt 0.43) and (vrefs[32] lt 0.57)

* the sweep's code 0 must be the starting point's, or the sample changed at reset
let start_vref = $start
let restart_mv = abs(vrefs[0] - start_vref) * 1000
let same = restart_mv lt 0.05

* figures, failing unless every code ran
let steps = abs(vrefs[1,63] - vrefs[0,62]) / vrefs[0,62]
let error = abs(vrefs - 0.5) / 0.5
let failed = 64 - 64*mean(running) + 1 - inside + 1 - same
if failed > 0
  echo "note: $&failed failures of the kick or generator check, of the middle code's VREF window or of the restart"
  let vrefs[32] = 0
  let error = 1 + error
  let steps = 1 + steps
end
let vref_untrimmed_mv = vrefs[32]*1000
let trimmed_error_pct = vecmin(error)*100
let step_pct = vecmax(steps)*100
let code_low_mv = vrefs[0]*1000
let code_high_mv = vrefs[63]*1000
print vref_untrimmed_mv trimmed_error_pct step_pct code_low_mv code_high_mv restart_mv
.endc
.end
