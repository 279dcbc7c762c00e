v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 -70 -40 {}
L 4 -50 -20 -70 -20 {}
L 4 -50 0 -70 0 {}
L 4 50 -40 70 -40 {}
L 4 50 -20 70 -20 {}
L 4 50 0 70 0 {}
L 4 50 20 70 20 {}
B 4 -50 -60 50 40 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=IN dir=in}
B 5 -72.5 -22.5 -67.5 -17.5 {name=CK dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=CKB dir=in}
B 5 67.5 -42.5 72.5 -37.5 {name=PW dir=inout}
B 5 67.5 -22.5 72.5 -17.5 {name=NW dir=inout}
B 5 67.5 -2.5 72.5 2.5 {name=VDD dir=inout}
B 5 67.5 17.5 72.5 22.5 {name=VSS dir=inout}
T {@symname} -40 -57.5 0 0 0.2 0.2 {}
T {@name} -40 42.5 0 0 0.2 0.2 {}
T {IN} -45 -47.5 0 0 0.15 0.15 {}
T {CK} -45 -27.5 0 0 0.15 0.15 {}
T {CKB} -45 -7.5 0 0 0.15 0.15 {}
T {PW} 45 -47.5 0 1 0.15 0.15 {}
T {NW} 45 -27.5 0 1 0.15 0.15 {}
T {VDD} 45 -7.5 0 1 0.15 0.15 {}
T {VSS} 45 12.5 0 1 0.15 0.15 {}
