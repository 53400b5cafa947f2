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

* every code starts from nodesets of one operating point, as in the trim bench
.param start_n1=0 start_n2=0 start_vref=0
+ start_da1=0 start_db1=0 start_nb1=0 start_sr1=0 start_da2=0 start_db2=0 start_nb2=0 start_sr2=0
.nodeset v(xdut.n1)={start_n1} v(xdut.n2)={start_n2} v(vref)={start_vref}
+ v(xdut.xcore.da1)={start_da1} v(xdut.xcore.db1)={start_db1} v(xdut.xcore.nb1)={start_nb1}
+ v(xdut.xcore.sr1)={start_sr1} v(xdut.xcore.da2)={start_da2} v(xdut.xcore.db2)={start_db2}
+ v(xdut.xcore.nb2)={start_nb2} v(xdut.xcore.sr2)={start_sr2}
* the mirror's own nodes, its cascode drains, follower amplifiers and flip, without which
* every code falls back to gmin stepping
.param start_mp1=0 start_mp2=0 start_mvc1=0 start_mvc2=0 start_mf=0 start_mza=0 start_mzb=0 start_mu1=0
+ start_mw1=0 start_mx1=0 start_mt1=0 start_mu2=0 start_mw2=0 start_mx2=0 start_mt2=0
.nodeset v(xdut.xcore.xmirror.p1)={start_mp1} v(xdut.xcore.xmirror.p2)={start_mp2} v(xdut.xcore.xmirror.vc1)={start_mvc1}
+ v(xdut.xcore.xmirror.vc2)={start_mvc2} v(xdut.xcore.xmirror.f)={start_mf} v(xdut.xcore.xmirror.za)={start_mza}
+ v(xdut.xcore.xmirror.zb)={start_mzb} v(xdut.xcore.xmirror.u1)={start_mu1} v(xdut.xcore.xmirror.w1)={start_mw1}
+ v(xdut.xcore.xmirror.x1)={start_mx1} v(xdut.xcore.xmirror.t1)={start_mt1} v(xdut.xcore.xmirror.u2)={start_mu2}
+ v(xdut.xcore.xmirror.w2)={start_mw2} v(xdut.xcore.xmirror.x2)={start_mx2} v(xdut.xcore.xmirror.t2)={start_mt2}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* code 0, whose VREF names the sample in both decks
op
let code0_mv = v(vref) * 1000
print code0_mv
let start_n1 = v(xdut.n1)
alterparam start_n1 = $&start_n1
let start_n2 = v(xdut.n2)
alterparam start_n2 = $&start_n2
let start_vref = v(vref)
alterparam start_vref = $&start_vref
let start_da1 = v(xdut.xcore.da1)
alterparam start_da1 = $&start_da1
let start_db1 = v(xdut.xcore.db1)
alterparam start_db1 = $&start_db1
let start_nb1 = v(xdut.xcore.nb1)
alterparam start_nb1 = $&start_nb1
let start_sr1 = v(xdut.xcore.sr1)
alterparam start_sr1 = $&start_sr1
let start_da2 = v(xdut.xcore.da2)
alterparam start_da2 = $&start_da2
let start_db2 = v(xdut.xcore.db2)
alterparam start_db2 = $&start_db2
let start_nb2 = v(xdut.xcore.nb2)
alterparam start_nb2 = $&start_nb2
let start_sr2 = v(xdut.xcore.sr2)
alterparam start_sr2 = $&start_sr2
foreach node p1 p2 vc1 vc2 f za zb u1 w1 x1 t1 u2 w2 x2 t2
  let node_v = v(xdut.xcore.xmirror.$node)
  alterparam start_m$node = $&node_v
end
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
