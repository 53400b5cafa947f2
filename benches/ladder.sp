Gayvar trim ladder alone: switch on-resistance against one step

.include "$ROOT/spice/trim_code.spice"

VSUP vdd 0 {vdd}
ITEST vdd rt 1u
VCODE code 0 0
Xcode code vdd t0 t1 t2 t3 t4 t5 trim_code
VREFX vref 0 0.5

Xladder rt vref 0 vdd t0 t1 t2 t3 t4 t5 trim_ladder

.control
set num_threads=1

* codes 0 and 1 for the step, 0 and 63 put every bypass and every pass switch on
dc vcode 0 63 1
let current = 1u
let step = (v(rt)[1] - v(rt)[0]) / current
let ron = vector(12)
let ron[0] = (v(xladder.n4)[0] - v(xladder.n3)[0]) / current
let ron[1] = (v(rt)[0] - v(xladder.n4)[0]) / current
let ron[2] = (v(xladder.n3)[0] - v(xladder.n2)[0]) / current
let ron[3] = (v(xladder.n2)[0] - v(xladder.n1)[0]) / current
let ron[4] = (v(xladder.n1)[0] - v(xladder.n0)[0]) / current
let ron[5] = v(xladder.n0)[0] / current
let ron[6] = (v(xladder.m5)[63] - v(xladder.n4)[63]) / current
let ron[7] = (v(xladder.m4)[63] - v(xladder.n3)[63]) / current
let ron[8] = (v(xladder.m3)[63] - v(xladder.n2)[63]) / current
let ron[9] = (v(xladder.m2)[63] - v(xladder.n1)[63]) / current
let ron[10] = (v(xladder.m1)[63] - v(xladder.n0)[63]) / current
let ron[11] = v(xladder.m0)[63] / current
let ron_over_step = vecmax(ron) / step
let ron_max_ohm = vecmax(ron)
let step_ohm = step
print ron_over_step ron_max_ohm step_ohm
.endc
.end
