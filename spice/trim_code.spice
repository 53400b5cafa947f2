* Trim pins of the benches: a code given as a voltage, split into bits at the supply level

* 0.5 keeps floor() off the step edges; each pin sees 1 kohm of source resistance
.subckt trim_code code supply t0 t1 t2 t3 t4 t5
B0 b0 0 V = v(supply)*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
B1 b1 0 V = v(supply)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
B2 b2 0 V = v(supply)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
B3 b3 0 V = v(supply)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
B4 b4 0 V = v(supply)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
B5 b5 0 V = v(supply)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
R0 b0 t0 1k
R1 b1 t1 1k
R2 b2 t2 1k
R3 b3 t3 1k
R4 b4 t4 1k
R5 b5 t5 1k
.ends

* Search pins as gayvar_trim holds them with SEARCH low: HALF, EN_CMP, AZ and STROBE low
* through 1 kohm. VTRIM is left open, as the tester leaves it outside the search.
.subckt search_idle half en_cmp az strobe
RH half 0 1k
RE en_cmp 0 1k
RA az 0 1k
RS strobe 0 1k
.ends
