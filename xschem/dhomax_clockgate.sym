v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VDDL dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VSS dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=CLK dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=EN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=CLKB dir=out}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 0 60 0 {}
T {VDDL} -35 -36 0 0 0.2 0.2 {}
T {VSS} -35 -16 0 0 0.2 0.2 {}
T {CLK} -35 4 0 0 0.2 0.2 {}
T {EN} -35 24 0 0 0.2 0.2 {}
T {CLKB} 35 -6 0 1 0.2 0.2 {}
P 4 5 -40 -45 40 -45 40 45 -40 45 -40 -45 {}
T {@symname} -40 -65 0 0 0.25 0.25 {}
T {@name} -40 50 0 0 0.2 0.2 {}
