Gayvar trim search bench: cmp_trim's auto-zeroed levels, for its noise deck
* The search bench fills in @HEADER@ and @NETLIST@. cmp_trim auto-zeroes, and the deck prints
* the levels of its holds and its coupled node for benches/search/cmp_noise.sp.

.include "@HEADER@"
.include "@NETLIST@"

VDD vdd 0 {vdd}
VREFX vref 0 0.5
VTEST vtrim 0 dc 0.5 ac 1
VEN en_cmp 0 {vdd}
VAZ az 0 {vdd}
VST strobe 0 0
Xcmp vdd 0 vref vtrim en_cmp az strobe out cmp_trim

.control
set num_threads=1
op
let hold_v = v(xcmp.hold)
let coupled_v = v(xcmp.coupled)
print hold_v coupled_v
.endc
.end
