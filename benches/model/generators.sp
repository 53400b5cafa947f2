Gayvar model bench: output current over temperature at one supply
* The model bench fills in @HEADER@, @NETLIST@, @ROOT@, @VDD@ and @NAME@ for the output
* file. The blocks are joined as in gayvar_core of the top-level netlist, with VREF held at
* 500 mV so that the output current is read at the operating point. VIO reads a2 I2 - a1 I1
* at mirror_sub's VREF pin, so the deck needs no device name inside a cell and serves a
* drawn mirror as well as its schematic.

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/trim_code.spice"

VSUP vsup 0 @VDD@
RSUP vsup vdd 10
REN vsup en 1k
VCODE code 0 32
Xcode code vsup t0 t1 t2 t3 t4 t5 trim_code
Xidle half en_cmp az strobe search_idle

Xweak 0 n1 n1 sr1 da1 db1 nb1 ctat_weak
Xstrong 0 n2 n2 sr2 da2 db2 nb2 ctat_strong
Xmirror vdd 0 da1 db1 nb1 n1 da2 db2 nb2 n2 mo bn mirror_sub
Xres sr1 sr2 vref rt 0 res_array
Xtrim rt vref 0 vdd t0 t1 t2 t3 t4 t5 half trim_ladder
Xstart vdd 0 en n1 n2 n1 n2 da1 da2 db1 db2 bn startup
VIO mo vref 0
VHOLD vref 0 0.5

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp -40 85 5
let iout = i(vio)
wrdata @NAME@.dat iout
.endc
.end
