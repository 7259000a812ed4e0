v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=clk dir=in}
L 4 -80 -30 -60 -30 {}
T {clk} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk_b dir=in}
L 4 -80 0 -60 0 {}
T {clk_b} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=rst_n dir=in}
L 4 -80 30 -60 30 {}
T {rst_n} -55 24 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
L 4 60 -20 80 -20 {}
T {q} 45 -26 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=q_b dir=out}
L 4 60 20 80 20 {}
T {q_b} 35 14 0 0 0.15 0.15 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 -70 0 -50 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 0 50 0 70 {}
T {@symname} -40 55 0 0 0.2 0.2 {}
T {@name} -40 -75 0 0 0.2 0.2 {}
