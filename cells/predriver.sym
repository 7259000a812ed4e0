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
B 5 -82.5 -42.5 -77.5 -37.5 {name=data dir=in}
L 4 -80 -40 -60 -40 {}
T {data} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=tx_en dir=in}
L 4 -80 0 -60 0 {}
T {tx_en} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=code[5:0] dir=in}
L 4 -80 40 -60 40 {}
T {code[5:0]} -55 35 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=g[5:0] dir=out}
L 4 60 0 80 0 {}
T {g[5:0]} 55 -5 0 1 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
