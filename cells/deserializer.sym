v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=d dir=in}
L 4 -100 -30 -80 -30 {}
T {d} -75 -37 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 0 -80 0 {}
T {clk} -75 -7 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=clk_b dir=in}
L 4 -100 30 -80 30 {}
T {clk_b} -75 23 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q_early dir=out}
L 4 80 -20 100 -20 {}
T {q_early} 35 -27 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=q_late dir=out}
L 4 80 20 100 20 {}
T {q_late} 40 13 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
