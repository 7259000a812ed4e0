v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -30 -40 30 40 {}
L 4 0 -30 0 30 {}
B 5 47.5 -2.5 52.5 2.5 {name=tap[127:0] dir=out}
L 4 30 0 50 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDQ dir=inout}
L 4 0 -60 0 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {tap[127:0]} 25 -15 0 1 0.15 0.15 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
