v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -1140 -480 0 0 0.3 0.3 {}
C {ipin.sym} -1100 -420 0 0 {name=p1 lab=d0}
C {ipin.sym} -1100 -390 0 0 {name=p2 lab=d1}
C {ipin.sym} -1100 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -1100 -330 0 0 {name=p4 lab=clk_b}
C {opin.sym} -960 -420 0 0 {name=p5 lab=out}
C {iopin.sym} -960 -390 0 0 {name=p6 lab=VDD}
C {iopin.sym} -960 -360 0 0 {name=p7 lab=VSS}
T {INPUT INVERTERS} -860 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -200 0 0 {name=M_IN0_P L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -200 0 0 {name=l2 sig_type=std_logic lab=d0}
C {lab_pin.sym} -780 -170 0 1 {name=l3 sig_type=std_logic lab=d0_b}
C {lab_pin.sym} -780 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 -60 0 0 {name=M_IN0_N L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -90 0 1 {name=l5 sig_type=std_logic lab=d0_b}
C {lab_pin.sym} -820 -60 0 0 {name=l6 sig_type=std_logic lab=d0}
C {lab_pin.sym} -780 -30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {3u pull-up: mux_b rises through the PMOS pass device, and a weak source here made that edge slow down most at ss and -40 C} -860 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 200 0 0 {name=M_IN1_P L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 170 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 200 0 0 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} -780 230 0 1 {name=l11 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} -780 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 340 0 0 {name=M_IN1_N L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 310 0 1 {name=l13 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} -820 340 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} -780 370 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 340 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same as the d0 inverter, so d0 and d1 load the previous stage alike} -860 390 0 0 0.15 0.15 {}
T {SELECT} -460 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=M_PASS0_N L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l17 sig_type=std_logic lab=mux_b}
C {lab_pin.sym} -420 -200 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} -380 -170 0 1 {name=l19 sig_type=std_logic lab=d0_b}
C {lab_pin.sym} -380 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -60 0 0 {name=M_PASS0_P L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -90 0 1 {name=l21 sig_type=std_logic lab=d0_b}
C {lab_pin.sym} -420 -60 0 0 {name=l22 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -380 -30 0 1 {name=l23 sig_type=std_logic lab=mux_b}
C {lab_pin.sym} -380 -60 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {pass gates fed from static inverters. Clocked inverters were tried and their floating stack node moved the select delay by 10 ps with the data history.} -460 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M_PASS1_N L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=mux_b}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 820 230 0 1 {name=l27 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 340 0 0 {name=M_PASS1_P L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 310 0 1 {name=l29 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 780 340 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 370 0 1 {name=l31 sig_type=std_logic lab=mux_b}
C {lab_pin.sym} 820 340 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {copy of the d0 pass gate, equal delay from either select edge} 740 390 0 0 0.15 0.15 {}
T {LATCH ON D1, TRANSPARENT WHILE CLK IS HIGH} -460 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=M_LATCH_IN_N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l33 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} -420 200 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} -380 230 0 1 {name=l35 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} -380 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 340 0 0 {name=M_LATCH_IN_P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 310 0 1 {name=l37 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} -420 340 0 0 {name=l38 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -380 370 0 1 {name=l39 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} -380 340 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {minimum: d1 settles a whole half period before the latch closes} -460 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 200 0 0 {name=M_LATCH_P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 200 0 0 {name=l42 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} -80 230 0 1 {name=l43 sig_type=std_logic lab=latch}
C {lab_pin.sym} -80 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 340 0 0 {name=M_LATCH_N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 310 0 1 {name=l45 sig_type=std_logic lab=latch}
C {lab_pin.sym} -120 340 0 0 {name=l46 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} -80 370 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 340 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {minimum inverter, one gate load} -160 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M_HOLD_P L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l50 sig_type=std_logic lab=latch}
C {lab_pin.sym} 220 230 0 1 {name=l51 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 220 200 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=M_HOLD_N L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l53 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 180 340 0 0 {name=l54 sig_type=std_logic lab=latch}
C {lab_pin.sym} 220 370 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 340 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {same drive as the d0 inverter: it sources the d1 pass gate} 140 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M_KEEP_N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l57 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 480 200 0 0 {name=l58 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 520 230 0 1 {name=l59 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 520 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 340 0 0 {name=M_KEEP_P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 310 0 1 {name=l61 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 480 340 0 0 {name=l62 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 370 0 1 {name=l63 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 520 340 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {minimum feedback gate, closes as the input gate opens} 440 390 0 0 0.15 0.15 {}
T {OUTPUT BUFFER} 1040 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M_BUF1_P L=0.15 W=1.28 nf=1 mult=1 ad=0.3712 pd=3.14 as=0.3712 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -200 0 0 {name=l66 sig_type=std_logic lab=mux_b}
C {lab_pin.sym} 1120 -170 0 1 {name=l67 sig_type=std_logic lab=buffer_1}
C {lab_pin.sym} 1120 -200 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=M_BUF1_N L=0.15 W=0.7 nf=1 mult=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l69 sig_type=std_logic lab=buffer_1}
C {lab_pin.sym} 1080 -60 0 0 {name=l70 sig_type=std_logic lab=mux_b}
C {lab_pin.sym} 1120 -30 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -60 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M_BUF2_P L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l74 sig_type=std_logic lab=buffer_1}
C {lab_pin.sym} 1420 -170 0 1 {name=l75 sig_type=std_logic lab=buffer_2}
C {lab_pin.sym} 1420 -200 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=M_BUF2_N L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l77 sig_type=std_logic lab=buffer_2}
C {lab_pin.sym} 1380 -60 0 0 {name=l78 sig_type=std_logic lab=buffer_1}
C {lab_pin.sym} 1420 -30 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -60 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {taper of about 2.5 per stage into the predriver input.
OUT_N (3.8) trims rise against fall delay to within about 3 ps with ideal clocks at the corners and at ss -40 C, because the output UI must stay within 2%} 1040 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M_OUT_P L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -200 0 0 {name=l82 sig_type=std_logic lab=buffer_2}
C {lab_pin.sym} 1720 -170 0 1 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 -200 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -60 0 0 {name=M_OUT_N L=0.15 W=3.8 nf=1 mult=1 ad=1.102 pd=8.18 as=1.102 ps=8.18 nrd=0.0763 nrs=0.0763 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -90 0 1 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 1680 -60 0 0 {name=l86 sig_type=std_logic lab=buffer_2}
C {lab_pin.sym} 1720 -30 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -60 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {predriver data input (30 fF) and 5 fF of wire, 20 to 80% in under 50 ps} 1640 60 0 0 0.15 0.15 {}
C {capa.sym} 2000 -130 0 0 {name=c_wire_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -160 0 1 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 2000 -100 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {short route to the predriver} 2030 -140 0 0 0.15 0.15 {}
