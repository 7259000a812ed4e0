v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=1.4 nf=1 mult=1 ad=0.406 pd=3.38 as=0.406 ps=3.38 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {same fanout as the second stage, so rise and fall stay matched over corners} 60 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {sets about 90 ps per tap with the second stage at tt} 60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 -70 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives the next delay_cell, one tap_select input and the tap wire} 460 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4 L=0.15 W=0.85 nf=1 mult=1 ad=0.2465 pd=2.28 as=0.2465 ps=2.28 nrd=0.3412 nrs=0.3412 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 100 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {1.4x the first stage, the square root of its load ratio} 460 90 0 0 0.15 0.15 {}
C {capa.sym} 700 0 0 0 {name=c_wire_out m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 -30 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {tap wire to the next cell and the selector, about 25 um} 740 -10 0 0 0.15 0.15 {}
C {ipin.sym} -200 -250 0 0 {name=p1 lab=in}
C {opin.sym} 200 -250 0 0 {name=p2 lab=out}
C {iopin.sym} 300 -250 0 0 {name=p3 lab=VDD}
C {iopin.sym} 300 -220 0 0 {name=p4 lab=VSS}
