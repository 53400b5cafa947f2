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

* Under ngspice's HSPICE mode every point of a dc sweep is a new operating point from the
* devices' initial guesses, which this circuit only reaches by gmin stepping. Nodesets on
* the loop nodes, each generator's DA, DB, NB and SR and VREF, taken from one operating point
* of this sample, start each code from there instead. With the loop nodes and VREF alone, the
* drawn mirror_sub left most tt samples stepping at every code.
.param start_n1=0 start_n2=0 start_vref=0
+ start_da1=0 start_db1=0 start_nb1=0 start_sr1=0 start_da2=0 start_db2=0 start_nb2=0 start_sr2=0
.nodeset v(xdut.n1)={start_n1} v(xdut.n2)={start_n2} v(vref)={start_vref}
+ v(xdut.xcore.da1)={start_da1} v(xdut.xcore.db1)={start_db1} v(xdut.xcore.nb1)={start_nb1}
+ v(xdut.xcore.sr1)={start_sr1} v(xdut.xcore.da2)={start_da2} v(xdut.xcore.db2)={start_db2}
+ v(xdut.xcore.nb2)={start_nb2} v(xdut.xcore.sr2)={start_sr2}
* the mirror's own nodes, its cascode drains, follower amplifiers and flip, without which
* every code falls back to gmin stepping
.param start_mp1=0 start_mp2=0 start_mvc1=0 start_mvc2=0 start_mf=0 start_mza=0 start_mzb=0 start_mu1=0
+ start_mw1=0 start_mx1=0 start_mt1=0 start_mu2=0 start_mw2=0 start_mx2=0 start_mt2=0
.nodeset v(xdut.xcore.xmirror.p1)={start_mp1} v(xdut.xcore.xmirror.p2)={start_mp2} v(xdut.xcore.xmirror.vc1)={start_mvc1}
+ v(xdut.xcore.xmirror.vc2)={start_mvc2} v(xdut.xcore.xmirror.f)={start_mf} v(xdut.xcore.xmirror.za)={start_mza}
+ v(xdut.xcore.xmirror.zb)={start_mzb} v(xdut.xcore.xmirror.u1)={start_mu1} v(xdut.xcore.xmirror.w1)={start_mw1}
+ v(xdut.xcore.xmirror.x1)={start_mx1} v(xdut.xcore.xmirror.t1)={start_mt1} v(xdut.xcore.xmirror.u2)={start_mu2}
+ v(xdut.xcore.xmirror.w2)={start_mw2} v(xdut.xcore.xmirror.x2)={start_mx2} v(xdut.xcore.xmirror.t2)={start_mt2}

.control
set num_threads=1
* KLU halves each solve on the extracted core; a reset drops it, so it is set again after each
option klu

* starting point at code 0; reset keeps the sample's mismatch
op
let start_n1 = v(xdut.n1)
let start_n2 = v(xdut.n2)
let start_vref = v(vref)
alterparam start_n1 = $&start_n1
alterparam start_n2 = $&start_n2
alterparam start_vref = $&start_vref
let start_da1 = v(xdut.xcore.da1)
alterparam start_da1 = $&start_da1
let start_db1 = v(xdut.xcore.db1)
alterparam start_db1 = $&start_db1
let start_nb1 = v(xdut.xcore.nb1)
alterparam start_nb1 = $&start_nb1
let start_sr1 = v(xdut.xcore.sr1)
alterparam start_sr1 = $&start_sr1
let start_da2 = v(xdut.xcore.da2)
alterparam start_da2 = $&start_da2
let start_db2 = v(xdut.xcore.db2)
alterparam start_db2 = $&start_db2
let start_nb2 = v(xdut.xcore.nb2)
alterparam start_nb2 = $&start_nb2
let start_sr2 = v(xdut.xcore.sr2)
alterparam start_sr2 = $&start_sr2
foreach node p1 p2 vc1 vc2 f za zb u1 w1 x1 t1 u2 w2 x2 t2
  let node_v = v(xdut.xcore.xmirror.$node)
  alterparam start_m$node = $&node_v
end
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
