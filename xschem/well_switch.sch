v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {well_switch: ties the sampler wells of one input pin to the pin while tracking, to the rails while holding} 0 -360 0 0 0.5 0.5 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=CK}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=CKB}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=PW}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=NW}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p7 lab=VSS}
T {p-well of the sampler NMOS} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MPN L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 sig_type=std_logic lab=PW}
C {lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=CK}
C {lab_pin.sym} 120 -70 0 1 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {lvt 4/0.15 with MPP: the well follows the pin within 30 mV at full slope, ss, -40 C, 1.62 V} 190 -120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 0 {name=MPP L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l5 sig_type=std_logic lab=PW}
C {lab_pin.sym} 480 -100 0 0 {name=l6 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 520 -130 0 1 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 520 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {carries the top of the range} 590 -120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MPOFF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l9 sig_type=std_logic lab=PW}
C {lab_pin.sym} 880 -100 0 0 {name=l10 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 920 -70 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {grounds the well while holding, long before PHI2 moves the bottom plates} 990 -120 0 0 0.18 0.18 {}
T {n-well of the sampler PMOS} 0 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=MNN L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l13 sig_type=std_logic lab=NW}
C {lab_pin.sym} 80 200 0 0 {name=l14 sig_type=std_logic lab=CK}
C {lab_pin.sym} 120 230 0 1 {name=l15 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {lvt 4/0.15 with MNP, as for the p-well} 190 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=MNP L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l17 sig_type=std_logic lab=NW}
C {lab_pin.sym} 480 200 0 0 {name=l18 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 520 170 0 1 {name=l19 sig_type=std_logic lab=IN}
C {lab_pin.sym} 520 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {carries the top of the range} 590 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MNOFF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l21 sig_type=std_logic lab=NW}
C {lab_pin.sym} 880 200 0 0 {name=l22 sig_type=std_logic lab=CK}
C {lab_pin.sym} 920 170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {lifts the well to VDD while holding} 990 180 0 0 0.18 0.18 {}
