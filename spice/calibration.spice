.subckt calibration CAL iref_target iref_replica code[5] code[4] code[3] code[2] code[1] code[0]
+ cal_en cal_clk swap cal_high VDD VDDQ VSS

* TARGET AND COMPARATOR
xtarget iref_target vtgt VDDQ VSS calibration_target
xcomparator CAL vtgt swap cal_clk cal_high VDD VSS calibration_comparator

* REPLICA
* Data is tied low, so every leg that the code enables pulls current whenever cal_en is high.
xpredriver VSS cal_en code[5] code[4] code[3] code[2] code[1] code[0]
+ g[5] g[4] g[3] g[2] g[1] g[0] VDD VSS predriver
xdriver CAL g[5] g[4] g[3] g[2] g[1] g[0] iref_replica VSS driver
xpad CAL VDDQ VSS pad_esd
.ends calibration
