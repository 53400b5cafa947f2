Gayvar trim search bench: cmp_trim's input noise in its compare state
* The search bench fills in @HEADER@ and @NETLIST@, a copy of the cells in which cmp_trim's holds
* and coupled node are tied to their auto-zeroed levels (benches/search/cmp_levels.sp) through
* 1 Gohm, since a DC operating point of the compare state leaves them floating. The noise at the
* first gain stage over its low-frequency gain is taken from 20 kHz (8 us of compare) up.

.include "@HEADER@"
.include "@NETLIST@"

VDD vdd 0 {vdd}
VREFX vref 0 0.5
VTEST vtrim 0 dc 0.5 ac 1
VEN en_cmp 0 {vdd}
VAZ az 0 0
VST strobe 0 0
Xcmp vdd 0 vref vtrim en_cmp az strobe out cmp_trim

.control
set num_threads=1
noise v(xcmp.gain1) vtest dec 20 20k 100meg
let vn_out = onoise_total
ac dec 10 100 1k
let gain = abs(v(xcmp.gain1))
let cmp_gain = gain[0]
let vn_cmp_uv = noise2.vn_out / cmp_gain * 1e6
print cmp_gain vn_cmp_uv
.endc
.end
