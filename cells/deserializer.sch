v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {EARLY PATH, SAMPLED ON THE FALLING EDGE} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l11s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l11g sig_type=std_logic lab=d}
C {lab_pin.sym} 20 30 0 1 {name=l11d sig_type=std_logic lab=early_a_p}
C {lab_pin.sym} 20 0 0 1 {name=l11b sig_type=std_logic lab=VDD}
T {C2MOS input, 60 ps into the next latch} -20 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l12s sig_type=std_logic lab=early_a_p}
C {lab_pin.sym} 240 0 0 0 {name=l12g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 280 30 0 1 {name=l12d sig_type=std_logic lab=early_a}
C {lab_pin.sym} 280 0 0 1 {name=l12b sig_type=std_logic lab=VDD}
T {clock device next to the output} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M13 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l13d sig_type=std_logic lab=early_a}
C {lab_pin.sym} 500 0 0 0 {name=l13g sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 30 0 1 {name=l13s sig_type=std_logic lab=early_a_n}
C {lab_pin.sym} 540 0 0 1 {name=l13b sig_type=std_logic lab=VSS}
T {balances the PMOS stack} 500 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M14 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l14d sig_type=std_logic lab=early_a_n}
C {lab_pin.sym} 760 0 0 0 {name=l14g sig_type=std_logic lab=d}
C {lab_pin.sym} 800 30 0 1 {name=l14s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l14b sig_type=std_logic lab=VSS}
T {matches M13} 760 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l15s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l15g sig_type=std_logic lab=early_a}
C {lab_pin.sym} 1060 30 0 1 {name=l15d sig_type=std_logic lab=early_a_keep}
C {lab_pin.sym} 1060 0 0 1 {name=l15b sig_type=std_logic lab=VDD}
T {keeper, minimum load on the stored node} 1020 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l16d sig_type=std_logic lab=early_a_keep}
C {lab_pin.sym} 1280 0 0 0 {name=l16g sig_type=std_logic lab=early_a}
C {lab_pin.sym} 1320 30 0 1 {name=l16s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l16b sig_type=std_logic lab=VSS}
T {keeper} 1280 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l17s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 0 0 0 {name=l17g sig_type=std_logic lab=early_a_keep}
C {lab_pin.sym} 1580 30 0 1 {name=l17d sig_type=std_logic lab=early_a_keep_p}
C {lab_pin.sym} 1580 0 0 1 {name=l17b sig_type=std_logic lab=VDD}
T {feedback, only holds} 1540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l18s sig_type=std_logic lab=early_a_keep_p}
C {lab_pin.sym} 1800 0 0 0 {name=l18g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1840 30 0 1 {name=l18d sig_type=std_logic lab=early_a}
C {lab_pin.sym} 1840 0 0 1 {name=l18b sig_type=std_logic lab=VDD}
T {feedback clock} 1800 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l19d sig_type=std_logic lab=early_a}
C {lab_pin.sym} 2060 0 0 0 {name=l19g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 2100 30 0 1 {name=l19s sig_type=std_logic lab=early_a_keep_n}
C {lab_pin.sym} 2100 0 0 1 {name=l19b sig_type=std_logic lab=VSS}
T {feedback clock} 2060 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=l20d sig_type=std_logic lab=early_a_keep_n}
C {lab_pin.sym} 2320 0 0 0 {name=l20g sig_type=std_logic lab=early_a_keep}
C {lab_pin.sym} 2360 30 0 1 {name=l20s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 0 0 1 {name=l20b sig_type=std_logic lab=VSS}
T {feedback, only holds} 2320 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l21g sig_type=std_logic lab=early_a}
C {lab_pin.sym} 20 430 0 1 {name=l21d sig_type=std_logic lab=early_b_p}
C {lab_pin.sym} 20 400 0 1 {name=l21b sig_type=std_logic lab=VDD}
T {matches M11} -20 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l22s sig_type=std_logic lab=early_b_p}
C {lab_pin.sym} 240 400 0 0 {name=l22g sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 430 0 1 {name=l22d sig_type=std_logic lab=early_b}
C {lab_pin.sym} 280 400 0 1 {name=l22b sig_type=std_logic lab=VDD}
T {matches M12} 240 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M23 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l23d sig_type=std_logic lab=early_b}
C {lab_pin.sym} 500 400 0 0 {name=l23g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 540 430 0 1 {name=l23s sig_type=std_logic lab=early_b_n}
C {lab_pin.sym} 540 400 0 1 {name=l23b sig_type=std_logic lab=VSS}
T {matches M13} 500 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M24 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l24d sig_type=std_logic lab=early_b_n}
C {lab_pin.sym} 760 400 0 0 {name=l24g sig_type=std_logic lab=early_a}
C {lab_pin.sym} 800 430 0 1 {name=l24s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l24b sig_type=std_logic lab=VSS}
T {matches M13} 760 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l25s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l25g sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1060 430 0 1 {name=l25d sig_type=std_logic lab=early_b_keep}
C {lab_pin.sym} 1060 400 0 1 {name=l25b sig_type=std_logic lab=VDD}
T {keeper} 1020 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l26d sig_type=std_logic lab=early_b_keep}
C {lab_pin.sym} 1280 400 0 0 {name=l26g sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1320 430 0 1 {name=l26s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l26b sig_type=std_logic lab=VSS}
T {keeper} 1280 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l27s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 400 0 0 {name=l27g sig_type=std_logic lab=early_b_keep}
C {lab_pin.sym} 1580 430 0 1 {name=l27d sig_type=std_logic lab=early_b_keep_p}
C {lab_pin.sym} 1580 400 0 1 {name=l27b sig_type=std_logic lab=VDD}
T {feedback} 1540 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 400 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 370 0 1 {name=l28s sig_type=std_logic lab=early_b_keep_p}
C {lab_pin.sym} 1800 400 0 0 {name=l28g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1840 430 0 1 {name=l28d sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1840 400 0 1 {name=l28b sig_type=std_logic lab=VDD}
T {feedback clock} 1800 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l29d sig_type=std_logic lab=early_b}
C {lab_pin.sym} 2060 400 0 0 {name=l29g sig_type=std_logic lab=clk}
C {lab_pin.sym} 2100 430 0 1 {name=l29s sig_type=std_logic lab=early_b_keep_n}
C {lab_pin.sym} 2100 400 0 1 {name=l29b sig_type=std_logic lab=VSS}
T {feedback clock} 2060 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 400 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 370 0 1 {name=l30d sig_type=std_logic lab=early_b_keep_n}
C {lab_pin.sym} 2320 400 0 0 {name=l30g sig_type=std_logic lab=early_b_keep}
C {lab_pin.sym} 2360 430 0 1 {name=l30s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 400 0 1 {name=l30b sig_type=std_logic lab=VSS}
T {feedback} 2320 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l31s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l31g sig_type=std_logic lab=early_b}
C {lab_pin.sym} 20 830 0 1 {name=l31d sig_type=std_logic lab=early_c_p}
C {lab_pin.sym} 20 800 0 1 {name=l31b sig_type=std_logic lab=VDD}
T {matches M11} -20 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l32s sig_type=std_logic lab=early_c_p}
C {lab_pin.sym} 240 800 0 0 {name=l32g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 280 830 0 1 {name=l32d sig_type=std_logic lab=early_c}
C {lab_pin.sym} 280 800 0 1 {name=l32b sig_type=std_logic lab=VDD}
T {matches M12} 240 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=M33 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l33d sig_type=std_logic lab=early_c}
C {lab_pin.sym} 500 800 0 0 {name=l33g sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 830 0 1 {name=l33s sig_type=std_logic lab=early_c_n}
C {lab_pin.sym} 540 800 0 1 {name=l33b sig_type=std_logic lab=VSS}
T {matches M13} 500 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M34 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l34d sig_type=std_logic lab=early_c_n}
C {lab_pin.sym} 760 800 0 0 {name=l34g sig_type=std_logic lab=early_b}
C {lab_pin.sym} 800 830 0 1 {name=l34s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 800 0 1 {name=l34b sig_type=std_logic lab=VSS}
T {matches M13} 760 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l35s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l35g sig_type=std_logic lab=early_c}
C {lab_pin.sym} 1060 830 0 1 {name=l35d sig_type=std_logic lab=early_c_keep}
C {lab_pin.sym} 1060 800 0 1 {name=l35b sig_type=std_logic lab=VDD}
T {keeper} 1020 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l36d sig_type=std_logic lab=early_c_keep}
C {lab_pin.sym} 1280 800 0 0 {name=l36g sig_type=std_logic lab=early_c}
C {lab_pin.sym} 1320 830 0 1 {name=l36s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 800 0 1 {name=l36b sig_type=std_logic lab=VSS}
T {keeper} 1280 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l37s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 800 0 0 {name=l37g sig_type=std_logic lab=early_c_keep}
C {lab_pin.sym} 1580 830 0 1 {name=l37d sig_type=std_logic lab=early_c_keep_p}
C {lab_pin.sym} 1580 800 0 1 {name=l37b sig_type=std_logic lab=VDD}
T {feedback} 1540 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 800 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 770 0 1 {name=l38s sig_type=std_logic lab=early_c_keep_p}
C {lab_pin.sym} 1800 800 0 0 {name=l38g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1840 830 0 1 {name=l38d sig_type=std_logic lab=early_c}
C {lab_pin.sym} 1840 800 0 1 {name=l38b sig_type=std_logic lab=VDD}
T {feedback clock} 1800 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 800 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l39d sig_type=std_logic lab=early_c}
C {lab_pin.sym} 2060 800 0 0 {name=l39g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 2100 830 0 1 {name=l39s sig_type=std_logic lab=early_c_keep_n}
C {lab_pin.sym} 2100 800 0 1 {name=l39b sig_type=std_logic lab=VSS}
T {feedback clock} 2060 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 800 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 770 0 1 {name=l40d sig_type=std_logic lab=early_c_keep_n}
C {lab_pin.sym} 2320 800 0 0 {name=l40g sig_type=std_logic lab=early_c_keep}
C {lab_pin.sym} 2360 830 0 1 {name=l40s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 800 0 1 {name=l40b sig_type=std_logic lab=VSS}
T {feedback} 2320 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=M41 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l41s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 800 0 0 {name=l41g sig_type=std_logic lab=early_c}
C {lab_pin.sym} 2620 830 0 1 {name=l41d sig_type=std_logic lab=q_early}
C {lab_pin.sym} 2620 800 0 1 {name=l41b sig_type=std_logic lab=VDD}
T {output, drives the next stage and wire} 2580 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 800 0 0 {name=M42 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 770 0 1 {name=l42d sig_type=std_logic lab=q_early}
C {lab_pin.sym} 2840 800 0 0 {name=l42g sig_type=std_logic lab=early_c}
C {lab_pin.sym} 2880 830 0 1 {name=l42s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 800 0 1 {name=l42b sig_type=std_logic lab=VSS}
T {output pull-down} 2840 845 0 0 0.15 0.15 {}
T {LATE PATH, SAMPLED ON THE RISING EDGE} 0 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l1g sig_type=std_logic lab=d}
C {lab_pin.sym} 20 1230 0 1 {name=l1d sig_type=std_logic lab=d_b}
C {lab_pin.sym} 20 1200 0 1 {name=l1b sig_type=std_logic lab=VDD}
T {sets the late path polarity, so both outputs end in one inverter} -20 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l2d sig_type=std_logic lab=d_b}
C {lab_pin.sym} 240 1200 0 0 {name=l2g sig_type=std_logic lab=d}
C {lab_pin.sym} 280 1230 0 1 {name=l2s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1200 0 1 {name=l2b sig_type=std_logic lab=VSS}
T {minimum, drives one latch input} 240 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l51s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l51g sig_type=std_logic lab=d_b}
C {lab_pin.sym} 20 1430 0 1 {name=l51d sig_type=std_logic lab=late_a_p}
C {lab_pin.sym} 20 1400 0 1 {name=l51b sig_type=std_logic lab=VDD}
T {matches M11} -20 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1400 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l52s sig_type=std_logic lab=late_a_p}
C {lab_pin.sym} 240 1400 0 0 {name=l52g sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 1430 0 1 {name=l52d sig_type=std_logic lab=late_a}
C {lab_pin.sym} 280 1400 0 1 {name=l52b sig_type=std_logic lab=VDD}
T {matches M12} 240 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=M53 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l53d sig_type=std_logic lab=late_a}
C {lab_pin.sym} 500 1400 0 0 {name=l53g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 540 1430 0 1 {name=l53s sig_type=std_logic lab=late_a_n}
C {lab_pin.sym} 540 1400 0 1 {name=l53b sig_type=std_logic lab=VSS}
T {matches M13} 500 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=M54 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l54d sig_type=std_logic lab=late_a_n}
C {lab_pin.sym} 760 1400 0 0 {name=l54g sig_type=std_logic lab=d_b}
C {lab_pin.sym} 800 1430 0 1 {name=l54s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1400 0 1 {name=l54b sig_type=std_logic lab=VSS}
T {matches M13} 760 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l55s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1400 0 0 {name=l55g sig_type=std_logic lab=late_a}
C {lab_pin.sym} 1060 1430 0 1 {name=l55d sig_type=std_logic lab=late_a_keep}
C {lab_pin.sym} 1060 1400 0 1 {name=l55b sig_type=std_logic lab=VDD}
T {keeper} 1020 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l56d sig_type=std_logic lab=late_a_keep}
C {lab_pin.sym} 1280 1400 0 0 {name=l56g sig_type=std_logic lab=late_a}
C {lab_pin.sym} 1320 1430 0 1 {name=l56s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1400 0 1 {name=l56b sig_type=std_logic lab=VSS}
T {keeper} 1280 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1400 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l57s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1400 0 0 {name=l57g sig_type=std_logic lab=late_a_keep}
C {lab_pin.sym} 1580 1430 0 1 {name=l57d sig_type=std_logic lab=late_a_keep_p}
C {lab_pin.sym} 1580 1400 0 1 {name=l57b sig_type=std_logic lab=VDD}
T {feedback} 1540 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1400 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 1 {name=l58s sig_type=std_logic lab=late_a_keep_p}
C {lab_pin.sym} 1800 1400 0 0 {name=l58g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1840 1430 0 1 {name=l58d sig_type=std_logic lab=late_a}
C {lab_pin.sym} 1840 1400 0 1 {name=l58b sig_type=std_logic lab=VDD}
T {feedback clock} 1800 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1400 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l59d sig_type=std_logic lab=late_a}
C {lab_pin.sym} 2060 1400 0 0 {name=l59g sig_type=std_logic lab=clk}
C {lab_pin.sym} 2100 1430 0 1 {name=l59s sig_type=std_logic lab=late_a_keep_n}
C {lab_pin.sym} 2100 1400 0 1 {name=l59b sig_type=std_logic lab=VSS}
T {feedback clock} 2060 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1400 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1370 0 1 {name=l60d sig_type=std_logic lab=late_a_keep_n}
C {lab_pin.sym} 2320 1400 0 0 {name=l60g sig_type=std_logic lab=late_a_keep}
C {lab_pin.sym} 2360 1430 0 1 {name=l60s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 1400 0 1 {name=l60b sig_type=std_logic lab=VSS}
T {feedback} 2320 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l61s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l61g sig_type=std_logic lab=late_a}
C {lab_pin.sym} 20 1830 0 1 {name=l61d sig_type=std_logic lab=late_b_p}
C {lab_pin.sym} 20 1800 0 1 {name=l61b sig_type=std_logic lab=VDD}
T {matches M11} -20 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1800 0 0 {name=M62 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1770 0 1 {name=l62s sig_type=std_logic lab=late_b_p}
C {lab_pin.sym} 240 1800 0 0 {name=l62g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 280 1830 0 1 {name=l62d sig_type=std_logic lab=late_b}
C {lab_pin.sym} 280 1800 0 1 {name=l62b sig_type=std_logic lab=VDD}
T {matches M12} 240 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=M63 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l63d sig_type=std_logic lab=late_b}
C {lab_pin.sym} 500 1800 0 0 {name=l63g sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 1830 0 1 {name=l63s sig_type=std_logic lab=late_b_n}
C {lab_pin.sym} 540 1800 0 1 {name=l63b sig_type=std_logic lab=VSS}
T {matches M13} 500 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1800 0 0 {name=M64 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l64d sig_type=std_logic lab=late_b_n}
C {lab_pin.sym} 760 1800 0 0 {name=l64g sig_type=std_logic lab=late_a}
C {lab_pin.sym} 800 1830 0 1 {name=l64s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1800 0 1 {name=l64b sig_type=std_logic lab=VSS}
T {matches M13} 760 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l65s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1800 0 0 {name=l65g sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1060 1830 0 1 {name=l65d sig_type=std_logic lab=late_b_keep}
C {lab_pin.sym} 1060 1800 0 1 {name=l65b sig_type=std_logic lab=VDD}
T {keeper} 1020 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1800 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 1 {name=l66d sig_type=std_logic lab=late_b_keep}
C {lab_pin.sym} 1280 1800 0 0 {name=l66g sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1320 1830 0 1 {name=l66s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1800 0 1 {name=l66b sig_type=std_logic lab=VSS}
T {keeper} 1280 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1800 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l67s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1800 0 0 {name=l67g sig_type=std_logic lab=late_b_keep}
C {lab_pin.sym} 1580 1830 0 1 {name=l67d sig_type=std_logic lab=late_b_keep_p}
C {lab_pin.sym} 1580 1800 0 1 {name=l67b sig_type=std_logic lab=VDD}
T {feedback} 1540 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1800 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 1 {name=l68s sig_type=std_logic lab=late_b_keep_p}
C {lab_pin.sym} 1800 1800 0 0 {name=l68g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1840 1830 0 1 {name=l68d sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1840 1800 0 1 {name=l68b sig_type=std_logic lab=VDD}
T {feedback clock} 1800 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1800 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 1 {name=l69d sig_type=std_logic lab=late_b}
C {lab_pin.sym} 2060 1800 0 0 {name=l69g sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 2100 1830 0 1 {name=l69s sig_type=std_logic lab=late_b_keep_n}
C {lab_pin.sym} 2100 1800 0 1 {name=l69b sig_type=std_logic lab=VSS}
T {feedback clock} 2060 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1800 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1770 0 1 {name=l70d sig_type=std_logic lab=late_b_keep_n}
C {lab_pin.sym} 2320 1800 0 0 {name=l70g sig_type=std_logic lab=late_b_keep}
C {lab_pin.sym} 2360 1830 0 1 {name=l70s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 1800 0 1 {name=l70b sig_type=std_logic lab=VSS}
T {feedback} 2320 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1800 0 0 {name=M71 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l71s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 1800 0 0 {name=l71g sig_type=std_logic lab=late_b}
C {lab_pin.sym} 2620 1830 0 1 {name=l71d sig_type=std_logic lab=q_late}
C {lab_pin.sym} 2620 1800 0 1 {name=l71b sig_type=std_logic lab=VDD}
T {matches M41, outputs move together} 2580 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1800 0 0 {name=M72 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 1770 0 1 {name=l72d sig_type=std_logic lab=q_late}
C {lab_pin.sym} 2840 1800 0 0 {name=l72g sig_type=std_logic lab=late_b}
C {lab_pin.sym} 2880 1830 0 1 {name=l72s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 1800 0 1 {name=l72b sig_type=std_logic lab=VSS}
T {matches M42} 2840 1845 0 0 0.15 0.15 {}
T {WIRE LOADS} 3200 -140 0 0 0.3 0.3 {}
C {capa.sym} 3200 0 0 0 {name=c_wire_clk m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 -30 0 1 {name=lw1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3200 30 0 1 {name=lw2 sig_type=std_logic lab=VSS}
C {capa.sym} 3400 0 0 0 {name=c_wire_clk_b m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3400 -30 0 1 {name=lw3 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 3400 30 0 1 {name=lw4 sig_type=std_logic lab=VSS}
C {capa.sym} 3200 200 0 0 {name=c_wire_q_early m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 170 0 1 {name=lw5 sig_type=std_logic lab=q_early}
C {lab_pin.sym} 3200 230 0 1 {name=lw6 sig_type=std_logic lab=VSS}
C {capa.sym} 3400 200 0 0 {name=c_wire_q_late m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3400 170 0 1 {name=lw7 sig_type=std_logic lab=q_late}
C {lab_pin.sym} 3400 230 0 1 {name=lw8 sig_type=std_logic lab=VSS}
T {PORTS} -700 -140 0 0 0.3 0.3 {}
C {ipin.sym} -600 -60 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -30 0 0 {name=p2 lab=clk}
C {ipin.sym} -600 0 0 0 {name=p3 lab=clk_b}
C {opin.sym} -450 -60 0 0 {name=p4 lab=q_early}
C {opin.sym} -450 -30 0 0 {name=p5 lab=q_late}
C {iopin.sym} -450 30 0 0 {name=p6 lab=VDD}
C {iopin.sym} -450 60 0 0 {name=p7 lab=VSS}
