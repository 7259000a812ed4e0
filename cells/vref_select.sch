v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CODE INVERTERS} -400 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -40 0 0 {name=M29[6:0] L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -40 0 0 {name=l2 sig_type=std_logic lab=code[6:0]}
C {lab_pin.sym} -340 -10 0 1 {name=l3 sig_type=std_logic lab=code_b[6:0]}
C {lab_pin.sym} -340 -40 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -360 60 0 0 {name=M30[6:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 30 0 1 {name=l5 sig_type=std_logic lab=code_b[6:0]}
C {lab_pin.sym} -380 60 0 0 {name=l6 sig_type=std_logic lab=code[6:0]}
C {lab_pin.sym} -340 90 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {small inverters, the code is static} -320 110 0 0 0.15 0.15 {}
T {PMOS wells are on VDD. If VDDQ exceeds VDD by more than about 0.4 V,
the off switches near the top taps start to conduct} -400 150 0 0 0.15 0.15 {}
T {TAP DECODER, code[2:0] TO ONE OF EIGHT} -400 260 0 0 0.25 0.25 {}
T {Minimum NAND3 gates with active-low outputs, since the switches are PMOS. The code is static.} -400 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 400 0 0 {name=M_TAP_P0[7:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 370 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 400 0 0 {name=l10 sig_type=std_logic lab=code[0],code_b[0],code[0],code_b[0],code[0],code_b[0],code[0],code_b[0]}
C {lab_pin.sym} -340 430 0 1 {name=l11 sig_type=std_logic lab=sel_b[7:0]}
C {lab_pin.sym} -340 400 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -60 400 0 0 {name=M_TAP_P1[7:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 370 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 400 0 0 {name=l14 sig_type=std_logic lab=code[1],code[1],code_b[1],code_b[1],code[1],code[1],code_b[1],code_b[1]}
C {lab_pin.sym} -40 430 0 1 {name=l15 sig_type=std_logic lab=sel_b[7:0]}
C {lab_pin.sym} -40 400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 400 0 0 {name=M_TAP_P2[7:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l18 sig_type=std_logic lab=code[2],code[2],code[2],code[2],code_b[2],code_b[2],code_b[2],code_b[2]}
C {lab_pin.sym} 260 430 0 1 {name=l19 sig_type=std_logic lab=sel_b[7:0]}
C {lab_pin.sym} 260 400 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -360 550 0 0 {name=M_TAP_N0[7:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 520 0 1 {name=l21 sig_type=std_logic lab=sel_b[7:0]}
C {lab_pin.sym} -380 550 0 0 {name=l22 sig_type=std_logic lab=code[0],code_b[0],code[0],code_b[0],code[0],code_b[0],code[0],code_b[0]}
C {lab_pin.sym} -340 580 0 1 {name=l23 sig_type=std_logic lab=sel_s0[7:0]}
C {lab_pin.sym} -340 550 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 550 0 0 {name=M_TAP_N1[7:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 520 0 1 {name=l25 sig_type=std_logic lab=sel_s0[7:0]}
C {lab_pin.sym} -80 550 0 0 {name=l26 sig_type=std_logic lab=code[1],code[1],code_b[1],code_b[1],code[1],code[1],code_b[1],code_b[1]}
C {lab_pin.sym} -40 580 0 1 {name=l27 sig_type=std_logic lab=sel_s1[7:0]}
C {lab_pin.sym} -40 550 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 550 0 0 {name=M_TAP_N2[7:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 520 0 1 {name=l29 sig_type=std_logic lab=sel_s1[7:0]}
C {lab_pin.sym} 220 550 0 0 {name=l30 sig_type=std_logic lab=code[2],code[2],code[2],code[2],code_b[2],code_b[2],code_b[2],code_b[2]}
C {lab_pin.sym} 260 580 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 550 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {GROUP DECODER, code[6:3] TO ONE OF SIXTEEN} -400 680 0 0 0.25 0.25 {}
T {Minimum NAND4 gates, active low} -400 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 820 0 0 {name=M_GROUP_P0[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 790 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 820 0 0 {name=l34 sig_type=std_logic lab=code[3],code_b[3],code[3],code_b[3],code[3],code_b[3],code[3],code_b[3],code[3],code_b[3],code[3],code_b[3],code[3],code_b[3],code[3],code_b[3]}
C {lab_pin.sym} -340 850 0 1 {name=l35 sig_type=std_logic lab=group_b[15:0]}
C {lab_pin.sym} -340 820 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -60 820 0 0 {name=M_GROUP_P1[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 790 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 820 0 0 {name=l38 sig_type=std_logic lab=code[4],code[4],code_b[4],code_b[4],code[4],code[4],code_b[4],code_b[4],code[4],code[4],code_b[4],code_b[4],code[4],code[4],code_b[4],code_b[4]}
C {lab_pin.sym} -40 850 0 1 {name=l39 sig_type=std_logic lab=group_b[15:0]}
C {lab_pin.sym} -40 820 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 820 0 0 {name=M_GROUP_P2[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 790 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 820 0 0 {name=l42 sig_type=std_logic lab=code[5],code[5],code[5],code[5],code_b[5],code_b[5],code_b[5],code_b[5],code[5],code[5],code[5],code[5],code_b[5],code_b[5],code_b[5],code_b[5]}
C {lab_pin.sym} 260 850 0 1 {name=l43 sig_type=std_logic lab=group_b[15:0]}
C {lab_pin.sym} 260 820 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 540 820 0 0 {name=M_GROUP_P3[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 790 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 820 0 0 {name=l46 sig_type=std_logic lab=code[6],code[6],code[6],code[6],code[6],code[6],code[6],code[6],code_b[6],code_b[6],code_b[6],code_b[6],code_b[6],code_b[6],code_b[6],code_b[6]}
C {lab_pin.sym} 560 850 0 1 {name=l47 sig_type=std_logic lab=group_b[15:0]}
C {lab_pin.sym} 560 820 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -360 970 0 0 {name=M_GROUP_N0[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 940 0 1 {name=l49 sig_type=std_logic lab=group_b[15:0]}
C {lab_pin.sym} -380 970 0 0 {name=l50 sig_type=std_logic lab=code[3],code_b[3],code[3],code_b[3],code[3],code_b[3],code[3],code_b[3],code[3],code_b[3],code[3],code_b[3],code[3],code_b[3],code[3],code_b[3]}
C {lab_pin.sym} -340 1000 0 1 {name=l51 sig_type=std_logic lab=group_s0[15:0]}
C {lab_pin.sym} -340 970 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 970 0 0 {name=M_GROUP_N1[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 940 0 1 {name=l53 sig_type=std_logic lab=group_s0[15:0]}
C {lab_pin.sym} -80 970 0 0 {name=l54 sig_type=std_logic lab=code[4],code[4],code_b[4],code_b[4],code[4],code[4],code_b[4],code_b[4],code[4],code[4],code_b[4],code_b[4],code[4],code[4],code_b[4],code_b[4]}
C {lab_pin.sym} -40 1000 0 1 {name=l55 sig_type=std_logic lab=group_s1[15:0]}
C {lab_pin.sym} -40 970 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 970 0 0 {name=M_GROUP_N2[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 940 0 1 {name=l57 sig_type=std_logic lab=group_s1[15:0]}
C {lab_pin.sym} 220 970 0 0 {name=l58 sig_type=std_logic lab=code[5],code[5],code[5],code[5],code_b[5],code_b[5],code_b[5],code_b[5],code[5],code[5],code[5],code[5],code_b[5],code_b[5],code_b[5],code_b[5]}
C {lab_pin.sym} 260 1000 0 1 {name=l59 sig_type=std_logic lab=group_s2[15:0]}
C {lab_pin.sym} 260 970 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 970 0 0 {name=M_GROUP_N3[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 940 0 1 {name=l61 sig_type=std_logic lab=group_s2[15:0]}
C {lab_pin.sym} 520 970 0 0 {name=l62 sig_type=std_logic lab=code[6],code[6],code[6],code[6],code[6],code[6],code[6],code[6],code_b[6],code_b[6],code_b[6],code_b[6],code_b[6],code_b[6],code_b[6],code_b[6]}
C {lab_pin.sym} 560 1000 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 970 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {TAP SWITCHES, ONE OF EIGHT IN EACH GROUP OF EIGHT TAPS} 1000 -120 0 0 0.25 0.25 {}
T {Two levels of one-hot PMOS switches put two devices in series between a tap and vref.
A binary tree of seven in series settled 4.3 mV short after a full-scale jump at slow, because its
sources sit 0.5 V under their VDD wells at the bottom taps.} 1000 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=M_TAP0[15:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l65 sig_type=std_logic lab=tap[120:0:8]}
C {lab_pin.sym} 980 120 0 0 {name=l66 sig_type=std_logic lab=sel_b[0]}
C {lab_pin.sym} 1020 150 0 1 {name=l67 sig_type=std_logic lab=group[15:0]}
C {lab_pin.sym} 1020 120 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 120 0 0 {name=M_TAP1[15:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l69 sig_type=std_logic lab=tap[121:1:8]}
C {lab_pin.sym} 1280 120 0 0 {name=l70 sig_type=std_logic lab=sel_b[1]}
C {lab_pin.sym} 1320 150 0 1 {name=l71 sig_type=std_logic lab=group[15:0]}
C {lab_pin.sym} 1320 120 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=M_TAP2[15:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l73 sig_type=std_logic lab=tap[122:2:8]}
C {lab_pin.sym} 1580 120 0 0 {name=l74 sig_type=std_logic lab=sel_b[2]}
C {lab_pin.sym} 1620 150 0 1 {name=l75 sig_type=std_logic lab=group[15:0]}
C {lab_pin.sym} 1620 120 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 120 0 0 {name=M_TAP3[15:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 90 0 1 {name=l77 sig_type=std_logic lab=tap[123:3:8]}
C {lab_pin.sym} 1880 120 0 0 {name=l78 sig_type=std_logic lab=sel_b[3]}
C {lab_pin.sym} 1920 150 0 1 {name=l79 sig_type=std_logic lab=group[15:0]}
C {lab_pin.sym} 1920 120 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 120 0 0 {name=M_TAP4[15:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 90 0 1 {name=l81 sig_type=std_logic lab=tap[124:4:8]}
C {lab_pin.sym} 2180 120 0 0 {name=l82 sig_type=std_logic lab=sel_b[4]}
C {lab_pin.sym} 2220 150 0 1 {name=l83 sig_type=std_logic lab=group[15:0]}
C {lab_pin.sym} 2220 120 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 120 0 0 {name=M_TAP5[15:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 90 0 1 {name=l85 sig_type=std_logic lab=tap[125:5:8]}
C {lab_pin.sym} 2480 120 0 0 {name=l86 sig_type=std_logic lab=sel_b[5]}
C {lab_pin.sym} 2520 150 0 1 {name=l87 sig_type=std_logic lab=group[15:0]}
C {lab_pin.sym} 2520 120 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 120 0 0 {name=M_TAP6[15:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 90 0 1 {name=l89 sig_type=std_logic lab=tap[126:6:8]}
C {lab_pin.sym} 2780 120 0 0 {name=l90 sig_type=std_logic lab=sel_b[6]}
C {lab_pin.sym} 2820 150 0 1 {name=l91 sig_type=std_logic lab=group[15:0]}
C {lab_pin.sym} 2820 120 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 120 0 0 {name=M_TAP7[15:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 90 0 1 {name=l93 sig_type=std_logic lab=tap[127:7:8]}
C {lab_pin.sym} 3080 120 0 0 {name=l94 sig_type=std_logic lab=sel_b[7]}
C {lab_pin.sym} 3120 150 0 1 {name=l95 sig_type=std_logic lab=group[15:0]}
C {lab_pin.sym} 3120 120 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {5 um, as the first level of the binary tree} 1000 180 0 0 0.15 0.15 {}
T {GROUP SWITCHES} 1000 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=M_GROUP[15:0] L=0.15 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 390 0 1 {name=l97 sig_type=std_logic lab=group[15:0]}
C {lab_pin.sym} 980 420 0 0 {name=l98 sig_type=std_logic lab=group_b[15:0]}
C {lab_pin.sym} 1020 450 0 1 {name=l99 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1020 420 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {10 um: 20 um gained under 0.1 mV of settling, with fifteen off switches on vref} 1060 400 0 0 0.15 0.15 {}
T {VREF HOLD} 2100 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 420 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=2 spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=l101 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2100 450 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {2 pF holds vref against slicer kickback} 2130 410 0 0 0.15 0.15 {}
C {opin.sym} -400 -260 0 0 {name=p1 lab=vref}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=tap[127:0]}
C {ipin.sym} -400 -290 0 0 {name=p3 lab=code[6:0]}
C {iopin.sym} -400 -230 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VSS}
