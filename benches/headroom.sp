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
Xidle half en_cmp az strobe search_idle

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp s1 g1 s2 g2 gayvar_core
VJ1 g1 s1 0
VJ2 g2 s2 0
Xload vref 0 vref_load

.control
set num_threads=1
op
let inside = (v(vref) gt 0.43) and (v(vref) lt 0.57)
let quiet = (v(vdd) - v(xdut.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xstart.k2) lt 0.15)
let alive = (v(xdut.sr1) gt 0.16) and (v(xdut.sr2) gt 0.31)
let running = inside and quiet and alive

* V_DSsat = U_T (sqrt(1 + i_f) + 3), with i_f from g_m/I_D = 2 / (n U_T (1 + sqrt(1 + i_f))).
* n is the weak-inversion plateau fit of acm/extract.py for each geometry at ss and -40 C:
* nfet_01v8_lvt W=40 L=4 1.180, nfet_01v8 W=8 L=16 1.424, pfet_01v8_lvt W=80 L=10 1.430,
* pfet_01v8_lvt W=80 L=2 1.426. The followers' MY, MCa and PQ take the value of the nearest geometry.
* Diode-connected devices are left out.
let ut = 1.380649e-23 * ($temp + 273.15) / 1.602176634e-19
let least = 10
let least_bsim = 10
let measured = 0
set worst = none
let worst_vds = 0
let worst_acm = 0
let worst_bsim = 0
let worst_level = 0
foreach group 1 2 3 4 5
  if $group = 1
    set model = nfet_01v8_lvt
    let n = 1.180
    set devices = ( xweak.xm1a xweak.xm1b xstrong.xm1a xstrong.xm1b )
  end
  if $group = 2
    set model = nfet_01v8
    let n = 1.424
    set devices = ( xweak.xm2b xstrong.xm2b xmirror.xmy1 xmirror.xmy2 )
  end
  * M5a and M5b share one V_DS under MCa and MCb, so their margin is not needed
  if $group = 3
    set model = nfet_01v8_lvt
    let n = 1.180
    set devices = ( xmirror.xmca )
  end
  if $group = 4
    set model = pfet_01v8_lvt
    let n = 1.430
    set devices = ( xmirror.xpc1 xmirror.xpn1 xmirror.xpc2 xmirror.xpn2 xmirror.xpo1 xmirror.xpo2 )
  end
  if $group = 5
    set model = pfet_01v8_lvt
    let n = 1.426
    set devices = ( xmirror.xpq1 xmirror.xpq2 )
  end
  foreach device $devices
    let measured = measured + 1
    let vds = abs(@m.xdut.{$device}.msky130_fd_pr__{$model}[vds])
    let gm_id = abs(@m.xdut.{$device}.msky130_fd_pr__{$model}[gm] / @m.xdut.{$device}.msky130_fd_pr__{$model}[id])
    let root = 2 / (n * ut * gm_id) - 1
    let level = root * root - 1
    * above the fitted plateau the device counts as i_f = 0
    if level < 0
      let level = 0
    end
    let acm = ut * (sqrt(1 + level) + 3)
    let bsim = abs(@m.xdut.{$device}.msky130_fd_pr__{$model}[vdsat])
    let vds_mv = vds * 1000
    let acm_mv = acm * 1000
    let bsim_mv = bsim * 1000
    echo "note: {$device} V_DS $&vds_mv mV, V_DSsat $&acm_mv mV by ACM at i_f $&level, $&bsim_mv mV by BSIM4"
    if vds - acm < least
      let least = vds - acm
      set worst = $device
      let worst_vds = vds_mv
      let worst_acm = acm_mv
      let worst_bsim = bsim_mv
      let worst_level = level
    end
    if vds - bsim < least_bsim
      let least_bsim = vds - bsim
    end
  end
end
echo "note: the least margin by ACM is at $worst"
let margin_mv = least * 1000
let margin_bsim_mv = least_bsim * 1000
let gate_room_mv = (v(vdd) - v(g1)) * 1000
if (v(vdd) - v(g2)) * 1000 < gate_room_mv
  let gate_room_mv = (v(vdd) - v(g2)) * 1000
end

if running = 0
  echo "note: the operating point is out of the VREF window, kick or generator check"
  let margin_mv = -1000
  let margin_bsim_mv = -1000
end
if measured <> 17
  echo "note: $&measured devices were read where the list holds 17"
  let margin_mv = -1000
  let margin_bsim_mv = -1000
end
set margin = "$&margin_mv"
set margin_bsim = "$&margin_bsim_mv"
set room = "$&gate_room_mv"
set worst_vds = "$&worst_vds"
set worst_acm = "$&worst_acm"
set worst_bsim = "$&worst_bsim"
set worst_level = "$&worst_level"

* supply sweep from 1.3 V; the vectors of the operating point are gone after it
dc vsup 1.3 1.8 0.05
let vref_low_mv = v(vref)[0] * 1000
let vref_high_mv = v(vref)[length(v(vref)) - 1] * 1000
let droop_pct = (vref_high_mv - vref_low_mv) / vref_high_mv * 100
let margin_mv = $margin
let margin_bsim_mv = $margin_bsim
let gate_room_mv = $room
let worst_vds_mv = $worst_vds
let worst_sat_acm_mv = $worst_acm
let worst_sat_bsim_mv = $worst_bsim
let worst_level = $worst_level
print margin_mv margin_bsim_mv worst_vds_mv worst_sat_acm_mv worst_sat_bsim_mv worst_level
print gate_room_mv vref_low_mv vref_high_mv droop_pct
.endc
.end
