v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=d0 dir=in}
L 4 -60 -40 -40 -40 {}
T {d0} -35 -47 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d1 dir=in}
L 4 -60 -20 -40 -20 {}
T {d1} -35 -27 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=clk dir=in}
L 4 -60 20 -40 20 {}
T {clk} -35 13 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=clk_b dir=in}
L 4 -60 40 -40 40 {}
T {clk_b} -35 33 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
L 4 40 0 60 0 {}
T {out} 35 -7 0 1 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} -10 -57 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} -10 45 0 0 0.15 0.15 {}
T {@symname} 5 65 0 0 0.2 0.2 {}
T {@name} 5 -100 0 0 0.2 0.2 {}
