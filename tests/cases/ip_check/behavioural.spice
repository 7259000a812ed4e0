.subckt bad A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
B1 Y VSS V=v(A)*2
.ends bad
