Gayvar model bench: R3 and the trim ladder at every code, with the half segment in and out, and over temperature
* The model bench fills in @HEADER@, @NETLIST@ and @ROOT@. VREF is held at 500 mV, its
* operating point, and R3 is that voltage over the current that it draws. SR1 and SR2 keep
* their own strings to VSS, as in the reference.

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/trim_code.spice"

VSUP vsup 0 1.8
VCODE code 0 32
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code
VHALF halfx 0 0
RHALF halfx half 1k

Xres sr1 sr2 vref rt 0 res_array
Xtrim rt vref 0 vsup t0 t1 t2 t3 t4 t5 half trim_ladder
VHOLD vref 0 0.5

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alter vsup dc = @VDD@
* every code at the trim temperature
dc vcode 0 63 1 temp 40 40 1
let r3 = 0.5 / (-i(vhold))
wrdata ladder_codes.dat r3
* every code again with the half segment bypassed, as in the trim search
alter vhalf dc = @VDD@
dc vcode 0 63 1 temp 40 40 1
let r3 = 0.5 / (-i(vhold))
wrdata ladder_half.dat r3
alter vhalf dc = 0
* temperature at the middle code
alter vcode dc = 32
dc temp -40 85 5
let r3 = 0.5 / (-i(vhold))
wrdata ladder_temperature.dat r3
.endc
.end
