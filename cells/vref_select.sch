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
T {LEVEL 0, code[0]} -20 -120 0 0 0.25 0.25 {}
T {PMOS-only pass tree: the taps sit within 0.53 V of VDDQ,
where an NMOS switch would barely conduct. PMOS 5 um at level 0} -20 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M2[63:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l13 sig_type=std_logic lab=tap[126:0:2]}
C {lab_pin.sym} -20 120 0 0 {name=l14 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 20 150 0 1 {name=l15 sig_type=std_logic lab=stage0[63:0]}
C {lab_pin.sym} 20 120 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M4[63:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l21 sig_type=std_logic lab=tap[127:1:2]}
C {lab_pin.sym} -20 360 0 0 {name=l22 sig_type=std_logic lab=code_b[0]}
C {lab_pin.sym} 20 390 0 1 {name=l23 sig_type=std_logic lab=stage0[63:0]}
C {lab_pin.sym} 20 360 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {LEVEL 1, code[1]} 280 -120 0 0 0.25 0.25 {}
T {7.5 um, widths grow about 1.4x a level} 280 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=M6[31:0] L=0.15 W=3.75 nf=1 mult=2 ad=1.0875 pd=8.08 as=1.0875 ps=8.08 nrd=0.0773 nrs=0.0773 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l29 sig_type=std_logic lab=stage0[62:0:2]}
C {lab_pin.sym} 280 120 0 0 {name=l30 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 320 150 0 1 {name=l31 sig_type=std_logic lab=stage1[31:0]}
C {lab_pin.sym} 320 120 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 360 0 0 {name=M8[31:0] L=0.15 W=3.75 nf=1 mult=2 ad=1.0875 pd=8.08 as=1.0875 ps=8.08 nrd=0.0773 nrs=0.0773 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l37 sig_type=std_logic lab=stage0[63:1:2]}
C {lab_pin.sym} 280 360 0 0 {name=l38 sig_type=std_logic lab=code_b[1]}
C {lab_pin.sym} 320 390 0 1 {name=l39 sig_type=std_logic lab=stage1[31:0]}
C {lab_pin.sym} 320 360 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {LEVEL 2, code[2]} 580 -120 0 0 0.25 0.25 {}
T {10 um} 580 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=M10[15:0] L=0.15 W=5 nf=1 mult=2 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l45 sig_type=std_logic lab=stage1[30:0:2]}
C {lab_pin.sym} 580 120 0 0 {name=l46 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 620 150 0 1 {name=l47 sig_type=std_logic lab=stage2[15:0]}
C {lab_pin.sym} 620 120 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 360 0 0 {name=M12[15:0] L=0.15 W=5 nf=1 mult=2 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l53 sig_type=std_logic lab=stage1[31:1:2]}
C {lab_pin.sym} 580 360 0 0 {name=l54 sig_type=std_logic lab=code_b[2]}
C {lab_pin.sym} 620 390 0 1 {name=l55 sig_type=std_logic lab=stage2[15:0]}
C {lab_pin.sym} 620 360 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {LEVEL 3, code[3]} 880 -120 0 0 0.25 0.25 {}
T {15 um} 880 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=M14[7:0] L=0.15 W=5 nf=1 mult=3 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l61 sig_type=std_logic lab=stage2[14:0:2]}
C {lab_pin.sym} 880 120 0 0 {name=l62 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 920 150 0 1 {name=l63 sig_type=std_logic lab=stage3[7:0]}
C {lab_pin.sym} 920 120 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=M16[7:0] L=0.15 W=5 nf=1 mult=3 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l69 sig_type=std_logic lab=stage2[15:1:2]}
C {lab_pin.sym} 880 360 0 0 {name=l70 sig_type=std_logic lab=code_b[3]}
C {lab_pin.sym} 920 390 0 1 {name=l71 sig_type=std_logic lab=stage3[7:0]}
C {lab_pin.sym} 920 360 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {LEVEL 4, code[4]} 1180 -120 0 0 0.25 0.25 {}
T {20 um} 1180 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=M18[3:0] L=0.15 W=5 nf=1 mult=4 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l77 sig_type=std_logic lab=stage3[6:0:2]}
C {lab_pin.sym} 1180 120 0 0 {name=l78 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 1220 150 0 1 {name=l79 sig_type=std_logic lab=stage4[3:0]}
C {lab_pin.sym} 1220 120 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 360 0 0 {name=M20[3:0] L=0.15 W=5 nf=1 mult=4 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l85 sig_type=std_logic lab=stage3[7:1:2]}
C {lab_pin.sym} 1180 360 0 0 {name=l86 sig_type=std_logic lab=code_b[4]}
C {lab_pin.sym} 1220 390 0 1 {name=l87 sig_type=std_logic lab=stage4[3:0]}
C {lab_pin.sym} 1220 360 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {LEVEL 5, code[5]} 1480 -120 0 0 0.25 0.25 {}
T {30 um} 1480 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 120 0 0 {name=M22[1:0] L=0.15 W=5 nf=1 mult=6 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l93 sig_type=std_logic lab=stage4[2:0:2]}
C {lab_pin.sym} 1480 120 0 0 {name=l94 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 1520 150 0 1 {name=l95 sig_type=std_logic lab=stage5[1:0]}
C {lab_pin.sym} 1520 120 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 360 0 0 {name=M24[1:0] L=0.15 W=5 nf=1 mult=6 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l101 sig_type=std_logic lab=stage4[3:1:2]}
C {lab_pin.sym} 1480 360 0 0 {name=l102 sig_type=std_logic lab=code_b[5]}
C {lab_pin.sym} 1520 390 0 1 {name=l103 sig_type=std_logic lab=stage5[1:0]}
C {lab_pin.sym} 1520 360 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {LEVEL 6, code[6]} 1780 -120 0 0 0.25 0.25 {}
T {40 um. A wider tree adds more capacitance
to the path than it saves in resistance} 1780 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 120 0 0 {name=M26 L=0.15 W=5 nf=1 mult=8 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 90 0 1 {name=l109 sig_type=std_logic lab=stage5[0]}
C {lab_pin.sym} 1780 120 0 0 {name=l110 sig_type=std_logic lab=code[6]}
C {lab_pin.sym} 1820 150 0 1 {name=l111 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1820 120 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 360 0 0 {name=M28 L=0.15 W=5 nf=1 mult=8 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l117 sig_type=std_logic lab=stage5[1]}
C {lab_pin.sym} 1780 360 0 0 {name=l118 sig_type=std_logic lab=code_b[6]}
C {lab_pin.sym} 1820 390 0 1 {name=l119 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1820 360 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {VREF HOLD} 2080 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=2 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l121 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2100 30 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {2 pF holds vref against slicer kickback} 2130 -10 0 0 0.15 0.15 {}
C {opin.sym} -400 -260 0 0 {name=p1 lab=vref}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=tap[127:0]}
C {ipin.sym} -400 -290 0 0 {name=p3 lab=code[6:0]}
C {iopin.sym} -400 -230 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VSS}
