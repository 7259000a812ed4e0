v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WEIGHT INVERTERS} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -600 0 0 {name=M1[15:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -630 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -600 0 0 {name=l2 sig_type=std_logic lab=wb[15:0]}
C {lab_pin.sym} -380 -570 0 1 {name=l3 sig_type=std_logic lab=wb_b[15:0]}
C {lab_pin.sym} -380 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -500 0 0 {name=M2[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l5 sig_type=std_logic lab=wb_b[15:0]}
C {lab_pin.sym} -420 -500 0 0 {name=l6 sig_type=std_logic lab=wb[15:0]}
C {lab_pin.sym} -380 -470 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {static weight lines, minimum size} -340 -520 0 0 0.15 0.15 {}
T {SLICES FROM A} -400 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -250 0 0 {name=M3[15:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -280 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -250 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} -380 -220 0 1 {name=l11 sig_type=std_logic lab=a_up[15:0]}
C {lab_pin.sym} -380 -250 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {minimum input devices keep the load on the selector small} -340 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -150 0 0 {name=M4[15:0] L=0.6 W=2.2 nf=1 mult=1 ad=0.638 pd=4.98 as=0.638 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l13 sig_type=std_logic lab=a_up[15:0]}
C {lab_pin.sym} -420 -150 0 0 {name=l14 sig_type=std_logic lab=wb[15:0]}
C {lab_pin.sym} -380 -120 0 1 {name=l15 sig_type=std_logic lab=mix}
C {lab_pin.sym} -380 -150 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {long enable devices make the mixing edge slower than one tap interval, which keeps the mix monotonic} -340 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -50 0 0 {name=M5[15:0] L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -80 0 1 {name=l17 sig_type=std_logic lab=mix}
C {lab_pin.sym} -420 -50 0 0 {name=l18 sig_type=std_logic lab=wb_b[15:0]}
C {lab_pin.sym} -380 -20 0 1 {name=l19 sig_type=std_logic lab=a_down[15:0]}
C {lab_pin.sym} -380 -50 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 50 0 0 {name=M6[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 20 0 1 {name=l21 sig_type=std_logic lab=a_down[15:0]}
C {lab_pin.sym} -420 50 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} -380 80 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 50 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {SLICES FROM B} 100 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=M7[15:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -250 0 0 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 -220 0 1 {name=l27 sig_type=std_logic lab=b_up[15:0]}
C {lab_pin.sym} 120 -250 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M8[15:0] L=0.6 W=2.2 nf=1 mult=1 ad=0.638 pd=4.98 as=0.638 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l29 sig_type=std_logic lab=b_up[15:0]}
C {lab_pin.sym} 80 -150 0 0 {name=l30 sig_type=std_logic lab=wb_b[15:0]}
C {lab_pin.sym} 120 -120 0 1 {name=l31 sig_type=std_logic lab=mix}
C {lab_pin.sym} 120 -150 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -50 0 0 {name=M9[15:0] L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l33 sig_type=std_logic lab=mix}
C {lab_pin.sym} 80 -50 0 0 {name=l34 sig_type=std_logic lab=wb[15:0]}
C {lab_pin.sym} 120 -20 0 1 {name=l35 sig_type=std_logic lab=b_down[15:0]}
C {lab_pin.sym} 120 -50 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=M10[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l37 sig_type=std_logic lab=b_down[15:0]}
C {lab_pin.sym} 80 50 0 0 {name=l38 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 80 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 50 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {RESTORING BUFFER} -400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 300 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 300 0 0 {name=l42 sig_type=std_logic lab=mix}
C {lab_pin.sym} -380 330 0 1 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} -380 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {small gate on the mixing node, drives the clock tree input} -340 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} -420 400 0 0 {name=l46 sig_type=std_logic lab=mix}
C {lab_pin.sym} -380 430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {capa.sym} 400 300 0 0 {name=c_wire_mix m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 270 0 1 {name=l49 sig_type=std_logic lab=mix}
C {lab_pin.sym} 400 330 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {mixing node spans 16 slices, about 40 um} 440 290 0 0 0.15 0.15 {}
C {ipin.sym} -700 -700 0 0 {name=p1 lab=a}
C {ipin.sym} -700 -670 0 0 {name=p2 lab=b}
C {ipin.sym} -700 -640 0 0 {name=p3 lab=wb[15:0]}
C {opin.sym} -600 -700 0 0 {name=p4 lab=out}
C {iopin.sym} -500 -700 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -670 0 0 {name=p6 lab=VSS}
