v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -40 30 0 {}
L 4 -30 40 30 0 {}
L 4 -30 -40 -30 40 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=inp dir=in}
L 4 -50 -20 -30 -20 {}
B 5 -52.5 17.5 -47.5 22.5 {name=inn dir=in}
L 4 -50 20 -30 20 {}
B 5 47.5 -2.5 52.5 2.5 {name=out dir=out}
L 4 30 0 50 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -25 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 25 0 60 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
