v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=VDD dir=inout}
B 5 -142.5 -52.5 -137.5 -47.5 {name=VSS dir=inout}
B 5 -142.5 -32.5 -137.5 -27.5 {name=G1 dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=G2 dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=G3 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=G4 dir=in}
B 5 137.5 -72.5 142.5 -67.5 {name=OUT dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=FB dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=VBP dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=VCLAMP dir=in}
L 4 -140 -70 -120 -70 {}
T {VDD} -115 -76 0 0 0.2 0.2 {}
L 4 -140 -50 -120 -50 {}
T {VSS} -115 -56 0 0 0.2 0.2 {}
L 4 -140 -30 -120 -30 {}
T {G1} -115 -36 0 0 0.2 0.2 {}
L 4 -140 -10 -120 -10 {}
T {G2} -115 -16 0 0 0.2 0.2 {}
L 4 -140 10 -120 10 {}
T {G3} -115 4 0 0 0.2 0.2 {}
L 4 -140 30 -120 30 {}
T {G4} -115 24 0 0 0.2 0.2 {}
L 4 120 -70 140 -70 {}
T {OUT} 115 -76 0 1 0.2 0.2 {}
L 4 120 -50 140 -50 {}
T {FB} 115 -56 0 1 0.2 0.2 {}
L 4 -140 50 -120 50 {}
T {VBP} -115 44 0 0 0.2 0.2 {}
L 4 -140 70 -120 70 {}
T {VCLAMP} -115 64 0 0 0.2 0.2 {}
P 4 5 -120 -90 120 -90 120 90 -120 90 -120 -90 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} -60 95 0 0 0.2 0.2 {}
