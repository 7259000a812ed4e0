termination resistance and off leakage

.include ../../build/netlist/termination.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vss vss 0 0

* ENABLE THROUGH 50 OHM
ven en_drive 0 0
ren en_drive en_b 50

* PAD FORCED BELOW VDDQ
vpad pad 0 {vddq - 0.2}
xdut pad en_b vddq vss termination

.control
set num_threads=1

* ON RESISTANCE
* Each op starts a new plot, so results are carried in variables.
op
let supply = v(vddq)
set vq = "$&supply"
let ohm = 0.2 / i(vpad)
set ohm200 = "$&ohm"
let level = $vq - 0.45
alter vpad dc = $&level
op
let ohm = 0.45 / i(vpad)
set ohm450 = "$&ohm"
let level = $vq - 0.05
alter vpad dc = $&level
op
let ohm = 0.05 / i(vpad)
echo "termination_ohm = $ohm200"
echo "termination_ohm_at_450mv = $ohm450"
echo "termination_ohm_at_50mv = $&ohm"

* OFF LEAKAGE
* The pad is held at VSS, the largest drain bias the enable device can see.
let level = v(vdd)
alter ven dc = $&level
alter vpad dc = 0
op
let off = i(vpad) * 1e6
echo "termination_off_ua = $&off"

* OFF LEAKAGE, SPLIT SUPPLIES
* VDD at its low limit and VDDQ at its high one leave en_b 0.18 V under VDDQ.
let level = v(vddq) - 0.18
alter ven dc = $&level
op
let off = i(vpad) * 1e6
echo "termination_off_split_ua = $&off"

* RUN TIME
rusage totalcputime
.endc

.end
