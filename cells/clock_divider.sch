v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MASTER, TRANSPARENT WHILE CLK LOW} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input gate 1u, has half a period to set m} 70 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=q_b}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input gate 1u, same as its PMOS} 70 130 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l9 sig_type=std_logic lab=mb}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {NAND pull-up 6u, charges sb through the slave gate} 370 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=mb}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {reset pull-up 6u, same as the data side} 670 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l17 sig_type=std_logic lab=mb}
C {lab_pin.sym} 280 150 0 0 {name=l18 sig_type=std_logic lab=m}
C {lab_pin.sym} 320 180 0 1 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 150 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {stacked pull-down 3u, pulls sb low in step with the pull-up} 370 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 300 0 0 {name=l22 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 320 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {stacked pull-down 3u} 370 280 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M7 L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=mi}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=mb}
C {lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {pull-up 6u, sx rises through the slave gate} 970 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l29 sig_type=std_logic lab=mi}
C {lab_pin.sym} 880 150 0 0 {name=l30 sig_type=std_logic lab=mb}
C {lab_pin.sym} 920 180 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 150 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {pull-down 2u} 970 130 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l33 sig_type=std_logic lab=m}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1220 -30 0 1 {name=l35 sig_type=std_logic lab=mi}
C {lab_pin.sym} 1220 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {keeper gate, minimum, only holds m} 1270 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l37 sig_type=std_logic lab=mi}
C {lab_pin.sym} 1180 150 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 180 0 1 {name=l39 sig_type=std_logic lab=m}
C {lab_pin.sym} 1220 150 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {keeper gate, minimum} 1270 130 0 0 0.15 0.15 {}

