Gayvar TC: best code at 40 C, then box TC from -40 to 85 C
* The tc row is judged on extracted ctat_weak, ctat_strong and res_array only: the bench's post step fails on schematic netlists.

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

* every code starts from one operating point at 40 C, code 0, as in the trim bench
.include "$ROOT/spice/sweep_start.spice"

.control
set num_threads=1
* KLU halves each solve on the extracted core; a reset drops it, so it is set again after each
option klu

* starting point at 40 C, code 0; a one-point temperature sweep leaves the corner's .temp alone
dc vcode 0 0 1 temp 40 40 1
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

* best code at 40 C; code 0 must come out as at the starting point, or reset changed the sample
dc vcode 0 63 1 temp 40 40 1
let start_vref = $start
let restart_mv = abs(v(vref)[0] - start_vref) * 1000
set restart = "$&restart_mv"
let error = abs(v(vref) - 0.5)
let best = 0
let index = 0
while index < 64
  if error[index] < error[best]
    let best = index
  end
  let index = index + 1
end
set code = "$&best"
let vref_40 = v(vref)[best]*1000
set vref40 = "$&vref_40"

* temperature sweep at that code; vectors of the first sweep are gone after it
* Away from 40 C a Newton start from the nodesets meets reltol up to 5 uV from the answer, so
* noopiter takes every temperature by gmin stepping, as without nodesets.
alter vcode dc = $code
option noopiter
dc temp -40 85 5
let vrefs = v(vref)
let inside = (v(vref) gt 0.43) and (v(vref) lt 0.57)
let quiet = (v(vdd) - v(xdut.xcore.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xcore.xstart.k2) lt 0.15)
let alive = (v(xdut.xcore.sr1) gt 0.16) and (v(xdut.xcore.sr2) gt 0.31)
let running = inside and quiet and alive
let restart_mv = $restart
let failed = length(running) - length(running)*mean(running) + (restart_mv ge 0.05)

* box TC against VREF at 40 C, failing unless every temperature ran
let vref_40_mv = $vref40
let tc_ppm = (vecmax(vrefs) - vecmin(vrefs)) / (vref_40_mv/1000) / 125 * 1e6
if failed > 0
  echo "note: $&failed temperatures out of the VREF window, kick or generator check, or a failed restart"
  let tc_ppm = 1e4 + tc_ppm
end
* The K that the extractors themselves ask for: VREF follows K V(SR2) - V(SR1) through matched ratios,
* so the least box TC of that difference over k, and the slope ratio at 40 C (index 16 of the sweep).
let sr1 = v(xdut.xcore.sr1)
let sr2 = v(xdut.xcore.sr2)
let k_slope = (sr1[17] - sr1[15]) / (sr2[17] - sr2[15])
let k_least = 0
let tc_least = 1e9
let k = 1.5
while k < 3.5
  let difference = k*sr2 - sr1
  let tc_k = (vecmax(difference) - vecmin(difference)) / difference[16] / 125 * 1e6
  if tc_k < tc_least
    let tc_least = tc_k
    let k_least = k
  end
  let k = k + 0.0005
end
if (k_least le 1.5005) or (k_least ge 3.4995)
  echo "note: the least-TC K lies at an end of the search"
  let k_least = 0
end
if failed > 0
  let k_least = 0
end
let tc_code = $code
let vref_cold_mv = vrefs[0]*1000
let vref_hot_mv = vrefs[length(vrefs) - 1]*1000
print tc_ppm tc_code vref_40_mv vref_cold_mv vref_hot_mv restart_mv k_least k_slope tc_least
set wr_vecnames
wrdata tc.dat v(vref) sr1 sr2
.endc
.end
