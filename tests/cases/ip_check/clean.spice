.subckt good A Y VDD VSS
XM1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XM2 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XR1 Y mid VSS sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1
c_wire_y Y VSS 2f m=1
.ends good
