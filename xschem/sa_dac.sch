v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_dac: binary MIM DAC, termination to VCM} 0 -260 0 0 0.50 0.50 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=REFP}
C {ipin.sym} -300 0 0 0 {name=p6 lab=REFN}
C {ipin.sym} -300 40 0 0 {name=p7 lab=VCM}
C {ipin.sym} -300 80 0 0 {name=p8 lab=VCMI}
C {opin.sym} -300 120 0 0 {name=p9 lab=TOPP}
C {opin.sym} -300 160 0 0 {name=p10 lab=TOPN}
C {ipin.sym} -300 200 0 0 {name=p11 lab=PHI1}
C {ipin.sym} -300 240 0 0 {name=p12 lab=PHI1B}
C {ipin.sym} -300 280 0 0 {name=p13 lab=PHI1E}
C {ipin.sym} -300 320 0 0 {name=p14 lab=B2}
C {ipin.sym} -300 360 0 0 {name=p15 lab=B1}
C {ipin.sym} -300 400 0 0 {name=p16 lab=B0}
C {ipin.sym} -300 440 0 0 {name=p17 lab=B2N}
C {ipin.sym} -300 480 0 0 {name=p18 lab=B1N}
C {ipin.sym} -300 520 0 0 {name=p19 lab=B0N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CP2_1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=BOTP2}
T {50 fF unit of bit 2, own instance for matching} 290 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 0 0 0 {name=CP2_2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l3 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 620 30 0 0 {name=l4 sig_type=std_logic lab=BOTP2}
T {50 fF unit of bit 2, own instance for matching} 710 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CP2_3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l5 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1040 30 0 0 {name=l6 sig_type=std_logic lab=BOTP2}
T {50 fF unit of bit 2, own instance for matching} 1130 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 0 0 0 {name=CP2_4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l7 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1460 30 0 0 {name=l8 sig_type=std_logic lab=BOTP2}
T {50 fF unit of bit 2, own instance for matching} 1550 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 0 0 0 {name=CP1_1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 0 {name=l9 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1880 30 0 0 {name=l10 sig_type=std_logic lab=BOTP1}
T {50 fF unit of bit 1, own instance for matching} 1970 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CP1_2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l11 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 200 230 0 0 {name=l12 sig_type=std_logic lab=BOTP1}
T {50 fF unit of bit 1, own instance for matching} 290 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 200 0 0 {name=CP0_1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l13 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 620 230 0 0 {name=l14 sig_type=std_logic lab=BOTP0}
T {50 fF unit of bit 0, own instance for matching} 710 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CPT model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l15 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1040 230 0 0 {name=l16 sig_type=std_logic lab=BOTPT}
T {termination unit, to VCM after sampling} 1130 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CN2_1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l17 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 200 430 0 0 {name=l18 sig_type=std_logic lab=BOTN2}
T {50 fF unit of bit 2, own instance for matching} 290 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 400 0 0 {name=CN2_2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l19 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 620 430 0 0 {name=l20 sig_type=std_logic lab=BOTN2}
T {50 fF unit of bit 2, own instance for matching} 710 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 400 0 0 {name=CN2_3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l21 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1040 430 0 0 {name=l22 sig_type=std_logic lab=BOTN2}
T {50 fF unit of bit 2, own instance for matching} 1130 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 400 0 0 {name=CN2_4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l23 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1460 430 0 0 {name=l24 sig_type=std_logic lab=BOTN2}
T {50 fF unit of bit 2, own instance for matching} 1550 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 400 0 0 {name=CN1_1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 370 0 0 {name=l25 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1880 430 0 0 {name=l26 sig_type=std_logic lab=BOTN1}
T {50 fF unit of bit 1, own instance for matching} 1970 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CN1_2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l27 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 200 630 0 0 {name=l28 sig_type=std_logic lab=BOTN1}
T {50 fF unit of bit 1, own instance for matching} 290 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 600 0 0 {name=CN0_1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l29 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 620 630 0 0 {name=l30 sig_type=std_logic lab=BOTN0}
T {50 fF unit of bit 0, own instance for matching} 710 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 600 0 0 {name=CNT model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l31 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1040 630 0 0 {name=l32 sig_type=std_logic lab=BOTNT}
T {termination unit, to VCM after sampling} 1130 640 0 0 0.18 0.18 {}
C {input_sampler.sym} 260 800 0 0 {name=xsP2 units=4}
C {lab_pin.sym} 190 760 0 0 {name=l33 sig_type=std_logic lab=INP}
C {lab_pin.sym} 330 760 0 1 {name=l34 sig_type=std_logic lab=BOTP2}
C {lab_pin.sym} 190 780 0 0 {name=l35 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 190 800 0 0 {name=l36 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 190 820 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 330 780 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {units = capacitors driven, so every R.C equals the unit's} 200 850 0 0 0.18 0.18 {}
C {input_sampler.sym} 680 800 0 0 {name=xsP1 units=2}
C {lab_pin.sym} 610 760 0 0 {name=l39 sig_type=std_logic lab=INP}
C {lab_pin.sym} 750 760 0 1 {name=l40 sig_type=std_logic lab=BOTP1}
C {lab_pin.sym} 610 780 0 0 {name=l41 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 610 800 0 0 {name=l42 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 610 820 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 780 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {units = capacitors driven, so every R.C equals the unit's} 620 850 0 0 0.18 0.18 {}
C {input_sampler.sym} 1100 800 0 0 {name=xsP0 units=1}
C {lab_pin.sym} 1030 760 0 0 {name=l45 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1170 760 0 1 {name=l46 sig_type=std_logic lab=BOTP0}
C {lab_pin.sym} 1030 780 0 0 {name=l47 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1030 800 0 0 {name=l48 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1030 820 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 780 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {units = capacitors driven, so every R.C equals the unit's} 1040 850 0 0 0.18 0.18 {}
C {input_sampler.sym} 1520 800 0 0 {name=xsPT units=1}
C {lab_pin.sym} 1450 760 0 0 {name=l51 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1590 760 0 1 {name=l52 sig_type=std_logic lab=BOTPT}
C {lab_pin.sym} 1450 780 0 0 {name=l53 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1450 800 0 0 {name=l54 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1450 820 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1590 780 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {one unit for the termination capacitor} 1460 850 0 0 0.18 0.18 {}
C {sampler.sym} 1940 800 0 0 {name=xvPT units=1}
C {lab_pin.sym} 1870 780 0 0 {name=l57 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2010 780 0 1 {name=l58 sig_type=std_logic lab=BOTPT}
C {lab_pin.sym} 1870 800 0 0 {name=l59 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1870 820 0 0 {name=l60 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2010 800 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2010 820 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {VCM switch: sampler unit on the inverse phase} 1880 850 0 0 0.18 0.18 {}
C {input_sampler.sym} 260 1000 0 0 {name=xsN2 units=4}
C {lab_pin.sym} 190 960 0 0 {name=l63 sig_type=std_logic lab=INN}
C {lab_pin.sym} 330 960 0 1 {name=l64 sig_type=std_logic lab=BOTN2}
C {lab_pin.sym} 190 980 0 0 {name=l65 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 190 1000 0 0 {name=l66 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 190 1020 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 330 980 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {units = capacitors driven, so every R.C equals the unit's} 200 1050 0 0 0.18 0.18 {}
C {input_sampler.sym} 680 1000 0 0 {name=xsN1 units=2}
C {lab_pin.sym} 610 960 0 0 {name=l69 sig_type=std_logic lab=INN}
C {lab_pin.sym} 750 960 0 1 {name=l70 sig_type=std_logic lab=BOTN1}
C {lab_pin.sym} 610 980 0 0 {name=l71 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 610 1000 0 0 {name=l72 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 610 1020 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 980 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {units = capacitors driven, so every R.C equals the unit's} 620 1050 0 0 0.18 0.18 {}
C {input_sampler.sym} 1100 1000 0 0 {name=xsN0 units=1}
C {lab_pin.sym} 1030 960 0 0 {name=l75 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1170 960 0 1 {name=l76 sig_type=std_logic lab=BOTN0}
C {lab_pin.sym} 1030 980 0 0 {name=l77 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1030 1000 0 0 {name=l78 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1030 1020 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 980 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {units = capacitors driven, so every R.C equals the unit's} 1040 1050 0 0 0.18 0.18 {}
C {input_sampler.sym} 1520 1000 0 0 {name=xsNT units=1}
C {lab_pin.sym} 1450 960 0 0 {name=l81 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1590 960 0 1 {name=l82 sig_type=std_logic lab=BOTNT}
C {lab_pin.sym} 1450 980 0 0 {name=l83 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1450 1000 0 0 {name=l84 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1450 1020 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1590 980 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {one unit for the termination capacitor} 1460 1050 0 0 0.18 0.18 {}
C {sampler.sym} 1940 1000 0 0 {name=xvNT units=1}
C {lab_pin.sym} 1870 980 0 0 {name=l87 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2010 980 0 1 {name=l88 sig_type=std_logic lab=BOTNT}
C {lab_pin.sym} 1870 1000 0 0 {name=l89 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1870 1020 0 0 {name=l90 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2010 1000 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2010 1020 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {VCM switch: sampler unit on the inverse phase} 1880 1050 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_4.sym} 260 1200 0 0 {name=xgpP2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {nand2_4: four units for 4 REFP switches and about 37 fF of gate wiring} 200 1260 0 0 0.18 0.18 {}
C {lab_pin.sym} 200 1180 0 0 {name=l93 sig_type=std_logic lab=B2}
C {lab_pin.sym} 200 1220 0 0 {name=l94 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 320 1200 0 1 {name=l95 sig_type=std_logic lab=GPP2}
T {REFP gate: low only when the bit is set and PHI1 is low} 200 1240 0 0 0.18 0.18 {}
C {sky130_stdcells/nor2_4.sym} 680 1200 0 0 {name=xgnP2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {nor2_4: four units for 4 REFN switches and about 31 fF of gate wiring} 620 1260 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 1180 0 0 {name=l96 sig_type=std_logic lab=B2}
C {lab_pin.sym} 620 1220 0 0 {name=l97 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 740 1200 0 1 {name=l98 sig_type=std_logic lab=GNP2}
T {REFN gate: high only when the bit is clear and PHI1 is low} 620 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MPP2
W=4
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1230 0 1 {name=l99 sig_type=std_logic lab=BOTP2}
C {lab_pin.sym} 1020 1200 0 0 {name=l100 sig_type=std_logic lab=GPP2}
C {lab_pin.sym} 1060 1170 0 1 {name=l101 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1060 1200 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {2.4 kOhm a unit from 1.3 V at ss, -40 C} 1130 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1200 0 0 {name=MNP2
W=1
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 1170 0 1 {name=l103 sig_type=std_logic lab=BOTP2}
C {lab_pin.sym} 1440 1200 0 0 {name=l104 sig_type=std_logic lab=GNP2}
C {lab_pin.sym} 1480 1230 0 1 {name=l105 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1480 1200 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {1.3 kOhm a unit from 0.3 V at ss, -40 C} 1550 1230 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_2.sym} 1940 1200 0 0 {name=xgpP1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {nand2_2: two units for 2 REFP switches and about 29 fF of gate wiring} 1880 1260 0 0 0.18 0.18 {}
C {lab_pin.sym} 1880 1180 0 0 {name=l107 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1880 1220 0 0 {name=l108 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 2000 1200 0 1 {name=l109 sig_type=std_logic lab=GPP1}
T {REFP gate: low only when the bit is set and PHI1 is low} 1880 1240 0 0 0.18 0.18 {}
C {sky130_stdcells/nor2_2.sym} 260 1400 0 0 {name=xgnP1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {nor2_2: two units for 2 REFN switches and about 21 fF of gate wiring} 200 1460 0 0 0.18 0.18 {}
C {lab_pin.sym} 200 1380 0 0 {name=l110 sig_type=std_logic lab=B1}
C {lab_pin.sym} 200 1420 0 0 {name=l111 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 320 1400 0 1 {name=l112 sig_type=std_logic lab=GNP1}
T {REFN gate: high only when the bit is clear and PHI1 is low} 200 1440 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1400 0 0 {name=MPP1
W=4
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1430 0 1 {name=l113 sig_type=std_logic lab=BOTP1}
C {lab_pin.sym} 600 1400 0 0 {name=l114 sig_type=std_logic lab=GPP1}
C {lab_pin.sym} 640 1370 0 1 {name=l115 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 640 1400 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {2.4 kOhm a unit from 1.3 V at ss, -40 C} 710 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MNP1
W=1
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1370 0 1 {name=l117 sig_type=std_logic lab=BOTP1}
C {lab_pin.sym} 1020 1400 0 0 {name=l118 sig_type=std_logic lab=GNP1}
C {lab_pin.sym} 1060 1430 0 1 {name=l119 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1060 1400 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {1.3 kOhm a unit from 0.3 V at ss, -40 C} 1130 1430 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_2.sym} 1520 1400 0 0 {name=xgpP0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {nand2_2: two units, since the wiring (about 27 fF) outweighs the one REFP switch} 1460 1460 0 0 0.18 0.18 {}
C {lab_pin.sym} 1460 1380 0 0 {name=l121 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1460 1420 0 0 {name=l122 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1580 1400 0 1 {name=l123 sig_type=std_logic lab=GPP0}
T {REFP gate: low only when the bit is set and PHI1 is low} 1460 1440 0 0 0.18 0.18 {}
C {sky130_stdcells/nor2_2.sym} 1940 1400 0 0 {name=xgnP0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {nor2_2: two units, since the wiring (about 18 fF) outweighs the one REFN switch} 1880 1460 0 0 0.18 0.18 {}
C {lab_pin.sym} 1880 1380 0 0 {name=l124 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1880 1420 0 0 {name=l125 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2000 1400 0 1 {name=l126 sig_type=std_logic lab=GNP0}
T {REFN gate: high only when the bit is clear and PHI1 is low} 1880 1440 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MPP0
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1630 0 1 {name=l127 sig_type=std_logic lab=BOTP0}
C {lab_pin.sym} 180 1600 0 0 {name=l128 sig_type=std_logic lab=GPP0}
C {lab_pin.sym} 220 1570 0 1 {name=l129 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 220 1600 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {2.4 kOhm a unit from 1.3 V at ss, -40 C} 290 1630 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1600 0 0 {name=MNP0
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1570 0 1 {name=l131 sig_type=std_logic lab=BOTP0}
C {lab_pin.sym} 600 1600 0 0 {name=l132 sig_type=std_logic lab=GNP0}
C {lab_pin.sym} 640 1630 0 1 {name=l133 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 640 1600 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {1.3 kOhm a unit from 0.3 V at ss, -40 C} 710 1630 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_4.sym} 260 1800 0 0 {name=xgpN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {nand2_4: four units for 4 REFP switches and about 37 fF of gate wiring} 200 1860 0 0 0.18 0.18 {}
C {lab_pin.sym} 200 1780 0 0 {name=l135 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 200 1820 0 0 {name=l136 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 320 1800 0 1 {name=l137 sig_type=std_logic lab=GPN2}
T {REFP gate: low only when the bit is set and PHI1 is low} 200 1840 0 0 0.18 0.18 {}
C {sky130_stdcells/nor2_4.sym} 680 1800 0 0 {name=xgnN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {nor2_4: four units for 4 REFN switches and about 31 fF of gate wiring} 620 1860 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 1780 0 0 {name=l138 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 620 1820 0 0 {name=l139 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 740 1800 0 1 {name=l140 sig_type=std_logic lab=GNN2}
T {REFN gate: high only when the bit is clear and PHI1 is low} 620 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=MPN2
W=4
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1830 0 1 {name=l141 sig_type=std_logic lab=BOTN2}
C {lab_pin.sym} 1020 1800 0 0 {name=l142 sig_type=std_logic lab=GPN2}
C {lab_pin.sym} 1060 1770 0 1 {name=l143 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1060 1800 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {2.4 kOhm a unit from 1.3 V at ss, -40 C} 1130 1830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1800 0 0 {name=MNN2
W=1
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 1770 0 1 {name=l145 sig_type=std_logic lab=BOTN2}
C {lab_pin.sym} 1440 1800 0 0 {name=l146 sig_type=std_logic lab=GNN2}
C {lab_pin.sym} 1480 1830 0 1 {name=l147 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1480 1800 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {1.3 kOhm a unit from 0.3 V at ss, -40 C} 1550 1830 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_2.sym} 1940 1800 0 0 {name=xgpN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {nand2_2: two units for 2 REFP switches and about 29 fF of gate wiring} 1880 1860 0 0 0.18 0.18 {}
C {lab_pin.sym} 1880 1780 0 0 {name=l149 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 1880 1820 0 0 {name=l150 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 2000 1800 0 1 {name=l151 sig_type=std_logic lab=GPN1}
T {REFP gate: low only when the bit is set and PHI1 is low} 1880 1840 0 0 0.18 0.18 {}
C {sky130_stdcells/nor2_2.sym} 260 2000 0 0 {name=xgnN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {nor2_2: two units for 2 REFN switches and about 21 fF of gate wiring} 200 2060 0 0 0.18 0.18 {}
C {lab_pin.sym} 200 1980 0 0 {name=l152 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 200 2020 0 0 {name=l153 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 320 2000 0 1 {name=l154 sig_type=std_logic lab=GNN1}
T {REFN gate: high only when the bit is clear and PHI1 is low} 200 2040 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2000 0 0 {name=MPN1
W=4
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 2030 0 1 {name=l155 sig_type=std_logic lab=BOTN1}
C {lab_pin.sym} 600 2000 0 0 {name=l156 sig_type=std_logic lab=GPN1}
C {lab_pin.sym} 640 1970 0 1 {name=l157 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 640 2000 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {2.4 kOhm a unit from 1.3 V at ss, -40 C} 710 2030 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2000 0 0 {name=MNN1
W=1
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1970 0 1 {name=l159 sig_type=std_logic lab=BOTN1}
C {lab_pin.sym} 1020 2000 0 0 {name=l160 sig_type=std_logic lab=GNN1}
C {lab_pin.sym} 1060 2030 0 1 {name=l161 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1060 2000 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {1.3 kOhm a unit from 0.3 V at ss, -40 C} 1130 2030 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_2.sym} 1520 2000 0 0 {name=xgpN0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {nand2_2: two units, since the wiring (about 27 fF) outweighs the one REFP switch} 1460 2060 0 0 0.18 0.18 {}
C {lab_pin.sym} 1460 1980 0 0 {name=l163 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 1460 2020 0 0 {name=l164 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1580 2000 0 1 {name=l165 sig_type=std_logic lab=GPN0}
T {REFP gate: low only when the bit is set and PHI1 is low} 1460 2040 0 0 0.18 0.18 {}
C {sky130_stdcells/nor2_2.sym} 1940 2000 0 0 {name=xgnN0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {nor2_2: two units, since the wiring (about 18 fF) outweighs the one REFN switch} 1880 2060 0 0 0.18 0.18 {}
C {lab_pin.sym} 1880 1980 0 0 {name=l166 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 1880 2020 0 0 {name=l167 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2000 2000 0 1 {name=l168 sig_type=std_logic lab=GNN0}
T {REFN gate: high only when the bit is clear and PHI1 is low} 1880 2040 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2200 0 0 {name=MPN0
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 2230 0 1 {name=l169 sig_type=std_logic lab=BOTN0}
C {lab_pin.sym} 180 2200 0 0 {name=l170 sig_type=std_logic lab=GPN0}
C {lab_pin.sym} 220 2170 0 1 {name=l171 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 220 2200 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {2.4 kOhm a unit from 1.3 V at ss, -40 C} 290 2230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2200 0 0 {name=MNN0
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 2170 0 1 {name=l173 sig_type=std_logic lab=BOTN0}
C {lab_pin.sym} 600 2200 0 0 {name=l174 sig_type=std_logic lab=GNN0}
C {lab_pin.sym} 640 2230 0 1 {name=l175 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 640 2200 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {1.3 kOhm a unit from 0.3 V at ss, -40 C} 710 2230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2400 0 0 {name=MTP
W=3.5
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 2370 0 1 {name=l177 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 180 2400 0 0 {name=l178 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 220 2430 0 1 {name=l179 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 220 2400 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {lvt, 3.5 um: samples with the MDAC switch's delay, counting the extracted top-plate wiring} 290 2430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 2400 0 0 {name=MTN
W=3.5
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 2370 0 1 {name=l181 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 600 2400 0 0 {name=l182 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 640 2430 0 1 {name=l183 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 640 2400 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {matched to MTP so the injected charge cancels} 710 2430 0 0 0.18 0.18 {}
