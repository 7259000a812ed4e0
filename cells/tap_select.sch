v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SELECT INVERTERS} -400 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -150 0 0 {name=M1[10:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -150 0 0 {name=l2 sig_type=std_logic lab=sel_even[10:0]}
C {lab_pin.sym} -380 -120 0 1 {name=l3 sig_type=std_logic lab=sel_even_b[10:0]}
C {lab_pin.sym} -380 -150 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {static select lines, minimum size} -340 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=M2[10:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l5 sig_type=std_logic lab=sel_even_b[10:0]}
C {lab_pin.sym} -120 -150 0 0 {name=l6 sig_type=std_logic lab=sel_even[10:0]}
C {lab_pin.sym} -80 -120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M3[10:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=l10 sig_type=std_logic lab=sel_odd[10:0]}
C {lab_pin.sym} 220 -120 0 1 {name=l11 sig_type=std_logic lab=sel_odd_b[10:0]}
C {lab_pin.sym} 220 -150 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M4[10:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l13 sig_type=std_logic lab=sel_odd_b[10:0]}
C {lab_pin.sym} 480 -150 0 0 {name=l14 sig_type=std_logic lab=sel_odd[10:0]}
C {lab_pin.sym} 520 -120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {EVEN TAPS} -400 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 100 0 0 {name=M5[10:0] L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 100 0 0 {name=l18 sig_type=std_logic lab=tap_b[20:0:2]}
C {lab_pin.sym} -380 130 0 1 {name=l19 sig_type=std_logic lab=pull_up_even[10:0]}
C {lab_pin.sym} -380 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {3x the n side: the stacked pull-up matches the pull-down} -340 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 100 0 0 {name=M6[10:0] L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l21 sig_type=std_logic lab=pull_up_even[10:0]}
C {lab_pin.sym} -120 100 0 0 {name=l22 sig_type=std_logic lab=sel_even_b[10:0]}
C {lab_pin.sym} -80 130 0 1 {name=l23 sig_type=std_logic lab=node_even}
C {lab_pin.sym} -80 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {enable devices sit on the shared node so an idle tap cannot couple into it} -40 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M7[10:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l25 sig_type=std_logic lab=node_even}
C {lab_pin.sym} 180 100 0 0 {name=l26 sig_type=std_logic lab=sel_even[10:0]}
C {lab_pin.sym} 220 130 0 1 {name=l27 sig_type=std_logic lab=pull_down_even[10:0]}
C {lab_pin.sym} 220 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M8[10:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l29 sig_type=std_logic lab=pull_down_even[10:0]}
C {lab_pin.sym} 480 100 0 0 {name=l30 sig_type=std_logic lab=tap_b[20:0:2]}
C {lab_pin.sym} 520 130 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {driven by the tap inverters, never by the line itself} 560 90 0 0 0.15 0.15 {}
T {ODD TAPS} -400 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 350 0 0 {name=M9[10:0] L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 320 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 350 0 0 {name=l34 sig_type=std_logic lab=tap_b[21:1:2]}
C {lab_pin.sym} -380 380 0 1 {name=l35 sig_type=std_logic lab=pull_up_odd[10:0]}
C {lab_pin.sym} -380 350 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 350 0 0 {name=M10[10:0] L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 320 0 1 {name=l37 sig_type=std_logic lab=pull_up_odd[10:0]}
C {lab_pin.sym} -120 350 0 0 {name=l38 sig_type=std_logic lab=sel_odd_b[10:0]}
C {lab_pin.sym} -80 380 0 1 {name=l39 sig_type=std_logic lab=node_odd}
C {lab_pin.sym} -80 350 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=M11[10:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l41 sig_type=std_logic lab=node_odd}
C {lab_pin.sym} 180 350 0 0 {name=l42 sig_type=std_logic lab=sel_odd[10:0]}
C {lab_pin.sym} 220 380 0 1 {name=l43 sig_type=std_logic lab=pull_down_odd[10:0]}
C {lab_pin.sym} 220 350 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=M12[10:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 320 0 1 {name=l45 sig_type=std_logic lab=pull_down_odd[10:0]}
C {lab_pin.sym} 480 350 0 0 {name=l46 sig_type=std_logic lab=tap_b[21:1:2]}
C {lab_pin.sym} 520 380 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 350 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {driven by the tap inverters, never by the line itself} 560 340 0 0 0.15 0.15 {}
T {OUTPUT INVERTERS} -400 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 600 0 0 {name=M13 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 570 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 600 0 0 {name=l50 sig_type=std_logic lab=node_even}
C {lab_pin.sym} -380 630 0 1 {name=l51 sig_type=std_logic lab=out_even}
C {lab_pin.sym} -380 600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {drives 16 mixer slice inputs, about 25 fF} -340 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 600 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 570 0 1 {name=l53 sig_type=std_logic lab=out_even}
C {lab_pin.sym} -120 600 0 0 {name=l54 sig_type=std_logic lab=node_even}
C {lab_pin.sym} -80 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l58 sig_type=std_logic lab=node_odd}
C {lab_pin.sym} 220 630 0 1 {name=l59 sig_type=std_logic lab=out_odd}
C {lab_pin.sym} 220 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {same devices as the even side, so both outputs have equal delay} 260 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l61 sig_type=std_logic lab=out_odd}
C {lab_pin.sym} 480 600 0 0 {name=l62 sig_type=std_logic lab=node_odd}
C {lab_pin.sym} 520 630 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {WIRES} -400 750 0 0 0.3 0.3 {}
C {capa.sym} -400 850 0 0 {name=c_wire_node_even m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 820 0 1 {name=l65 sig_type=std_logic lab=node_even}
C {lab_pin.sym} -400 880 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {shared node runs past 11 taps, about 44 um} -360 840 0 0 0.15 0.15 {}
C {capa.sym} -100 850 0 0 {name=c_wire_node_odd m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 820 0 1 {name=l67 sig_type=std_logic lab=node_odd}
C {lab_pin.sym} -100 880 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {same run on the odd side} -60 840 0 0 0.15 0.15 {}
C {capa.sym} 200 850 0 0 {name=c_wire_out_even m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 820 0 1 {name=l69 sig_type=std_logic lab=out_even}
C {lab_pin.sym} 200 880 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {run to the mixer, about 40 um} 240 840 0 0 0.15 0.15 {}
C {capa.sym} 500 850 0 0 {name=c_wire_out_odd m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 820 0 1 {name=l71 sig_type=std_logic lab=out_odd}
C {lab_pin.sym} 500 880 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {same run on the odd side} 540 840 0 0 0.15 0.15 {}
C {ipin.sym} -900 -800 0 0 {name=p1 lab=tap_b[21:0]}
C {ipin.sym} -800 -800 0 0 {name=p2 lab=sel_even[10:0]}
C {ipin.sym} -700 -800 0 0 {name=p3 lab=sel_odd[10:0]}
C {opin.sym} -600 -800 0 0 {name=p4 lab=out_even}
C {opin.sym} -500 -800 0 0 {name=p5 lab=out_odd}
C {iopin.sym} -400 -800 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -800 0 0 {name=p7 lab=VSS}
