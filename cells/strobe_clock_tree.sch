v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POLARITY} -400 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -150 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -150 0 0 {name=l2 sig_type=std_logic lab=pol}
C {lab_pin.sym} -380 -120 0 1 {name=l3 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} -380 -150 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {static} -340 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l5 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} -120 -150 0 0 {name=l6 sig_type=std_logic lab=pol}
C {lab_pin.sym} -80 -120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {RISING-EDGE PULSES} -400 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 100 0 0 {name=M3[1:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 100 0 0 {name=l10 sig_type=std_logic lab=in_t,in_c}
C {lab_pin.sym} -380 130 0 1 {name=l11 sig_type=std_logic lab=first[1:0]}
C {lab_pin.sym} -380 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {one generator per mixer output: a pulse on each rising edge only} -340 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M4[1:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l13 sig_type=std_logic lab=first[1:0]}
C {lab_pin.sym} -120 100 0 0 {name=l14 sig_type=std_logic lab=in_t,in_c}
C {lab_pin.sym} -80 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M5[1:0] L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l18 sig_type=std_logic lab=first[1:0]}
C {lab_pin.sym} 220 130 0 1 {name=l19 sig_type=std_logic lab=second[1:0]}
C {lab_pin.sym} 220 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {three slow stages set the pulse to about 150 ps at tt} 260 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M6[1:0] L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l21 sig_type=std_logic lab=second[1:0]}
C {lab_pin.sym} 480 100 0 0 {name=l22 sig_type=std_logic lab=first[1:0]}
C {lab_pin.sym} 520 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M7[1:0] L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l26 sig_type=std_logic lab=second[1:0]}
C {lab_pin.sym} 820 130 0 1 {name=l27 sig_type=std_logic lab=third[1:0]}
C {lab_pin.sym} 820 100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M8[1:0] L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l29 sig_type=std_logic lab=third[1:0]}
C {lab_pin.sym} 1080 100 0 0 {name=l30 sig_type=std_logic lab=second[1:0]}
C {lab_pin.sym} 1120 130 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M9[1:0] L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l34 sig_type=std_logic lab=third[1:0]}
C {lab_pin.sym} 1420 130 0 1 {name=l35 sig_type=std_logic lab=late[1:0]}
C {lab_pin.sym} 1420 100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M10[1:0] L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l37 sig_type=std_logic lab=late[1:0]}
C {lab_pin.sym} 1680 100 0 0 {name=l38 sig_type=std_logic lab=third[1:0]}
C {lab_pin.sym} 1720 130 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=M11[1:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 100 0 0 {name=l42 sig_type=std_logic lab=first[1:0]}
C {lab_pin.sym} 2020 130 0 1 {name=l43 sig_type=std_logic lab=pulse_stack[1:0]}
C {lab_pin.sym} 2020 100 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {NOR of the first and the late stage} 2060 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 300 0 0 {name=M12[1:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l45 sig_type=std_logic lab=pulse_stack[1:0]}
C {lab_pin.sym} -420 300 0 0 {name=l46 sig_type=std_logic lab=late[1:0]}
C {lab_pin.sym} -380 330 0 1 {name=l47 sig_type=std_logic lab=pulse_t,pulse_c}
C {lab_pin.sym} -380 300 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=M13[1:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l49 sig_type=std_logic lab=pulse_t,pulse_c}
C {lab_pin.sym} -120 300 0 0 {name=l50 sig_type=std_logic lab=first[1:0]}
C {lab_pin.sym} -80 330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M14[1:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l53 sig_type=std_logic lab=pulse_t,pulse_c}
C {lab_pin.sym} 180 300 0 0 {name=l54 sig_type=std_logic lab=late[1:0]}
C {lab_pin.sym} 220 330 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M33[1:0] L=0.15 W=4.5 nf=1 mult=1 ad=1.305 pd=9.58 as=1.305 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 300 0 0 {name=l58 sig_type=std_logic lab=pulse_t,pulse_c}
C {lab_pin.sym} 520 330 0 1 {name=l59 sig_type=std_logic lab=pulse_t_b,pulse_c_b}
C {lab_pin.sym} 520 300 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {low pulses for the pull-up stacks} 560 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M34[1:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l61 sig_type=std_logic lab=pulse_t_b,pulse_c_b}
C {lab_pin.sym} 780 300 0 0 {name=l62 sig_type=std_logic lab=pulse_t,pulse_c}
C {lab_pin.sym} 820 330 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {STEERING} -400 450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 550 0 0 {name=M15[1:0] L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 520 0 1 {name=l65 sig_type=std_logic lab=set_x}
C {lab_pin.sym} -420 550 0 0 {name=l66 sig_type=std_logic lab=pulse_t,pulse_c}
C {lab_pin.sym} -380 580 0 1 {name=l67 sig_type=std_logic lab=steer_x[1:0]}
C {lab_pin.sym} -380 550 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {pol = 0: the in_t pulse pulls x low (clk rises) and the in_c pulse pulls y low (clk_b rises); pol = 1 swaps them} -340 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 550 0 0 {name=M16[1:0] L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 520 0 1 {name=l69 sig_type=std_logic lab=steer_x[1:0]}
C {lab_pin.sym} -120 550 0 0 {name=l70 sig_type=std_logic lab=pol_b,pol}
C {lab_pin.sym} -80 580 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 550 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 550 0 0 {name=M17[1:0] L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 520 0 1 {name=l73 sig_type=std_logic lab=set_y}
C {lab_pin.sym} 180 550 0 0 {name=l74 sig_type=std_logic lab=pulse_c,pulse_t}
C {lab_pin.sym} 220 580 0 1 {name=l75 sig_type=std_logic lab=steer_y[1:0]}
C {lab_pin.sym} 220 550 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=M18[1:0] L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 520 0 1 {name=l77 sig_type=std_logic lab=steer_y[1:0]}
C {lab_pin.sym} 480 550 0 0 {name=l78 sig_type=std_logic lab=pol_b,pol}
C {lab_pin.sym} 520 580 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 550 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 550 0 0 {name=M35[1:0] L=0.15 W=9 nf=1 mult=1 ad=2.61 pd=18.58 as=2.61 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 550 0 0 {name=l82 sig_type=std_logic lab=pulse_c_b,pulse_t_b}
C {lab_pin.sym} 820 580 0 1 {name=l83 sig_type=std_logic lab=lift_x[1:0]}
C {lab_pin.sym} 820 550 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {each pulse also lifts the other node, so x and y cross together rather than through the keeper} 860 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 550 0 0 {name=M36[1:0] L=0.15 W=9 nf=1 mult=1 ad=2.61 pd=18.58 as=2.61 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l85 sig_type=std_logic lab=lift_x[1:0]}
C {lab_pin.sym} 1080 550 0 0 {name=l86 sig_type=std_logic lab=pol,pol_b}
C {lab_pin.sym} 1120 580 0 1 {name=l87 sig_type=std_logic lab=set_x}
C {lab_pin.sym} 1120 550 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 550 0 0 {name=M37[1:0] L=0.15 W=9 nf=1 mult=1 ad=2.61 pd=18.58 as=2.61 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 520 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 550 0 0 {name=l90 sig_type=std_logic lab=pulse_t_b,pulse_c_b}
C {lab_pin.sym} 1420 580 0 1 {name=l91 sig_type=std_logic lab=lift_y[1:0]}
C {lab_pin.sym} 1420 550 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 550 0 0 {name=M38[1:0] L=0.15 W=9 nf=1 mult=1 ad=2.61 pd=18.58 as=2.61 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 520 0 1 {name=l93 sig_type=std_logic lab=lift_y[1:0]}
C {lab_pin.sym} 1680 550 0 0 {name=l94 sig_type=std_logic lab=pol,pol_b}
C {lab_pin.sym} 1720 580 0 1 {name=l95 sig_type=std_logic lab=set_y}
C {lab_pin.sym} 1720 550 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {EDGE LATCH} -400 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 800 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 770 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 800 0 0 {name=l98 sig_type=std_logic lab=set_y}
C {lab_pin.sym} -380 830 0 1 {name=l99 sig_type=std_logic lab=set_x}
C {lab_pin.sym} -380 800 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {keeper, only holds the state between pulses} -340 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 800 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 770 0 1 {name=l101 sig_type=std_logic lab=set_x}
C {lab_pin.sym} -120 800 0 0 {name=l102 sig_type=std_logic lab=set_y}
C {lab_pin.sym} -80 830 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 800 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 800 0 0 {name=l106 sig_type=std_logic lab=set_x}
C {lab_pin.sym} 220 830 0 1 {name=l107 sig_type=std_logic lab=set_y}
C {lab_pin.sym} 220 800 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l109 sig_type=std_logic lab=set_y}
C {lab_pin.sym} 480 800 0 0 {name=l110 sig_type=std_logic lab=set_x}
C {lab_pin.sym} 520 830 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {BUFFERS} -400 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1050 0 0 {name=M23[1:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1020 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 1050 0 0 {name=l114 sig_type=std_logic lab=set_x,set_y}
C {lab_pin.sym} -380 1080 0 1 {name=l115 sig_type=std_logic lab=phase,phase_b}
C {lab_pin.sym} -380 1050 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {clk from x alone and clk_b from y alone, through equal chains} -340 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1050 0 0 {name=M24[1:0] L=0.15 W=0.7 nf=1 mult=1 ad=0.203 pd=1.98 as=0.203 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1020 0 1 {name=l117 sig_type=std_logic lab=phase,phase_b}
C {lab_pin.sym} -120 1050 0 0 {name=l118 sig_type=std_logic lab=set_x,set_y}
C {lab_pin.sym} -80 1080 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 1050 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1050 0 0 {name=M29[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1020 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1050 0 0 {name=l122 sig_type=std_logic lab=phase,phase_b}
C {lab_pin.sym} 220 1080 0 1 {name=l123 sig_type=std_logic lab=drive_b[1:0]}
C {lab_pin.sym} 220 1050 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {p/n of 3 at a fanout of about 3} 260 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1050 0 0 {name=M30[1:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1020 0 1 {name=l125 sig_type=std_logic lab=drive_b[1:0]}
C {lab_pin.sym} 480 1050 0 0 {name=l126 sig_type=std_logic lab=phase,phase_b}
C {lab_pin.sym} 520 1080 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1050 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1050 0 0 {name=M31[1:0] L=0.15 W=18 nf=1 mult=1 ad=5.22 pd=36.58 as=5.22 ps=36.58 nrd=0.0161 nrs=0.0161 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1020 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1050 0 0 {name=l130 sig_type=std_logic lab=drive_b[1:0]}
C {lab_pin.sym} 820 1080 0 1 {name=l131 sig_type=std_logic lab=clk,clk_b}
C {lab_pin.sym} 820 1050 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {drives 8 slicer pairs, a divider and the wire (about 160 fF)} 860 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1050 0 0 {name=M32[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1020 0 1 {name=l133 sig_type=std_logic lab=clk,clk_b}
C {lab_pin.sym} 1080 1050 0 0 {name=l134 sig_type=std_logic lab=drive_b[1:0]}
C {lab_pin.sym} 1120 1080 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1050 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {ipin.sym} -900 -800 0 0 {name=p1 lab=in_t}
C {ipin.sym} -800 -800 0 0 {name=p2 lab=in_c}
C {ipin.sym} -700 -800 0 0 {name=p3 lab=pol}
C {opin.sym} -600 -800 0 0 {name=p4 lab=clk}
C {opin.sym} -500 -800 0 0 {name=p5 lab=clk_b}
C {iopin.sym} -400 -800 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -800 0 0 {name=p7 lab=VSS}
