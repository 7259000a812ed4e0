v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 -20 -20 -20 20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
L 4 -40 0 -20 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
L 4 20 0 40 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -20 30 0 0 0.2 0.2 {}
T {@name} -20 -40 0 0 0.2 0.2 {}
