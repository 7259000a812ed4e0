* The cells of bench lane
* slicer_pair, extracted by Magic
.subckt slicer_pair din vref_r vref_f clk clk_b q_r q_f VDD VSS
X0 q_r din VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.2 as=0.5 ps=2.2 w=1 l=0.15
.ends
* serializer_mux
.subckt serializer_mux d0 d1 clk clk_b out VDD VSS
XM1 out d0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1
.ends serializer_mux
* termination
.subckt termination pad en_b VDDQ VSS
XR1 pad mid VSS sky130_fd_pr__res_high_po W=5.73 L=3.35 mult=6 m=6
.ends termination
