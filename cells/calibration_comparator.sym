v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=cal dir=in}
L 4 -80 -40 -60 -40 {}
T {cal} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vtgt dir=in}
L 4 -80 -10 -60 -10 {}
T {vtgt} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=swap dir=in}
L 4 -80 20 -60 20 {}
T {swap} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=clk dir=in}
L 4 -80 50 -60 50 {}
T {clk} -55 45 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 60 0 80 0 {}
T {out} 55 -5 0 1 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} 3 -57 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} 3 47 0 0 0.15 0.15 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
