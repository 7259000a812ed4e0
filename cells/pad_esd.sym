v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -30 -20 30 20 {}
L 4 -10 -5 10 -5 {}
P 4 4 0 -5 -10 5 10 5 0 -5 {fill=true}
B 5 -52.5 -2.5 -47.5 2.5 {name=pad dir=inout}
L 4 -50 0 -30 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDQ dir=inout}
L 4 0 -40 0 -20 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
L 4 0 20 0 40 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
