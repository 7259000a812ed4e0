v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PAD METAL} -200 -80 0 0 0.25 0.25 {}
C {capa.sym} -160 0 0 0 {name=c_wire_pad_metal m=1 value=81f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -160 -30 0 1 {name=l1 sig_type=std_logic lab=pad}
C {lab_pin.sym} -160 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {60x60 um top-metal pad, via stack and the strap to both diodes} -140 40 0 0 0.15 0.15 {}
T {ESD DIODES} 60 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1 L=0.5 W=80 nf=8 mult=1 ad=80 pd=96 as=90 ps=110 nrd=0.025 nrs=0.025 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 80 0 0 0 {name=l4 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 120 30 0 1 {name=l7 sig_type=std_logic lab=pad}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=VDDQ}
T {gate-tied PMOS clamp, 8 x 10 um with 2 um drain ballast; its drain diode is the pad-to-VDDQ path. The kit's pd2nw diode stops every transient (series resistance too small), so it is not used} 140 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 300 0 0 0 {name=D2 model=diode_pw2nd_05v5 area=102.8 perim=213.6 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -30 0 0 {name=l6 sig_type=std_logic lab=pad}
T {4 fingers 1 x 25.7 um, about 91 fF at 1.6 V} 320 -20 0 0 0.15 0.15 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VDDQ}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VSS}
