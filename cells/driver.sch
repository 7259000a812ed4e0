v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -560 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 200 0 0 {name=MBIAS L=0.5 W=2.3 nf=1 mult=1 ad=0.667 pd=5.18 as=0.667 ps=5.18 nrd=0.126 nrs=0.126 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -460 170 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -500 200 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -460 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {100 uA diode, 2.3 um against 4 um gives 178 uA per unit} -440 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -340 40 0 0 {name=RFILT L=1.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -340 10 0 1 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} -340 70 0 1 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -360 40 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {10 kohm, filters noise picked up on the iref route} -320 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 40 0 0 {name=CBIAS model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {lab_pin.sym} -200 10 0 1 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -200 70 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {29 pF absorbs the gate kick of the current devices when legs switch} -180 80 0 0 0.15 0.15 {}
T {LEGS} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSW0 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=pad}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=g[0]}
C {lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MCUR0 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l14 sig_type=std_logic lab=mid0}
C {lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {switch and cascode, 4 um keeps it saturated at VDDQ - 0.4 V} 40 -40 0 0 0.15 0.15 {}
T {unit 178 uA, short and narrow to keep the kick on vbn small} 40 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSW1 L=0.15 W=4 nf=1 mult=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l20 sig_type=std_logic lab=pad}
C {lab_pin.sym} 280 0 0 0 {name=l21 sig_type=std_logic lab=g[1]}
C {lab_pin.sym} 320 30 0 1 {name=l22 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 320 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MCUR1 L=0.5 W=4 nf=1 mult=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l24 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 280 200 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 230 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {2 units} 340 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSW2 L=0.15 W=4 nf=1 mult=4 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l30 sig_type=std_logic lab=pad}
C {lab_pin.sym} 580 0 0 0 {name=l31 sig_type=std_logic lab=g[2]}
C {lab_pin.sym} 620 30 0 1 {name=l32 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 620 0 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MCUR2 L=0.5 W=4 nf=1 mult=4 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l34 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 580 200 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {4 units} 640 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSW3 L=0.15 W=4 nf=1 mult=8 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l40 sig_type=std_logic lab=pad}
C {lab_pin.sym} 880 0 0 0 {name=l41 sig_type=std_logic lab=g[3]}
C {lab_pin.sym} 920 30 0 1 {name=l42 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 920 0 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MCUR3 L=0.5 W=4 nf=1 mult=8 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l44 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 880 200 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 230 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {8 units} 940 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSW4 L=0.15 W=4 nf=1 mult=16 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l50 sig_type=std_logic lab=pad}
C {lab_pin.sym} 1180 0 0 0 {name=l51 sig_type=std_logic lab=g[4]}
C {lab_pin.sym} 1220 30 0 1 {name=l52 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 1220 0 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MCUR4 L=0.5 W=4 nf=1 mult=16 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l54 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 1180 200 0 0 {name=l55 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 230 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {16 units} 1240 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSW5 L=0.15 W=4 nf=1 mult=32 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l60 sig_type=std_logic lab=pad}
C {lab_pin.sym} 1480 0 0 0 {name=l61 sig_type=std_logic lab=g[5]}
C {lab_pin.sym} 1520 30 0 1 {name=l62 sig_type=std_logic lab=mid5}
C {lab_pin.sym} 1520 0 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MCUR5 L=0.5 W=4 nf=1 mult=32 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l64 sig_type=std_logic lab=mid5}
C {lab_pin.sym} 1480 200 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 230 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {32 units} 1540 -40 0 0 0.15 0.15 {}
T {WIRE LOADS} 1800 -140 0 0 0.3 0.3 {}
C {capa.sym} 1840 0 0 0 {name=c_wire_pad m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1840 -30 0 1 {name=l70 sig_type=std_logic lab=pad}
C {lab_pin.sym} 1840 30 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {drain strap across the 63 switches} 1860 -10 0 0 0.15 0.15 {}
T {PORTS} -560 -300 0 0 0.3 0.3 {}
C {iopin.sym} -500 -240 0 0 {name=p1 lab=pad}
C {ipin.sym} -500 -200 0 0 {name=p2 lab=g[5:0]}
C {ipin.sym} -500 -160 0 0 {name=p3 lab=iref}
C {iopin.sym} -500 -120 0 0 {name=p4 lab=VSS}
