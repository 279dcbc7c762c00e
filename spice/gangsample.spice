* gangsample-frontend stage

.include sa_core.spice
.include sa_logic.spice

.subckt gangsample VDD VSS INP INN REFP REFN VCM IBIAS CLK RSTN OUTP OUTN D2 D1 D0 DONE logic_fast=0

* bias and clocks
xbias VDD VSS IBIAS VCMI VBN VCMREF VBP VBPC VBNC bias
xclock VDD VSS CLK DONE PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B clkgen

* SA branch and its control
xsa VDD VSS INP INN REFP REFN VCM VCMI PHI1 PHI1B PHI1E B2 B1 B0 B2N B1N B0N CKC DEC DECN READY sa_core
xdelay VDD VSS VBN REQ CKC sa_delay
xlogic VDD VSS RSTN PHI1 READY DEC REQ B2 B1 B0 B2N B1N B0N UP1 UP2 UP3 DN1 DN2 DN3 D2 D1 D0 DONE sa_logic
+ fast={logic_fast}

* MDAC branch
xmdac VDD VSS INP INN REFP REFN VCM VCMI SUMP SUMN OUTP OUTN PHI1 PHI1B PHI1E PHI2 PHI2B UP1 UP2 UP3 DN1 DN2 DN3 mdac
xamplifier VDD VSS SUMN SUMP OUTP OUTN VCMFB VBP VBPC VBNC ota
xcmfb VDD VSS OUTP OUTN VCMFB VCM VCMREF PHI2B PHI2 cmfb

* wire estimates of the nets that cross the stage
cwire_vcmi VCMI VSS 10f
cwire_ckc CKC VSS 5f
cwire_ready READY VSS 5f
cwire_dec DEC VSS 5f

.ends gangsample
