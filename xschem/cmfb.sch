v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -460 0 0 {name=p1 lab=VDD}
C {iopin.sym} -240 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -380 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -240 -340 0 0 {name=p4 lab=OUTN}
C {opin.sym} -240 -300 0 0 {name=p5 lab=VCMFB}
C {ipin.sym} -240 -260 0 0 {name=p6 lab=VCM}
C {ipin.sym} -240 -220 0 0 {name=p7 lab=VCMREF}
C {ipin.sym} -240 -180 0 0 {name=p8 lab=RST}
C {ipin.sym} -240 -140 0 0 {name=p9 lab=RSTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CHOLDP model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=HOLDP}
T {200 fF. With 0.66 pF of source
gates on VCMFB the common-mode
feedback factor is 0.37} 110 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MONP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l3 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 540 30 0 1 {name=l4 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 0 0 0 {name=l5 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 540 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {lvt: regular-Vt gates leave both
halves off near 0.8 V at ss, -40
C, 1.62 V} 630 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MOPP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l7 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 1060 -30 0 1 {name=l8 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1060 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {lvt half of the output switch,
4/0.35 (lvt minimum length)} 1150 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MCNP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l11 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 1580 30 0 1 {name=l12 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1540 0 0 0 {name=l13 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1580 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {lvt, loads the hold capacitor to
VCM during reset} 1670 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MCPP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l15 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 2100 -30 0 1 {name=l16 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2060 0 0 0 {name=l17 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2100 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {lvt half of the VCM switch} 2190 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CHOLDN model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l19 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 2600 30 0 0 {name=l20 sig_type=std_logic lab=HOLDN}
T {200 fF. With 0.66 pF of source
gates on VCMFB the common-mode
feedback factor is 0.37} 2710 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MONN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 20 330 0 1 {name=l22 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 300 0 0 {name=l23 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {lvt: regular-Vt gates leave both
halves off near 0.8 V at ss, -40
C, 1.62 V} 110 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 300 0 0 {name=MOPN L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l25 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 540 270 0 1 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 300 0 0 {name=l27 sig_type=std_logic lab=RST}
C {lab_pin.sym} 540 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {lvt half of the output switch,
4/0.35 (lvt minimum length)} 630 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 300 0 0 {name=MCNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l29 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 1060 330 0 1 {name=l30 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1020 300 0 0 {name=l31 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1060 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {lvt, loads the hold capacitor to
VCM during reset} 1150 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 300 0 0 {name=MCPN L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l33 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 1580 270 0 1 {name=l34 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1540 300 0 0 {name=l35 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1580 300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {lvt half of the VCM switch} 1670 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 300 0 0 {name=MRN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l37 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 2100 330 0 1 {name=l38 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 2060 300 0 0 {name=l39 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2100 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {small, VCMFB is about 1.1 pF, so
injection stays under 1 mV} 2190 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=MRP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l41 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 2620 270 0 1 {name=l42 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 2580 300 0 0 {name=l43 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2620 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {small, cancels part of the NMOS
injection} 2710 260 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=CWVCMFB m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 570 0 0 {name=l45 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 0 630 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {wire estimate} 110 560 0 0 0.2 0.2 {}
