Gayvar trim search bench: every code in normal mode, and VREF's noise, on the search's sample
* The search bench fills in @HEADER@, @NETLIST@ and @ROOT@.

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/gayvar.spice"
.include "@ROOT@/spice/bench_load.spice"
.include "@ROOT@/spice/trim_code.spice"
.include "@ROOT@/benches/search/fixture.spice"

* the bench's own code throughout; gayvar_trim is not in this deck
VMODE mode 0 1
VL0 lt0 0 0
VL1 lt1 0 0
VL2 lt2 0 0
VL3 lt3 0 0
VL4 lt4 0 0
VL5 lt5 0 0
VLH lhalf 0 0
VLE len_cmp 0 0
VLA laz 0 0
VLS lstrobe 0 0

* every code starts from one operating point, as in the trim bench
.include "@ROOT@/spice/sweep_start.spice"

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* code 0, whose VREF names the sample in both decks
op
let code0_mv = v(vref) * 1000
print code0_mv
foreach node n1 n2
  let node_v = v(xdut.$node)
  alterparam start_$node = $&node_v
end
foreach node da1 db1 nb1 sr1 da2 db2 nb2 sr2
  let node_v = v(xdut.xcore.$node)
  alterparam start_$node = $&node_v
end
foreach node p1 p2 vc1 vc2 f za zb u1 w1 x1 t1 u2 w2 x2 t2
  let node_v = v(xdut.xcore.xmirror.$node)
  alterparam start_m$node = $&node_v
end
let start_vref = v(vref)
alterparam start_vref = $&start_vref
reset

dc vcode 0 63 1
let quiet = (v(vdd) - v(xdut.xcore.xstart.k1) lt 0.15) and (v(vdd) - v(xdut.xcore.xstart.k2) lt 0.15)
let alive = (v(xdut.xcore.sr1) gt 0.16) and (v(xdut.xcore.sr2) gt 0.31)
wrdata sweep.dat v(vref) quiet alive

* noise at the middle code, 0.1 Hz to 100 kHz, which the transient does not carry
alter vcode dc = 32
noise v(vref) vsup dec 20 0.1 100k
let vn_search_uv = onoise_total * 1e6
print vn_search_uv
.endc
.end
