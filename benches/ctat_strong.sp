ctat_strong closed in its extractor loop, V(SR) against kit replicas of M4 and M1

.include "$ROOT/spice/extractor_fixture.spice"

VSUP vsup 0 {vdd}
RSUP vsup vdd 10
Xdut 0 g g sr da db nb ctat_strong

* R equal to R2 (245 units of L=10) at tt
Xfixture vdd 0 g sr da db nb replica extractor_fixture r_length=2744

* replica of M4, one unit
XM4 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0

* kick out of the zero-current state
.nodeset v(g)=1.0

.control
set num_threads=1
op
let ib_na = i(v.xfixture.vib)*1e9
let vsr_mv = v(sr)*1000
let vg_mv = v(g)*1000
let load_mv = (v(xfixture.m1a) - v(xfixture.m1b))*1000
let error_mv = (v(sr) - v(replica))*1000 - load_mv

* The loop must run and balance, with I_A within 15% of N I_B. This catches
* what the replicas would follow, such as a mirror wired the wrong way round.
let ratio_error_pct = 999
let running = (ib_na gt 5) and (v(g) lt v(vdd) - 0.15) and (v(sr) gt 0.05)
if running
  let ratio_error_pct = (i(v.xfixture.vua)/i(v.xfixture.vib) - 1)*100
  let running = abs(ratio_error_pct) lt 15
end
if running = 0
  echo "note: the loop does not run or does not balance"
  let error_mv = 999
end
print error_mv load_mv ratio_error_pct vsr_mv vg_mv ib_na
.endc
.end
