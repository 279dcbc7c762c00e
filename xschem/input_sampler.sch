v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_sampler: bottom-plate transmission gate from the input pin, unit for 50 fF, with its bodies brought out} 0 -260 0 0 0.50 0.50 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -120 0 0 {name=p2 lab=OUT}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=CKB}
C {iopin.sym} -300 0 0 0 {name=p5 lab=PW}
C {iopin.sym} -300 40 0 0 {name=p6 lab=NW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 0 0 0 {name=M1
W="'8*units'"
L=0.15
nf="'2*units'"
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
C {lab_pin.sym} 640 -30 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 0 0 0 {name=l2 sig_type=std_logic lab=CK}
C {lab_pin.sym} 640 30 0 1 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 0 0 1 {name=l4 sig_type=std_logic lab=PW}
T {lvt 8/0.15 a unit. With its p-well on the input while tracking it has no body effect and conducts to 1.1 V at ss, -40 C, 1.62 V, so the PMOS can be narrow} 710 30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=M2
W="'4*units'"
L=0.35
nf="'2*units'"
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
C {lab_pin.sym} 1060 30 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 0 0 0 {name=l6 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1060 -30 0 1 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1060 0 0 1 {name=l8 sig_type=std_logic lab=NW}
T {lvt 4/0.35 a unit, the kit's shortest lvt PMOS. It carries the top of the range, and its channel is the pin capacitance that steps with the input level, so it is kept to 0.3 of the old 14 um} 1130 30 0 0 0.18 0.18 {}
