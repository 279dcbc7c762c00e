v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_delay: late rising edge, early falling edge} 0 -260 0 0 0.50 0.50 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=VBN}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=IN}
C {opin.sym} -300 0 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1
W=0.42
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
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=RAMP1}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {fast pull-up: the falling edge passes at once} 290 30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MN1
W=0.42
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
C {lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=RAMP1}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=STARVE1}
C {lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum switch: MS1 sets the current} 710 30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MS1
W=0.85
L=1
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
C {lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=STARVE1}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {0.85/4 of the 4/1 bias diode, 1.44 uA at ss_cold to 1.79 uA at tt: sets the slope of RAMP1 with the layout capacitance of xi1, DAC settles after the routed logic's late bits} 1130 30 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 1520 0 0 0 {name=xi1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1480 0 0 0 {name=l13 sig_type=std_logic lab=RAMP1}
C {lab_pin.sym} 1560 0 0 1 {name=l14 sig_type=std_logic lab=MID}
T {smallest load on RAMP1} 1460 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP2
W=0.42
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
C {lab_pin.sym} 220 230 0 1 {name=l15 sig_type=std_logic lab=RAMP2}
C {lab_pin.sym} 180 200 0 0 {name=l16 sig_type=std_logic lab=MID}
C {lab_pin.sym} 220 170 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {fast pull-up, as MP1} 290 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=MN2
W=0.42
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
C {lab_pin.sym} 640 170 0 1 {name=l19 sig_type=std_logic lab=RAMP2}
C {lab_pin.sym} 600 200 0 0 {name=l20 sig_type=std_logic lab=MID}
C {lab_pin.sym} 640 230 0 1 {name=l21 sig_type=std_logic lab=STARVE2}
C {lab_pin.sym} 640 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {minimum switch, as MN1} 710 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MS2
W=0.85
L=1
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
C {lab_pin.sym} 1060 170 0 1 {name=l23 sig_type=std_logic lab=STARVE2}
C {lab_pin.sym} 1020 200 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 230 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {matched to MS1} 1130 230 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 1520 200 0 0 {name=xi2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1480 200 0 0 {name=l27 sig_type=std_logic lab=RAMP2}
C {lab_pin.sym} 1560 200 0 1 {name=l28 sig_type=std_logic lab=LATE}
T {smallest load on RAMP2} 1460 240 0 0 0.18 0.18 {}
C {sky130_stdcells/and2_1.sym} 260 400 0 0 {name=xout VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 200 380 0 0 {name=l29 sig_type=std_logic lab=IN}
C {lab_pin.sym} 200 420 0 0 {name=l30 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 320 400 0 1 {name=l31 sig_type=std_logic lab=OUT}
T {OUT rises with LATE, falls with IN} 200 440 0 0 0.18 0.18 {}
