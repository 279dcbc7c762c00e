v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -460 0 0 {name=p1 lab=VDD}
C {iopin.sym} -240 -420 0 0 {name=p2 lab=VSS}
C {iopin.sym} -240 -380 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -240 -340 0 0 {name=p4 lab=VCMI}
C {opin.sym} -240 -300 0 0 {name=p5 lab=VBN}
C {opin.sym} -240 -260 0 0 {name=p6 lab=VCMREF}
C {opin.sym} -240 -220 0 0 {name=p7 lab=VBP}
C {opin.sym} -240 -180 0 0 {name=p8 lab=VBPC}
C {opin.sym} -240 -140 0 0 {name=p9 lab=VBNC}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IBIAS diode, W=4 L=1 as every VBN
mirror} 110 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RBN W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {no DC current. Keeps VBN a net of
its own and filters it with CBN} 630 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CBN model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1040 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {0.46 pF VBN decoupling} 1150 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNBP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1580 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {10 uA, unit VBN mirror} 1670 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MBP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 0 0 0 {name=l16 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {tail reference, one finger of the
tail (1:11)} 2190 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CBP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2600 30 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {VBP decoupling to VDD} 2710 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPREF L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l20 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 300 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {10 uA through the replica diode,
taken out again by MREFS} 110 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MREFD L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l24 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 540 330 0 1 {name=l25 sig_type=std_logic lab=REFTOP}
C {lab_pin.sym} 500 300 0 0 {name=l26 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 540 300 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {replica of MFOL at equal density,
so VCMI equals REFTOP. W=8 keeps
REFGATE low enough for MPREF at
ss, -40 C, 1.62 V} 630 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 300 0 0 {name=RREF1 W=1 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 270 0 0 {name=l28 sig_type=std_logic lab=REFTOP}
C {lab_pin.sym} 1040 330 0 0 {name=l29 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1020 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {middle of the divider, 33 squares} 1150 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 300 0 0 {name=RREF2 W=1 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 270 0 0 {name=l31 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1560 330 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 300 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {bottom of the divider, VBPC tap
at 0.65 of REFTOP, which shares the
PMOS headroom between input pair and
cascode at ff, 85 C, 1.62 V} 1670 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 300 0 0 {name=MFOL L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 330 0 1 {name=l35 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2060 300 0 0 {name=l36 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 2100 300 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {source follower, 20 uA at the
density of MREFD, drives VCMI and
its decoupling} 2190 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MFOLS L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l38 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2620 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 300 0 0 {name=l40 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2620 300 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {follower bias, 20 uA. Sinks the
top-plate charge} 2710 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CCMI model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l42 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 0 630 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {11 pF absorbs the top-plate reset
charge of both branches} 110 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=CBPC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l44 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 630 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {VBPC decoupling, the tap is 14
kOhm} 630 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MPNC L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l46 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1060 570 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l48 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 600 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {10 uA into the VBNC replica} 1150 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MNCD L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l50 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1580 630 0 1 {name=l51 sig_type=std_logic lab=NCSRC}
C {lab_pin.sym} 1540 600 0 0 {name=l52 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1580 600 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {NMOS cascode replica at the
cascode density} 1670 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 600 0 0 {name=RNC W=1 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 570 0 0 {name=l54 sig_type=std_logic lab=NCSRC}
C {lab_pin.sym} 2080 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {31 kOhm, sets the load Vds to
about 0.3 V} 2190 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 600 0 0 {name=CBNC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 0 {name=l57 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2600 630 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {VBNC decoupling} 2710 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNREF L=1 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l59 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 20 930 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l61 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 900 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {16.7 uA at tt, a tenth above one
MSRC finger's share. Offsets the
CMFB's own shift, which leaves the
output common mode 19 mV below
(ss, -40 C) to 25 mV above (ff,
-40 C) VCM} 110 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=MCMREF L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l63 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 540 870 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 900 0 0 {name=l65 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 540 900 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {replica of one finger of MSRC.
VCMREF is the VCMFB that gives the
design current} 630 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 900 0 0 {name=CCMREF model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 870 0 0 {name=l67 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 1040 930 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {VCMREF decoupling to VDD} 1150 860 0 0 0.2 0.2 {}
C {capa.sym} 1560 900 0 0 {name=CWVBN m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1560 870 0 0 {name=l69 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1560 930 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {wire estimate} 1670 860 0 0 0.2 0.2 {}
C {capa.sym} 2080 900 0 0 {name=CWVBP m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2080 870 0 0 {name=l71 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2080 930 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {wire estimate} 2190 860 0 0 0.2 0.2 {}
C {capa.sym} 2600 900 0 0 {name=CWVCMI m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2600 870 0 0 {name=l73 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2600 930 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {wire estimate} 2710 860 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=CWVBPC m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1170 0 0 {name=l75 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 0 1230 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {wire estimate} 110 1160 0 0 0.2 0.2 {}
C {capa.sym} 520 1200 0 0 {name=CWVBNC m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 1170 0 0 {name=l77 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 520 1230 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {wire estimate} 630 1160 0 0 0.2 0.2 {}
C {capa.sym} 1040 1200 0 0 {name=CWVCMREF m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 1170 0 0 {name=l79 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 1040 1230 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {wire estimate} 1150 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 1200 0 0 {name=RDIV W=1 L=180 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 1170 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1230 0 0 {name=l82 sig_type=std_logic lab=REFTOP}
C {lab_pin.sym} 2060 1200 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {top of the divider, 180 squares.
REFTOP = 0.345 VDD whatever the sheet
resistance, about 20 uA at 1.8 V} 2190 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1200 0 0 {name=MREFS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l84 sig_type=std_logic lab=REFTOP}
C {lab_pin.sym} 2620 1230 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 1200 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2620 1200 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {10 uA, unit VBN mirror. Sinks the
replica current, which would otherwise
add a sheet-dependent 0.2 V to REFTOP} 2710 1160 0 0 0.2 0.2 {}
