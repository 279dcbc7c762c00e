v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -1360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -1320 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 40 -1280 0 0 {name=p4 lab=DONE}
C {devices/opin.sym} 40 -1240 0 0 {name=p5 lab=PHI1}
C {devices/opin.sym} 40 -1200 0 0 {name=p6 lab=PHI1B}
C {devices/opin.sym} 40 -1160 0 0 {name=p7 lab=PHI1E}
C {devices/opin.sym} 40 -1120 0 0 {name=p8 lab=PHI1EB}
C {devices/opin.sym} 40 -1080 0 0 {name=p9 lab=PHI2}
C {devices/opin.sym} 40 -1040 0 0 {name=p10 lab=PHI2B}
T {Phase logic} 240 -1520 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 300 -1400 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -1400 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 340 -1400 0 1 {name=l2 sig_type=std_logic lab=clk_n}
T {inv_2 buffers CLK and restores the 1 ns edge from the 50 ohm source} 240 -1350 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 300 -600 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -600 0 0 {name=l3 sig_type=std_logic lab=PHI2}
C {devices/lab_pin.sym} 340 -600 0 1 {name=l4 sig_type=std_logic lab=amplify_delayed}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 300 -500 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -500 0 0 {name=l105 sig_type=std_logic lab=amplify_delayed}
C {devices/lab_pin.sym} 340 -500 0 1 {name=l106 sig_type=std_logic lab=amplify_held}
T {clkdlybuf4s50_1 and clkdlybuf4s25_1 hold PHI1 and PHI1E off after the loaded PHI2 falls, 0.53 ns at ff_cold} 240 -450 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_4.sym} 300 -1200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -1220 0 0 {name=l5 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 240 -1180 0 0 {name=l6 sig_type=std_logic lab=amplify_held}
C {devices/lab_pin.sym} 360 -1200 0 1 {name=l7 sig_type=std_logic lab=early}
T {nor2_4 starts PHI1E while CLK is high and PHI2 is low, and drives a splitter and the delay cell} 240 -1150 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s18_2.sym} 300 -1000 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -1000 0 0 {name=l8 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 340 -1000 0 1 {name=l9 sig_type=std_logic lab=late}
T {clkdlybuf4s18_2 makes PHI1 fall 0.92 ns after PHI1E at ss_cold and 0.50 ns at ff_cold, so the input switches open last. A longer delay here adds to the conversion time} 240 -950 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_2.sym} 300 -800 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -840 0 0 {name=l10 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 240 -800 0 0 {name=l11 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 240 -760 0 0 {name=l12 sig_type=std_logic lab=PHI1B}
C {devices/lab_pin.sym} 360 -800 0 1 {name=l13 sig_type=std_logic lab=amplify_n}
T {nand3_2 starts PHI2 while CLK is low, DONE is high and PHI1 is low} 240 -750 0 0 0.2 0.2 {}
T {Hold of PHI2} 640 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -820 0 0 {name=Mh1
L=2
W=0.42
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
C {devices/lab_pin.sym} 720 -850 0 1 {name=lMh1d sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 680 -820 0 0 {name=lMh1g sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 720 -790 0 1 {name=lMh1s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -820 0 1 {name=lMh1b sig_type=std_logic lab=VDD}
T {W 0.42 / L 2 charges hold_n slowly after CLK rises, 2.6 ns at ff, -40 C, 1.98 V and 7.5 ns at ss} 760 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=Mh2
L=0.15
W=1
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
C {devices/lab_pin.sym} 720 -730 0 1 {name=lMh2d sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 680 -700 0 0 {name=lMh2g sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 720 -670 0 1 {name=lMh2s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -700 0 1 {name=lMh2b sig_type=std_logic lab=VSS}
T {W 1 resets hold_n within 0.3 ns after CLK falls} 760 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -760 0 0 {name=Ch model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -790 0 0 {name=lCht sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=lChb sig_type=std_logic lab=VSS}
T {3 x 3 um sets the hold with Mh1} 1040 -760 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1200 -760 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 -760 0 0 {name=l101 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1240 -760 0 1 {name=l102 sig_type=std_logic lab=clk_late}
T {PHI2 must fall at least 1.5 ns after a following stage on inverted CLK samples, d after CLK rises, so its CLK input is held by a starved stage} 640 -620 0 0 0.2 0.2 {}
T {PHI1E and PHI1EB from early} 1380 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1400 0 0 {name=Me1
L=0.15
W=4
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
C {devices/lab_pin.sym} 1420 -1370 0 1 {name=l14 sig_type=std_logic lab=early_inv}
C {devices/lab_pin.sym} 1380 -1400 0 0 {name=l15 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1420 -1430 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -1400 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {W 2 / 4 pre-driver with a fan-out of 8 into the output pair} 1460 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1250 0 0 {name=Me2
L=0.15
W=2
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
C {devices/lab_pin.sym} 1420 -1280 0 1 {name=l18 sig_type=std_logic lab=early_inv}
C {devices/lab_pin.sym} 1380 -1250 0 0 {name=l19 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1420 -1220 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -1250 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {W 2 / 4 pre-driver with a fan-out of 8 into the output pair} 1460 -1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1050 0 0 {name=Me3
L=0.15
W=1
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
C {devices/lab_pin.sym} 1420 -1080 0 1 {name=l22 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1380 -1050 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -1020 0 1 {name=l24 sig_type=std_logic lab=early_pass}
C {devices/lab_pin.sym} 1420 -1050 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {W 1 / 10 always-on pass gate, keeps PHI1EB within 60 ps of PHI1E on both edges at ss_cold} 1460 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=Me4
L=0.15
W=10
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
C {devices/lab_pin.sym} 1420 -870 0 1 {name=l26 sig_type=std_logic lab=early_pass}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -930 0 1 {name=l28 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1420 -900 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {W 1 / 10 always-on pass gate, keeps PHI1EB within 60 ps of PHI1E on both edges at ss_cold} 1460 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1400 0 0 {name=Me5
L=0.15
W=32
nf=8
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
C {devices/lab_pin.sym} 2120 -1370 0 1 {name=l30 sig_type=std_logic lab=PHI1E}
C {devices/lab_pin.sym} 2080 -1400 0 0 {name=l31 sig_type=std_logic lab=early_inv}
C {devices/lab_pin.sym} 2120 -1430 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -1400 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {W 16 / 32 in 8 fingers drives 0.09 pF of top-plate switches, 0.10 ns falling and 0.14 ns rising at ss_cold} 2160 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1250 0 0 {name=Me6
L=0.15
W=16
nf=8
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
C {devices/lab_pin.sym} 2120 -1280 0 1 {name=l34 sig_type=std_logic lab=PHI1E}
C {devices/lab_pin.sym} 2080 -1250 0 0 {name=l35 sig_type=std_logic lab=early_inv}
C {devices/lab_pin.sym} 2120 -1220 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -1250 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {W 16 / 32 in 8 fingers drives 0.09 pF of top-plate switches, 0.10 ns falling and 0.14 ns rising at ss_cold} 2160 -1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1050 0 0 {name=Me7
L=0.15
W=32
nf=8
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
C {devices/lab_pin.sym} 2120 -1020 0 1 {name=l38 sig_type=std_logic lab=PHI1EB}
C {devices/lab_pin.sym} 2080 -1050 0 0 {name=l39 sig_type=std_logic lab=early_pass}
C {devices/lab_pin.sym} 2120 -1080 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -1050 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {W 16 / 32 in 8 fingers, equal to the PHI1E pair so that the splitter stays balanced. PHI1EB drives no switch} 2160 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -900 0 0 {name=Me8
L=0.15
W=16
nf=8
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
C {devices/lab_pin.sym} 2120 -930 0 1 {name=l42 sig_type=std_logic lab=PHI1EB}
C {devices/lab_pin.sym} 2080 -900 0 0 {name=l43 sig_type=std_logic lab=early_pass}
C {devices/lab_pin.sym} 2120 -870 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -900 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {W 16 / 32 in 8 fingers, equal to the PHI1E pair so that the splitter stays balanced. PHI1EB drives no switch} 2160 -880 0 0 0.2 0.2 {}
T {PHI1 and PHI1B from late} 2880 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -1400 0 0 {name=Ml1
L=0.15
W=4.5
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
C {devices/lab_pin.sym} 2920 -1370 0 1 {name=l46 sig_type=std_logic lab=late_inv}
C {devices/lab_pin.sym} 2880 -1400 0 0 {name=l47 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 2920 -1430 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2920 -1400 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {W 2.25 / 4.5 pre-driver with a fan-out of 8 into the PHI1 pair} 2960 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -1250 0 0 {name=Ml2
L=0.15
W=2.25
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
C {devices/lab_pin.sym} 2920 -1280 0 1 {name=l50 sig_type=std_logic lab=late_inv}
C {devices/lab_pin.sym} 2880 -1250 0 0 {name=l51 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 2920 -1220 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -1250 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {W 2.25 / 4.5 pre-driver with a fan-out of 8 into the PHI1 pair} 2960 -1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -1050 0 0 {name=Ml3
L=0.15
W=1.4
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
C {devices/lab_pin.sym} 2920 -1080 0 1 {name=l54 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 2880 -1050 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2920 -1020 0 1 {name=l56 sig_type=std_logic lab=late_pass}
C {devices/lab_pin.sym} 2920 -1050 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {W 1.4 / 14 always-on pass gate. PHI1B still crosses mid-supply 0.34 ns after PHI1 at ss_cold, because it carries 1.6 times the load} 2960 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -900 0 0 {name=Ml4
L=0.15
W=14
nf=3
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
C {devices/lab_pin.sym} 2920 -870 0 1 {name=l58 sig_type=std_logic lab=late_pass}
C {devices/lab_pin.sym} 2880 -900 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -930 0 1 {name=l60 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 2920 -900 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {W 1.4 / 14 always-on pass gate. PHI1B still crosses mid-supply 0.34 ns after PHI1 at ss_cold, because it carries 1.6 times the load} 2960 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1400 0 0 {name=Ml5
L=0.15
W=36
nf=9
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
C {devices/lab_pin.sym} 3620 -1370 0 1 {name=l62 sig_type=std_logic lab=PHI1}
C {devices/lab_pin.sym} 3580 -1400 0 0 {name=l63 sig_type=std_logic lab=late_inv}
C {devices/lab_pin.sym} 3620 -1430 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 -1400 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {W 18 / 36 in 9 fingers drives 1.6 pF of sampler gates and the SA reference gates, 0.36 ns falling and 0.80 ns rising at ss_cold} 3660 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1250 0 0 {name=Ml6
L=0.15
W=18
nf=9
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
C {devices/lab_pin.sym} 3620 -1280 0 1 {name=l66 sig_type=std_logic lab=PHI1}
C {devices/lab_pin.sym} 3580 -1250 0 0 {name=l67 sig_type=std_logic lab=late_inv}
C {devices/lab_pin.sym} 3620 -1220 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 -1250 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {W 18 / 36 in 9 fingers drives 1.6 pF of sampler gates and the SA reference gates, 0.36 ns falling and 0.80 ns rising at ss_cold} 3660 -1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1050 0 0 {name=Ml7
L=0.15
W=40
nf=10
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
C {devices/lab_pin.sym} 3620 -1020 0 1 {name=l70 sig_type=std_logic lab=PHI1B}
C {devices/lab_pin.sym} 3580 -1050 0 0 {name=l71 sig_type=std_logic lab=late_pass}
C {devices/lab_pin.sym} 3620 -1080 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 -1050 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {W 20 / 40 in 10 fingers drives 2.5 pF of sampler gates and the SA reference gates, 1.06 ns rising and 0.69 ns falling at ss_cold} 3660 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -900 0 0 {name=Ml8
L=0.15
W=20
nf=10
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
C {devices/lab_pin.sym} 3620 -930 0 1 {name=l74 sig_type=std_logic lab=PHI1B}
C {devices/lab_pin.sym} 3580 -900 0 0 {name=l75 sig_type=std_logic lab=late_pass}
C {devices/lab_pin.sym} 3620 -870 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 -900 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {W 20 / 40 in 10 fingers drives 2.5 pF of sampler gates and the SA reference gates, 1.06 ns rising and 0.69 ns falling at ss_cold} 3660 -880 0 0 0.2 0.2 {}
T {PHI2B and PHI2 from amplify_n} 4380 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -1400 0 0 {name=Ma1
L=0.15
W=4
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
C {devices/lab_pin.sym} 4420 -1370 0 1 {name=l78 sig_type=std_logic lab=amplify_inv}
C {devices/lab_pin.sym} 4380 -1400 0 0 {name=l79 sig_type=std_logic lab=amplify_n}
C {devices/lab_pin.sym} 4420 -1430 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4420 -1400 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {W 2 / 4 pre-driver with a fan-out of 8 into the output pair} 4460 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -1250 0 0 {name=Ma2
L=0.15
W=2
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
C {devices/lab_pin.sym} 4420 -1280 0 1 {name=l82 sig_type=std_logic lab=amplify_inv}
C {devices/lab_pin.sym} 4380 -1250 0 0 {name=l83 sig_type=std_logic lab=amplify_n}
C {devices/lab_pin.sym} 4420 -1220 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 -1250 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {W 2 / 4 pre-driver with a fan-out of 8 into the output pair} 4460 -1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -1050 0 0 {name=Ma3
L=0.15
W=1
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
C {devices/lab_pin.sym} 4420 -1080 0 1 {name=l86 sig_type=std_logic lab=amplify_n}
C {devices/lab_pin.sym} 4380 -1050 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4420 -1020 0 1 {name=l88 sig_type=std_logic lab=amplify_pass}
C {devices/lab_pin.sym} 4420 -1050 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {W 1 / 10 always-on pass gate, keeps PHI2 within 0.12 ns of PHI2B on both edges at ss_cold} 4460 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -900 0 0 {name=Ma4
L=0.15
W=10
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
C {devices/lab_pin.sym} 4420 -870 0 1 {name=l90 sig_type=std_logic lab=amplify_pass}
C {devices/lab_pin.sym} 4380 -900 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 -930 0 1 {name=l92 sig_type=std_logic lab=amplify_n}
C {devices/lab_pin.sym} 4420 -900 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {W 1 / 10 always-on pass gate, keeps PHI2 within 0.12 ns of PHI2B on both edges at ss_cold} 4460 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -1400 0 0 {name=Ma5
L=0.15
W=32
nf=8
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
C {devices/lab_pin.sym} 5120 -1370 0 1 {name=l94 sig_type=std_logic lab=PHI2B}
C {devices/lab_pin.sym} 5080 -1400 0 0 {name=l95 sig_type=std_logic lab=amplify_inv}
C {devices/lab_pin.sym} 5120 -1430 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5120 -1400 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {W 16 / 32 in 8 fingers drives 0.76 pF of feedback, reset and CMFB switches, 0.25 ns falling and 0.42 ns rising at ss_cold} 5160 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -1250 0 0 {name=Ma6
L=0.15
W=16
nf=8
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
C {devices/lab_pin.sym} 5120 -1280 0 1 {name=l98 sig_type=std_logic lab=PHI2B}
C {devices/lab_pin.sym} 5080 -1250 0 0 {name=l99 sig_type=std_logic lab=amplify_inv}
C {devices/lab_pin.sym} 5120 -1220 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5120 -1250 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {W 16 / 32 in 8 fingers drives 0.76 pF of feedback, reset and CMFB switches, 0.25 ns falling and 0.42 ns rising at ss_cold} 5160 -1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -1050 0 0 {name=Ma7
L=0.15
W=32
nf=8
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
C {devices/lab_pin.sym} 5120 -1020 0 1 {name=l102 sig_type=std_logic lab=PHI2}
C {devices/lab_pin.sym} 5080 -1050 0 0 {name=l103 sig_type=std_logic lab=amplify_pass}
C {devices/lab_pin.sym} 5120 -1080 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5120 -1050 0 1 {name=l105 sig_type=std_logic lab=VDD}
T {W 16 / 32 in 8 fingers drives 0.72 pF of feedback, reset, code-gate and CMFB inputs, 0.55 ns rising and 0.34 ns falling at ss_cold} 5160 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -900 0 0 {name=Ma8
L=0.15
W=16
nf=8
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
C {devices/lab_pin.sym} 5120 -930 0 1 {name=l106 sig_type=std_logic lab=PHI2}
C {devices/lab_pin.sym} 5080 -900 0 0 {name=l107 sig_type=std_logic lab=amplify_pass}
C {devices/lab_pin.sym} 5120 -870 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5120 -900 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {W 16 / 32 in 8 fingers drives 0.72 pF of feedback, reset, code-gate and CMFB inputs, 0.55 ns rising and 0.34 ns falling at ss_cold} 5160 -880 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 -400 0 0 {name=C1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l110 sig_type=std_logic lab=PHI1E}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {wire estimate} 1420 -370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1650 -400 0 0 {name=C2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1650 -430 0 0 {name=l112 sig_type=std_logic lab=PHI1EB}
C {devices/lab_pin.sym} 1650 -370 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {wire estimate} 1670 -370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 -400 0 0 {name=C3
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 -430 0 0 {name=l114 sig_type=std_logic lab=PHI1}
C {devices/lab_pin.sym} 1900 -370 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {wire estimate} 1920 -370 0 0 0.2 0.2 {}
C {devices/capa.sym} 2150 -400 0 0 {name=C4
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2150 -430 0 0 {name=l116 sig_type=std_logic lab=PHI1B}
C {devices/lab_pin.sym} 2150 -370 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {wire estimate} 2170 -370 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 -400 0 0 {name=C5
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l118 sig_type=std_logic lab=PHI2}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {wire estimate} 2420 -370 0 0 0.2 0.2 {}
C {devices/capa.sym} 2650 -400 0 0 {name=C6
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2650 -430 0 0 {name=l120 sig_type=std_logic lab=PHI2B}
C {devices/lab_pin.sym} 2650 -370 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {wire estimate} 2670 -370 0 0 0.2 0.2 {}
T {Phase lines to the samplers and the MDAC} 1380 -500 0 0 0.2 0.2 {}
T {A load in pF is the charge that one edge moves, over VDD, at tt. The PMOS halves of the samplers are only partly inverted, so the load of PHI1B is about a third of their gate-oxide capacitance} 1380 -300 0 0 0.2 0.2 {}
