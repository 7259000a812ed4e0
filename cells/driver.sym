v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 77.5 -2.5 82.5 2.5 {name=pad dir=inout}
L 4 60 0 80 0 {}
T {pad} 55 -5 0 1 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=g[5:0] dir=in}
L 4 -80 -20 -60 -20 {}
T {g[5:0]} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=iref dir=in}
L 4 -80 20 -60 20 {}
T {iref} -55 15 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
