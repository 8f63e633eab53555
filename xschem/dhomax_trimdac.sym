v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=VDD dir=inout}
B 5 -82.5 -162.5 -77.5 -157.5 {name=VSS dir=inout}
B 5 77.5 -122.5 82.5 -117.5 {name=M dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=G dir=out}
B 5 -82.5 -122.5 -77.5 -117.5 {name=SGN dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=SGNB dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=B0 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=B0B dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=B1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=B1B dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=B2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=B2B dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=B3 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=B3B dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=B4 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=B4B dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=VBPT dir=in}
L 4 -80 -180 -60 -180 {}
T {VDD} -55 -186 0 0 0.2 0.2 {}
L 4 -80 -160 -60 -160 {}
T {VSS} -55 -166 0 0 0.2 0.2 {}
L 4 60 -120 80 -120 {}
T {M} 55 -126 0 1 0.2 0.2 {}
L 4 60 -100 80 -100 {}
T {G} 55 -106 0 1 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
T {SGN} -55 -126 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
T {SGNB} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
T {B0} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
T {B0B} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {B1} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {B1B} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {B2} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {B2B} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {B3} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {B3B} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {B4} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
T {B4B} -55 94 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
T {VBPT} -55 134 0 0 0.2 0.2 {}
P 4 5 -60 -200 60 -200 60 180 -60 180 -60 -200 {}
T {@symname} -55 -220 0 0 0.2 0.2 {}
T {@name} -55 185 0 0 0.2 0.2 {}
