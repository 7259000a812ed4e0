v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=tap_b[21:0] dir=in}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=sel_even[10:0] dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sel_odd[10:0] dir=in}
L 4 -80 40 -60 40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out_even dir=out}
L 4 60 -40 80 -40 {}
B 5 77.5 -2.5 82.5 2.5 {name=out_odd dir=out}
L 4 60 0 80 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -50 85 0 0 0.2 0.2 {}
T {@name} -50 -95 0 0 0.2 0.2 {}
