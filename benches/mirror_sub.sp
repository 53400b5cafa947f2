mirror_sub alone: output current a2 I2 - a1 I1 into VREF held at 500 mV, generator currents at their tt, 27 C values

.include "$ROOT/spice/bench_load.spice"

VSUP vsup 0 {vdd}
RSUP vsup vdd 10
Xdut vdd 0 da1 db1 nb1 s1 da2 db2 nb2 s2 vref bn mirror_sub

* the start-up cell's bias stack, which feeds BN whenever EN is high
XS1 vdd vdd s_1 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XS2 s_1 vdd s_2 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XS3 s_2 vdd s_3 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XS4 s_3 vdd bn 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XSD bn bn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* generator drains on the loop diodes, the reference's currents at tt and 27 C
VA1 da1 drain_a1 0
IA1 drain_a1 0 425n
IB1 db1 0 105n
VA2 da2 drain_a2 0
IA2 drain_a2 0 977n
IB2 db2 0 233n

* M2a of each generator on NB, one instance a unit so that each unit draws its own mismatch, and S held at its loop voltage
XM2A1_1 nb1 nb1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM2A1_2 nb1 nb1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XM2A2_1 nb2 nb2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XM2A2_2 nb2 nb2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XM2A2_3 nb2 nb2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XM2A2_4 nb2 nb2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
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

* unit counts of cells/src/mirror_sub.cell
let units_pa1 = 8
let units_po1 = 3
let units_pa2 = 8
let units_po2 = 7

* at the corner's own temperature, for the matching row
op
let iout_na = i(vhold)*1e9
let nominal_na = (i(va2)*units_po2/units_pa2 - i(va1)*units_po1/units_pa1)*1e9
let error_pct = (iout_na/nominal_na - 1)*100

* Every output finger and cascode must keep 0.1 V of V_SD or V_DS, and the current must lie
* within 5% of the counts' ratio, which one output unit more or less leaves. M5a and M5b
* share one V_DS under MCa and MCb and may sit at the edge of saturation.
let drops = vector(5)
let drops[0] = v(vdd) - v(xdut.p1)
let drops[1] = v(xdut.p1) - v(xdut.f)
let drops[2] = v(vdd) - v(xdut.p2)
let drops[3] = v(xdut.p2) - v(vref)
let drops[4] = v(xdut.f) - v(xdut.za)
let headroom_mv = vecmin(drops)*1000
let running = (headroom_mv gt 100) and (abs(error_pct) lt 5)
if running = 0
  echo "note: an output device has no headroom or the output current is off its ratio"
  let iout_na = 0
end
print iout_na nominal_na error_pct headroom_mv

* the same currents at -40, 27 and 85 C; V_SD of each output finger beside its loop diode's V_SG
set ratio1 = "$&units_po1/$&units_pa1"
set ratio2 = "$&units_po2/$&units_pa2"
set errors = ( )
foreach celsius -40 27 85
  dc temp $celsius $celsius 1
  let error = (i(vhold)/(i(va2)*$ratio2 - i(va1)*$ratio1) - 1)*100
  let sg1 = (v(vdd) - v(da1))*1000
  let sd1 = (v(vdd) - v(xdut.p1))*1000
  let sg2 = (v(vdd) - v(da2))*1000
  let sd2 = (v(vdd) - v(xdut.p2))*1000
  echo "at $celsius C: error $&error %, V_SG(PA1) $&sg1 mV, V_SD(PO1) $&sd1 mV, V_SG(PA2) $&sg2 mV, V_SD(PO2) $&sd2 mV"
  set errors = ( $errors $&error )
end
let errors = vector(3)
let errors[0] = $errors[1]
let errors[1] = $errors[2]
let errors[2] = $errors[3]
let error_m40_pct = errors[0]
let error_27_pct = errors[1]
let error_85_pct = errors[2]
let drift_pct = vecmax(errors) - vecmin(errors)
print error_m40_pct error_27_pct error_85_pct drift_pct
.endc
.end
