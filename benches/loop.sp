Gayvar loop gain of each generator, broken from S to G by double injection

.include "$ROOT/spice/gayvar.spice"
.include "$ROOT/spice/bench_load.spice"
.include "$ROOT/spice/trim_code.spice"

VSUP vsup 0 {vdd}
RSUP vsup vdd 10
VEN enx 0 {vdd}
REN enx en 1k
VCODE code 0 32
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code
Xidle half en_cmp az strobe search_idle

* the 0 V sources keep each DC loop closed
Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp s1 g1 s2 g2 gayvar_core
VI1 g1 s1 dc 0 ac 0
II1 0 g1 dc 0 ac 0
VI2 g2 s2 dc 0 ac 0
II2 0 g2 dc 0 ac 0
Xload vref 0 vref_load

.control
set num_threads=1
* KLU halves each solve on the extracted core; a reset drops it, so it is set again after each
option klu
op
let inside = (v(vref) gt 0.43) and (v(vref) lt 0.57)
let quiet = (v(vdd) - v(xdut.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xstart.k2) lt 0.15)
let alive = (v(xdut.sr1) gt 0.16) and (v(xdut.sr2) gt 0.31)
let running = inside and quiet and alive
set running = "$&running"

* voltage then current injection, weak generator
alter vi1 ac = 1
ac dec 20 0.01 10meg
set weak_voltage = $curplot
alter vi1 ac = 0
alter ii1 ac = 1
ac dec 20 0.01 10meg
set weak_current = $curplot
alter ii1 ac = 0

* the same for the strong generator
alter vi2 ac = 1
ac dec 20 0.01 10meg
set strong_voltage = $curplot
alter vi2 ac = 0
alter ii2 ac = 1
ac dec 20 0.01 10meg
set strong_current = $curplot

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv1 = -{$weak_voltage}.v(s1) / {$weak_voltage}.v(g1)
let is1 = {$weak_current}.i(vi1)
let ti1 = is1 / (1 - is1)
let t1 = (tv1*ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -{$strong_voltage}.v(s2) / {$strong_voltage}.v(g2)
let is2 = {$strong_current}.i(vi2)
let ti2 = is2 / (1 - is2)
let t2 = (tv2*ti2 - 1) / (tv2 + ti2 + 2)

* phase margin at the first unity crossing
let pm_weak_deg = -999
let pm_strong_deg = -999
let gain1 = mag(t1)
let phase1 = cph(t1)*180/pi
let gain2 = mag(t2)
let phase2 = cph(t2)*180/pi
let dc_gain_weak_db = db(t1[0])
let dc_gain_strong_db = db(t2[0])
let index = 1
while index < length(gain1)
  if gain1[index] < 1 and gain1[index - 1] ge 1 and pm_weak_deg eq -999
    let pm_weak_deg = 180 + phase1[index]
    let ugf_weak_hz = real(frequency[index])
  end
  if gain2[index] < 1 and gain2[index - 1] ge 1 and pm_strong_deg eq -999
    let pm_strong_deg = 180 + phase2[index]
    let ugf_strong_hz = real(frequency[index])
  end
  let index = index + 1
end
if $running = 0
  echo "note: the operating point is out of the VREF window, kick or generator check"
  let pm_weak_deg = -999
  let pm_strong_deg = -999
end
print pm_weak_deg pm_strong_deg dc_gain_weak_db dc_gain_strong_db
print ugf_weak_hz ugf_strong_hz
.endc
.end
