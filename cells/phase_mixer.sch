v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WEIGHT INVERTERS} -400 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -150 0 0 {name=M1[15:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -150 0 0 {name=l2 sig_type=std_logic lab=wb[15:0]}
C {lab_pin.sym} -380 -120 0 1 {name=l3 sig_type=std_logic lab=wb_b[15:0]}
C {lab_pin.sym} -380 -150 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {static weight lines, minimum size} -340 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=M2[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l5 sig_type=std_logic lab=wb_b[15:0]}
C {lab_pin.sym} -120 -150 0 0 {name=l6 sig_type=std_logic lab=wb[15:0]}
C {lab_pin.sym} -80 -120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M13[15:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=l10 sig_type=std_logic lab=wb_b[15:0]}
C {lab_pin.sym} 220 -120 0 1 {name=l11 sig_type=std_logic lab=wb_local[15:0]}
C {lab_pin.sym} 220 -150 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {second inverter: every enable gate is held by a local inverter of one size, so A and B slices match} 260 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M14[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l13 sig_type=std_logic lab=wb_local[15:0]}
C {lab_pin.sym} 480 -150 0 0 {name=l14 sig_type=std_logic lab=wb_b[15:0]}
C {lab_pin.sym} 520 -120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {SLICES FROM A} -400 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 100 0 0 {name=M3[15:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 100 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} -380 130 0 1 {name=l19 sig_type=std_logic lab=a_up[15:0]}
C {lab_pin.sym} -380 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {minimum input devices keep the load on the selector small} -340 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 100 0 0 {name=M4[15:0] L=0.6 W=2.2 nf=1 mult=1 ad=0.638 pd=4.98 as=0.638 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l21 sig_type=std_logic lab=a_up[15:0]}
C {lab_pin.sym} -120 100 0 0 {name=l22 sig_type=std_logic lab=wb_local[15:0]}
C {lab_pin.sym} -80 130 0 1 {name=l23 sig_type=std_logic lab=mix}
C {lab_pin.sym} -80 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {long enable devices make the mix edge slower than one tap interval, so the mix stays monotonic} -40 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M5[15:0] L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l25 sig_type=std_logic lab=mix}
C {lab_pin.sym} 180 100 0 0 {name=l26 sig_type=std_logic lab=wb_b[15:0]}
C {lab_pin.sym} 220 130 0 1 {name=l27 sig_type=std_logic lab=a_down[15:0]}
C {lab_pin.sym} 220 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M6[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l29 sig_type=std_logic lab=a_down[15:0]}
C {lab_pin.sym} 480 100 0 0 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} 520 130 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {SLICES FROM B} -400 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 350 0 0 {name=M7[15:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 320 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 350 0 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} -380 380 0 1 {name=l35 sig_type=std_logic lab=b_up[15:0]}
C {lab_pin.sym} -380 350 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 350 0 0 {name=M8[15:0] L=0.6 W=2.2 nf=1 mult=1 ad=0.638 pd=4.98 as=0.638 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 320 0 1 {name=l37 sig_type=std_logic lab=b_up[15:0]}
C {lab_pin.sym} -120 350 0 0 {name=l38 sig_type=std_logic lab=wb_b[15:0]}
C {lab_pin.sym} -80 380 0 1 {name=l39 sig_type=std_logic lab=mix}
C {lab_pin.sym} -80 350 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=M9[15:0] L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l41 sig_type=std_logic lab=mix}
C {lab_pin.sym} 180 350 0 0 {name=l42 sig_type=std_logic lab=wb_local[15:0]}
C {lab_pin.sym} 220 380 0 1 {name=l43 sig_type=std_logic lab=b_down[15:0]}
C {lab_pin.sym} 220 350 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=M10[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 320 0 1 {name=l45 sig_type=std_logic lab=b_down[15:0]}
C {lab_pin.sym} 480 350 0 0 {name=l46 sig_type=std_logic lab=b}
C {lab_pin.sym} 520 380 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 350 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {RESTORING BUFFER} -400 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 600 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 570 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 600 0 0 {name=l50 sig_type=std_logic lab=mix}
C {lab_pin.sym} -380 630 0 1 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} -380 600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {small gate on the mixing node, drives the clock tree input} -340 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 600 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 570 0 1 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} -120 600 0 0 {name=l54 sig_type=std_logic lab=mix}
C {lab_pin.sym} -80 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {WIRES} -400 750 0 0 0.3 0.3 {}
C {capa.sym} -400 850 0 0 {name=c_wire_mix m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 820 0 1 {name=l57 sig_type=std_logic lab=mix}
C {lab_pin.sym} -400 880 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {mixing node spans 16 slices, about 40 um} -360 840 0 0 0.15 0.15 {}
C {ipin.sym} -900 -800 0 0 {name=p1 lab=a}
C {ipin.sym} -800 -800 0 0 {name=p2 lab=b}
C {ipin.sym} -700 -800 0 0 {name=p3 lab=wb[15:0]}
C {opin.sym} -600 -800 0 0 {name=p4 lab=out}
C {iopin.sym} -500 -800 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -800 0 0 {name=p6 lab=VSS}
