v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -960 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -940 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -920 0 0 {name=p5 lab=REFP}
C {ipin.sym} -600 -900 0 0 {name=p6 lab=REFN}
C {ipin.sym} -600 -880 0 0 {name=p7 lab=VCM}
C {ipin.sym} -600 -860 0 0 {name=p8 lab=VCMI}
C {iopin.sym} -600 -840 0 0 {name=p9 lab=SUMP}
C {iopin.sym} -600 -820 0 0 {name=p10 lab=SUMN}
C {iopin.sym} -600 -800 0 0 {name=p11 lab=OUTP}
C {iopin.sym} -600 -780 0 0 {name=p12 lab=OUTN}
C {ipin.sym} -600 -760 0 0 {name=p13 lab=PHI1}
C {ipin.sym} -600 -740 0 0 {name=p14 lab=PHI1B}
C {ipin.sym} -600 -720 0 0 {name=p15 lab=PHI1E}
C {ipin.sym} -600 -700 0 0 {name=p16 lab=PHI2}
C {ipin.sym} -600 -680 0 0 {name=p17 lab=PHI2B}
C {ipin.sym} -600 -660 0 0 {name=p18 lab=UP1}
C {ipin.sym} -600 -640 0 0 {name=p19 lab=UP2}
C {ipin.sym} -600 -620 0 0 {name=p20 lab=UP3}
C {ipin.sym} -600 -600 0 0 {name=p21 lab=DN1}
C {ipin.sym} -600 -580 0 0 {name=p22 lab=DN2}
C {ipin.sym} -600 -560 0 0 {name=p23 lab=DN3}
T {Flip-around MDAC: three sampling units and one feedback unit of 1.1 pF on each side} -600 -1100 0 0 0.6 0.6 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -900 0 0 {name=Cp1 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -930 0 1 {name=l24 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 0 -870 0 1 {name=l25 sig_type=std_logic lab=bp1}
T {23.5 um square, 1.1 pF: 0.12 % sigma under the 2.8 % statistic keeps 99 % of draws within 0.5 LSB of DNL} 70 -920 0 0 0.2 0.2 {}
C {input_sampler.sym} 200 -900 0 0 {name=xsip1 units=22}
C {lab_pin.sym} 130 -940 0 0 {name=l26 sig_type=std_logic lab=INP}
C {lab_pin.sym} 270 -940 0 1 {name=l27 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 130 -920 0 0 {name=l28 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 130 -900 0 0 {name=l29 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 130 -880 0 0 {name=l31 sig_type=std_logic lab=pwp}
C {lab_pin.sym} 270 -920 0 1 {name=l30 sig_type=std_logic lab=nwp}
T {units=22: 22 times the 50 fF unit, so R C matches the SA branch} 270 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -900 0 0 {name=MRp1 L=0.15 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -870 0 1 {name=l32 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 480 -900 0 0 {name=l33 sig_type=std_logic lab=upb1}
C {lab_pin.sym} 520 -930 0 1 {name=l34 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 520 -900 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {18 um: 0.18 kOhm from REFP at 1.3 V, tau 0.2 ns with 1.1 pF} 570 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -900 0 0 {name=MNp1 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -930 0 1 {name=l36 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 730 -900 0 0 {name=l37 sig_type=std_logic lab=dna1}
C {lab_pin.sym} 770 -870 0 1 {name=l38 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 770 -900 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {9 um: 0.13 kOhm to REFN at 0.3 V} 820 -920 0 0 0.2 0.2 {}
C {sampler.sym} 1000 -900 0 0 {name=xszp1 units=9}
C {lab_pin.sym} 930 -920 0 0 {name=l40 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1070 -920 0 1 {name=l41 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 930 -900 0 0 {name=l42 sig_type=std_logic lab=mida1}
C {lab_pin.sym} 930 -880 0 0 {name=l43 sig_type=std_logic lab=midb1}
C {lab_pin.sym} 1070 -900 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 -880 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {units=9: VCM at mid-supply needs both halves, scaled with the unit} 1070 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -640 0 0 {name=Cp2 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -670 0 1 {name=l46 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 0 -610 0 1 {name=l47 sig_type=std_logic lab=bp2}
C {input_sampler.sym} 200 -640 0 0 {name=xsip2 units=22}
C {lab_pin.sym} 130 -680 0 0 {name=l48 sig_type=std_logic lab=INP}
C {lab_pin.sym} 270 -680 0 1 {name=l49 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 130 -660 0 0 {name=l50 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 130 -640 0 0 {name=l51 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 130 -620 0 0 {name=l53 sig_type=std_logic lab=pwp}
C {lab_pin.sym} 270 -660 0 1 {name=l52 sig_type=std_logic lab=nwp}
C {sky130_fd_pr/pfet_01v8.sym} 500 -640 0 0 {name=MRp2 L=0.15 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -610 0 1 {name=l54 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 480 -640 0 0 {name=l55 sig_type=std_logic lab=upb2}
C {lab_pin.sym} 520 -670 0 1 {name=l56 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 520 -640 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 -640 0 0 {name=MNp2 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -670 0 1 {name=l58 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 730 -640 0 0 {name=l59 sig_type=std_logic lab=dna2}
C {lab_pin.sym} 770 -610 0 1 {name=l60 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 770 -640 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sampler.sym} 1000 -640 0 0 {name=xszp2 units=9}
C {lab_pin.sym} 930 -660 0 0 {name=l62 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1070 -660 0 1 {name=l63 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 930 -640 0 0 {name=l64 sig_type=std_logic lab=mida2}
C {lab_pin.sym} 930 -620 0 0 {name=l65 sig_type=std_logic lab=midb2}
C {lab_pin.sym} 1070 -640 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 -620 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -380 0 0 {name=Cp3 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -410 0 1 {name=l68 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 0 -350 0 1 {name=l69 sig_type=std_logic lab=bp3}
C {input_sampler.sym} 200 -380 0 0 {name=xsip3 units=22}
C {lab_pin.sym} 130 -420 0 0 {name=l70 sig_type=std_logic lab=INP}
C {lab_pin.sym} 270 -420 0 1 {name=l71 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 130 -400 0 0 {name=l72 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 130 -380 0 0 {name=l73 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 130 -360 0 0 {name=l75 sig_type=std_logic lab=pwp}
C {lab_pin.sym} 270 -400 0 1 {name=l74 sig_type=std_logic lab=nwp}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=MRp3 L=0.15 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -350 0 1 {name=l76 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 480 -380 0 0 {name=l77 sig_type=std_logic lab=upb3}
C {lab_pin.sym} 520 -410 0 1 {name=l78 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 520 -380 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 -380 0 0 {name=MNp3 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -410 0 1 {name=l80 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 730 -380 0 0 {name=l81 sig_type=std_logic lab=dna3}
C {lab_pin.sym} 770 -350 0 1 {name=l82 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 770 -380 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sampler.sym} 1000 -380 0 0 {name=xszp3 units=9}
C {lab_pin.sym} 930 -400 0 0 {name=l84 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1070 -400 0 1 {name=l85 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 930 -380 0 0 {name=l86 sig_type=std_logic lab=mida3}
C {lab_pin.sym} 930 -360 0 0 {name=l87 sig_type=std_logic lab=midb3}
C {lab_pin.sym} 1070 -380 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 -360 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=Cpf model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 1 {name=l90 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 0 -90 0 1 {name=l91 sig_type=std_logic lab=bpf}
C {input_sampler.sym} 200 -120 0 0 {name=xsipf units=22}
C {lab_pin.sym} 130 -160 0 0 {name=l92 sig_type=std_logic lab=INP}
C {lab_pin.sym} 270 -160 0 1 {name=l93 sig_type=std_logic lab=bpf}
C {lab_pin.sym} 130 -140 0 0 {name=l94 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 130 -120 0 0 {name=l95 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 130 -100 0 0 {name=l97 sig_type=std_logic lab=pwp}
C {lab_pin.sym} 270 -140 0 1 {name=l96 sig_type=std_logic lab=nwp}
C {sampler.sym} 500 -120 0 0 {name=xsfp units=22}
C {lab_pin.sym} 430 -140 0 0 {name=l98 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 570 -140 0 1 {name=l99 sig_type=std_logic lab=bpf}
C {lab_pin.sym} 430 -120 0 0 {name=l100 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 430 -100 0 0 {name=l101 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 570 -120 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 -100 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {units=22: 0.1 ns with 1.1 pF, far inside the loop bandwidth} 570 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 140 0 0 {name=MTp L=0.15 W=26.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l104 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -20 140 0 0 {name=l105 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 20 170 0 1 {name=l106 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 140 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {lvt, 26.4 um: about 0.25 ns with 4.4 pF at ss, -40 C, 1.62 V, close to the SA branch. Its channel charge splits with the input-dependent sampler resistance, so it grows only with the units} 70 120 0 0 0.2 0.2 {}
C {sampler.sym} 300 140 0 0 {name=xsop units=21}
C {lab_pin.sym} 230 120 0 0 {name=l108 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 370 120 0 1 {name=l109 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 230 140 0 0 {name=l110 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 230 160 0 0 {name=l111 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 370 140 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 160 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {units=21, a third more with the OTA's output current: holds the output within 32 mV of VCM until phi2 at ss, -40 C, 1.62 V} 370 120 0 0 0.2 0.2 {}
C {capa.sym} 600 140 0 0 {name=CWp0 m=1 value=16f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 110 0 1 {name=l114 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 600 170 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {wire estimate} 670 120 0 0 0.2 0.2 {}
C {capa.sym} 750 140 0 0 {name=CWp1 m=1 value=32f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 750 110 0 1 {name=l116 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 750 170 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {wire estimate} 820 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -900 0 0 {name=Cn1 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -930 0 1 {name=l118 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1400 -870 0 1 {name=l119 sig_type=std_logic lab=bn1}
C {input_sampler.sym} 1600 -900 0 0 {name=xsin1 units=22}
C {lab_pin.sym} 1530 -940 0 0 {name=l120 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1670 -940 0 1 {name=l121 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 1530 -920 0 0 {name=l122 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1530 -900 0 0 {name=l123 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1530 -880 0 0 {name=l125 sig_type=std_logic lab=pwn}
C {lab_pin.sym} 1670 -920 0 1 {name=l124 sig_type=std_logic lab=nwn}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -900 0 0 {name=MRn1 L=0.15 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -870 0 1 {name=l126 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 1880 -900 0 0 {name=l127 sig_type=std_logic lab=dnb1}
C {lab_pin.sym} 1920 -930 0 1 {name=l128 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1920 -900 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -900 0 0 {name=MNn1 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -930 0 1 {name=l130 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 2130 -900 0 0 {name=l131 sig_type=std_logic lab=upa1}
C {lab_pin.sym} 2170 -870 0 1 {name=l132 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 2170 -900 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sampler.sym} 2400 -900 0 0 {name=xszn1 units=9}
C {lab_pin.sym} 2330 -920 0 0 {name=l134 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2470 -920 0 1 {name=l135 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 2330 -900 0 0 {name=l136 sig_type=std_logic lab=mida1}
C {lab_pin.sym} 2330 -880 0 0 {name=l137 sig_type=std_logic lab=midb1}
C {lab_pin.sym} 2470 -900 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2470 -880 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -640 0 0 {name=Cn2 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -670 0 1 {name=l140 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1400 -610 0 1 {name=l141 sig_type=std_logic lab=bn2}
C {input_sampler.sym} 1600 -640 0 0 {name=xsin2 units=22}
C {lab_pin.sym} 1530 -680 0 0 {name=l142 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1670 -680 0 1 {name=l143 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 1530 -660 0 0 {name=l144 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1530 -640 0 0 {name=l145 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1530 -620 0 0 {name=l147 sig_type=std_logic lab=pwn}
C {lab_pin.sym} 1670 -660 0 1 {name=l146 sig_type=std_logic lab=nwn}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -640 0 0 {name=MRn2 L=0.15 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -610 0 1 {name=l148 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 1880 -640 0 0 {name=l149 sig_type=std_logic lab=dnb2}
C {lab_pin.sym} 1920 -670 0 1 {name=l150 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1920 -640 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -640 0 0 {name=MNn2 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -670 0 1 {name=l152 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 2130 -640 0 0 {name=l153 sig_type=std_logic lab=upa2}
C {lab_pin.sym} 2170 -610 0 1 {name=l154 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 2170 -640 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sampler.sym} 2400 -640 0 0 {name=xszn2 units=9}
C {lab_pin.sym} 2330 -660 0 0 {name=l156 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2470 -660 0 1 {name=l157 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 2330 -640 0 0 {name=l158 sig_type=std_logic lab=mida2}
C {lab_pin.sym} 2330 -620 0 0 {name=l159 sig_type=std_logic lab=midb2}
C {lab_pin.sym} 2470 -640 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2470 -620 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -380 0 0 {name=Cn3 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -410 0 1 {name=l162 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1400 -350 0 1 {name=l163 sig_type=std_logic lab=bn3}
C {input_sampler.sym} 1600 -380 0 0 {name=xsin3 units=22}
C {lab_pin.sym} 1530 -420 0 0 {name=l164 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1670 -420 0 1 {name=l165 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 1530 -400 0 0 {name=l166 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1530 -380 0 0 {name=l167 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1530 -360 0 0 {name=l169 sig_type=std_logic lab=pwn}
C {lab_pin.sym} 1670 -400 0 1 {name=l168 sig_type=std_logic lab=nwn}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -380 0 0 {name=MRn3 L=0.15 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -350 0 1 {name=l170 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 1880 -380 0 0 {name=l171 sig_type=std_logic lab=dnb3}
C {lab_pin.sym} 1920 -410 0 1 {name=l172 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1920 -380 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -380 0 0 {name=MNn3 L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -410 0 1 {name=l174 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 2130 -380 0 0 {name=l175 sig_type=std_logic lab=upa3}
C {lab_pin.sym} 2170 -350 0 1 {name=l176 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 2170 -380 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sampler.sym} 2400 -380 0 0 {name=xszn3 units=9}
C {lab_pin.sym} 2330 -400 0 0 {name=l178 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2470 -400 0 1 {name=l179 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 2330 -380 0 0 {name=l180 sig_type=std_logic lab=mida3}
C {lab_pin.sym} 2330 -360 0 0 {name=l181 sig_type=std_logic lab=midb3}
C {lab_pin.sym} 2470 -380 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2470 -360 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -120 0 0 {name=Cnf model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -150 0 1 {name=l184 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1400 -90 0 1 {name=l185 sig_type=std_logic lab=bnf}
C {input_sampler.sym} 1600 -120 0 0 {name=xsinf units=22}
C {lab_pin.sym} 1530 -160 0 0 {name=l186 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1670 -160 0 1 {name=l187 sig_type=std_logic lab=bnf}
C {lab_pin.sym} 1530 -140 0 0 {name=l188 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1530 -120 0 0 {name=l189 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1530 -100 0 0 {name=l191 sig_type=std_logic lab=pwn}
C {lab_pin.sym} 1670 -140 0 1 {name=l190 sig_type=std_logic lab=nwn}
C {sampler.sym} 1900 -120 0 0 {name=xsfn units=22}
C {lab_pin.sym} 1830 -140 0 0 {name=l192 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1970 -140 0 1 {name=l193 sig_type=std_logic lab=bnf}
C {lab_pin.sym} 1830 -120 0 0 {name=l194 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1830 -100 0 0 {name=l195 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1970 -120 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1970 -100 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 140 0 0 {name=MTn L=0.15 W=26.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l198 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1380 140 0 0 {name=l199 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 1420 170 0 1 {name=l200 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1420 140 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {sampler.sym} 1700 140 0 0 {name=xson units=21}
C {lab_pin.sym} 1630 120 0 0 {name=l202 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1770 120 0 1 {name=l203 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1630 140 0 0 {name=l204 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1630 160 0 0 {name=l205 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1770 140 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 160 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 140 0 0 {name=CWn0 m=1 value=16f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 110 0 1 {name=l208 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2000 170 0 1 {name=l209 sig_type=std_logic lab=VSS}
T {wire estimate} 2070 120 0 0 0.2 0.2 {}
C {capa.sym} 2150 140 0 0 {name=CWn1 m=1 value=32f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2150 110 0 1 {name=l210 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2150 170 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {wire estimate} 2220 120 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 660 0 0 {name=xgu1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 640 0 0 {name=l212 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -60 680 0 0 {name=l213 sig_type=std_logic lab=UP1}
C {lab_pin.sym} 60 660 0 1 {name=l214 sig_type=std_logic lab=upb1}
T {P side REFP and N side REFN for D >= k} 70 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 250 660 0 0 {name=xiu1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 660 0 0 {name=l215 sig_type=std_logic lab=upb1}
C {lab_pin.sym} 290 660 0 1 {name=l216 sig_type=std_logic lab=upa1}
C {sky130_stdcells/nand2_1.sym} 500 660 0 0 {name=xgd1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 640 0 0 {name=l217 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 440 680 0 0 {name=l218 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 560 660 0 1 {name=l219 sig_type=std_logic lab=dnb1}
T {N side REFP and P side REFN for D <= -k} 570 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 750 660 0 0 {name=xid1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 660 0 0 {name=l220 sig_type=std_logic lab=dnb1}
C {lab_pin.sym} 790 660 0 1 {name=l221 sig_type=std_logic lab=dna1}
C {sky130_stdcells/nor2_1.sym} 1000 660 0 0 {name=xgz1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 640 0 0 {name=l222 sig_type=std_logic lab=UP1}
C {lab_pin.sym} 940 680 0 0 {name=l223 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1060 660 0 1 {name=l224 sig_type=std_logic lab=zero1}
T {VCM on both sides otherwise} 1070 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1250 660 0 0 {name=xgm1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1190 640 0 0 {name=l225 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1190 680 0 0 {name=l226 sig_type=std_logic lab=zero1}
C {lab_pin.sym} 1310 660 0 1 {name=l227 sig_type=std_logic lab=midb1}
C {sky130_stdcells/inv_1.sym} 1500 660 0 0 {name=xim1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 660 0 0 {name=l228 sig_type=std_logic lab=midb1}
C {lab_pin.sym} 1540 660 0 1 {name=l229 sig_type=std_logic lab=mida1}
C {sky130_stdcells/nand2_1.sym} 0 960 0 0 {name=xgu2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 940 0 0 {name=l230 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -60 980 0 0 {name=l231 sig_type=std_logic lab=UP2}
C {lab_pin.sym} 60 960 0 1 {name=l232 sig_type=std_logic lab=upb2}
C {sky130_stdcells/inv_1.sym} 250 960 0 0 {name=xiu2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 960 0 0 {name=l233 sig_type=std_logic lab=upb2}
C {lab_pin.sym} 290 960 0 1 {name=l234 sig_type=std_logic lab=upa2}
C {sky130_stdcells/nand2_1.sym} 500 960 0 0 {name=xgd2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 940 0 0 {name=l235 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 440 980 0 0 {name=l236 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 560 960 0 1 {name=l237 sig_type=std_logic lab=dnb2}
C {sky130_stdcells/inv_1.sym} 750 960 0 0 {name=xid2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 960 0 0 {name=l238 sig_type=std_logic lab=dnb2}
C {lab_pin.sym} 790 960 0 1 {name=l239 sig_type=std_logic lab=dna2}
C {sky130_stdcells/nor2_1.sym} 1000 960 0 0 {name=xgz2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 940 0 0 {name=l240 sig_type=std_logic lab=UP2}
C {lab_pin.sym} 940 980 0 0 {name=l241 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1060 960 0 1 {name=l242 sig_type=std_logic lab=zero2}
C {sky130_stdcells/nand2_1.sym} 1250 960 0 0 {name=xgm2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1190 940 0 0 {name=l243 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1190 980 0 0 {name=l244 sig_type=std_logic lab=zero2}
C {lab_pin.sym} 1310 960 0 1 {name=l245 sig_type=std_logic lab=midb2}
C {sky130_stdcells/inv_1.sym} 1500 960 0 0 {name=xim2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 960 0 0 {name=l246 sig_type=std_logic lab=midb2}
C {lab_pin.sym} 1540 960 0 1 {name=l247 sig_type=std_logic lab=mida2}
C {sky130_stdcells/nand2_1.sym} 0 1260 0 0 {name=xgu3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1240 0 0 {name=l248 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -60 1280 0 0 {name=l249 sig_type=std_logic lab=UP3}
C {lab_pin.sym} 60 1260 0 1 {name=l250 sig_type=std_logic lab=upb3}
C {sky130_stdcells/inv_1.sym} 250 1260 0 0 {name=xiu3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 1260 0 0 {name=l251 sig_type=std_logic lab=upb3}
C {lab_pin.sym} 290 1260 0 1 {name=l252 sig_type=std_logic lab=upa3}
C {sky130_stdcells/nand2_1.sym} 500 1260 0 0 {name=xgd3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 1240 0 0 {name=l253 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 440 1280 0 0 {name=l254 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 560 1260 0 1 {name=l255 sig_type=std_logic lab=dnb3}
C {sky130_stdcells/inv_1.sym} 750 1260 0 0 {name=xid3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 1260 0 0 {name=l256 sig_type=std_logic lab=dnb3}
C {lab_pin.sym} 790 1260 0 1 {name=l257 sig_type=std_logic lab=dna3}
C {sky130_stdcells/nor2_1.sym} 1000 1260 0 0 {name=xgz3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 1240 0 0 {name=l258 sig_type=std_logic lab=UP3}
C {lab_pin.sym} 940 1280 0 0 {name=l259 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1060 1260 0 1 {name=l260 sig_type=std_logic lab=zero3}
C {sky130_stdcells/nand2_1.sym} 1250 1260 0 0 {name=xgm3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1190 1240 0 0 {name=l261 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1190 1280 0 0 {name=l262 sig_type=std_logic lab=zero3}
C {lab_pin.sym} 1310 1260 0 1 {name=l263 sig_type=std_logic lab=midb3}
C {sky130_stdcells/inv_1.sym} 1500 1260 0 0 {name=xim3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 1260 0 0 {name=l264 sig_type=std_logic lab=midb3}
C {lab_pin.sym} 1540 1260 0 1 {name=l265 sig_type=std_logic lab=mida3}
T {Sampler wells} 3000 300 0 0 0.4 0.4 {}
T {The input samplers' NMOS sit in a deep n-well, and each pin's p-well and n-well follow the pin while tracking, so neither half has body effect. That removes the conduction gap between the halves at low supply, and the narrow PMOS then keeps the pin capacitance flat with the input level} 3000 340 0 0 0.2 0.2 {}
C {well_switch.sym} 3100 500 0 0 {name=xwp}
C {lab_pin.sym} 3030 460 0 0 {name=l301 sig_type=std_logic lab=INP}
C {lab_pin.sym} 3030 480 0 0 {name=l302 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 3030 500 0 0 {name=l303 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 3170 460 0 1 {name=l304 sig_type=std_logic lab=pwp}
C {lab_pin.sym} 3170 480 0 1 {name=l305 sig_type=std_logic lab=nwp}
C {lab_pin.sym} 3170 500 0 1 {name=l306 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3170 520 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {capa.sym} 3500 500 0 0 {name=CPWP m=1 value=290f footprint=1206 device="junction estimate"}
C {lab_pin.sym} 3500 530 0 0 {name=l308 sig_type=std_logic lab=pwp}
C {lab_pin.sym} 3500 470 0 0 {name=l309 sig_type=std_logic lab=VDD}
T {p-well to deep n-well, estimated for 88 units of 8/0.15 in 4 um fingers: about 800 um2 and 120 um, 290 fF at 0.5 V in the kit's well diode. A linear estimate stands in, because the kit's diodes at -40 C void the operating point of the sweep (MDAC note)} 3560 480 0 0 0.18 0.18 {}
C {capa.sym} 4300 500 0 0 {name=CNWP m=1 value=150f footprint=1206 device="junction estimate"}
C {lab_pin.sym} 4300 530 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4300 470 0 0 {name=l311 sig_type=std_logic lab=nwp}
T {n-well to substrate, estimated at about 500 um2 and 100 um, 150 fF, linear as the p-well's} 4360 480 0 0 0.18 0.18 {}
C {well_switch.sym} 3100 800 0 0 {name=xwn}
C {lab_pin.sym} 3030 760 0 0 {name=l312 sig_type=std_logic lab=INN}
C {lab_pin.sym} 3030 780 0 0 {name=l313 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 3030 800 0 0 {name=l314 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 3170 760 0 1 {name=l315 sig_type=std_logic lab=pwn}
C {lab_pin.sym} 3170 780 0 1 {name=l316 sig_type=std_logic lab=nwn}
C {lab_pin.sym} 3170 800 0 1 {name=l317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3170 820 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {capa.sym} 3500 800 0 0 {name=CPWN m=1 value=290f footprint=1206 device="junction estimate"}
C {lab_pin.sym} 3500 830 0 0 {name=l319 sig_type=std_logic lab=pwn}
C {lab_pin.sym} 3500 770 0 0 {name=l320 sig_type=std_logic lab=VDD}
T {p-well to deep n-well, estimated for 88 units of 8/0.15 in 4 um fingers: about 800 um2 and 120 um, 290 fF at 0.5 V in the kit's well diode. A linear estimate stands in, because the kit's diodes at -40 C void the operating point of the sweep (MDAC note)} 3560 780 0 0 0.18 0.18 {}
C {capa.sym} 4300 800 0 0 {name=CNWN m=1 value=150f footprint=1206 device="junction estimate"}
C {lab_pin.sym} 4300 830 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4300 770 0 0 {name=l322 sig_type=std_logic lab=nwn}
T {n-well to substrate, estimated at about 500 um2 and 100 um, 150 fF, linear as the p-well's} 4360 780 0 0 0.18 0.18 {}
