* res_high_po thermal noise in .noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* .noise aborts under KLU in this ngspice, so pin the Sparse solver
.options sparse
.temp 27

* bias
ibias 0 ntop dc 1u ac 1

* five-unit chain, about 500 kohm
xunit1 ntop n1 0 sky130_fd_pr__res_high_po_1p41 w=1.41 l=432
xunit2 n1 n2 0 sky130_fd_pr__res_high_po_1p41 w=1.41 l=432
xunit3 n2 n3 0 sky130_fd_pr__res_high_po_1p41 w=1.41 l=432
xunit4 n3 n4 0 sky130_fd_pr__res_high_po_1p41 w=1.41 l=432
xunit5 n4 0 0 sky130_fd_pr__res_high_po_1p41 w=1.41 l=432

.control
set num_threads=1
op
let r_chain_ohm = v(ntop)/1u

noise v(ntop) ibias dec 1 10k 10k
setplot noise1
let r_chain_ohm = op1.r_chain_ohm
let vn_sim_nv = 1e9*onoise_spectrum
let vn_4ktr_nv = 1e9*sqrt(4*1.380649e-23*300.15*r_chain_ohm)

print frequency r_chain_ohm vn_sim_nv vn_4ktr_nv
quit
.endc

.end
