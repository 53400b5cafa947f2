Gayvar trim ladder alone: switch on-resistance against one step, and the half segment

.include "$ROOT/spice/trim_code.spice"

VSUP vdd 0 {vdd}
ITEST vdd rt 1u
VCODE code 0 0
Xcode code vdd t0 t1 t2 t3 t4 t5 trim_code
VHALF halfx 0 0
RHALF halfx half 1k
VREFX vref 0 0.5

Xladder rt vref 0 vdd t0 t1 t2 t3 t4 t5 half trim_ladder

.control
set num_threads=1

* codes 0 and 1 for the step, 0 and 63 put every bypass and every pass switch on
dc vcode 0 63 1
let current = 1u
let step = (v(rt)[1] - v(rt)[0]) / current
let r_normal = v(rt)[32] / current
let ron = vector(14)
let ron[0] = (v(xladder.n4)[0] - v(xladder.n3)[0]) / current
let ron[1] = (v(rt)[0] - v(xladder.n4)[0]) / current
let ron[2] = (v(xladder.n3)[0] - v(xladder.n2)[0]) / current
let ron[3] = (v(xladder.n2)[0] - v(xladder.n1)[0]) / current
let ron[4] = (v(xladder.n1)[0] - v(xladder.n0)[0]) / current
let ron[5] = (v(xladder.n0)[0] - v(xladder.nh)[0]) / current
let ron[6] = (v(xladder.m5)[63] - v(xladder.n4)[63]) / current
let ron[7] = (v(xladder.m4)[63] - v(xladder.n3)[63]) / current
let ron[8] = (v(xladder.m3)[63] - v(xladder.n2)[63]) / current
let ron[9] = (v(xladder.m2)[63] - v(xladder.n1)[63]) / current
let ron[10] = (v(xladder.m1)[63] - v(xladder.n0)[63]) / current
let ron[11] = (v(xladder.m0)[63] - v(xladder.nh)[63]) / current
let ron[12] = v(xladder.mh)[0] / current

* the half segment bypassed, as the trim search runs it
alter vhalf dc = {vdd}
dc vcode 0 63 1
let r_half = v(rt)[32] / 1u
let ron_bypass_half = v(xladder.nh)[0] / 1u
setplot dc1
let ron[13] = dc2.ron_bypass_half
let r_half = dc2.r_half
let ron_over_step = vecmax(ron) / step
let ron_max_ohm = vecmax(ron)
let step_ohm = step
let half_step_lsb = (r_normal - r_half) / step
let half_error_lsb = abs(half_step_lsb - 0.5)
print ron_over_step ron_max_ohm step_ohm half_step_lsb half_error_lsb
.endc
.end