T {SLAVE, TRANSPARENT WHILE CLK HIGH} -20 430 0 0 0.3 0.3 {}
T {Both slave nodes are written at once from mb and mi, so q and q_b leave one stage later together.} -20 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 580 0 1 {name=l41 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 550 0 0 {name=l42 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 520 0 1 {name=l43 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 550 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {slave gate 4u, sets clk-to-q} 70 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M12 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l45 sig_type=std_logic lab=mb}
C {lab_pin.sym} -20 700 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 730 0 1 {name=l47 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 700 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {slave gate 3u, close to the PMOS so clk and clk_b load alike} 70 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 580 0 1 {name=l49 sig_type=std_logic lab=sx}
C {lab_pin.sym} 280 550 0 0 {name=l50 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 320 520 0 1 {name=l51 sig_type=std_logic lab=mi}
C {lab_pin.sym} 320 550 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {slave gate 4u, as for sb} 370 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M14 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l53 sig_type=std_logic lab=mi}
C {lab_pin.sym} 280 700 0 0 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 730 0 1 {name=l55 sig_type=std_logic lab=sx}
C {lab_pin.sym} 320 700 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {slave gate 3u, as for sb} 370 680 0 0 0.15 0.15 {}

T {SLAVE KEEPERS, ON WHILE CLK LOW} -20 880 0 0 0.3 0.3 {}
T {The sb keeper is a NAND with rst_n, so reset reaches the slave while clk is low.} -20 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l57 sig_type=std_logic lab=n4}
C {lab_pin.sym} -20 1000 0 0 {name=l58 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 970 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {keeper, minimum} 70 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l61 sig_type=std_logic lab=n4}
C {lab_pin.sym} 280 1000 0 0 {name=l62 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 320 970 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1000 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {reset pull-up, minimum, reset has no timing} 370 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1180 0 1 {name=l65 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 1150 0 0 {name=l66 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1120 0 1 {name=l67 sig_type=std_logic lab=n4}
C {lab_pin.sym} 20 1150 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {keeper clock, minimum} 70 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l69 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 1300 0 0 {name=l70 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 1330 0 1 {name=l71 sig_type=std_logic lab=n5}
C {lab_pin.sym} 20 1300 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {keeper clock, minimum} 70 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l73 sig_type=std_logic lab=n5}
C {lab_pin.sym} -20 1450 0 0 {name=l74 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 1480 0 1 {name=l75 sig_type=std_logic lab=n6}
C {lab_pin.sym} 20 1450 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {keeper, minimum} 70 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l77 sig_type=std_logic lab=n6}
C {lab_pin.sym} -20 1600 0 0 {name=l78 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 20 1630 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {keeper, minimum} 70 1580 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l81 sig_type=std_logic lab=n7}
C {lab_pin.sym} 580 1000 0 0 {name=l82 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 970 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1000 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {keeper, minimum} 670 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1150 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1180 0 1 {name=l85 sig_type=std_logic lab=sx}
C {lab_pin.sym} 580 1150 0 0 {name=l86 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 1120 0 1 {name=l87 sig_type=std_logic lab=n7}
C {lab_pin.sym} 620 1150 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {keeper clock, minimum} 670 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l89 sig_type=std_logic lab=sx}
C {lab_pin.sym} 580 1300 0 0 {name=l90 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 620 1330 0 1 {name=l91 sig_type=std_logic lab=n8}
C {lab_pin.sym} 620 1300 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {keeper clock, minimum} 670 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1450 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l93 sig_type=std_logic lab=n8}
C {lab_pin.sym} 580 1450 0 0 {name=l94 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 1480 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1450 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {keeper, minimum} 670 1430 0 0 0.15 0.15 {}

T {OUTPUTS} 900 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 550 0 0 {name=M25 L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 580 0 1 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 550 0 0 {name=l98 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 520 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 550 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {driver 6u, about 60 fF of clock pins and wire} 970 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M26 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l101 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 700 0 0 {name=l102 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 730 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 700 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {driver 3u} 970 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 550 0 0 {name=M27 L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 580 0 1 {name=l105 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1180 550 0 0 {name=l106 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1220 520 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 550 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {driver 6u, as for q} 1270 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M28 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l109 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1180 700 0 0 {name=l110 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1220 730 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {driver 3u} 1270 680 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l113 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 1000 0 0 {name=l114 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 920 970 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1000 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {weak cross-couple 1u, pulls the q and q_b crossings together} 970 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1150 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1120 0 1 {name=l117 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 1150 0 0 {name=l118 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 920 1180 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1150 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {weak cross-couple 0.5u} 970 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l121 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1180 1000 0 0 {name=l122 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 970 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1000 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {weak cross-couple 1u} 1270 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1150 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1120 0 1 {name=l125 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1180 1150 0 0 {name=l126 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 1180 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1150 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {weak cross-couple 0.5u} 1270 1130 0 0 0.15 0.15 {}

T {RESET OF THE SLAVE} 1500 880 0 0 0.3 0.3 {}
T {The keepers alone need over 500 ps to reset the slave while clk is low, so sb and sx get direct reset devices.} 1500 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l133 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1480 1000 0 0 {name=l134 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1520 970 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1000 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {1u, q low about 200 ps after rst_n} 1570 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1150 0 0 {name=M34 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1120 0 1 {name=l137 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1480 1150 0 0 {name=l138 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1520 1180 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1150 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {0.65u, sx low in step with sb} 1570 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l141 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1780 1000 0 0 {name=l142 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1820 970 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1000 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {reset inverter, drives one small gate} 1870 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1150 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1120 0 1 {name=l145 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1780 1150 0 0 {name=l146 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1820 1180 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1150 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {reset inverter} 1870 1130 0 0 0.15 0.15 {}

T {WIRE ESTIMATES} 1500 430 0 0 0.3 0.3 {}
C {capa.sym} 1500 550 0 0 {name=c_wire_q m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 520 0 1 {name=l129 sig_type=std_logic lab=q}
C {lab_pin.sym} 1500 580 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {capa.sym} 1700 550 0 0 {name=c_wire_q_b m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 520 0 1 {name=l131 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1700 580 0 1 {name=l132 sig_type=std_logic lab=VSS}

C {ipin.sym} -300 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=clk_b}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=rst_n}
C {opin.sym} -100 -300 0 0 {name=p4 lab=q}
C {opin.sym} -100 -270 0 0 {name=p5 lab=q_b}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 -270 0 0 {name=p7 lab=VSS}
