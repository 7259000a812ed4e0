v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POLARITY SWAP} -600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -600 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -630 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 -600 0 0 {name=l2 sig_type=std_logic lab=pol}
C {lab_pin.sym} -580 -570 0 1 {name=l3 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} -580 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {static} -540 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -500 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -530 0 1 {name=l5 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} -620 -500 0 0 {name=l6 sig_type=std_logic lab=pol}
C {lab_pin.sym} -580 -470 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=M3 L=0.15 W=2.1 nf=1 mult=1 ad=0.609 pd=4.78 as=0.609 ps=4.78 nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -630 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -600 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} -280 -570 0 1 {name=l11 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -280 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {used only with pol = 1, which adds one inverter delay} -240 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -500 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -530 0 1 {name=l13 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -320 -500 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} -280 -470 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -500 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 -350 0 0 {name=M5[1:0] L=0.15 W=2.1 nf=1 mult=1 ad=0.609 pd=4.78 as=0.609 ps=4.78 nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -380 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 -350 0 0 {name=l18 sig_type=std_logic lab=in,in_b}
C {lab_pin.sym} -580 -320 0 1 {name=l19 sig_type=std_logic lab=pull_up[1:0]}
C {lab_pin.sym} -580 -350 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {tri-state pair: in drives mux with pol = 0, in_b with pol = 1} -540 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -250 0 0 {name=M6[1:0] L=0.15 W=2.1 nf=1 mult=1 ad=0.609 pd=4.78 as=0.609 ps=4.78 nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -280 0 1 {name=l21 sig_type=std_logic lab=pull_up[1:0]}
C {lab_pin.sym} -620 -250 0 0 {name=l22 sig_type=std_logic lab=pol,pol_b}
C {lab_pin.sym} -580 -220 0 1 {name=l23 sig_type=std_logic lab=mux}
C {lab_pin.sym} -580 -250 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 -150 0 0 {name=M7[1:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -180 0 1 {name=l25 sig_type=std_logic lab=mux}
C {lab_pin.sym} -620 -150 0 0 {name=l26 sig_type=std_logic lab=pol_b,pol}
C {lab_pin.sym} -580 -120 0 1 {name=l27 sig_type=std_logic lab=pull_down[1:0]}
C {lab_pin.sym} -580 -150 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -600 -50 0 0 {name=M8[1:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -80 0 1 {name=l29 sig_type=std_logic lab=pull_down[1:0]}
C {lab_pin.sym} -620 -50 0 0 {name=l30 sig_type=std_logic lab=in,in_b}
C {lab_pin.sym} -580 -20 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -50 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {PHASE SPLITTER} -200 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -250 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -250 0 0 {name=l34 sig_type=std_logic lab=mux}
C {lab_pin.sym} -180 -220 0 1 {name=l35 sig_type=std_logic lab=true1}
C {lab_pin.sym} -180 -250 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {one slow stage on the true side against two fast ones on the complement side} -140 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=M10 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -180 0 1 {name=l37 sig_type=std_logic lab=true1}
C {lab_pin.sym} -220 -150 0 0 {name=l38 sig_type=std_logic lab=mux}
C {lab_pin.sym} -180 -120 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -150 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=M11[1:0] L=0.15 W=2.1 nf=1 mult=1 ad=0.609 pd=4.78 as=0.609 ps=4.78 nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -250 0 0 {name=l42 sig_type=std_logic lab=mux,delayed}
C {lab_pin.sym} 120 -220 0 1 {name=l43 sig_type=std_logic lab=delayed,comp1}
C {lab_pin.sym} 120 -250 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M12[1:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l45 sig_type=std_logic lab=delayed,comp1}
C {lab_pin.sym} 80 -150 0 0 {name=l46 sig_type=std_logic lab=mux,delayed}
C {lab_pin.sym} 120 -120 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=M13[1:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -250 0 0 {name=l50 sig_type=std_logic lab=true1,comp1}
C {lab_pin.sym} 420 -220 0 1 {name=l51 sig_type=std_logic lab=comp1,true1}
C {lab_pin.sym} 420 -250 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {cross-coupled pair, as strong as the splitter, pulls the two phases together} 460 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M14[1:0] L=0.15 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l53 sig_type=std_logic lab=comp1,true1}
C {lab_pin.sym} 380 -150 0 0 {name=l54 sig_type=std_logic lab=true1,comp1}
C {lab_pin.sym} 420 -120 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -150 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {BUFFERS} -200 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 150 0 0 {name=M15[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 150 0 0 {name=l58 sig_type=std_logic lab=true1,comp1}
C {lab_pin.sym} -180 180 0 1 {name=l59 sig_type=std_logic lab=comp2,true2}
C {lab_pin.sym} -180 150 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {p/n of 3 from here on balances rise and fall at ss hot and ff cold} -140 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=M16[1:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 220 0 1 {name=l61 sig_type=std_logic lab=comp2,true2}
C {lab_pin.sym} -220 250 0 0 {name=l62 sig_type=std_logic lab=true1,comp1}
C {lab_pin.sym} -180 280 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 250 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 0 {name=M17[1:0] L=0.15 W=4.2 nf=1 mult=1 ad=1.218 pd=8.98 as=1.218 ps=8.98 nrd=0.069 nrs=0.069 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 150 0 0 {name=l66 sig_type=std_logic lab=true2,comp2}
C {lab_pin.sym} 120 180 0 1 {name=l67 sig_type=std_logic lab=comp2,true2}
C {lab_pin.sym} 120 150 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=M18[1:0] L=0.15 W=1.4 nf=1 mult=1 ad=0.406 pd=3.38 as=0.406 ps=3.38 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l69 sig_type=std_logic lab=comp2,true2}
C {lab_pin.sym} 80 250 0 0 {name=l70 sig_type=std_logic lab=true2,comp2}
C {lab_pin.sym} 120 280 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 250 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=M19[1:0] L=0.15 W=18 nf=1 mult=1 ad=5.22 pd=36.58 as=5.22 ps=36.58 nrd=0.0161 nrs=0.0161 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 150 0 0 {name=l74 sig_type=std_logic lab=comp2,true2}
C {lab_pin.sym} 420 180 0 1 {name=l75 sig_type=std_logic lab=clk,clk_b}
C {lab_pin.sym} 420 150 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {drives 8 slicer pairs, a divider and the wire (about 160 fF) with 85 ps edges at tt} 460 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M20[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l77 sig_type=std_logic lab=clk,clk_b}
C {lab_pin.sym} 380 250 0 0 {name=l78 sig_type=std_logic lab=comp2,true2}
C {lab_pin.sym} 420 280 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=M21[1:0] L=0.15 W=4.5 nf=1 mult=1 ad=1.305 pd=9.58 as=1.305 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 150 0 0 {name=l82 sig_type=std_logic lab=clk,clk_b}
C {lab_pin.sym} 720 180 0 1 {name=l83 sig_type=std_logic lab=clk_b,clk}
C {lab_pin.sym} 720 150 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {output cross-couple, a quarter of the driver} 760 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M22[1:0] L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l85 sig_type=std_logic lab=clk_b,clk}
C {lab_pin.sym} 680 250 0 0 {name=l86 sig_type=std_logic lab=clk,clk_b}
C {lab_pin.sym} 720 280 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 250 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=in}
C {ipin.sym} -900 -670 0 0 {name=p2 lab=pol}
C {opin.sym} -800 -700 0 0 {name=p3 lab=clk}
C {opin.sym} -800 -670 0 0 {name=p4 lab=clk_b}
C {iopin.sym} -700 -700 0 0 {name=p5 lab=VDD}
C {iopin.sym} -700 -670 0 0 {name=p6 lab=VSS}
