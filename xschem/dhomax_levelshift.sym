v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDDL dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=A dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Y dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=YB dir=out}
L 4 -80 -40 -60 -40 {}
T {VDDL} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {VDD} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {VSS} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {A} -55 14 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {Y} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {YB} 55 -6 0 1 0.2 0.2 {}
P 4 5 -60 -60 60 -60 60 40 -60 40 -60 -60 {}
T {@symname} -55 -80 0 0 0.2 0.2 {}
T {@name} -55 45 0 0 0.2 0.2 {}
