v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: StrongARM, lvt PMOS input, SR latch output} 0 -260 0 0 0.50 0.50 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 0 0 0 {name=p5 lab=CLK}
C {opin.sym} -300 40 0 0 {name=p6 lab=Q}
C {opin.sym} -300 80 0 0 {name=p7 lab=QN}
C {opin.sym} -300 120 0 0 {name=p8 lab=READY}
C {sky130_stdcells/inv_4.sym} 260 0 0 0 {name=xck VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 300 0 0 1 {name=l2 sig_type=std_logic lab=CLKB}
T {drives the tail and four reset gates} 200 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MT
W=24
L=0.15
nf=4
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
C {lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 200 0 0 {name=l4 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l6 sig_type=std_logic lab=VDD}
T {tail: 24 um charges the extracted TAIL and pair drains quickly} 290 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 200 0 0 {name=MIP
W=28
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 230 0 1 {name=l7 sig_type=std_logic lab=DN}
C {lab_pin.sym} 600 200 0 0 {name=l8 sig_type=std_logic lab=INP}
C {lab_pin.sym} 640 170 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 640 200 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {W.L = 9.8 um2 keeps the offset, L at the lvt minimum for drive} 710 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=MIN
W=28
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 230 0 1 {name=l11 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1020 200 0 0 {name=l12 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1060 170 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 200 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {matched to MIP} 1130 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MLPP
W=8
L=0.15
nf=2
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
C {lab_pin.sym} 220 430 0 1 {name=l15 sig_type=std_logic lab=OP}
C {lab_pin.sym} 180 400 0 0 {name=l16 sig_type=std_logic lab=ON}
C {lab_pin.sym} 220 370 0 1 {name=l17 sig_type=std_logic lab=DP}
C {lab_pin.sym} 220 400 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {8 um: regenerates against the extracted OP wiring} 290 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=MLPN
W=8
L=0.15
nf=2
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
C {lab_pin.sym} 640 430 0 1 {name=l19 sig_type=std_logic lab=ON}
C {lab_pin.sym} 600 400 0 0 {name=l20 sig_type=std_logic lab=OP}
C {lab_pin.sym} 640 370 0 1 {name=l21 sig_type=std_logic lab=DN}
C {lab_pin.sym} 640 400 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {matched to MLPP} 710 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MLNP
W=3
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
C {lab_pin.sym} 1060 370 0 1 {name=l23 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1020 400 0 0 {name=l24 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1060 430 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 400 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {lvt: well on at the undecided level at ss, -40 C} 1130 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 400 0 0 {name=MLNN
W=3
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
C {lab_pin.sym} 1480 370 0 1 {name=l27 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1440 400 0 0 {name=l28 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1480 430 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {matched to MLNP} 1550 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MRDP
W=2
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
C {lab_pin.sym} 220 570 0 1 {name=l31 sig_type=std_logic lab=DP}
C {lab_pin.sym} 180 600 0 0 {name=l32 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 630 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {clears the large pair drains, reset 0.34 ns at ss, -40 C} 290 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=MRDN
W=2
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
C {lab_pin.sym} 640 570 0 1 {name=l35 sig_type=std_logic lab=DN}
C {lab_pin.sym} 600 600 0 0 {name=l36 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 640 630 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 600 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {matched to MRDP} 710 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MROP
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
C {lab_pin.sym} 1060 570 0 1 {name=l39 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1020 600 0 0 {name=l40 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1060 630 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {clears the outputs, reset 0.34 ns at ss, -40 C} 1130 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 600 0 0 {name=MRON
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
C {lab_pin.sym} 1480 570 0 1 {name=l43 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1440 600 0 0 {name=l44 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1480 630 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 600 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {matched to MROP} 1550 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MDPP
W=4
L=0.15
nf=2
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
C {lab_pin.sym} 220 830 0 1 {name=l47 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 180 800 0 0 {name=l48 sig_type=std_logic lab=OP}
C {lab_pin.sym} 220 770 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 800 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {4:1 against MDPN: trips above the undecided output level} 290 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=MDPN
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
C {lab_pin.sym} 640 770 0 1 {name=l51 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 600 800 0 0 {name=l52 sig_type=std_logic lab=OP}
C {lab_pin.sym} 640 830 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 800 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {1:4 against MDPP, sets the high trip, pulls OPB down} 710 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MDNP
W=4
L=0.15
nf=2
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
C {lab_pin.sym} 1060 830 0 1 {name=l55 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1020 800 0 0 {name=l56 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1060 770 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 800 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {matched to MDPP, so both outputs see the same load} 1130 830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 800 0 0 {name=MDNN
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
C {lab_pin.sym} 1480 770 0 1 {name=l59 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1440 800 0 0 {name=l60 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1480 830 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 800 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {matched to MDPN} 1550 830 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_1.sym} 260 1000 0 0 {name=xq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 200 980 0 0 {name=l63 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 200 1020 0 0 {name=l64 sig_type=std_logic lab=QN}
C {lab_pin.sym} 320 1000 0 1 {name=l65 sig_type=std_logic lab=Q}
T {SR latch: set by OP} 200 1040 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_1.sym} 680 1000 0 0 {name=xqn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 620 980 0 0 {name=l66 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 620 1020 0 0 {name=l67 sig_type=std_logic lab=Q}
C {lab_pin.sym} 740 1000 0 1 {name=l68 sig_type=std_logic lab=QN}
T {SR latch: reset by ON} 620 1040 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_1.sym} 1100 1000 0 0 {name=xready VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 980 0 0 {name=l69 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1040 1020 0 0 {name=l70 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1160 1000 0 1 {name=l71 sig_type=std_logic lab=READY}
T {high once either output has passed the trip} 1040 1040 0 0 0.18 0.18 {}
