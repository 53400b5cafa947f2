Gayvar output at the middle code: supply rejection, output impedance and EN-low current

.include "$ROOT/spice/gayvar.spice"
.include "$ROOT/spice/bench_load.spice"
.include "$ROOT/spice/trim_code.spice"

* EN and the trim pins follow the supply, as logic on VDD does; VENABLE takes EN low
VSUP vsup 0 dc {vdd} ac 0
RSUP vsup vdd 10
VENABLE enable 0 dc 1
BEN enx 0 V = v(vsup) * v(enable)
REN enx en 1k
VCODE code 0 32
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code
Xidle half en_cmp az strobe search_idle

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp gayvar
Xload vref 0 vref_load
IOUT 0 vref dc 0 ac 0

* R3 on its own: a second res_array and trim_ladder at the same code, held at 500 mV
VR3 r3top 0 0.5
XR3 0 0 r3top r3bottom 0 res_array
XR3TRIM r3bottom r3top 0 vdd t0 t1 t2 t3 t4 t5 half trim_ladder

.control
set num_threads=1
* KLU halves each solve on the extracted core; a reset drops it, so it is set again after each
option klu
op
let inside = (v(vref) gt 0.43) and (v(vref) lt 0.57)
let quiet = (v(vdd) - v(xdut.xcore.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xcore.xstart.k2) lt 0.15)
let alive = (v(xdut.xcore.sr1) gt 0.16) and (v(xdut.xcore.sr2) gt 0.31)
let running = inside and quiet and alive
set running = "$&running"

let vref_mv = v(vref) * 1000
let r3_kohm = 0.5 / abs(i(vr3)) / 1000
let output_ua = vref_mv / r3_kohm
set vref_mv = "$&vref_mv"
set output_ua = "$&output_ua"
set r3_kohm = "$&r3_kohm"

* supply rejection against the VDD pin, at the decade points of the sweep
alter vsup ac = 1
ac dec 10 10 1meg
let rejection = -db(v(vref) / v(vdd))
let decades = real(frequency[10]) + real(frequency[20]) + real(frequency[30]) + real(frequency[40])
let psrr_100_db = rejection[10]
let psrr_1k_db = rejection[20]
let psrr_10k_db = rejection[30]
let psrr_100k_db = rejection[40]
set psrr_100_db = "$&psrr_100_db"
set psrr_1k_db = "$&psrr_1k_db"
set psrr_10k_db = "$&psrr_10k_db"
set psrr_100k_db = "$&psrr_100k_db"
set decades = "$&decades"
alter vsup ac = 0

* output impedance from a current into VREF; the pole is where it falls by 3 dB
alter iout ac = 1
ac dec 20 1 1meg
let rout_kohm = vm(vref)[0] / 1000
let corner = rout_kohm * 1000 / sqrt(2)
let pole_hz = -1
meas ac pole_hz when vm(vref)=$&corner fall=1
let pole_khz = pole_hz / 1000
let c_vref_pf = 1e12 / (2 * pi * rout_kohm * 1000 * pole_hz)
set rout_kohm = "$&rout_kohm"
set pole_khz = "$&pole_khz"
set c_vref_pf = "$&c_vref_pf"
set pole_hz = "$&pole_hz"
alter iout ac = 0

* supply current with EN held low, from a transient that starts at its operating point;
* the kick gates sit low with EN low, so only VREF and the generators are checked here
alter venable dc = 0
option noinit
tran 5u 500u
let supply_current = -i(vsup)
let standby_early = -1
let standby_late = -1
meas tran standby_early avg supply_current from=300u to=400u
meas tran standby_late avg supply_current from=400u to=500u
let last = length(time) - 1
let off = (v(vref)[last] lt 0.05) and (v(xdut.xcore.sr1)[last] lt 0.05) and (v(xdut.xcore.sr2)[last] lt 0.05)
let settled = abs(standby_late - standby_early) le 0.01 * abs(standby_late)
let iq_off_na = standby_late * 1e9

let rout_kohm = $rout_kohm
let pole_khz = $pole_khz
let c_vref_pf = $c_vref_pf
let pole_hz = $pole_hz
let running = $running
let vref_mv = $vref_mv
let output_ua = $output_ua
let r3_kohm = $r3_kohm
let psrr_100_db = $psrr_100_db
let psrr_1k_db = $psrr_1k_db
let psrr_10k_db = $psrr_10k_db
let psrr_100k_db = $psrr_100k_db
let failing = 0
if running = 0
  echo "note: the operating point is out of the VREF window, kick or generator check"
  let failing = 1
end
if abs($decades - 111100) > 1e-3
  echo "note: the sweep points are not at 100 Hz, 1 kHz, 10 kHz and 100 kHz"
  let failing = 1
end
if pole_hz < 0
  echo "note: the output impedance never falls by 3 dB below 1 MHz"
  let failing = 1
end
if off = 0
  echo "note: with EN low VREF or a generator is still up"
  let failing = 1
end
if settled = 0
  echo "note: the EN-low supply current still moves by more than 1% at the end of the run"
  let failing = 1
end
* A failed meas keeps the preset -1, which must not read as a current.
if (standby_early < 0) or (standby_late < 0)
  echo "note: a standby current measure failed"
  let failing = 1
end
if failing > 0
  let iq_off_na = 1e7
  let psrr_100_db = -1000
  let psrr_1k_db = -1000
  let psrr_10k_db = -1000
  let psrr_100k_db = -1000
  let r3_kohm = -1000
  let rout_kohm = -1000
  let pole_khz = -1000
  let c_vref_pf = -1000
end
print vref_mv output_ua r3_kohm rout_kohm pole_khz c_vref_pf iq_off_na
print psrr_100_db psrr_1k_db psrr_10k_db psrr_100k_db
.endc
.end
