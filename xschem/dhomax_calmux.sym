v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VDD dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VSS dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=IN dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VREFL dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VREFH dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=M dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=CAL dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CALB dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=SEL dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=SELB dir=in}
L 4 -80 -100 -60 -100 {}
T {VDD} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
T {VSS} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
T {IN} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {VREFL} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {VREFH} -55 -26 0 0 0.2 0.2 {}
L 4 60 -100 80 -100 {}
T {M} 55 -106 0 1 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {CAL} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {CALB} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {SEL} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {SELB} -55 74 0 0 0.2 0.2 {}
P 4 5 -60 -120 60 -120 60 100 -60 100 -60 -120 {}
T {@symname} -55 -140 0 0 0.2 0.2 {}
T {@name} -55 105 0 0 0.2 0.2 {}
