v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=din dir=in}
L 4 -100 -60 -80 -60 {}
T {din} -75 -67 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vref_r dir=in}
L 4 -100 -30 -80 -30 {}
T {vref_r} -75 -37 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref_f dir=in}
L 4 -100 0 -80 0 {}
T {vref_f} -75 -7 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=clk dir=in}
L 4 -100 30 -80 30 {}
T {clk} -75 23 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=clk_b dir=in}
L 4 -100 60 -80 60 {}
T {clk_b} -75 53 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=q_r dir=out}
L 4 80 -30 100 -30 {}
T {q_r} 55 -37 0 0 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=q_f dir=out}
L 4 80 30 100 30 {}
T {q_f} 55 23 0 0 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -110 0 0 0.2 0.2 {}
