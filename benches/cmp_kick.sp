Gayvar with cmp_trim cycling: VREF at each strobe against VREF with the comparator idle

.include "$ROOT/spice/gayvar.spice"
.include "$ROOT/spice/bench_load.spice"
.include "$ROOT/spice/trim_code.spice"

* reference on at the middle code, HALF high as during a search
VSUP vsup 0 {vdd}
RSUP vsup vdd 10
BEN enx 0 V = v(vsup)
REN enx en 1k
VCODE code 0 32
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code
BHALF halfx 0 V = v(vsup)
RHALF halfx half 1k

* EN_CMP rises at 10 us, and two decisions follow in the search's timing
.param first=266u period=274u
VENCMP encmpx 0 PWL(0 0 10u 0 10.008u {vdd})
RENCMP encmpx en_cmp 1k
VAZ azx 0 PULSE(0 {vdd} {first} 8n 8n 8u {period} 2)
RAZ azx az 1k
VSTROBE strobex 0 PULSE(0 {vdd} {first + 16u} 8n 8n 1u {period} 2)
RSTROBE strobex strobe 1k

* the tester holds VTRIM at VREF's own value, set from the operating point below
VTEST vtest 0 0.5
RTEST vtest vtrim 1k
CTEST vtrim 0 10p

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp gayvar
Xload vref 0 vref_load

* next stage on CMP: one standard-cell input and its wire, on a supply of its own
VLOAD vload 0 {vdd}
XLN cmpb cmp 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLP cmpb cmp vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWCMP cmp 0 20f

.options method=gear

.control
set num_threads=1
save v(vref) v(vdd) v(az) v(strobe) v(en_cmp) v(cmp) v(vtrim) v(xdut.xcore.xstart.k1)
+ v(xdut.xcore.xstart.k2) v(xdut.xcore.sr1) v(xdut.xcore.sr2)

* the reference settled with the comparator off
op
let vref_op = v(vref)
let quiet = (v(vdd) - v(xdut.xcore.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xcore.xstart.k2) lt 0.15)
let alive = (v(xdut.xcore.sr1) gt 0.16) and (v(xdut.xcore.sr2) gt 0.31)
let inside = (v(vref) gt 0.43) and (v(vref) lt 0.57)
let running = quiet and alive and inside
alter vtest dc = $&vref_op
set vref_op = "$&vref_op"
set running = "$&running"

tran 0.2u 560u 0 0.5u
let vref_idle = $vref_op
let running = $running
let kick = 0
let k = 0
while k < 2
  let from = 266u + k*274u + 16u
  let window = (time ge from) and (time le from + 1u)
  let above = vecmax((v(vref) - vref_idle) * window)
  let below = vecmax((vref_idle - v(vref)) * window)
  if above gt kick
    let kick = above
  end
  if below gt kick
    let kick = below
  end
  let k = k + 1
end
let kick_uv = kick * 1e6
let vref_mv = vref_idle * 1000
if running = 0
  echo "note: the operating point is out of the VREF window, kick or generator check"
  let kick_uv = 1e6
end
print kick_uv vref_mv
.endc
.end
