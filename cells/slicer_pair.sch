v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RISE STRONGARM} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1d sig_type=std_logic lab=rise_tail}
C {lab_pin.sym} -20 0 0 0 {name=l1g sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l1s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l1b sig_type=std_logic lab=VSS}
T {tail: 260 ps decision at 10 mV, clk pin under 15 fF} -20 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=0.2 W=2 nf=1 mult=2 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l2d sig_type=std_logic lab=rise_din_side}
C {lab_pin.sym} 240 0 0 0 {name=l2g sig_type=std_logic lab=din}
C {lab_pin.sym} 280 30 0 1 {name=l2s sig_type=std_logic lab=rise_tail}
C {lab_pin.sym} 280 0 0 1 {name=l2b sig_type=std_logic lab=VSS}
T {input pair 4 x 0.2: offset sigma near 10 mV} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 L=0.2 W=2 nf=1 mult=2 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l3d sig_type=std_logic lab=rise_ref_side}
C {lab_pin.sym} 500 0 0 0 {name=l3g sig_type=std_logic lab=vref_r}
C {lab_pin.sym} 540 30 0 1 {name=l3s sig_type=std_logic lab=rise_tail}
C {lab_pin.sym} 540 0 0 1 {name=l3b sig_type=std_logic lab=VSS}
T {matches M2} 500 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l4d sig_type=std_logic lab=rise_out_n}
C {lab_pin.sym} 760 0 0 0 {name=l4g sig_type=std_logic lab=rise_out_p}
C {lab_pin.sym} 800 30 0 1 {name=l4s sig_type=std_logic lab=rise_din_side}
C {lab_pin.sym} 800 0 0 1 {name=l4b sig_type=std_logic lab=VSS}
T {latch NMOS, regeneration speed} 760 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l5d sig_type=std_logic lab=rise_out_p}
C {lab_pin.sym} 1020 0 0 0 {name=l5g sig_type=std_logic lab=rise_out_n}
C {lab_pin.sym} 1060 30 0 1 {name=l5s sig_type=std_logic lab=rise_ref_side}
C {lab_pin.sym} 1060 0 0 1 {name=l5b sig_type=std_logic lab=VSS}
T {matches M4} 1020 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l6s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6g sig_type=std_logic lab=rise_out_p}
C {lab_pin.sym} 20 230 0 1 {name=l6d sig_type=std_logic lab=rise_out_n}
C {lab_pin.sym} 20 200 0 1 {name=l6b sig_type=std_logic lab=VDD}
T {latch PMOS, restores the high side} -20 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l7s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 200 0 0 {name=l7g sig_type=std_logic lab=rise_out_n}
C {lab_pin.sym} 280 230 0 1 {name=l7d sig_type=std_logic lab=rise_out_p}
C {lab_pin.sym} 280 200 0 1 {name=l7b sig_type=std_logic lab=VDD}
T {matches M6} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l8s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l8g sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 230 0 1 {name=l8d sig_type=std_logic lab=rise_out_n}
C {lab_pin.sym} 540 200 0 1 {name=l8b sig_type=std_logic lab=VDD}
T {reset, restores in 100 ps} 500 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l9s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 200 0 0 {name=l9g sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 230 0 1 {name=l9d sig_type=std_logic lab=rise_out_p}
C {lab_pin.sym} 800 200 0 1 {name=l9b sig_type=std_logic lab=VDD}
T {matches M8} 760 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l10s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l10g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 230 0 1 {name=l10d sig_type=std_logic lab=rise_din_side}
C {lab_pin.sym} 1060 200 0 1 {name=l10b sig_type=std_logic lab=VDD}
T {clears the pair drain, no memory} 1020 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l11s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l11g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 230 0 1 {name=l11d sig_type=std_logic lab=rise_ref_side}
C {lab_pin.sym} 1320 200 0 1 {name=l11b sig_type=std_logic lab=VDD}
T {matches M10} 1280 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l24s sig_type=std_logic lab=rise_out_n}
C {lab_pin.sym} 1540 200 0 0 {name=l24g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1580 230 0 1 {name=l24d sig_type=std_logic lab=rise_out_p}
C {lab_pin.sym} 1580 200 0 1 {name=l24b sig_type=std_logic lab=VDD}
T {equalizer, clears what precharge leaves at slow} 1540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 200 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 1 {name=l25s sig_type=std_logic lab=rise_din_side}
C {lab_pin.sym} 1800 200 0 0 {name=l25g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1840 230 0 1 {name=l25d sig_type=std_logic lab=rise_ref_side}
C {lab_pin.sym} 1840 200 0 1 {name=l25b sig_type=std_logic lab=VDD}
T {equalizer, minimum} 1800 245 0 0 0.15 0.15 {}
T {RISE SR LATCH, DRIVEN FROM BOTH SIDES} 0 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l12s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l12g sig_type=std_logic lab=rise_out_n}
C {lab_pin.sym} 20 430 0 1 {name=l12d sig_type=std_logic lab=rise_set}
C {lab_pin.sym} 20 400 0 1 {name=l12b sig_type=std_logic lab=VDD}
T {buffer, hides the latch state from the StrongARM} -20 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l13d sig_type=std_logic lab=rise_set}
C {lab_pin.sym} 240 400 0 0 {name=l13g sig_type=std_logic lab=rise_out_n}
C {lab_pin.sym} 280 430 0 1 {name=l13s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l13b sig_type=std_logic lab=VSS}
T {clears set during reset, pull-up ratio sets an early threshold} 240 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M14 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l14s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 400 0 0 {name=l14g sig_type=std_logic lab=rise_out_p}
C {lab_pin.sym} 540 430 0 1 {name=l14d sig_type=std_logic lab=rise_reset}
C {lab_pin.sym} 540 400 0 1 {name=l14b sig_type=std_logic lab=VDD}
T {matches M12, equal load on both outputs} 500 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l15d sig_type=std_logic lab=rise_reset}
C {lab_pin.sym} 760 400 0 0 {name=l15g sig_type=std_logic lab=rise_out_p}
C {lab_pin.sym} 800 430 0 1 {name=l15s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l15b sig_type=std_logic lab=VSS}
T {matches M13} 760 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l16d sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l16g sig_type=std_logic lab=rise_set}
C {lab_pin.sym} 20 630 0 1 {name=l16s sig_type=std_logic lab=rise_q}
C {lab_pin.sym} 20 600 0 1 {name=l16b sig_type=std_logic lab=VSS}
T {follower, lifts q past half VDD one gate after set} -20 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l17s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 600 0 0 {name=l17g sig_type=std_logic lab=rise_q_b}
C {lab_pin.sym} 280 630 0 1 {name=l17d sig_type=std_logic lab=rise_q}
C {lab_pin.sym} 280 600 0 1 {name=l17b sig_type=std_logic lab=VDD}
T {lifts q once q_b falls, weaker than the pull-downs} 240 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l18d sig_type=std_logic lab=rise_q}
C {lab_pin.sym} 500 600 0 0 {name=l18g sig_type=std_logic lab=rise_reset}
C {lab_pin.sym} 540 630 0 1 {name=l18s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l18b sig_type=std_logic lab=VSS}
T {pulls q down as reset rises, equal load on set and reset} 500 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M19 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l19d sig_type=std_logic lab=rise_q}
C {lab_pin.sym} 760 600 0 0 {name=l19g sig_type=std_logic lab=rise_q_b}
C {lab_pin.sym} 800 630 0 1 {name=l19s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l19b sig_type=std_logic lab=VSS}
T {keeper, weak against the follower} 760 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l20d sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l20g sig_type=std_logic lab=rise_reset}
C {lab_pin.sym} 1060 630 0 1 {name=l20s sig_type=std_logic lab=rise_q_b}
C {lab_pin.sym} 1060 600 0 1 {name=l20b sig_type=std_logic lab=VSS}
T {matches M16} 1020 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l21s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 600 0 0 {name=l21g sig_type=std_logic lab=rise_q}
C {lab_pin.sym} 1320 630 0 1 {name=l21d sig_type=std_logic lab=rise_q_b}
C {lab_pin.sym} 1320 600 0 1 {name=l21b sig_type=std_logic lab=VDD}
T {matches M17} 1280 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l22d sig_type=std_logic lab=rise_q_b}
C {lab_pin.sym} 1540 600 0 0 {name=l22g sig_type=std_logic lab=rise_set}
C {lab_pin.sym} 1580 630 0 1 {name=l22s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 600 0 1 {name=l22b sig_type=std_logic lab=VSS}
T {matches M18} 1540 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=M23 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 570 0 1 {name=l23d sig_type=std_logic lab=rise_q_b}
C {lab_pin.sym} 1800 600 0 0 {name=l23g sig_type=std_logic lab=rise_q}
C {lab_pin.sym} 1840 630 0 1 {name=l23s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 600 0 1 {name=l23b sig_type=std_logic lab=VSS}
T {matches M19} 1800 645 0 0 0.15 0.15 {}
T {FALL STRONGARM} 0 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M31 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l31d sig_type=std_logic lab=fall_tail}
C {lab_pin.sym} -20 1000 0 0 {name=l31g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 1030 0 1 {name=l31s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l31b sig_type=std_logic lab=VSS}
T {matches M1} -20 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=M32 L=0.2 W=2 nf=1 mult=2 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l32d sig_type=std_logic lab=fall_din_side}
C {lab_pin.sym} 240 1000 0 0 {name=l32g sig_type=std_logic lab=din}
C {lab_pin.sym} 280 1030 0 1 {name=l32s sig_type=std_logic lab=fall_tail}
C {lab_pin.sym} 280 1000 0 1 {name=l32b sig_type=std_logic lab=VSS}
T {matches M2} 240 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=M33 L=0.2 W=2 nf=1 mult=2 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l33d sig_type=std_logic lab=fall_ref_side}
C {lab_pin.sym} 500 1000 0 0 {name=l33g sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 540 1030 0 1 {name=l33s sig_type=std_logic lab=fall_tail}
C {lab_pin.sym} 540 1000 0 1 {name=l33b sig_type=std_logic lab=VSS}
T {matches M2} 500 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=M34 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l34d sig_type=std_logic lab=fall_out_n}
C {lab_pin.sym} 760 1000 0 0 {name=l34g sig_type=std_logic lab=fall_out_p}
C {lab_pin.sym} 800 1030 0 1 {name=l34s sig_type=std_logic lab=fall_din_side}
C {lab_pin.sym} 800 1000 0 1 {name=l34b sig_type=std_logic lab=VSS}
T {matches M4} 760 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M35 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l35d sig_type=std_logic lab=fall_out_p}
C {lab_pin.sym} 1020 1000 0 0 {name=l35g sig_type=std_logic lab=fall_out_n}
C {lab_pin.sym} 1060 1030 0 1 {name=l35s sig_type=std_logic lab=fall_ref_side}
C {lab_pin.sym} 1060 1000 0 1 {name=l35b sig_type=std_logic lab=VSS}
T {matches M4} 1020 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M36 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l36s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l36g sig_type=std_logic lab=fall_out_p}
C {lab_pin.sym} 20 1230 0 1 {name=l36d sig_type=std_logic lab=fall_out_n}
C {lab_pin.sym} 20 1200 0 1 {name=l36b sig_type=std_logic lab=VDD}
T {matches M6} -20 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=M37 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l37s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1200 0 0 {name=l37g sig_type=std_logic lab=fall_out_n}
C {lab_pin.sym} 280 1230 0 1 {name=l37d sig_type=std_logic lab=fall_out_p}
C {lab_pin.sym} 280 1200 0 1 {name=l37b sig_type=std_logic lab=VDD}
T {matches M6} 240 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l38s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1200 0 0 {name=l38g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 540 1230 0 1 {name=l38d sig_type=std_logic lab=fall_out_n}
C {lab_pin.sym} 540 1200 0 1 {name=l38b sig_type=std_logic lab=VDD}
T {matches M8} 500 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=M39 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l39s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1200 0 0 {name=l39g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 800 1230 0 1 {name=l39d sig_type=std_logic lab=fall_out_p}
C {lab_pin.sym} 800 1200 0 1 {name=l39b sig_type=std_logic lab=VDD}
T {matches M8} 760 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l40s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1200 0 0 {name=l40g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1060 1230 0 1 {name=l40d sig_type=std_logic lab=fall_din_side}
C {lab_pin.sym} 1060 1200 0 1 {name=l40b sig_type=std_logic lab=VDD}
T {matches M10} 1020 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=M41 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l41s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1200 0 0 {name=l41g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1320 1230 0 1 {name=l41d sig_type=std_logic lab=fall_ref_side}
C {lab_pin.sym} 1320 1200 0 1 {name=l41b sig_type=std_logic lab=VDD}
T {matches M10} 1280 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=M54 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l54s sig_type=std_logic lab=fall_out_n}
C {lab_pin.sym} 1540 1200 0 0 {name=l54g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1580 1230 0 1 {name=l54d sig_type=std_logic lab=fall_out_p}
C {lab_pin.sym} 1580 1200 0 1 {name=l54b sig_type=std_logic lab=VDD}
T {matches M24} 1540 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1200 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 1 {name=l55s sig_type=std_logic lab=fall_din_side}
C {lab_pin.sym} 1800 1200 0 0 {name=l55g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1840 1230 0 1 {name=l55d sig_type=std_logic lab=fall_ref_side}
C {lab_pin.sym} 1840 1200 0 1 {name=l55b sig_type=std_logic lab=VDD}
T {matches M25} 1800 1245 0 0 0.15 0.15 {}
T {FALL SR LATCH, DRIVEN FROM BOTH SIDES} 0 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M42 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l42s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l42g sig_type=std_logic lab=fall_out_n}
C {lab_pin.sym} 20 1430 0 1 {name=l42d sig_type=std_logic lab=fall_set}
C {lab_pin.sym} 20 1400 0 1 {name=l42b sig_type=std_logic lab=VDD}
T {matches M12} -20 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l43d sig_type=std_logic lab=fall_set}
C {lab_pin.sym} 240 1400 0 0 {name=l43g sig_type=std_logic lab=fall_out_n}
C {lab_pin.sym} 280 1430 0 1 {name=l43s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1400 0 1 {name=l43b sig_type=std_logic lab=VSS}
T {matches M13} 240 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=M44 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l44s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1400 0 0 {name=l44g sig_type=std_logic lab=fall_out_p}
C {lab_pin.sym} 540 1430 0 1 {name=l44d sig_type=std_logic lab=fall_reset}
C {lab_pin.sym} 540 1400 0 1 {name=l44b sig_type=std_logic lab=VDD}
T {matches M12} 500 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=M45 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l45d sig_type=std_logic lab=fall_reset}
C {lab_pin.sym} 760 1400 0 0 {name=l45g sig_type=std_logic lab=fall_out_p}
C {lab_pin.sym} 800 1430 0 1 {name=l45s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1400 0 1 {name=l45b sig_type=std_logic lab=VSS}
T {matches M13} 760 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l46d sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l46g sig_type=std_logic lab=fall_set}
C {lab_pin.sym} 20 1630 0 1 {name=l46s sig_type=std_logic lab=fall_q}
C {lab_pin.sym} 20 1600 0 1 {name=l46b sig_type=std_logic lab=VSS}
T {matches M16} -20 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1600 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l47s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1600 0 0 {name=l47g sig_type=std_logic lab=fall_q_b}
C {lab_pin.sym} 280 1630 0 1 {name=l47d sig_type=std_logic lab=fall_q}
C {lab_pin.sym} 280 1600 0 1 {name=l47b sig_type=std_logic lab=VDD}
T {matches M17} 240 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1600 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l48d sig_type=std_logic lab=fall_q}
C {lab_pin.sym} 500 1600 0 0 {name=l48g sig_type=std_logic lab=fall_reset}
C {lab_pin.sym} 540 1630 0 1 {name=l48s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1600 0 1 {name=l48b sig_type=std_logic lab=VSS}
T {matches M18} 500 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=M49 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l49d sig_type=std_logic lab=fall_q}
C {lab_pin.sym} 760 1600 0 0 {name=l49g sig_type=std_logic lab=fall_q_b}
C {lab_pin.sym} 800 1630 0 1 {name=l49s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1600 0 1 {name=l49b sig_type=std_logic lab=VSS}
T {matches M19} 760 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l50d sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1600 0 0 {name=l50g sig_type=std_logic lab=fall_reset}
C {lab_pin.sym} 1060 1630 0 1 {name=l50s sig_type=std_logic lab=fall_q_b}
C {lab_pin.sym} 1060 1600 0 1 {name=l50b sig_type=std_logic lab=VSS}
T {matches M16} 1020 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l51s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1600 0 0 {name=l51g sig_type=std_logic lab=fall_q}
C {lab_pin.sym} 1320 1630 0 1 {name=l51d sig_type=std_logic lab=fall_q_b}
C {lab_pin.sym} 1320 1600 0 1 {name=l51b sig_type=std_logic lab=VDD}
T {matches M17} 1280 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1600 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l52d sig_type=std_logic lab=fall_q_b}
C {lab_pin.sym} 1540 1600 0 0 {name=l52g sig_type=std_logic lab=fall_set}
C {lab_pin.sym} 1580 1630 0 1 {name=l52s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1600 0 1 {name=l52b sig_type=std_logic lab=VSS}
T {matches M18} 1540 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1600 0 0 {name=M53 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 1 {name=l53d sig_type=std_logic lab=fall_q_b}
C {lab_pin.sym} 1800 1600 0 0 {name=l53g sig_type=std_logic lab=fall_q}
C {lab_pin.sym} 1840 1630 0 1 {name=l53s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1600 0 1 {name=l53b sig_type=std_logic lab=VSS}
T {matches M19} 1800 1645 0 0 0.15 0.15 {}
T {RISE RETIMING LATCH, OPEN WHILE CLK LOW} 0 2060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l61s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l61g sig_type=std_logic lab=rise_q}
C {lab_pin.sym} 20 2230 0 1 {name=l61d sig_type=std_logic lab=rise_hold_p}
C {lab_pin.sym} 20 2200 0 1 {name=l61b sig_type=std_logic lab=VDD}
T {C2MOS input, 60 ps into the next stage} -20 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2200 0 0 {name=M62 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2170 0 1 {name=l62s sig_type=std_logic lab=rise_hold_p}
C {lab_pin.sym} 240 2200 0 0 {name=l62g sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 2230 0 1 {name=l62d sig_type=std_logic lab=rise_hold_b}
C {lab_pin.sym} 280 2200 0 1 {name=l62b sig_type=std_logic lab=VDD}
T {clock device next to the output} 240 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2200 0 0 {name=M63 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2170 0 1 {name=l63d sig_type=std_logic lab=rise_hold_b}
C {lab_pin.sym} 500 2200 0 0 {name=l63g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 540 2230 0 1 {name=l63s sig_type=std_logic lab=rise_hold_n}
C {lab_pin.sym} 540 2200 0 1 {name=l63b sig_type=std_logic lab=VSS}
T {balances the PMOS stack} 500 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2200 0 0 {name=M64 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l64d sig_type=std_logic lab=rise_hold_n}
C {lab_pin.sym} 760 2200 0 0 {name=l64g sig_type=std_logic lab=rise_q}
C {lab_pin.sym} 800 2230 0 1 {name=l64s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2200 0 1 {name=l64b sig_type=std_logic lab=VSS}
T {matches M63} 760 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2200 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l65s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2200 0 0 {name=l65g sig_type=std_logic lab=rise_hold_b}
C {lab_pin.sym} 1060 2230 0 1 {name=l65d sig_type=std_logic lab=rise_keep}
C {lab_pin.sym} 1060 2200 0 1 {name=l65b sig_type=std_logic lab=VDD}
T {keeper, minimum load on the stored node} 1020 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2200 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l66d sig_type=std_logic lab=rise_keep}
C {lab_pin.sym} 1280 2200 0 0 {name=l66g sig_type=std_logic lab=rise_hold_b}
C {lab_pin.sym} 1320 2230 0 1 {name=l66s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2200 0 1 {name=l66b sig_type=std_logic lab=VSS}
T {keeper} 1280 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2200 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 1 {name=l67s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2200 0 0 {name=l67g sig_type=std_logic lab=rise_keep}
C {lab_pin.sym} 1580 2230 0 1 {name=l67d sig_type=std_logic lab=rise_keep_p}
C {lab_pin.sym} 1580 2200 0 1 {name=l67b sig_type=std_logic lab=VDD}
T {feedback, only holds} 1540 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2200 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 1 {name=l68s sig_type=std_logic lab=rise_keep_p}
C {lab_pin.sym} 1800 2200 0 0 {name=l68g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1840 2230 0 1 {name=l68d sig_type=std_logic lab=rise_hold_b}
C {lab_pin.sym} 1840 2200 0 1 {name=l68b sig_type=std_logic lab=VDD}
T {feedback clock} 1800 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2200 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2170 0 1 {name=l69d sig_type=std_logic lab=rise_hold_b}
C {lab_pin.sym} 2060 2200 0 0 {name=l69g sig_type=std_logic lab=clk}
C {lab_pin.sym} 2100 2230 0 1 {name=l69s sig_type=std_logic lab=rise_keep_n}
C {lab_pin.sym} 2100 2200 0 1 {name=l69b sig_type=std_logic lab=VSS}
T {feedback clock} 2060 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2200 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 2170 0 1 {name=l70d sig_type=std_logic lab=rise_keep_n}
C {lab_pin.sym} 2320 2200 0 0 {name=l70g sig_type=std_logic lab=rise_keep}
C {lab_pin.sym} 2360 2230 0 1 {name=l70s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 2200 0 1 {name=l70b sig_type=std_logic lab=VSS}
T {feedback, only holds} 2320 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2200 0 0 {name=M71 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2170 0 1 {name=l71s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 2200 0 0 {name=l71g sig_type=std_logic lab=rise_hold_b}
C {lab_pin.sym} 2620 2230 0 1 {name=l71d sig_type=std_logic lab=q_r}
C {lab_pin.sym} 2620 2200 0 1 {name=l71b sig_type=std_logic lab=VDD}
T {output, drives one deserializer and wire} 2580 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 2200 0 0 {name=M72 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 2170 0 1 {name=l72d sig_type=std_logic lab=q_r}
C {lab_pin.sym} 2840 2200 0 0 {name=l72g sig_type=std_logic lab=rise_hold_b}
C {lab_pin.sym} 2880 2230 0 1 {name=l72s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 2200 0 1 {name=l72b sig_type=std_logic lab=VSS}
T {output pull-down} 2840 2245 0 0 0.15 0.15 {}
T {FALL RETIMING, OPEN WHILE CLK HIGH THEN WHILE CLK LOW} 0 2460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=M81 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l81s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l81g sig_type=std_logic lab=fall_q_b}
C {lab_pin.sym} 20 2630 0 1 {name=l81d sig_type=std_logic lab=fall_stage_p}
C {lab_pin.sym} 20 2600 0 1 {name=l81b sig_type=std_logic lab=VDD}
T {matches M61} -20 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2600 0 0 {name=M82 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2570 0 1 {name=l82s sig_type=std_logic lab=fall_stage_p}
C {lab_pin.sym} 240 2600 0 0 {name=l82g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 280 2630 0 1 {name=l82d sig_type=std_logic lab=fall_stage}
C {lab_pin.sym} 280 2600 0 1 {name=l82b sig_type=std_logic lab=VDD}
T {matches M62} 240 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2600 0 0 {name=M83 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2570 0 1 {name=l83d sig_type=std_logic lab=fall_stage}
C {lab_pin.sym} 500 2600 0 0 {name=l83g sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 2630 0 1 {name=l83s sig_type=std_logic lab=fall_stage_n}
C {lab_pin.sym} 540 2600 0 1 {name=l83b sig_type=std_logic lab=VSS}
T {matches M63} 500 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2600 0 0 {name=M84 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2570 0 1 {name=l84d sig_type=std_logic lab=fall_stage_n}
C {lab_pin.sym} 760 2600 0 0 {name=l84g sig_type=std_logic lab=fall_q_b}
C {lab_pin.sym} 800 2630 0 1 {name=l84s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2600 0 1 {name=l84b sig_type=std_logic lab=VSS}
T {matches M63} 760 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2600 0 0 {name=M85 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 1 {name=l85s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2600 0 0 {name=l85g sig_type=std_logic lab=fall_stage}
C {lab_pin.sym} 1060 2630 0 1 {name=l85d sig_type=std_logic lab=fall_stage_keep}
C {lab_pin.sym} 1060 2600 0 1 {name=l85b sig_type=std_logic lab=VDD}
T {keeper} 1020 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2600 0 0 {name=M86 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 1 {name=l86d sig_type=std_logic lab=fall_stage_keep}
C {lab_pin.sym} 1280 2600 0 0 {name=l86g sig_type=std_logic lab=fall_stage}
C {lab_pin.sym} 1320 2630 0 1 {name=l86s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2600 0 1 {name=l86b sig_type=std_logic lab=VSS}
T {keeper} 1280 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2600 0 0 {name=M87 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 1 {name=l87s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2600 0 0 {name=l87g sig_type=std_logic lab=fall_stage_keep}
C {lab_pin.sym} 1580 2630 0 1 {name=l87d sig_type=std_logic lab=fall_stage_keep_p}
C {lab_pin.sym} 1580 2600 0 1 {name=l87b sig_type=std_logic lab=VDD}
T {feedback} 1540 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2600 0 0 {name=M88 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 2570 0 1 {name=l88s sig_type=std_logic lab=fall_stage_keep_p}
C {lab_pin.sym} 1800 2600 0 0 {name=l88g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1840 2630 0 1 {name=l88d sig_type=std_logic lab=fall_stage}
C {lab_pin.sym} 1840 2600 0 1 {name=l88b sig_type=std_logic lab=VDD}
T {feedback clock} 1800 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2600 0 0 {name=M89 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 1 {name=l89d sig_type=std_logic lab=fall_stage}
C {lab_pin.sym} 2060 2600 0 0 {name=l89g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 2100 2630 0 1 {name=l89s sig_type=std_logic lab=fall_stage_keep_n}
C {lab_pin.sym} 2100 2600 0 1 {name=l89b sig_type=std_logic lab=VSS}
T {feedback clock} 2060 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2600 0 0 {name=M90 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 2570 0 1 {name=l90d sig_type=std_logic lab=fall_stage_keep_n}
C {lab_pin.sym} 2320 2600 0 0 {name=l90g sig_type=std_logic lab=fall_stage_keep}
C {lab_pin.sym} 2360 2630 0 1 {name=l90s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 2600 0 1 {name=l90b sig_type=std_logic lab=VSS}
T {feedback} 2320 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=M91 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l91s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l91g sig_type=std_logic lab=fall_stage}
C {lab_pin.sym} 20 3030 0 1 {name=l91d sig_type=std_logic lab=fall_hold_p}
C {lab_pin.sym} 20 3000 0 1 {name=l91b sig_type=std_logic lab=VDD}
T {matches M61} -20 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 3000 0 0 {name=M92 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2970 0 1 {name=l92s sig_type=std_logic lab=fall_hold_p}
C {lab_pin.sym} 240 3000 0 0 {name=l92g sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 3030 0 1 {name=l92d sig_type=std_logic lab=fall_hold_b}
C {lab_pin.sym} 280 3000 0 1 {name=l92b sig_type=std_logic lab=VDD}
T {matches M62} 240 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3000 0 0 {name=M93 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2970 0 1 {name=l93d sig_type=std_logic lab=fall_hold_b}
C {lab_pin.sym} 500 3000 0 0 {name=l93g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 540 3030 0 1 {name=l93s sig_type=std_logic lab=fall_hold_n}
C {lab_pin.sym} 540 3000 0 1 {name=l93b sig_type=std_logic lab=VSS}
T {matches M63} 500 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 3000 0 0 {name=M94 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2970 0 1 {name=l94d sig_type=std_logic lab=fall_hold_n}
C {lab_pin.sym} 760 3000 0 0 {name=l94g sig_type=std_logic lab=fall_stage}
C {lab_pin.sym} 800 3030 0 1 {name=l94s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 3000 0 1 {name=l94b sig_type=std_logic lab=VSS}
T {matches M63} 760 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3000 0 0 {name=M95 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 1 {name=l95s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3000 0 0 {name=l95g sig_type=std_logic lab=fall_hold_b}
C {lab_pin.sym} 1060 3030 0 1 {name=l95d sig_type=std_logic lab=fall_keep}
C {lab_pin.sym} 1060 3000 0 1 {name=l95b sig_type=std_logic lab=VDD}
T {keeper} 1020 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3000 0 0 {name=M96 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2970 0 1 {name=l96d sig_type=std_logic lab=fall_keep}
C {lab_pin.sym} 1280 3000 0 0 {name=l96g sig_type=std_logic lab=fall_hold_b}
C {lab_pin.sym} 1320 3030 0 1 {name=l96s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 3000 0 1 {name=l96b sig_type=std_logic lab=VSS}
T {keeper} 1280 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3000 0 0 {name=M97 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2970 0 1 {name=l97s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 3000 0 0 {name=l97g sig_type=std_logic lab=fall_keep}
C {lab_pin.sym} 1580 3030 0 1 {name=l97d sig_type=std_logic lab=fall_keep_p}
C {lab_pin.sym} 1580 3000 0 1 {name=l97b sig_type=std_logic lab=VDD}
T {feedback} 1540 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3000 0 0 {name=M98 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 2970 0 1 {name=l98s sig_type=std_logic lab=fall_keep_p}
C {lab_pin.sym} 1800 3000 0 0 {name=l98g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1840 3030 0 1 {name=l98d sig_type=std_logic lab=fall_hold_b}
C {lab_pin.sym} 1840 3000 0 1 {name=l98b sig_type=std_logic lab=VDD}
T {feedback clock} 1800 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 3000 0 0 {name=M99 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2970 0 1 {name=l99d sig_type=std_logic lab=fall_hold_b}
C {lab_pin.sym} 2060 3000 0 0 {name=l99g sig_type=std_logic lab=clk}
C {lab_pin.sym} 2100 3030 0 1 {name=l99s sig_type=std_logic lab=fall_keep_n}
C {lab_pin.sym} 2100 3000 0 1 {name=l99b sig_type=std_logic lab=VSS}
T {feedback clock} 2060 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 3000 0 0 {name=M100 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 2970 0 1 {name=l100d sig_type=std_logic lab=fall_keep_n}
C {lab_pin.sym} 2320 3000 0 0 {name=l100g sig_type=std_logic lab=fall_keep}
C {lab_pin.sym} 2360 3030 0 1 {name=l100s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 3000 0 1 {name=l100b sig_type=std_logic lab=VSS}
T {feedback} 2320 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 3000 0 0 {name=M101 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2970 0 1 {name=l101s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 3000 0 0 {name=l101g sig_type=std_logic lab=fall_hold_b}
C {lab_pin.sym} 2620 3030 0 1 {name=l101d sig_type=std_logic lab=q_f}
C {lab_pin.sym} 2620 3000 0 1 {name=l101b sig_type=std_logic lab=VDD}
T {matches M71} 2580 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 3000 0 0 {name=M102 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 2970 0 1 {name=l102d sig_type=std_logic lab=q_f}
C {lab_pin.sym} 2840 3000 0 0 {name=l102g sig_type=std_logic lab=fall_hold_b}
C {lab_pin.sym} 2880 3030 0 1 {name=l102s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 3000 0 1 {name=l102b sig_type=std_logic lab=VSS}
T {matches M72} 2840 3045 0 0 0.15 0.15 {}
T {PORTS} -700 -140 0 0 0.3 0.3 {}
C {ipin.sym} -600 -60 0 0 {name=p1 lab=din}
C {ipin.sym} -600 -30 0 0 {name=p2 lab=vref_r}
C {ipin.sym} -600 0 0 0 {name=p3 lab=vref_f}
C {ipin.sym} -600 30 0 0 {name=p4 lab=clk}
C {ipin.sym} -600 60 0 0 {name=p5 lab=clk_b}
C {opin.sym} -450 -60 0 0 {name=p6 lab=q_r}
C {opin.sym} -450 -30 0 0 {name=p7 lab=q_f}
C {iopin.sym} -450 30 0 0 {name=p8 lab=VDD}
C {iopin.sym} -450 60 0 0 {name=p9 lab=VSS}
