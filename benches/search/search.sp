Gayvar trim search bench: the search on transistors with gayvar_trim in the loop
* The search bench fills in @HEADER@, @NETLIST@, @ROOT@ and @LOGIC@ (gayvar_trim with the
* tester's 1 MHz clock, benches/search/tester_clock.sv, compiled by Icarus). TRIM_IN takes the logic's own CODE, as the tester programs the result, so VREF
* returns to the found code in normal mode once SEARCH falls. A d_cosim instance runs one
* analysis only, so this deck has the one transient.

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/gayvar.spice"
.include "@ROOT@/spice/bench_load.spice"
.include "@ROOT@/spice/trim_code.spice"
.include "@ROOT@/benches/search/fixture.spice"

* the bench's code 0 at the start, for the sample check against the sweep deck, then the logic's
VMODE mode 0 PWL(0 1 40u 1 40.1u 0)

* tester pins: reset and SEARCH from 50 to 2550 us; the clock runs in the logic's simulator
VRST rst_n 0 PWL(0 0 20u 0 20.01u {vdd})
VSEARCH search 0 PWL(0 0 50u 0 50.01u {vdd} 2550u {vdd} 2550.01u 0)

* gayvar_trim
.model logic_in adc_bridge(in_low = {vdd/2} in_high = {vdd/2})
.model logic_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 2n t_fall = 2n)
.model trim_logic d_cosim simulation = "ivlng" sim_args = ["@LOGIC@"]
Ain [rst_n en search cmp] [drst den dsearch dcmp] logic_in
Alogic [drst den dsearch dcmp dc5 dc4 dc3 dc2 dc1 dc0]
+ [dt5 dt4 dt3 dt2 dt1 dt0 dhalf den_cmp daz dstrobe ddone dfail drange dc5 dc4 dc3 dc2 dc1 dc0] trim_logic
Aout [dt5 dt4 dt3 dt2 dt1 dt0 dhalf den_cmp daz dstrobe ddone dfail drange dc5 dc4 dc3 dc2 dc1 dc0]
+ [lt5 lt4 lt3 lt2 lt1 lt0 lhalf len_cmp laz lstrobe done fail range c5 c4 c3 c2 c1 c0] logic_out
RDONE done 0 1meg
RFAIL fail 0 1meg
RRANGE range 0 1meg
RC5 c5 0 1meg
RC4 c4 0 1meg
RC3 c3 0 1meg
RC2 c2 0 1meg
RC1 c1 0 1meg
RC0 c0 0 1meg

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(vref) v(vtrim) v(search) v(half) v(en_cmp) v(az) v(strobe) v(cmp) v(done) v(fail)
+ v(range) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+ v(xdut.xcore.xstart.k1) v(xdut.xcore.xstart.k2) v(xdut.xcore.sr1) v(xdut.xcore.sr2)
tran 0.5u 2850u 0 1u
let kick1 = v(xdut.xcore.xstart.k1)
let kick2 = v(xdut.xcore.xstart.k2)
let sr1 = v(xdut.xcore.sr1)
let sr2 = v(xdut.xcore.sr2)
wrdata search.dat v(vdd) v(vref) v(vtrim) v(search) v(half) v(en_cmp) v(az) v(strobe) v(cmp)
+ v(done) v(fail) v(range) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+ kick1 kick2 sr1 sr2
.endc
.end
