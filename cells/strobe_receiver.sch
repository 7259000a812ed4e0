v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -700 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -700 -300 0 0 {name=R1 W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -700 -270 0 1 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} -720 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {sets about 100 uA in each tail at tt} -660 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -150 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -180 0 1 {name=l4 sig_type=std_logic lab=bias}
C {lab_pin.sym} -720 -150 0 0 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} -680 -120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {long channel for a steady mirror} -640 -160 0 0 0.15 0.15 {}
T {INPUT STAGE} -300 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -300 -300 0 0 {name=R2[1:0] W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -330 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 -270 0 1 {name=l9 sig_type=std_logic lab=stage1_n,stage1_p}
C {lab_pin.sym} -320 -300 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {resistor loads drop only about 0.3 V, so the pair keeps its headroom with both pads near VDDQ} -260 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=M2[1:0] L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l11 sig_type=std_logic lab=stage1_n,stage1_p}
C {lab_pin.sym} -320 -150 0 0 {name=l12 sig_type=std_logic lab=inp,inn}
C {lab_pin.sym} -280 -120 0 1 {name=l13 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -280 -150 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {wide pair switches fully on a 200 mV pad swing} -240 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l15 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -320 0 0 0 {name=l16 sig_type=std_logic lab=bias}
C {lab_pin.sym} -280 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {SECOND STAGE} 100 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l20 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 -270 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 -300 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l24 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 -270 0 1 {name=l25 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 320 -300 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {mirror load turns the pair into one CMOS-level node} 360 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M6[1:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l27 sig_type=std_logic lab=mirror,stage2}
C {lab_pin.sym} 80 -150 0 0 {name=l28 sig_type=std_logic lab=stage1_p,stage1_n}
C {lab_pin.sym} 120 -120 0 1 {name=l29 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 120 -150 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {inputs sit near 1.5 V, so this pair has room above its tail} 160 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l31 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 80 0 0 0 {name=l32 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 30 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {OUTPUT INVERTERS} 500 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M8 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l36 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 520 -270 0 1 {name=l37 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 520 -300 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {weak p side lowers the threshold to the middle of the mirror output swing, for duty} 560 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l39 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 480 -150 0 0 {name=l40 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 520 -120 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -150 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l44 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 820 -270 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 -300 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {drives the first delay_cell} 860 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 -150 0 0 {name=l48 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 820 -120 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -150 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {ipin.sym} -900 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -470 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -500 0 0 {name=p3 lab=out}
C {iopin.sym} -700 -500 0 0 {name=p4 lab=VDD}
C {iopin.sym} -700 -470 0 0 {name=p5 lab=VSS}
