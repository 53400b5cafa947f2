ctat_weak closed in its extractor loop, V(SR) against kit replicas of M4 and M1

.include "$ROOT/spice/extractor_fixture.spice"

VSUP vsup 0 {vdd}
RSUP vsup vdd 10
Xdut 0 g g sr da db nb ctat_weak

* R equal to R1 (274 units of L=10) at tt
Xfixture vdd 0 g sr da db nb replica extractor_fixture r_length=3069

* replica of M4, 256 units, one line each, typed out by a shell loop over the unit number
XM4_1 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_2 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_3 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_4 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_5 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_6 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_7 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_8 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_9 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_10 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_11 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_12 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_13 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_14 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_15 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_16 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_17 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_18 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_19 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_20 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_21 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_22 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_23 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_24 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_25 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_26 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_27 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_28 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_29 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_30 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_31 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_32 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_33 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_34 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_35 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_36 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_37 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_38 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_39 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_40 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_41 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_42 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_43 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_44 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_45 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_46 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_47 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_48 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_49 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_50 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_51 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_52 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_53 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_54 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_55 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_56 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_57 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_58 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_59 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_60 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_61 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_62 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_63 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_64 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_65 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_66 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_67 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_68 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_69 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_70 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_71 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_72 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_73 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_74 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_75 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_76 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_77 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_78 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_79 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_80 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_81 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_82 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_83 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_84 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_85 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_86 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_87 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_88 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_89 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_90 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_91 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_92 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_93 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_94 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_95 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_96 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_97 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_98 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_99 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_100 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_101 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_102 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_103 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_104 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_105 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_106 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_107 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_108 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_109 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_110 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_111 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_112 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_113 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_114 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_115 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_116 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_117 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_118 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_119 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_120 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_121 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_122 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_123 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_124 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_125 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_126 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_127 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_128 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_129 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_130 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_131 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_132 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_133 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_134 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_135 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_136 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_137 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_138 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_139 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_140 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_141 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_142 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_143 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_144 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_145 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_146 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_147 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_148 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_149 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_150 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_151 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_152 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_153 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_154 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_155 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_156 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_157 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_158 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_159 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_160 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_161 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_162 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_163 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_164 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_165 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_166 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_167 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_168 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_169 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_170 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_171 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_172 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_173 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_174 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_175 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_176 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_177 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_178 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_179 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_180 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_181 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_182 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_183 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_184 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_185 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_186 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_187 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_188 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_189 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_190 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_191 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_192 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_193 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_194 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_195 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_196 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_197 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_198 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_199 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_200 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_201 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_202 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_203 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_204 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_205 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_206 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_207 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_208 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_209 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_210 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_211 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_212 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_213 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_214 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_215 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_216 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_217 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_218 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_219 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_220 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_221 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_222 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_223 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_224 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_225 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_226 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_227 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_228 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_229 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_230 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_231 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_232 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_233 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_234 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_235 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_236 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_237 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_238 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_239 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_240 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_241 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_242 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_243 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_244 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_245 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_246 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_247 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_248 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_249 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_250 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_251 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_252 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_253 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_254 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_255 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0
XM4_256 replica replica 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0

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
