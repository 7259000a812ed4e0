v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TOP SECTION} -40 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -40 0 0 {name=R1[4:0]
W=5.73
L=0.55
model=res_high_po
spiceprefix=X
mult=2}
C {lab_pin.sym} 0 -70 0 0 {name=l1 sig_type=std_logic lab=VDDQ,top[3:0]}
C {lab_pin.sym} 0 -10 0 0 {name=l2 sig_type=std_logic lab=top[3:0],tap[0]}
C {lab_pin.sym} -20 -40 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {5 units, 20 mV above tap[0]} 60 -50 0 0 0.15 0.15 {}
T {TAP STEPS} -40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R2[126:0]
W=5.73
L=0.55
model=res_high_po
spiceprefix=X
mult=2}
C {lab_pin.sym} 0 130 0 0 {name=l4 sig_type=std_logic lab=tap[126:0]}
C {lab_pin.sym} 0 190 0 0 {name=l5 sig_type=std_logic lab=tap[127:1]}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {unit: two 5.73 x 0.55 um strips in parallel, 52 ohm at tt.
4 mV at 77 uA, and 94 uA at the fast corner} 60 150 0 0 0.15 0.15 {}
T {BOTTOM SECTION} -40 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R3[317:0]
W=5.73
L=0.55
model=res_high_po
spiceprefix=X
mult=2}
C {lab_pin.sym} 0 330 0 0 {name=l7 sig_type=std_logic lab=tap[127],bottom[316:0]}
C {lab_pin.sym} 0 390 0 0 {name=l8 sig_type=std_logic lab=bottom[316:0],VSS}
C {lab_pin.sym} -20 360 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {318 units, not one long strip, so the head share and the
tap ratio stay the same at every corner} 60 350 0 0 0.15 0.15 {}
C {opin.sym} -240 -200 0 0 {name=p1 lab=tap[127:0]}
C {iopin.sym} -240 -170 0 0 {name=p2 lab=VDDQ}
C {iopin.sym} -240 -140 0 0 {name=p3 lab=VSS}
