* Gayvar trim search benches: supply, the tester's VTRIM, the pins and the reference. Both decks
* include this file unchanged, so that a sample draws the same mismatch in both.

VSUP vsup 0 dc {vdd} ac 0
RSUP vsup vdd 10
BEN enx 0 V = v(vsup)
REN enx en 1k

* the tester's 500 mV on VTRIM through its cable
VTEST vtest 0 0.5
RTEST vtest vtrim 1k
CTEST vtrim 0 10p

* The pins take gayvar_trim's levels (lt0..lt5, lhalf, len_cmp, laz, lstrobe), or with MODE at 1
* the bench's own code with the comparator off, since a d_cosim output is unknown at DC.
VCODE code 0 0
Xcode code vsup s0 s1 s2 s3 s4 s5 trim_code
B0 m0 0 V = v(mode) * v(s0) + (1 - v(mode)) * v(lt0)
B1 m1 0 V = v(mode) * v(s1) + (1 - v(mode)) * v(lt1)
B2 m2 0 V = v(mode) * v(s2) + (1 - v(mode)) * v(lt2)
B3 m3 0 V = v(mode) * v(s3) + (1 - v(mode)) * v(lt3)
B4 m4 0 V = v(mode) * v(s4) + (1 - v(mode)) * v(lt4)
B5 m5 0 V = v(mode) * v(s5) + (1 - v(mode)) * v(lt5)
BH mh 0 V = (1 - v(mode)) * v(lhalf)
BE me 0 V = (1 - v(mode)) * v(len_cmp)
BA ma 0 V = (1 - v(mode)) * v(laz)
BS ms 0 V = (1 - v(mode)) * v(lstrobe)

* each pin through 1 kohm, as a standard cell drives it
R0 m0 t0 1k
R1 m1 t1 1k
R2 m2 t2 1k
R3 m3 t3 1k
R4 m4 t4 1k
R5 m5 t5 1k
RH mh half 1k
RE me en_cmp 1k
RA ma az 1k
RS ms strobe 1k

Xdut vdd 0 en t0 t1 t2 t3 t4 t5 half vref vtrim en_cmp az strobe cmp gayvar
Xload vref 0 vref_load
