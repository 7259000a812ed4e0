v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=iref dir=in}
L 4 -60 0 -40 0 {}
T {iref} -35 -5 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=vtgt dir=out}
L 4 40 0 60 0 {}
T {vtgt} 35 -5 0 1 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDQ dir=inout}
L 4 0 -60 0 -40 {}
T {VDDQ} 3 -37 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {VSS} 3 27 0 0 0.15 0.15 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
