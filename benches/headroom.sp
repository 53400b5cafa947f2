Gayvar headroom: least V_DS margin of the core devices, and VREF from 1.3 to 1.8 V

.include "$ROOT/spice/gayvar.spice"
.include "$ROOT/spice/bench_load.spice"
.include "$ROOT/spice/trim_code.spice"

VSUP vsup 0 {vdd}
RSUP vsup vdd 10
BEN enx 0 V = v(vsup)
REN enx en 1k
VCODE code 0 32
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 vref s1 g1 s2 g2 gayvar_core
VJ1 g1 s1 0
VJ2 g2 s2 0
Xload vref 0 vref_load

.control
set num_threads=1
op
let inside = (v(vref) gt 0.43) and (v(vref) lt 0.57)
let quiet = (v(vdd) - v(xdut.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xstart.k2) lt 0.15)
let alive = (v(xdut.sr1) gt 0.15) and (v(xdut.sr2) gt 0.22)
let running = inside and quiet and alive

* margin past the simulator's V_DSsat of every core device that is not diode-connected;
* the lower half of the strong M4 stack works in triode as part of one long diode
let least = 10
let margin = abs(@m.xdut.xweak.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xweak.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xweak.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xweak.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xweak.xm2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xweak.xm2b.msky130_fd_pr__nfet_01v8[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xstrong.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xstrong.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xstrong.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xstrong.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xstrong.xm2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xstrong.xm2b.msky130_fd_pr__nfet_01v8[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xmirror.xpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xmirror.xpn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xpn1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xmirror.xpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xmirror.xpn2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xpn2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xmirror.xpo1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xpo1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xmirror.xpo2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xpo2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xmirror.xpq1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xpq1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xmirror.xpq2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmirror.xpq2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xmirror.xm2c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmirror.xm2c.msky130_fd_pr__nfet_01v8[vdsat])
if margin < least
  let least = margin
end
let margin = abs(@m.xdut.xmirror.xm5b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmirror.xm5b.msky130_fd_pr__nfet_01v8[vdsat])
if margin < least
  let least = margin
end
let margin_mv = least * 1000
let gate_room_mv = (v(vdd) - v(g1)) * 1000
if (v(vdd) - v(g2)) * 1000 < gate_room_mv
  let gate_room_mv = (v(vdd) - v(g2)) * 1000
end

if running = 0
  echo "note: the operating point is out of the VREF window, kick or generator check"
  let margin_mv = -1000
end
set margin = "$&margin_mv"
set room = "$&gate_room_mv"

* supply sweep from 1.3 V; the vectors of the operating point are gone after it
dc vsup 1.3 1.8 0.05
let vref_low_mv = v(vref)[0] * 1000
let vref_high_mv = v(vref)[length(v(vref)) - 1] * 1000
let droop_pct = (vref_high_mv - vref_low_mv) / vref_high_mv * 100
let margin_mv = $margin
let gate_room_mv = $room
print margin_mv gate_room_mv vref_low_mv vref_high_mv droop_pct
.endc
.end
