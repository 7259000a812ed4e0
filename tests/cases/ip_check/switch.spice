.subckt bad A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
S1 Y VSS A VSS swmod
.ends bad
