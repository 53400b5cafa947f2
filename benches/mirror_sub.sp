mirror_sub alone: output current a2 I2 - a1 I1 into VREF held at 500 mV, generator currents at tt

.include "$ROOT/spice/bench_load.spice"

VSUP vsup 0 {vdd}
RSUP vsup vdd 10
Xdut vdd 0 da1 db1 nb1 s1 da2 db2 nb2 s2 vref mirror_sub

* generator drains on the loop diodes, the reference's currents at tt and 27 C
VA1 da1 drain_a1 0
IA1 drain_a1 0 425n
IB1 db1 0 105n
VA2 da2 drain_a2 0
IA2 drain_a2 0 977n
IB2 db2 0 233n

* M2a of each generator on NB, and S held at its loop voltage
XM2A1 nb1 nb1 0 0 sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XM2A2 nb2 nb2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
VS1 hold1 0 0.645
RS1 s1 hold1 1k
VS2 hold2 0 0.994
RS2 s2 hold2 1k

* VREF held through 1 kohm, with the input pair that it drives
VHOLD hold 0 0.5
RHOLD vref hold 1k
Xload vref 0 vref_load

.control
set num_threads=1
op

* unit counts of cells/src/mirror_sub.cell
let units_pa1 = 8
let units_po1 = 3
let units_pa2 = 8
let units_po2 = 7

let iout_na = i(vhold)*1e9
let nominal_na = (i(va2)*units_po2/units_pa2 - i(va1)*units_po1/units_pa1)*1e9
let error_pct = (iout_na/nominal_na - 1)*100

* Every output device must keep 0.1 V of V_SD or V_DS, and the current must lie
* within 5% of the counts' ratio, which one output unit more or less leaves.
let drops = vector(5)
let drops[0] = v(vdd) - v(xdut.p1)
let drops[1] = v(xdut.p1) - v(xdut.f)
let drops[2] = v(vdd) - v(xdut.p2)
let drops[3] = v(xdut.p2) - v(vref)
let drops[4] = v(vref)
let headroom_mv = vecmin(drops)*1000
let running = (headroom_mv gt 100) and (abs(error_pct) lt 5)
if running = 0
  echo "note: an output device has no headroom or the output current is off its ratio"
  let iout_na = 0
end
print iout_na nominal_na error_pct headroom_mv
.endc
.end
