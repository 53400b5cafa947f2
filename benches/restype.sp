* res_high_po against res_xhigh_po, resistance and temperature coefficient
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* bias
vhigh nhigh 0 0.3
vxhigh nxhigh 0 0.3

* devices under test
xhigh nhigh 0 0 sky130_fd_pr__res_high_po_1p41 w=1.41 l=10
xxhigh nxhigh 0 0 sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=10

.control
set num_threads=1
dc temp -40 85 1

let t = "temp-sweep"
let rhigh = 0.3/abs(i(vhigh))
let rxhigh = 0.3/abs(i(vxhigh))

* least-squares slope over -40..85
let tdev = t - mean(t)
let shigh = mean(tdev*(rhigh - mean(rhigh)))/mean(tdev*tdev)
let sxhigh = mean(tdev*(rxhigh - mean(rxhigh)))/mean(tdev*tdev)

* normalise to 27 C
let r27_high_ohm = rhigh[67]
let r27_xhigh_ohm = rxhigh[67]
let tc1_high_ppm = 1e6*shigh/r27_high_ohm
let tc1_xhigh_ppm = 1e6*sxhigh/r27_xhigh_ohm

print t[67] r27_high_ohm tc1_high_ppm r27_xhigh_ohm tc1_xhigh_ppm
quit
.endc

.end
