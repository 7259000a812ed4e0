v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=8.5 nf=1 mult=1 ad=2.465 pd=17.58 as=2.465 ps=17.58 nrd=0.0341 nrs=0.0341 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=c0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ckin}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {8.5u, the ratio that centres the ck800 duty over corners with this stage's load} 70 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=c0}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=ckin}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {2u: a fast first stage, whose rise-fall skew swings most with corner (15 ps at 1u)} 70 130 0 0 0.15 0.15 {}

T {TRUE BRANCH, THREE INVERTERS} 280 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l9 sig_type=std_logic lab=t1}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=c0}
C {lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {3u, ratio 3 for equal edges} 370 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l13 sig_type=std_logic lab=t1}
C {lab_pin.sym} 280 150 0 0 {name=l14 sig_type=std_logic lab=c0}
C {lab_pin.sym} 320 180 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {1u} 370 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=0.15 W=3.75 nf=1 mult=1 ad=1.0875 pd=8.08 as=1.0875 ps=8.08 nrd=0.0773 nrs=0.0773 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l17 sig_type=std_logic lab=t2}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=t1}
C {lab_pin.sym} 620 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {3.75u, drives the 16u output stage at fanout 3} 670 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M6 L=0.15 W=1.25 nf=1 mult=1 ad=0.3625 pd=3.08 as=0.3625 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l21 sig_type=std_logic lab=t2}
C {lab_pin.sym} 580 150 0 0 {name=l22 sig_type=std_logic lab=t1}
C {lab_pin.sym} 620 180 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {1.25u} 670 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M7 L=0.15 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=ck800}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=t2}
C {lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {12u, divider, three serializer_final pins and wire in 50 ps} 970 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l29 sig_type=std_logic lab=ck800}
C {lab_pin.sym} 880 150 0 0 {name=l30 sig_type=std_logic lab=t2}
C {lab_pin.sym} 920 180 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 150 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {4u} 970 130 0 0 0.15 0.15 {}

T {COMPLEMENT BRANCH, PASS GATE AND TWO INVERTERS} 280 330 0 0 0.3 0.3 {}
T {The always-on pass gate stands in for the extra inverter of the true branch.} 280 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 480 0 1 {name=l33 sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 450 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 420 0 1 {name=l35 sig_type=std_logic lab=c0}
C {lab_pin.sym} 320 450 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {2u, sized so b1 crosses with t1 at ck800 skew near zero} 370 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l37 sig_type=std_logic lab=c0}
C {lab_pin.sym} 280 600 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 630 0 1 {name=l39 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {1.5u} 370 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=M11 L=0.15 W=3.75 nf=1 mult=1 ad=1.0875 pd=8.08 as=1.0875 ps=8.08 nrd=0.0773 nrs=0.0773 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 480 0 1 {name=l41 sig_type=std_logic lab=b2}
C {lab_pin.sym} 580 450 0 0 {name=l42 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 420 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 450 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {3.75u, as M5} 670 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M12 L=0.15 W=1.25 nf=1 mult=1 ad=0.3625 pd=3.08 as=0.3625 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l45 sig_type=std_logic lab=b2}
C {lab_pin.sym} 580 600 0 0 {name=l46 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 630 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {1.25u} 670 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=M13 L=0.15 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 480 0 1 {name=l49 sig_type=std_logic lab=ck800_b}
C {lab_pin.sym} 880 450 0 0 {name=l50 sig_type=std_logic lab=b2}
C {lab_pin.sym} 920 420 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 450 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {12u, as M7} 970 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l53 sig_type=std_logic lab=ck800_b}
C {lab_pin.sym} 880 600 0 0 {name=l54 sig_type=std_logic lab=b2}
C {lab_pin.sym} 920 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {4u} 970 580 0 0 0.15 0.15 {}

T {CROSS-COUPLED ALIGNERS} 280 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=M15 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l57 sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 900 0 0 {name=l58 sig_type=std_logic lab=t1}
C {lab_pin.sym} 320 870 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 900 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {1.2u, a quarter of the branch drive: pulls crossings together without a fight} 370 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1050 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l61 sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 1050 0 0 {name=l62 sig_type=std_logic lab=t1}
C {lab_pin.sym} 320 1080 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1050 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {minimum} 370 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M17 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l65 sig_type=std_logic lab=t1}
C {lab_pin.sym} 580 900 0 0 {name=l66 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 870 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 900 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {1.2u, as M15} 670 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1020 0 1 {name=l69 sig_type=std_logic lab=t1}
C {lab_pin.sym} 580 1050 0 0 {name=l70 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 1080 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1050 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {minimum} 670 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M19 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l73 sig_type=std_logic lab=b2}
C {lab_pin.sym} 880 900 0 0 {name=l74 sig_type=std_logic lab=t2}
C {lab_pin.sym} 920 870 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 900 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {1.2u, as M15} 970 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1020 0 1 {name=l77 sig_type=std_logic lab=b2}
C {lab_pin.sym} 880 1050 0 0 {name=l78 sig_type=std_logic lab=t2}
C {lab_pin.sym} 920 1080 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1050 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {minimum} 970 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M21 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l81 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1180 900 0 0 {name=l82 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 870 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 900 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {1.2u, as M15} 1270 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 1 {name=l85 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1180 1050 0 0 {name=l86 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 1080 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1050 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {minimum} 1270 1030 0 0 0.15 0.15 {}

T {WIRE ESTIMATES} 1300 -120 0 0 0.3 0.3 {}
C {capa.sym} 1300 0 0 0 {name=c_wire_ck800 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -30 0 1 {name=l89 sig_type=std_logic lab=ck800}
C {lab_pin.sym} 1300 30 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 450 0 0 {name=c_wire_ck800_b m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 420 0 1 {name=l91 sig_type=std_logic lab=ck800_b}
C {lab_pin.sym} 1300 480 0 1 {name=l92 sig_type=std_logic lab=VSS}

C {ipin.sym} -300 -300 0 0 {name=p1 lab=ckin}
C {opin.sym} -100 -300 0 0 {name=p2 lab=ck800}
C {opin.sym} -100 -270 0 0 {name=p3 lab=ck800_b}
C {iopin.sym} 0 -300 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -270 0 0 {name=p5 lab=VSS}
