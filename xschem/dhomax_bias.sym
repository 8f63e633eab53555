v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VDD dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDDL dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=IBIAS dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=VBP dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=VCLAMP dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=VBPT dir=out}
B 5 137.5 37.5 142.5 42.5 {name=BIAS_OK dir=out}
L 4 -140 -40 -120 -40 {}
T {VDD} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {VSS} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {VDDL} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {IBIAS} -115 14 0 0 0.2 0.2 {}
L 4 120 -40 140 -40 {}
T {VBP} 115 -46 0 1 0.2 0.2 {}
L 4 120 -20 140 -20 {}
T {VCLAMP} 115 -26 0 1 0.2 0.2 {}
L 4 120 0 140 0 {}
T {VBPT} 115 -6 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
T {BIAS_OK} 115 34 0 1 0.2 0.2 {}
P 4 5 -120 -60 120 -60 120 60 -120 60 -120 -60 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.2 0.2 {}
