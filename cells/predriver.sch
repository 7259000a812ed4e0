v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -340 -240 0 0 {name=p1 lab=data}
C {ipin.sym} -340 -200 0 0 {name=p2 lab=tx_en}
C {ipin.sym} -340 -160 0 0 {name=p3 lab=code[5:0]}
C {opin.sym} -200 -240 0 0 {name=p4 lab=g[5:0]}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p6 lab=VSS}
T {Every leg has the same three stages, and the six legs switch within about 30 ps of each other.
Each output inverter is scaled to the switch load of its leg. Where that would fall below
minimum width (legs 0 to 2), the devices are lengthened instead.} -400 -120 0 0 0.2 0.2 {}
T {LEG 5} -100 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_IN5 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l5_2 sig_type=std_logic lab=data_b5}
C {lab_pin.sym} -20 0 0 0 {name=l5_3 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 0 0 1 {name=l5_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN_IN5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5_5 sig_type=std_logic lab=data_b5}
C {lab_pin.sym} -20 120 0 0 {name=l5_6 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 150 0 1 {name=l5_7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l5_8 sig_type=std_logic lab=VSS}
T {largest data input, 3 fF} 40 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP_NAND5_DATA L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5_9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l5_10 sig_type=std_logic lab=gate_b5}
C {lab_pin.sym} 280 0 0 0 {name=l5_11 sig_type=std_logic lab=data_b5}
C {lab_pin.sym} 320 0 0 1 {name=l5_12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MP_NAND5_CODE L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l5_13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 30 0 1 {name=l5_14 sig_type=std_logic lab=gate_b5}
C {lab_pin.sym} 430 0 0 0 {name=l5_15 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 470 0 0 1 {name=l5_16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP_NAND5_EN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5_17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l5_18 sig_type=std_logic lab=gate_b5}
C {lab_pin.sym} 580 0 0 0 {name=l5_19 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 620 0 0 1 {name=l5_20 sig_type=std_logic lab=VDD}
T {drives the 8 fF output inverter in 30 ps} 300 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 120 0 0 {name=MN_NAND5_DATA L=0.15 W=2.2 nf=1 mult=1 ad=0.638 pd=4.98 as=0.638 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 90 0 1 {name=l5_21 sig_type=std_logic lab=gate_b5}
C {lab_pin.sym} 430 120 0 0 {name=l5_22 sig_type=std_logic lab=data_b5}
C {lab_pin.sym} 470 150 0 1 {name=l5_23 sig_type=std_logic lab=stack5_top}
C {lab_pin.sym} 470 120 0 1 {name=l5_24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 220 0 0 {name=MN_NAND5_CODE L=0.15 W=2.2 nf=1 mult=1 ad=0.638 pd=4.98 as=0.638 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 190 0 1 {name=l5_25 sig_type=std_logic lab=stack5_top}
C {lab_pin.sym} 430 220 0 0 {name=l5_26 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 470 250 0 1 {name=l5_27 sig_type=std_logic lab=stack5_bottom}
C {lab_pin.sym} 470 220 0 1 {name=l5_28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 320 0 0 {name=MN_NAND5_EN L=0.15 W=2.2 nf=1 mult=1 ad=0.638 pd=4.98 as=0.638 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 290 0 1 {name=l5_29 sig_type=std_logic lab=stack5_bottom}
C {lab_pin.sym} 430 320 0 0 {name=l5_30 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 470 350 0 1 {name=l5_31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 320 0 1 {name=l5_32 sig_type=std_logic lab=VSS}
T {data nearest the output, code and tx_en are static} 490 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MP_OUT5 L=0.15 W=3.6 nf=1 mult=1 ad=1.044 pd=7.78 as=1.044 ps=7.78 nrd=0.0806 nrs=0.0806 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -30 0 1 {name=l5_33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 30 0 1 {name=l5_34 sig_type=std_logic lab=g[5]}
C {lab_pin.sym} 830 0 0 0 {name=l5_35 sig_type=std_logic lab=gate_b5}
C {lab_pin.sym} 870 0 0 1 {name=l5_36 sig_type=std_logic lab=VDD}
T {sets the pad fall time, 100 ps at tt} 890 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 120 0 0 {name=MN_OUT5 L=0.15 W=1.65 nf=1 mult=1 ad=0.4785 pd=3.88 as=0.4785 ps=3.88 nrd=0.1758 nrs=0.1758 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 90 0 1 {name=l5_37 sig_type=std_logic lab=g[5]}
C {lab_pin.sym} 830 120 0 0 {name=l5_38 sig_type=std_logic lab=gate_b5}
C {lab_pin.sym} 870 150 0 1 {name=l5_39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 120 0 1 {name=l5_40 sig_type=std_logic lab=VSS}
T {sets the pad rise, same 100 ps} 890 130 0 0 0.15 0.15 {}
C {capa.sym} 1150 60 0 0 {name=c_wire_g5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1150 30 0 1 {name=l5_41 sig_type=std_logic lab=g[5]}
C {lab_pin.sym} 1150 90 0 1 {name=l5_42 sig_type=std_logic lab=VSS}
T {route along the 32-unit leg} 1170 50 0 0 0.15 0.15 {}
T {LEG 4} -100 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP_IN4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l4_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l4_2 sig_type=std_logic lab=data_b4}
C {lab_pin.sym} -20 500 0 0 {name=l4_3 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 500 0 1 {name=l4_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MN_IN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l4_5 sig_type=std_logic lab=data_b4}
C {lab_pin.sym} -20 620 0 0 {name=l4_6 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 650 0 1 {name=l4_7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 620 0 1 {name=l4_8 sig_type=std_logic lab=VSS}
T {small data input} 40 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MP_NAND4_DATA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l4_9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 530 0 1 {name=l4_10 sig_type=std_logic lab=gate_b4}
C {lab_pin.sym} 280 500 0 0 {name=l4_11 sig_type=std_logic lab=data_b4}
C {lab_pin.sym} 320 500 0 1 {name=l4_12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 500 0 0 {name=MP_NAND4_CODE L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 470 0 1 {name=l4_13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 530 0 1 {name=l4_14 sig_type=std_logic lab=gate_b4}
C {lab_pin.sym} 430 500 0 0 {name=l4_15 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 470 500 0 1 {name=l4_16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MP_NAND4_EN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l4_17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 530 0 1 {name=l4_18 sig_type=std_logic lab=gate_b4}
C {lab_pin.sym} 580 500 0 0 {name=l4_19 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 620 500 0 1 {name=l4_20 sig_type=std_logic lab=VDD}
T {half of leg 5} 300 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 620 0 0 {name=MN_NAND4_DATA L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 590 0 1 {name=l4_21 sig_type=std_logic lab=gate_b4}
C {lab_pin.sym} 430 620 0 0 {name=l4_22 sig_type=std_logic lab=data_b4}
C {lab_pin.sym} 470 650 0 1 {name=l4_23 sig_type=std_logic lab=stack4_top}
C {lab_pin.sym} 470 620 0 1 {name=l4_24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 720 0 0 {name=MN_NAND4_CODE L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 690 0 1 {name=l4_25 sig_type=std_logic lab=stack4_top}
C {lab_pin.sym} 430 720 0 0 {name=l4_26 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 470 750 0 1 {name=l4_27 sig_type=std_logic lab=stack4_bottom}
C {lab_pin.sym} 470 720 0 1 {name=l4_28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 820 0 0 {name=MN_NAND4_EN L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 790 0 1 {name=l4_29 sig_type=std_logic lab=stack4_bottom}
C {lab_pin.sym} 430 820 0 0 {name=l4_30 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 470 850 0 1 {name=l4_31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 820 0 1 {name=l4_32 sig_type=std_logic lab=VSS}
T {same stack order as leg 5} 490 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 500 0 0 {name=MP_OUT4 L=0.15 W=1.95 nf=1 mult=1 ad=0.5655 pd=4.48 as=0.5655 ps=4.48 nrd=0.1487 nrs=0.1487 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 470 0 1 {name=l4_33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 530 0 1 {name=l4_34 sig_type=std_logic lab=g[4]}
C {lab_pin.sym} 830 500 0 0 {name=l4_35 sig_type=std_logic lab=gate_b4}
C {lab_pin.sym} 870 500 0 1 {name=l4_36 sig_type=std_logic lab=VDD}
T {half of leg 5, plus its share of wire} 890 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 620 0 0 {name=MN_OUT4 L=0.15 W=0.87 nf=1 mult=1 ad=0.2523 pd=2.32 as=0.2523 ps=2.32 nrd=0.3333 nrs=0.3333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 590 0 1 {name=l4_37 sig_type=std_logic lab=g[4]}
C {lab_pin.sym} 830 620 0 0 {name=l4_38 sig_type=std_logic lab=gate_b4}
C {lab_pin.sym} 870 650 0 1 {name=l4_39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 620 0 1 {name=l4_40 sig_type=std_logic lab=VSS}
T {half of leg 5} 890 630 0 0 0.15 0.15 {}
C {capa.sym} 1150 560 0 0 {name=c_wire_g4 m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1150 530 0 1 {name=l4_41 sig_type=std_logic lab=g[4]}
C {lab_pin.sym} 1150 590 0 1 {name=l4_42 sig_type=std_logic lab=VSS}
T {LEG 3} -100 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP_IN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l3_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l3_2 sig_type=std_logic lab=data_b3}
C {lab_pin.sym} -20 1000 0 0 {name=l3_3 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 1000 0 1 {name=l3_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MN_IN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l3_5 sig_type=std_logic lab=data_b3}
C {lab_pin.sym} -20 1120 0 0 {name=l3_6 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 1150 0 1 {name=l3_7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l3_8 sig_type=std_logic lab=VSS}
T {minimum} 40 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MP_NAND3_DATA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l3_9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1030 0 1 {name=l3_10 sig_type=std_logic lab=gate_b3}
C {lab_pin.sym} 280 1000 0 0 {name=l3_11 sig_type=std_logic lab=data_b3}
C {lab_pin.sym} 320 1000 0 1 {name=l3_12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 1000 0 0 {name=MP_NAND3_CODE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 970 0 1 {name=l3_13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 1030 0 1 {name=l3_14 sig_type=std_logic lab=gate_b3}
C {lab_pin.sym} 430 1000 0 0 {name=l3_15 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 470 1000 0 1 {name=l3_16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MP_NAND3_EN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l3_17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1030 0 1 {name=l3_18 sig_type=std_logic lab=gate_b3}
C {lab_pin.sym} 580 1000 0 0 {name=l3_19 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 620 1000 0 1 {name=l3_20 sig_type=std_logic lab=VDD}
T {minimum} 300 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1120 0 0 {name=MN_NAND3_DATA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1090 0 1 {name=l3_21 sig_type=std_logic lab=gate_b3}
C {lab_pin.sym} 430 1120 0 0 {name=l3_22 sig_type=std_logic lab=data_b3}
C {lab_pin.sym} 470 1150 0 1 {name=l3_23 sig_type=std_logic lab=stack3_top}
C {lab_pin.sym} 470 1120 0 1 {name=l3_24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 1220 0 0 {name=MN_NAND3_CODE L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1190 0 1 {name=l3_25 sig_type=std_logic lab=stack3_top}
C {lab_pin.sym} 430 1220 0 0 {name=l3_26 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 470 1250 0 1 {name=l3_27 sig_type=std_logic lab=stack3_bottom}
C {lab_pin.sym} 470 1220 0 1 {name=l3_28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 1320 0 0 {name=MN_NAND3_EN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1290 0 1 {name=l3_29 sig_type=std_logic lab=stack3_bottom}
C {lab_pin.sym} 430 1320 0 0 {name=l3_30 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 470 1350 0 1 {name=l3_31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 1320 0 1 {name=l3_32 sig_type=std_logic lab=VSS}
T {2x width for the three-high stack} 490 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 1000 0 0 {name=MP_OUT3 L=0.15 W=1.08 nf=1 mult=1 ad=0.3132 pd=2.74 as=0.3132 ps=2.74 nrd=0.2685 nrs=0.2685 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 970 0 1 {name=l3_33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1030 0 1 {name=l3_34 sig_type=std_logic lab=g[3]}
C {lab_pin.sym} 830 1000 0 0 {name=l3_35 sig_type=std_logic lab=gate_b3}
C {lab_pin.sym} 870 1000 0 1 {name=l3_36 sig_type=std_logic lab=VDD}
T {quarter of leg 5, plus wire} 890 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 1120 0 0 {name=MN_OUT3 L=0.15 W=0.51 nf=1 mult=1 ad=0.1479 pd=1.6 as=0.1479 ps=1.6 nrd=0.5686 nrs=0.5686 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1090 0 1 {name=l3_37 sig_type=std_logic lab=g[3]}
C {lab_pin.sym} 830 1120 0 0 {name=l3_38 sig_type=std_logic lab=gate_b3}
C {lab_pin.sym} 870 1150 0 1 {name=l3_39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1120 0 1 {name=l3_40 sig_type=std_logic lab=VSS}
T {quarter of leg 5, plus wire} 890 1130 0 0 0.15 0.15 {}
C {capa.sym} 1150 1060 0 0 {name=c_wire_g3 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1150 1030 0 1 {name=l3_41 sig_type=std_logic lab=g[3]}
C {lab_pin.sym} 1150 1090 0 1 {name=l3_42 sig_type=std_logic lab=VSS}
T {LEG 2} -100 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP_IN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l2_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1530 0 1 {name=l2_2 sig_type=std_logic lab=data_b2}
C {lab_pin.sym} -20 1500 0 0 {name=l2_3 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 1500 0 1 {name=l2_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1620 0 0 {name=MN_IN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l2_5 sig_type=std_logic lab=data_b2}
C {lab_pin.sym} -20 1620 0 0 {name=l2_6 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 1650 0 1 {name=l2_7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1620 0 1 {name=l2_8 sig_type=std_logic lab=VSS}
T {minimum} 40 1660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MP_NAND2_DATA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l2_9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1530 0 1 {name=l2_10 sig_type=std_logic lab=gate_b2}
C {lab_pin.sym} 280 1500 0 0 {name=l2_11 sig_type=std_logic lab=data_b2}
C {lab_pin.sym} 320 1500 0 1 {name=l2_12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 1500 0 0 {name=MP_NAND2_CODE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1470 0 1 {name=l2_13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 1530 0 1 {name=l2_14 sig_type=std_logic lab=gate_b2}
C {lab_pin.sym} 430 1500 0 0 {name=l2_15 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 470 1500 0 1 {name=l2_16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MP_NAND2_EN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l2_17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1530 0 1 {name=l2_18 sig_type=std_logic lab=gate_b2}
C {lab_pin.sym} 580 1500 0 0 {name=l2_19 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 620 1500 0 1 {name=l2_20 sig_type=std_logic lab=VDD}
T {minimum} 300 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1620 0 0 {name=MN_NAND2_DATA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1590 0 1 {name=l2_21 sig_type=std_logic lab=gate_b2}
C {lab_pin.sym} 430 1620 0 0 {name=l2_22 sig_type=std_logic lab=data_b2}
C {lab_pin.sym} 470 1650 0 1 {name=l2_23 sig_type=std_logic lab=stack2_top}
C {lab_pin.sym} 470 1620 0 1 {name=l2_24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 1720 0 0 {name=MN_NAND2_CODE L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1690 0 1 {name=l2_25 sig_type=std_logic lab=stack2_top}
C {lab_pin.sym} 430 1720 0 0 {name=l2_26 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 470 1750 0 1 {name=l2_27 sig_type=std_logic lab=stack2_bottom}
C {lab_pin.sym} 470 1720 0 1 {name=l2_28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 1820 0 0 {name=MN_NAND2_EN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1790 0 1 {name=l2_29 sig_type=std_logic lab=stack2_bottom}
C {lab_pin.sym} 430 1820 0 0 {name=l2_30 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 470 1850 0 1 {name=l2_31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 1820 0 1 {name=l2_32 sig_type=std_logic lab=VSS}
T {2x width for the three-high stack} 490 1830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 1500 0 0 {name=MP_OUT2 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1470 0 1 {name=l2_33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1530 0 1 {name=l2_34 sig_type=std_logic lab=g[2]}
C {lab_pin.sym} 830 1500 0 0 {name=l2_35 sig_type=std_logic lab=gate_b2}
C {lab_pin.sym} 870 1500 0 1 {name=l2_36 sig_type=std_logic lab=VDD}
T {eighth of leg 5, plus wire} 890 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 1620 0 0 {name=MN_OUT2 L=0.37 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1590 0 1 {name=l2_37 sig_type=std_logic lab=g[2]}
C {lab_pin.sym} 830 1620 0 0 {name=l2_38 sig_type=std_logic lab=gate_b2}
C {lab_pin.sym} 870 1650 0 1 {name=l2_39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1620 0 1 {name=l2_40 sig_type=std_logic lab=VSS}
T {long L in place of sub-minimum width} 890 1630 0 0 0.15 0.15 {}
C {capa.sym} 1150 1560 0 0 {name=c_wire_g2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1150 1530 0 1 {name=l2_41 sig_type=std_logic lab=g[2]}
C {lab_pin.sym} 1150 1590 0 1 {name=l2_42 sig_type=std_logic lab=VSS}
T {LEG 1} -100 1940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP_IN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l1_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2030 0 1 {name=l1_2 sig_type=std_logic lab=data_b1}
C {lab_pin.sym} -20 2000 0 0 {name=l1_3 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 2000 0 1 {name=l1_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2120 0 0 {name=MN_IN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l1_5 sig_type=std_logic lab=data_b1}
C {lab_pin.sym} -20 2120 0 0 {name=l1_6 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 2150 0 1 {name=l1_7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2120 0 1 {name=l1_8 sig_type=std_logic lab=VSS}
T {minimum} 40 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=MP_NAND1_DATA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l1_9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 2030 0 1 {name=l1_10 sig_type=std_logic lab=gate_b1}
C {lab_pin.sym} 280 2000 0 0 {name=l1_11 sig_type=std_logic lab=data_b1}
C {lab_pin.sym} 320 2000 0 1 {name=l1_12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 2000 0 0 {name=MP_NAND1_CODE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1970 0 1 {name=l1_13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 2030 0 1 {name=l1_14 sig_type=std_logic lab=gate_b1}
C {lab_pin.sym} 430 2000 0 0 {name=l1_15 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 470 2000 0 1 {name=l1_16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MP_NAND1_EN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l1_17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2030 0 1 {name=l1_18 sig_type=std_logic lab=gate_b1}
C {lab_pin.sym} 580 2000 0 0 {name=l1_19 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 620 2000 0 1 {name=l1_20 sig_type=std_logic lab=VDD}
T {minimum} 300 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 2120 0 0 {name=MN_NAND1_DATA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2090 0 1 {name=l1_21 sig_type=std_logic lab=gate_b1}
C {lab_pin.sym} 430 2120 0 0 {name=l1_22 sig_type=std_logic lab=data_b1}
C {lab_pin.sym} 470 2150 0 1 {name=l1_23 sig_type=std_logic lab=stack1_top}
C {lab_pin.sym} 470 2120 0 1 {name=l1_24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 2220 0 0 {name=MN_NAND1_CODE L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2190 0 1 {name=l1_25 sig_type=std_logic lab=stack1_top}
C {lab_pin.sym} 430 2220 0 0 {name=l1_26 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 470 2250 0 1 {name=l1_27 sig_type=std_logic lab=stack1_bottom}
C {lab_pin.sym} 470 2220 0 1 {name=l1_28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 2320 0 0 {name=MN_NAND1_EN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2290 0 1 {name=l1_29 sig_type=std_logic lab=stack1_bottom}
C {lab_pin.sym} 430 2320 0 0 {name=l1_30 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 470 2350 0 1 {name=l1_31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 2320 0 1 {name=l1_32 sig_type=std_logic lab=VSS}
T {2x width for the three-high stack} 490 2330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 2000 0 0 {name=MP_OUT1 L=0.17 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1970 0 1 {name=l1_33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 2030 0 1 {name=l1_34 sig_type=std_logic lab=g[1]}
C {lab_pin.sym} 830 2000 0 0 {name=l1_35 sig_type=std_logic lab=gate_b1}
C {lab_pin.sym} 870 2000 0 1 {name=l1_36 sig_type=std_logic lab=VDD}
T {long L in place of sub-minimum width} 890 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 2120 0 0 {name=MN_OUT1 L=0.55 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 2090 0 1 {name=l1_37 sig_type=std_logic lab=g[1]}
C {lab_pin.sym} 830 2120 0 0 {name=l1_38 sig_type=std_logic lab=gate_b1}
C {lab_pin.sym} 870 2150 0 1 {name=l1_39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 2120 0 1 {name=l1_40 sig_type=std_logic lab=VSS}
T {long L in place of sub-minimum width} 890 2130 0 0 0.15 0.15 {}
C {capa.sym} 1150 2060 0 0 {name=c_wire_g1 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1150 2030 0 1 {name=l1_41 sig_type=std_logic lab=g[1]}
C {lab_pin.sym} 1150 2090 0 1 {name=l1_42 sig_type=std_logic lab=VSS}
T {LEG 0} -100 2440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=MP_IN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l0_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2530 0 1 {name=l0_2 sig_type=std_logic lab=data_b0}
C {lab_pin.sym} -20 2500 0 0 {name=l0_3 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 2500 0 1 {name=l0_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2620 0 0 {name=MN_IN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l0_5 sig_type=std_logic lab=data_b0}
C {lab_pin.sym} -20 2620 0 0 {name=l0_6 sig_type=std_logic lab=data}
C {lab_pin.sym} 20 2650 0 1 {name=l0_7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2620 0 1 {name=l0_8 sig_type=std_logic lab=VSS}
T {minimum} 40 2660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2500 0 0 {name=MP_NAND0_DATA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2470 0 1 {name=l0_9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 2530 0 1 {name=l0_10 sig_type=std_logic lab=gate_b0}
C {lab_pin.sym} 280 2500 0 0 {name=l0_11 sig_type=std_logic lab=data_b0}
C {lab_pin.sym} 320 2500 0 1 {name=l0_12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 2500 0 0 {name=MP_NAND0_CODE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2470 0 1 {name=l0_13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 2530 0 1 {name=l0_14 sig_type=std_logic lab=gate_b0}
C {lab_pin.sym} 430 2500 0 0 {name=l0_15 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 470 2500 0 1 {name=l0_16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2500 0 0 {name=MP_NAND0_EN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2470 0 1 {name=l0_17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2530 0 1 {name=l0_18 sig_type=std_logic lab=gate_b0}
C {lab_pin.sym} 580 2500 0 0 {name=l0_19 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 620 2500 0 1 {name=l0_20 sig_type=std_logic lab=VDD}
T {minimum} 300 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 2620 0 0 {name=MN_NAND0_DATA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2590 0 1 {name=l0_21 sig_type=std_logic lab=gate_b0}
C {lab_pin.sym} 430 2620 0 0 {name=l0_22 sig_type=std_logic lab=data_b0}
C {lab_pin.sym} 470 2650 0 1 {name=l0_23 sig_type=std_logic lab=stack0_top}
C {lab_pin.sym} 470 2620 0 1 {name=l0_24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 2720 0 0 {name=MN_NAND0_CODE L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2690 0 1 {name=l0_25 sig_type=std_logic lab=stack0_top}
C {lab_pin.sym} 430 2720 0 0 {name=l0_26 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 470 2750 0 1 {name=l0_27 sig_type=std_logic lab=stack0_bottom}
C {lab_pin.sym} 470 2720 0 1 {name=l0_28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 2820 0 0 {name=MN_NAND0_EN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2790 0 1 {name=l0_29 sig_type=std_logic lab=stack0_bottom}
C {lab_pin.sym} 430 2820 0 0 {name=l0_30 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 470 2850 0 1 {name=l0_31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 2820 0 1 {name=l0_32 sig_type=std_logic lab=VSS}
T {2x width for the three-high stack} 490 2830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 2500 0 0 {name=MP_OUT0 L=0.23 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 2470 0 1 {name=l0_33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 2530 0 1 {name=l0_34 sig_type=std_logic lab=g[0]}
C {lab_pin.sym} 830 2500 0 0 {name=l0_35 sig_type=std_logic lab=gate_b0}
C {lab_pin.sym} 870 2500 0 1 {name=l0_36 sig_type=std_logic lab=VDD}
T {long L, matched to leg 5 delay} 890 2460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 2620 0 0 {name=MN_OUT0 L=0.92 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 2590 0 1 {name=l0_37 sig_type=std_logic lab=g[0]}
C {lab_pin.sym} 830 2620 0 0 {name=l0_38 sig_type=std_logic lab=gate_b0}
C {lab_pin.sym} 870 2650 0 1 {name=l0_39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 2620 0 1 {name=l0_40 sig_type=std_logic lab=VSS}
T {long L, matched to leg 5 delay} 890 2630 0 0 0.15 0.15 {}
C {capa.sym} 1150 2560 0 0 {name=c_wire_g0 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1150 2530 0 1 {name=l0_41 sig_type=std_logic lab=g[0]}
C {lab_pin.sym} 1150 2590 0 1 {name=l0_42 sig_type=std_logic lab=VSS}
T {WIRE LOADS} 1100 -140 0 0 0.3 0.3 {}
C {capa.sym} 1150 -60 0 0 {name=c_wire_data m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1150 -90 0 1 {name=l6_1 sig_type=std_logic lab=data}
C {lab_pin.sym} 1150 -30 0 1 {name=l6_2 sig_type=std_logic lab=VSS}
T {data fanned out to six legs} 1170 -70 0 0 0.15 0.15 {}
