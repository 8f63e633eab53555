v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=SWAP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=SWAPB dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=EN dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=ENB dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=VBP dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=OUTP dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=OUTN dir=out}
L 4 -80 -80.0 -60 -80.0 {}
T {VDD} -55 -86.0 0 0 0.2 0.2 {}
L 4 -80 -60.0 -60 -60.0 {}
T {VSS} -55 -66.0 0 0 0.2 0.2 {}
L 4 -80 -40.0 -60 -40.0 {}
T {INP} -55 -46.0 0 0 0.2 0.2 {}
L 4 -80 -20.0 -60 -20.0 {}
T {INN} -55 -26.0 0 0 0.2 0.2 {}
L 4 -80 0.0 -60 0.0 {}
T {SWAP} -55 -6.0 0 0 0.2 0.2 {}
L 4 -80 20.0 -60 20.0 {}
T {SWAPB} -55 14.0 0 0 0.2 0.2 {}
L 4 -80 40.0 -60 40.0 {}
T {EN} -55 34.0 0 0 0.2 0.2 {}
L 4 -80 60.0 -60 60.0 {}
T {ENB} -55 54.0 0 0 0.2 0.2 {}
L 4 -80 80.0 -60 80.0 {}
T {VBP} -55 74.0 0 0 0.2 0.2 {}
L 4 60 -80.0 80 -80.0 {}
T {OUTP} 55 -86.0 0 1 0.2 0.2 {}
L 4 60 -60.0 80 -60.0 {}
T {OUTN} 55 -66.0 0 1 0.2 0.2 {}
P 4 5 -60 -100.0 60 -100.0 60 100.0 -60 100.0 -60 -100.0 {}
T {@symname} -55 -120.0 0 0 0.2 0.2 {}
T {@name} -55 105.0 0 0 0.2 0.2 {}
