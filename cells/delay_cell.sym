v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
L 4 -80 -20 -60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
L 4 60 -20 80 -20 {}
B 5 77.5 17.5 82.5 22.5 {name=tap dir=out}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -50 65 0 0 0.2 0.2 {}
T {@name} -50 -75 0 0 0.2 0.2 {}
