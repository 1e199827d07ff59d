v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -20 130 260 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vdd dir=inout}
L 4 -150 0 -130 0 {}
T {vdd} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=vss dir=inout}
L 4 -150 20 -130 20 {}
T {vss} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=inp dir=in}
L 4 -150 40 -130 40 {}
T {inp} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=inn dir=in}
L 4 -150 60 -130 60 {}
T {inn} -125 54 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=outp dir=out}
L 4 130 0 150 0 {}
T {outp} 125 -6 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=outn dir=out}
L 4 130 20 150 20 {}
T {outn} 125 14 0 1 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=ctrl dir=in}
L 4 -150 80 -130 80 {}
T {ctrl} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=vbp1 dir=in}
L 4 -150 100 -130 100 {}
T {vbp1} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=vbn1 dir=in}
L 4 -150 120 -130 120 {}
T {vbn1} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=vcp dir=in}
L 4 -150 140 -130 140 {}
T {vcp} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=vcn dir=in}
L 4 -150 160 -130 160 {}
T {vcn} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=vbp2 dir=in}
L 4 -150 180 -130 180 {}
T {vbp2} -125 174 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=vcma dir=in}
L 4 -150 200 -130 200 {}
T {vcma} -125 194 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=phi1 dir=in}
L 4 -150 220 -130 220 {}
T {phi1} -125 214 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=phi1_b dir=in}
L 4 -150 240 -130 240 {}
T {phi1_b} -125 234 0 0 0.2 0.2 {}
T {@symname} -60 265 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.3 0.3 {}
