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
B 5 -82.5 -42.5 -77.5 -37.5 {name=tap[13:0] dir=in}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=sel_even[6:0] dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sel_odd[6:0] dir=in}
L 4 -80 40 -60 40 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out_even dir=out}
L 4 60 -20 80 -20 {}
B 5 77.5 17.5 82.5 22.5 {name=out_odd dir=out}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {@symname} -50 65 0 0 0.2 0.2 {}
T {@name} -50 -75 0 0 0.2 0.2 {}
