Gayvar weak M4 g_m/I_D against its weak-inversion plateau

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
Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp gayvar
Xload vref 0 vref_load

* One M4 unit in deep weak inversion. Its g_m/I_D at 1 pA is within 0.8% of
* the value at 1 fA from -40 to 85 C, and above the leakage floor at 85 C.
IPLATEAU vsup plateau 1p
XPLATEAU plateau plateau 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0

.control
set num_threads=1
save all @m.xdut.xcore.xweak.xm4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xcore.xweak.xm4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xplateau.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xplateau.msky130_fd_pr__nfet_01v8_lvt[id]
op
let inside = (v(vref) gt 0.43) and (v(vref) lt 0.57)
let quiet = (v(vdd) - v(xdut.xcore.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xcore.xstart.k2) lt 0.15)
let alive = (v(xdut.xcore.sr1) gt 0.16) and (v(xdut.xcore.sr2) gt 0.31)
let running = inside and quiet and alive

let gmid_weak = @m.xdut.xcore.xweak.xm4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xcore.xweak.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
let gmid_plateau = @m.xplateau.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xplateau.msky130_fd_pr__nfet_01v8_lvt[id]
let gmid_ratio = gmid_weak / gmid_plateau

* i_f from g_m/I_D = 2 / (n U_T (1 + sqrt(1 + i_f)))
let if_weak = (2 / gmid_ratio - 1)^2 - 1
let m4_na = @m.xdut.xcore.xweak.xm4.msky130_fd_pr__nfet_01v8_lvt[id] * 1e9
if running = 0
  echo "note: the operating point is out of the VREF window, kick or generator check"
  let gmid_ratio = 0
end
print gmid_ratio gmid_weak gmid_plateau if_weak m4_na
.endc
.end
