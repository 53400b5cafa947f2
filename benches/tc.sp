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

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 vref gayvar
Xload vref 0 vref_load

.control
set num_threads=1

* best code at 40 C; a one-point temperature sweep leaves the corner's .temp alone
dc vcode 0 63 1 temp 40 40 1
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
alter vcode dc = $code
dc temp -40 85 5
let vrefs = v(vref)
let inside = (v(vref) gt 0.43) and (v(vref) lt 0.57)
let quiet = (v(vdd) - v(xdut.xcore.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xcore.xstart.k2) lt 0.15)
let alive = (v(xdut.xcore.sr1) gt 0.15) and (v(xdut.xcore.sr2) gt 0.22)
let running = inside and quiet and alive
let failed = length(running) - length(running)*mean(running)

* box TC against VREF at 40 C, failing unless every temperature ran
let vref_40_mv = $vref40
let tc_ppm = (vecmax(vrefs) - vecmin(vrefs)) / (vref_40_mv/1000) / 125 * 1e6
if failed > 0
  echo "note: $&failed temperatures out of the VREF window, kick or generator check"
  let tc_ppm = 1e4 + tc_ppm
end
let tc_code = $code
let vref_cold_mv = vrefs[0]*1000
let vref_hot_mv = vrefs[length(vrefs) - 1]*1000
print tc_ppm tc_code vref_40_mv vref_cold_mv vref_hot_mv
set wr_vecnames
wrdata tc.dat v(vref)
.endc
.end
