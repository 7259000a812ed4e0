v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -60 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -40 0 0 {name=M1 L=0.15 W=5 nf=1 mult=140 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} -20 -40 0 0 {name=l2 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 -10 0 1 {name=l3 sig_type=std_logic lab=leg}
C {lab_pin.sym} 20 -40 0 1 {name=l4 sig_type=std_logic lab=VDDQ}
T {700 um high-Vt at the supply end, where Vsg stays at VDDQ. Adds about 6 ohm at tt} 40 -50 0 0 0.15 0.15 {}
T {High Vt, because the standard device leaks 20 uA off at ff and 100 C, and 170 uA with en_b from a VDD 0.18 V below VDDQ} -60 -160 0 0 0.15 0.15 {}
T {RESISTOR} -60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R1
W=5.73
L=3.35
model=res_high_po
spiceprefix=X
mult=6}
C {lab_pin.sym} 0 90 0 0 {name=l5 sig_type=std_logic lab=leg}
C {lab_pin.sym} 0 150 0 0 {name=l6 sig_type=std_logic lab=pad}
C {lab_pin.sym} -20 120 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {6 strips of 263 ohm in parallel, 44 ohm. The heads are 59 ohm of each strip} 20 110 0 0 0.15 0.15 {}
C {iopin.sym} -240 -200 0 0 {name=p1 lab=pad}
C {ipin.sym} -240 -170 0 0 {name=p2 lab=en_b}
C {iopin.sym} -240 -140 0 0 {name=p3 lab=VDDQ}
C {iopin.sym} -240 -110 0 0 {name=p4 lab=VSS}
