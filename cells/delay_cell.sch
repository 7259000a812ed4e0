v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LINE STAGES} -400 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -150 0 0 {name=M1 L=0.15 W=1.4 nf=1 mult=1 ad=0.406 pd=3.38 as=0.406 ps=3.38 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -150 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} -380 -120 0 1 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} -380 -150 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {first stage sets about 80 ps per tap with the second at tt} -340 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=M2 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -120 -150 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 -120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 -120 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -150 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives the next delay_cell and the tap inverter} 260 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M4 L=0.15 W=0.85 nf=1 mult=1 ad=0.2465 pd=2.28 as=0.2465 ps=2.28 nrd=0.3412 nrs=0.3412 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 -150 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 520 -120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {1.4x the first stage, the square root of its load ratio} 560 -160 0 0 0.15 0.15 {}
T {TAP INVERTER} -400 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 100 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 100 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} -380 130 0 1 {name=l19 sig_type=std_logic lab=tap}
C {lab_pin.sym} -380 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {isolates the line from the selector, whose input load moves with the selection} -340 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l21 sig_type=std_logic lab=tap}
C {lab_pin.sym} -120 100 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} -80 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {WIRES} -400 250 0 0 0.3 0.3 {}
C {capa.sym} -400 350 0 0 {name=c_wire_out m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 320 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} -400 380 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {line wire to the next cell, about 20 um} -360 340 0 0 0.15 0.15 {}
C {capa.sym} -100 350 0 0 {name=c_wire_tap m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 320 0 1 {name=l27 sig_type=std_logic lab=tap}
C {lab_pin.sym} -100 380 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {tap wire to the selector, about 25 um} -60 340 0 0 0.15 0.15 {}
C {ipin.sym} -900 -800 0 0 {name=p1 lab=in}
C {opin.sym} -800 -800 0 0 {name=p2 lab=out}
C {opin.sym} -700 -800 0 0 {name=p3 lab=tap}
C {iopin.sym} -600 -800 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -800 0 0 {name=p5 lab=VSS}
