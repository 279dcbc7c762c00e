v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -240 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -420 0 0 {name=p3 lab=INP}
C {ipin.sym} -240 -380 0 0 {name=p4 lab=INN}
C {opin.sym} -240 -340 0 0 {name=p5 lab=OUTP}
C {opin.sym} -240 -300 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -240 -260 0 0 {name=p7 lab=VCMFB}
C {ipin.sym} -240 -220 0 0 {name=p8 lab=VBP}
C {ipin.sym} -240 -180 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -240 -140 0 0 {name=p10 lab=VBNC}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTAIL L=0.5 W=88 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {110 uA, 11 fingers of the 8/0.5
bias diode. Regular Vt at 0.5 um
keeps vdsat near 0.1 V, so 0.3 V
is enough at ss, -40 C, 1.62 V} 110 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MINP L=0.5 W=72 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=CASP}
C {lab_pin.sym} 540 -30 0 1 {name=l6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {lvt, 52 uA each, gm 0.70 mS at tt.
72/0.5 keeps each input near 100
fF for beta. Body on VDD lifts
TAIL by about 0.1 V, which the
cascode needs at tt and ff} 630 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MPCP L=1 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 1060 -30 0 1 {name=l10 sig_type=std_logic lab=CASP}
C {lab_pin.sym} 1020 0 0 0 {name=l11 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=CASP}
T {lvt cascode, gate at VBPC, about
VCMI - 0.22 V. Wide for a low
vdsat at 85 C. L=1 because L=2
cost 15 deg of phase margin} 1150 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNCP L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 1580 30 0 1 {name=l14 sig_type=std_logic lab=LOADP}
C {lab_pin.sym} 1540 0 0 0 {name=l15 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {55 uA at 2.75 uA/um, the density
of the VBNC replica} 1670 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MLOADP L=1 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 sig_type=std_logic lab=LOADP}
C {lab_pin.sym} 2100 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 0 0 0 {name=l19 sig_type=std_logic lab=LOADBIAS}
C {lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {L=1 for output resistance and
matching. Vds about 0.3 V from
VBNC, vdsat about 0.15 V} 2190 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=MSENSEP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2620 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 0 0 0 {name=l23 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 2620 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {one finger of the driver (1:20).
Senses the first-stage common mode
at no differential load. The ratio
sets the local loop's gain above the
Miller split, and 1:15 left 53 deg
at ff, -40 C, 1.98 V} 2710 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MDRVP L=0.5 W=160 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 330 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l27 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {lvt common source, 20 fingers of
8/0.5, 238 uA and gm 4.4 mS at tt,
a third more for the 1.84 pF load.
lvt and a low density keep MID
near 0.55 V, which leaves room for
the PMOS cascode} 110 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MSRCP L=0.5 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 540 270 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 300 0 0 {name=l31 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 540 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {regular Vt for output resistance,
16 fingers of 8/0.5, the driver's
ratio. Keeps 0.17 V margin at a
1.3 V output at ss, -40 C, 1.62 V} 630 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 300 0 0 {name=RZP W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 270 0 0 {name=l33 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 1040 330 0 0 {name=l34 sig_type=std_logic lab=ZEROP}
C {lab_pin.sym} 1020 300 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {2.3 kOhm at tt, places the
left-half-plane zero near the
output pole. Seven squares left the
local loop 59 deg at ff, -40 C,
1.98 V with high resistors} 1150 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 300 0 0 {name=CCP model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 270 0 0 {name=l36 sig_type=std_logic lab=ZEROP}
C {lab_pin.sym} 1560 330 0 0 {name=l37 sig_type=std_logic lab=OUTP}
T {0.73 pF. Crossover 24 to 43 MHz
at beta 0.23, and 79 deg of margin
at ff, -40 C, 1.98 V} 1670 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 300 0 0 {name=MINN L=0.5 W=72 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 330 0 1 {name=l38 sig_type=std_logic lab=CASN}
C {lab_pin.sym} 2100 270 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2060 300 0 0 {name=l40 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2100 300 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {lvt, 52 uA each, gm 0.70 mS at tt.
72/0.5 keeps each input near 100
fF for beta. Body on VDD lifts
TAIL by about 0.1 V, which the
cascode needs at tt and ff} 2190 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 300 0 0 {name=MPCN L=1 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l42 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 2620 270 0 1 {name=l43 sig_type=std_logic lab=CASN}
C {lab_pin.sym} 2580 300 0 0 {name=l44 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2620 300 0 1 {name=l45 sig_type=std_logic lab=CASN}
T {lvt cascode, gate at VBPC, about
VCMI - 0.22 V. Wide for a low
vdsat at 85 C. L=1 because L=2
cost 15 deg of phase margin} 2710 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNCN L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l46 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 20 630 0 1 {name=l47 sig_type=std_logic lab=LOADN}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 600 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {55 uA at 2.75 uA/um, the density
of the VBNC replica} 110 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MLOADN L=1 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l50 sig_type=std_logic lab=LOADN}
C {lab_pin.sym} 540 630 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 600 0 0 {name=l52 sig_type=std_logic lab=LOADBIAS}
C {lab_pin.sym} 540 600 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {L=1 for output resistance and
matching. Vds about 0.3 V from
VBNC, vdsat about 0.15 V} 630 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MSENSEN L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l54 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1060 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l56 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 1060 600 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {one finger of the driver (1:20).
Senses the first-stage common mode
at no differential load. The ratio
sets the local loop's gain above the
Miller split, and 1:15 left 53 deg
at ff, -40 C, 1.98 V} 1150 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 600 0 0 {name=MDRVN L=0.5 W=160 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l58 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1580 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 600 0 0 {name=l60 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 1580 600 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {lvt common source, 20 fingers of
8/0.5, 238 uA and gm 4.4 mS at tt,
a third more for the 1.84 pF load.
lvt and a low density keep MID
near 0.55 V, which leaves room for
the PMOS cascode} 1670 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 600 0 0 {name=MSRCN L=0.5 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 630 0 1 {name=l62 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2100 570 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 600 0 0 {name=l64 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 2100 600 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {regular Vt for output resistance,
16 fingers of 8/0.5, the driver's
ratio. Keeps 0.17 V margin at a
1.3 V output at ss, -40 C, 1.62 V} 2190 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 600 0 0 {name=RZN W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 570 0 0 {name=l66 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 2600 630 0 0 {name=l67 sig_type=std_logic lab=ZERON}
C {lab_pin.sym} 2580 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {2.3 kOhm at tt, places the
left-half-plane zero near the
output pole. Seven squares left the
local loop 59 deg at ff, -40 C,
1.98 V with high resistors} 2710 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CCN model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l69 sig_type=std_logic lab=ZERON}
C {lab_pin.sym} 0 930 0 0 {name=l70 sig_type=std_logic lab=OUTN}
T {0.73 pF. Crossover 24 to 43 MHz
at beta 0.23, and 79 deg of margin
at ff, -40 C, 1.98 V} 110 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 900 0 0 {name=MSDIODE L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l71 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 540 870 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 900 0 0 {name=l73 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 540 900 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {lvt mirror of the sense current,
27.5 uA. L=1 keeps the mirror
error small across the 0.5 V drain
difference} 630 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 900 0 0 {name=MSMIRROR L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l75 sig_type=std_logic lab=LOADBIAS}
C {lab_pin.sym} 1060 870 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 900 0 0 {name=l77 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1060 900 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {copy of the sense current into the
load diode} 1150 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=MLDIODE L=1 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l79 sig_type=std_logic lab=LOADBIAS}
C {lab_pin.sym} 1580 930 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 900 0 0 {name=l81 sig_type=std_logic lab=LOADBIAS}
C {lab_pin.sym} 1580 900 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {half of one load (1:2). Closes the
first-stage common-mode loop} 1670 860 0 0 0.2 0.2 {}
C {capa.sym} 2080 900 0 0 {name=CWOUTP m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2080 870 0 0 {name=l83 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2080 930 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {wire estimate} 2190 860 0 0 0.2 0.2 {}
C {capa.sym} 2600 900 0 0 {name=CWOUTN m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2600 870 0 0 {name=l85 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2600 930 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {wire estimate} 2710 860 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=CWMIDP m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1170 0 0 {name=l87 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 0 1230 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {wire estimate} 110 1160 0 0 0.2 0.2 {}
C {capa.sym} 520 1200 0 0 {name=CWMIDN m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 1170 0 0 {name=l89 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 520 1230 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {wire estimate} 630 1160 0 0 0.2 0.2 {}
C {capa.sym} 1040 1200 0 0 {name=CWTAIL m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 1170 0 0 {name=l91 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1040 1230 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {wire estimate} 1150 1160 0 0 0.2 0.2 {}
C {capa.sym} 1560 1200 0 0 {name=CWVCMFB m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1560 1170 0 0 {name=l93 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 1560 1230 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {wire estimate} 1670 1160 0 0 0.2 0.2 {}
