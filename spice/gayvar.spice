* Gayvar 500 mV reference, top level

* core: every join but S to G
.subckt gayvar_core VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF VREF VTRIM EN_CMP AZ STROBE CMP
+ S1 G1 S2 G2
Xweak VSS G1 S1 SR1 DA1 DB1 NB1 ctat_weak
Xstrong VSS G2 S2 SR2 DA2 DB2 NB2 ctat_strong
Xmirror VDD VSS DA1 DB1 NB1 S1 DA2 DB2 NB2 S2 VREF BN mirror_sub
Xres SR1 SR2 VREF RT VSS res_array
Xtrim RT VREF VSS VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF trim_ladder
Xstart VDD VSS EN S1 S2 G1 G2 DA1 DA2 DB1 DB2 BN startup
Xcmp VDD VSS VREF VTRIM EN_CMP AZ STROBE CMP cmp_trim

* wire loads, estimated from the floorplan at about 0.1 fF/um
CW_S1 S1 VSS 15f
CW_G1 G1 VSS 25f
CW_S2 S2 VSS 15f
CW_G2 G2 VSS 25f
CW_DA1 DA1 VSS 40f
CW_DA2 DA2 VSS 40f
CW_DB1 DB1 VSS 30f
CW_DB2 DB2 VSS 30f
CW_NB1 NB1 VSS 20f
CW_NB2 NB2 VSS 20f
CW_SR1 SR1 VSS 40f
CW_SR2 SR2 VSS 40f
CW_VREF VREF VSS 60f
CW_RT RT VSS 20f
.ends

* S joins G in each generator; the loop bench opens these joins on gayvar_core
.subckt gayvar VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF VREF VTRIM EN_CMP AZ STROBE CMP
Xcore VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF VREF VTRIM EN_CMP AZ STROBE CMP N1 N1 N2 N2
+ gayvar_core
.ends
