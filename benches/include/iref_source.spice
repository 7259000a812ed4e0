* Bench stand-in for the chip bias block: a bandgap voltage across R_T's resistor type
* The 12 kohm is six units of calibration_target's R_T in series, so IREF x R_T is 1.2 V / 6
* with the resistor heads included, at every res corner and temperature.
.subckt iref_source supply out
vbandgap bandgap 0 1.2
xr1 bandgap r1 0 sky130_fd_pr__res_xhigh_po_5p73 l=5.6
xr2 r1 r2 0 sky130_fd_pr__res_xhigh_po_5p73 l=5.6
xr3 r2 r3 0 sky130_fd_pr__res_xhigh_po_5p73 l=5.6
xr4 r3 r4 0 sky130_fd_pr__res_xhigh_po_5p73 l=5.6
xr5 r4 r5 0 sky130_fd_pr__res_xhigh_po_5p73 l=5.6
xr6 r5 sense 0 sky130_fd_pr__res_xhigh_po_5p73 l=5.6
vsense sense 0 0
fcopy supply out vsense 1
.ends iref_source
