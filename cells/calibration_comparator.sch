v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT FILTER} -1200 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} -1100 -400 0 0 {name=R_CAL
L=5.6
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -1100 -430 0 0 {name=l1 sig_type=std_logic lab=cal}
C {lab_pin.sym} -1100 -370 0 0 {name=l2 sig_type=std_logic lab=cal_filt}
C {lab_pin.sym} -1120 -400 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {copy of R_T, so both inputs see 2 kohm and 2 pF} -1200 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -250 0 0 {name=C_CAL model=cap_mim_m3_1 W=25 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} -1100 -280 0 0 {name=l4 sig_type=std_logic lab=cal_filt}
C {lab_pin.sym} -1100 -220 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {copy of C_T} -1080 -250 0 0 0.15 0.15 {}
T {SWAP CONTROL} -880 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -400 0 0 {name=MP_SWAP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -430 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -400 0 0 {name=l7 sig_type=std_logic lab=swap}
C {lab_pin.sym} -780 -370 0 1 {name=l8 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -780 -400 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 -300 0 0 {name=MN_SWAP L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -330 0 1 {name=l10 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -820 -300 0 0 {name=l11 sig_type=std_logic lab=swap}
C {lab_pin.sym} -780 -270 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -300 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {minimum inverter, swap is static during a pass} -880 -240 0 0 0.15 0.15 {}
T {CLOCK BUFFER} -880 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -100 0 0 {name=MP_CLK_FIRST L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -130 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -100 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} -780 -70 0 1 {name=l16 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} -780 -100 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=MN_CLK_FIRST L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -30 0 1 {name=l18 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} -820 0 0 0 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} -780 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {minimum size, light load on the clk line} -880 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 150 0 0 {name=MP_CLK_SECOND L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 120 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 150 0 0 {name=l23 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} -780 180 0 1 {name=l24 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} -780 150 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 250 0 0 {name=MN_CLK_SECOND L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 220 0 1 {name=l26 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} -820 250 0 0 {name=l27 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} -780 280 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 250 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {4x for the tail and four precharge gates (about 10 fF)} -880 300 0 0 0.15 0.15 {}
T {INPUT SWAP} -580 -520 0 0 0.3 0.3 {}
T {PMOS carry the 1.6 V inputs, 2 um keeps the clock kick at the gates short} -580 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -400 0 0 {name=MN_STRAIGHT_P L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -430 0 1 {name=l30 sig_type=std_logic lab=cal_filt}
C {lab_pin.sym} -520 -400 0 0 {name=l31 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -480 -370 0 1 {name=l32 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -480 -400 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 -280 0 0 {name=MP_STRAIGHT_P L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -310 0 1 {name=l34 sig_type=std_logic lab=cal_filt}
C {lab_pin.sym} -520 -280 0 0 {name=l35 sig_type=std_logic lab=swap}
C {lab_pin.sym} -480 -250 0 1 {name=l36 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -480 -280 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=MN_STRAIGHT_N L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 1 {name=l38 sig_type=std_logic lab=vtgt}
C {lab_pin.sym} -320 -400 0 0 {name=l39 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -280 -370 0 1 {name=l40 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -280 -400 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -280 0 0 {name=MP_STRAIGHT_N L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -310 0 1 {name=l42 sig_type=std_logic lab=vtgt}
C {lab_pin.sym} -320 -280 0 0 {name=l43 sig_type=std_logic lab=swap}
C {lab_pin.sym} -280 -250 0 1 {name=l44 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -280 -280 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 -120 0 0 {name=MN_CROSS_P L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -150 0 1 {name=l46 sig_type=std_logic lab=vtgt}
C {lab_pin.sym} -520 -120 0 0 {name=l47 sig_type=std_logic lab=swap}
C {lab_pin.sym} -480 -90 0 1 {name=l48 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -480 -120 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=MP_CROSS_P L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -30 0 1 {name=l50 sig_type=std_logic lab=vtgt}
C {lab_pin.sym} -520 0 0 0 {name=l51 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -480 30 0 1 {name=l52 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -480 0 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -120 0 0 {name=MN_CROSS_N L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -150 0 1 {name=l54 sig_type=std_logic lab=cal_filt}
C {lab_pin.sym} -320 -120 0 0 {name=l55 sig_type=std_logic lab=swap}
C {lab_pin.sym} -280 -90 0 1 {name=l56 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -280 -120 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MP_CROSS_N L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l58 sig_type=std_logic lab=cal_filt}
C {lab_pin.sym} -320 0 0 0 {name=l59 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -280 30 0 1 {name=l60 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -280 0 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {STRONGARM} -40 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP_PRECHARGE_SET L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l63 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 20 -370 0 1 {name=l64 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 -400 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 -400 0 0 {name=MP_LATCH_SET L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -430 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -400 0 0 {name=l67 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 170 -370 0 1 {name=l68 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 170 -400 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 350 -400 0 0 {name=MP_LATCH_RESET L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -430 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 -400 0 0 {name=l71 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 370 -370 0 1 {name=l72 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 370 -400 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MP_PRECHARGE_RESET L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -400 0 0 {name=l75 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 520 -370 0 1 {name=l76 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 520 -400 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {precharge at minimum width, 10 ns to reset} 0 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -250 0 0 {name=MN_LATCH_SET L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -280 0 1 {name=l78 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 130 -250 0 0 {name=l79 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 170 -220 0 1 {name=l80 sig_type=std_logic lab=drain_set}
C {lab_pin.sym} 170 -250 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 -250 0 0 {name=MN_LATCH_RESET L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -280 0 1 {name=l82 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 330 -250 0 0 {name=l83 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 370 -220 0 1 {name=l84 sig_type=std_logic lab=drain_reset}
C {lab_pin.sym} 370 -250 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {latch pair 1 um, sets regeneration well under 1 ns} 150 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP_PRECHARGE_DRAIN_SET L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l87 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 20 -120 0 1 {name=l88 sig_type=std_logic lab=drain_set}
C {lab_pin.sym} 20 -150 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=MP_PRECHARGE_DRAIN_RESET L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -150 0 0 {name=l91 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 520 -120 0 1 {name=l92 sig_type=std_logic lab=drain_reset}
C {lab_pin.sym} 520 -150 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 -50 0 0 {name=MN_INPUT_P L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -80 0 1 {name=l94 sig_type=std_logic lab=drain_set}
C {lab_pin.sym} 130 -50 0 0 {name=l95 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 170 -20 0 1 {name=l96 sig_type=std_logic lab=tail}
C {lab_pin.sym} 170 -50 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 -50 0 0 {name=MN_INPUT_N L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -80 0 1 {name=l98 sig_type=std_logic lab=drain_reset}
C {lab_pin.sym} 330 -50 0 0 {name=l99 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 370 -20 0 1 {name=l100 sig_type=std_logic lab=tail}
C {lab_pin.sym} 370 -50 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {input pair kept small because chopping removes its offset and its gate charge kicks the inputs} 150 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=MN_TAIL L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l102 sig_type=std_logic lab=tail}
C {lab_pin.sym} 230 100 0 0 {name=l103 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 270 130 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 100 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {tail as wide as the pair} 290 120 0 0 0.15 0.15 {}
T {SR LATCH} 660 -520 0 0 0.3 0.3 {}
T {inverters give set_b and reset_b the same load whatever the latch holds, to avoid hysteresis} 660 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MP_INV_SET L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=l107 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 720 -370 0 1 {name=l108 sig_type=std_logic lab=set}
C {lab_pin.sym} 720 -400 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -280 0 0 {name=MN_INV_SET L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -310 0 1 {name=l110 sig_type=std_logic lab=set}
C {lab_pin.sym} 680 -280 0 0 {name=l111 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 720 -250 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -280 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -120 0 0 {name=MP_INV_RESET L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -120 0 0 {name=l115 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 720 -90 0 1 {name=l116 sig_type=std_logic lab=reset}
C {lab_pin.sym} 720 -120 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN_INV_RESET L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l118 sig_type=std_logic lab=reset}
C {lab_pin.sym} 680 0 0 0 {name=l119 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 720 30 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MP_Q_RESET L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l123 sig_type=std_logic lab=reset}
C {lab_pin.sym} 920 -370 0 1 {name=l124 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 920 -400 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -280 0 0 {name=MP_Q_HOLD L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l126 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 880 -280 0 0 {name=l127 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 920 -250 0 1 {name=l128 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 -280 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -120 0 0 {name=MN_Q_RESET L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l130 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 -120 0 0 {name=l131 sig_type=std_logic lab=reset}
C {lab_pin.sym} 920 -90 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -120 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -120 0 0 {name=MN_Q_HOLD L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -150 0 1 {name=l134 sig_type=std_logic lab=q}
C {lab_pin.sym} 1030 -120 0 0 {name=l135 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1070 -90 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -120 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP_QB_SET L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l149 sig_type=std_logic lab=set}
C {lab_pin.sym} 1220 -370 0 1 {name=l150 sig_type=std_logic lab=q_b_stack}
C {lab_pin.sym} 1220 -400 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -280 0 0 {name=MP_QB_HOLD L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 1 {name=l152 sig_type=std_logic lab=q_b_stack}
C {lab_pin.sym} 1180 -280 0 0 {name=l153 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 -250 0 1 {name=l154 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1220 -280 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=MN_QB_SET L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l156 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1180 -120 0 0 {name=l157 sig_type=std_logic lab=set}
C {lab_pin.sym} 1220 -90 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -120 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -120 0 0 {name=MN_QB_HOLD L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -150 0 1 {name=l160 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1330 -120 0 0 {name=l161 sig_type=std_logic lab=q}
C {lab_pin.sym} 1370 -90 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 -120 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {NOR pair at minimum size, static between decisions} 900 -40 0 0 0.15 0.15 {}
T {OUTPUT} 1460 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MP_OUT L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -400 0 0 {name=l139 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1520 -370 0 1 {name=l140 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 -400 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=MN_OUT L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l142 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 -250 0 0 {name=l143 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1520 -220 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -250 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {drives the route to the logic synchronizer} 1460 -190 0 0 0.15 0.15 {}
C {capa.sym} 1700 -300 0 0 {name=c_wire_out m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -330 0 1 {name=l146 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 -270 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {ipin.sym} -1200 -700 0 0 {name=p1 lab=cal}
C {ipin.sym} -1200 -670 0 0 {name=p2 lab=vtgt}
C {ipin.sym} -1200 -640 0 0 {name=p3 lab=swap}
C {ipin.sym} -1200 -610 0 0 {name=p4 lab=clk}
C {opin.sym} -1000 -700 0 0 {name=p5 lab=out}
C {iopin.sym} -800 -700 0 0 {name=p6 lab=VDD}
C {iopin.sym} -800 -670 0 0 {name=p7 lab=VSS}
