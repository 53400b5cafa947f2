Gayvar zero-current start: both generators off and the output cascode gates at a rail, supply up

.include "$ROOT/spice/gayvar.spice"
.include "$ROOT/spice/bench_load.spice"
.include "$ROOT/spice/trim_code.spice"

VSUP vsup 0 {vdd}
RSUP vsup vdd 10
BEN enx 0 V = v(vsup)
REN enx en 1k
VCODE code 0 32
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code
Xidle half en_cmp az strobe search_idle

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp gayvar
Xload vref 0 vref_load

* Both generators in their zero-current state: G and S at ground, the loop diodes' gates at the
* supply. The cascode gates VC1 and VC2 start at one rail, then at the other.
.param vc_start={vdd}
.ic v(xdut.n1)=0 v(xdut.n2)=0 v(xdut.xcore.da1)={vdd} v(xdut.xcore.da2)={vdd}
+ v(xdut.xcore.db1)={vdd} v(xdut.xcore.db2)={vdd} v(vdd)={vdd} v(en)={vdd}
+ v(xdut.xcore.xmirror.vc1)={vc_start} v(xdut.xcore.xmirror.vc2)={vc_start}

.control
set num_threads=1
* KLU halves each solve on the extracted core; a reset drops it, so it is set again after each
option klu
let times = vector(2)
let finals = vector(2)
let case = 0
foreach level 1 0
  if $level = 0
    alterparam vc_start = 0
    reset
    option klu
  end
  tran 0.2u 400u 0 0.5u uic
  let last = length(time) - 1
  let final = mean(v(vref)[last - 50, last])
  let alive = (v(xdut.xcore.sr1)[last] gt 0.16) and (v(xdut.xcore.sr2)[last] gt 0.31)
  let quiet = (v(vdd)[last] - v(xdut.xcore.xstart.k1)[last] lt 0.15) and (v(vdd)[last] - v(xdut.xcore.xstart.k2)[last] lt 0.15)
  let inside = (final gt 0.43) and (final lt 0.57)
  let settle = 0
  let index = 0
  while index le last
    if abs(v(vref)[index] - final) gt 0.01*final
      let settle = time[index]
    end
    let index = index + 1
  end
  let settle_us = settle*1e6
  if (alive and quiet and inside) = 0
    echo "note: with the cascode gates at $level x VDD the generators did not start, a kick held on, or VREF left its window"
    let settle_us = 1e4
  end
  if settle_us gt 350
    echo "note: with the cascode gates at $level x VDD VREF had not settled 50 us before the end"
    let settle_us = 1e4
  end
  echo "cascode gates at $level x VDD: VREF $&final V, within 1% from $&settle_us us"
  let times[case] = settle_us
  let finals[case] = final*1000
  let case = case + 1
end
let settle_high_us = times[0]
let settle_low_us = times[1]
let settle_us = vecmax(times)
let vref_high_mv = finals[0]
let vref_low_mv = finals[1]
print settle_us settle_high_us settle_low_us vref_high_mv vref_low_mv
.endc
.end
