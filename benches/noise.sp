Gayvar output noise: density at 10 kHz, and integrated over two bands

.include "$ROOT/spice/gayvar.spice"
.include "$ROOT/spice/bench_load.spice"
.include "$ROOT/spice/trim_code.spice"

* .noise fails to converge when its input source has no AC value
VSUP vsup 0 dc {vdd} ac 1
RSUP vsup vdd 10
VEN enx 0 {vdd}
REN enx en 1k
VCODE code 0 32
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code
Xidle half en_cmp az strobe search_idle

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp gayvar
Xload vref 0 vref_load

.control
set num_threads=1
op
let inside = (v(vref) gt 0.43) and (v(vref) lt 0.57)
let quiet = (v(vdd) - v(xdut.xcore.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xcore.xstart.k2) lt 0.15)
let alive = (v(xdut.xcore.sr1) gt 0.16) and (v(xdut.xcore.sr2) gt 0.31)
let running = inside and quiet and alive
set running = "$&running"

* the supply is the input; only the output noise is used
noise v(vref) vsup dec 10 10 100k
let vn_wide_uv = onoise_total*1e6
set vn_wide_uv = "$&vn_wide_uv"
setplot noise1
let density = onoise_spectrum
let vn_10k_uv = density[30]*1e6
let vn_1k_uv = density[20]*1e6
let at_hz = real(frequency[30])
set vn_10k_uv = "$&vn_10k_uv"
set vn_1k_uv = "$&vn_1k_uv"
set at_hz = "$&at_hz"
set wr_vecnames
wrdata noise.dat density

* flicker band
noise v(vref) vsup dec 10 0.1 10
let vn_low_uv = onoise_total*1e6
let vn_wide_uv = $vn_wide_uv
let vn_10k_uv = $vn_10k_uv
let vn_1k_uv = $vn_1k_uv
let at_hz = $at_hz
if $running = 0
  echo "note: the operating point is out of the VREF window, kick or generator check"
  let vn_10k_uv = 1e4
  let vn_low_uv = 1e6
  let vn_wide_uv = 1e6
end
print vn_10k_uv vn_1k_uv at_hz vn_low_uv vn_wide_uv
.endc
.end
