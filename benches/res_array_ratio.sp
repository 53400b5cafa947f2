Gayvar res_array alone: R2/R1 and R3/R1 against their unit counts

* every string carries 500 mV, as R3 does at VREF, so that no bias term enters the ratios
VR1 sr1 0 0.5
VR2 sr2 0 0.5
VR3 vref 0 0.5
VRT rt 0 0
Xarray sr1 sr2 vref rt 0 res_array

.control
set num_threads=1
op

* unit counts of cells/src/res_array.cell
let units1 = 274
let units2 = 245
let units3 = 266

let r1 = 0.5 / abs(i(vr1))
let r2 = 0.5 / abs(i(vr2))
let r3 = 0.5 / abs(i(vr3))
let r2_error_pct = 100 * (r2 / r1 * units1 / units2 - 1)
let r3_error_pct = 100 * (r3 / r1 * units1 / units3 - 1)
let ratio_error_pct = max(abs(r2_error_pct), abs(r3_error_pct))
let r1_kohm = r1 / 1000
print r1_kohm r2_error_pct r3_error_pct ratio_error_pct
.endc
.end
