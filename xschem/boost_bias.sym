v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -20 130 160 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vdd dir=inout}
L 4 -150 0 -130 0 {}
T {vdd} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=vss dir=inout}
L 4 -150 20 -130 20 {}
T {vss} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=ibias dir=in}
L 4 -150 40 -130 40 {}
T {ibias} -125 34 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vbn dir=out}
L 4 130 0 150 0 {}
T {vbn} 125 -6 0 1 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=boost dir=in}
L 4 -150 60 -130 60 {}
T {boost} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=hsm dir=in}
L 4 -150 80 -130 80 {}
T {hsm} -125 74 0 0 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vbp1 dir=out}
L 4 130 20 150 20 {}
T {vbp1} 125 14 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vbn1 dir=out}
L 4 130 40 150 40 {}
T {vbn1} 125 34 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vcp dir=out}
L 4 130 60 150 60 {}
T {vcp} 125 54 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=vcn dir=out}
L 4 130 80 150 80 {}
T {vcn} 125 74 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=vbp2 dir=out}
L 4 130 100 150 100 {}
T {vbp2} 125 94 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=vcmref dir=out}
L 4 130 120 150 120 {}
T {vcmref} 125 114 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=vcma dir=out}
L 4 130 140 150 140 {}
T {vcma} 125 134 0 1 0.2 0.2 {}
T {@symname} -60 165 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.3 0.3 {}
