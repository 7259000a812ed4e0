v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR INPUT} -420 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} -300 -200 0 0 {name=R_BIAS
L=11.3
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 -230 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -300 -170 0 0 {name=l2 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} -320 -200 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {about 4 kohm, its 0.4 V keeps the bottom pair saturated under the cascode} -420 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -60 0 0 {name=M_CASCODE_IN L=1 W=5 nf=1 mult=4 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -90 0 1 {name=l4 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} -320 -60 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} -280 -30 0 1 {name=l6 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} -280 -60 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {wide cascode, Vgs near Vth leaves the bottom pair enough Vds} -420 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 80 0 0 {name=M_DIODE L=2 W=5 nf=1 mult=4 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 50 0 1 {name=l8 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} -320 80 0 0 {name=l9 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} -280 110 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 80 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {L = 2 and 20 um total width for matching} -420 130 0 0 0.15 0.15 {}
T {MIRROR OUTPUT} 80 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M_CASCODE_OUT L=1 W=5 nf=1 mult=4 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l12 sig_type=std_logic lab=vtgt}
C {lab_pin.sym} 180 -60 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 -30 0 1 {name=l14 sig_type=std_logic lab=mirror_drain}
C {lab_pin.sym} 220 -60 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {copy of M_CASCODE_IN, holds the mirror error near 0.1% with vtgt at 1.6 V} 240 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M_MIRROR L=2 W=5 nf=1 mult=4 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l16 sig_type=std_logic lab=mirror_drain}
C {lab_pin.sym} 180 80 0 0 {name=l17 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 220 110 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {copy of M_DIODE, 1:1} 240 130 0 0 0.15 0.15 {}
T {TARGET} 500 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 600 -200 0 0 {name=R_T
L=5.6
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -230 0 0 {name=l20 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 600 -170 0 0 {name=l21 sig_type=std_logic lab=vtgt}
C {lab_pin.sym} 580 -200 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {2 kohm, same type and width as the IREF resistor so the target follows neither sheet nor temperature} 500 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C_T model=cap_mim_m3_1 W=25 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l23 sig_type=std_logic lab=vtgt}
C {lab_pin.sym} 600 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {2 pF, so a few fC of comparator kick moves vtgt by about 1 mV} 620 0 0 0 0.15 0.15 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -400 0 0 {name=p2 lab=vtgt}
C {iopin.sym} -200 -400 0 0 {name=p3 lab=VDDQ}
C {iopin.sym} -200 -370 0 0 {name=p4 lab=VSS}
