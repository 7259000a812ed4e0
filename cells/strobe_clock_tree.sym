v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pol dir=in}
L 4 -80 20 -60 20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=clk dir=out}
L 4 60 -20 80 -20 {}
B 5 77.5 17.5 82.5 22.5 {name=clk_b dir=out}
L 4 60 20 80 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {@symname} -50 45 0 0 0.2 0.2 {}
T {@name} -50 -55 0 0 0.2 0.2 {}
