v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -30 -30 30 30 {}
L 4 -7.5 -17.5 7.5 -12.5 {}
L 4 -7.5 -7.5 7.5 -12.5 {}
L 4 -7.5 -7.5 7.5 -2.5 {}
L 4 -7.5 2.5 7.5 -2.5 {}
L 4 -7.5 2.5 7.5 7.5 {}
L 4 -7.5 12.5 7.5 7.5 {}
B 5 -2.5 47.5 2.5 52.5 {name=pad dir=inout}
L 4 0 30 0 50 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=en_b dir=in}
L 4 -50 0 -30 0 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDDQ dir=inout}
L 4 0 -50 0 -30 {}
B 5 47.5 -2.5 52.5 2.5 {name=VSS dir=inout}
L 4 30 0 50 0 {}
T {@symname} -30 55 0 0 0.2 0.2 {}
T {@name} -30 -70 0 0 0.2 0.2 {}
