calibration comparator and target, chopped trip points
.include ../../build/netlist/calibration_target.spice
.include ../../build/netlist/calibration_comparator.spice

.csparam vdd_level = {vdd}

* SUPPLIES
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}

* IREF GENERATOR
* Six units of the R_T resistor in series make the 12 kohm, so the ratio holds with the heads included.
vbandgap bandgap 0 1.2
xr1 bandgap r1 0 sky130_fd_pr__res_xhigh_po_5p73 l=5.6
xr2 r1 r2 0 sky130_fd_pr__res_xhigh_po_5p73 l=5.6
xr3 r2 r3 0 sky130_fd_pr__res_xhigh_po_5p73 l=5.6
xr4 r3 r4 0 sky130_fd_pr__res_xhigh_po_5p73 l=5.6
xr5 r4 r5 0 sky130_fd_pr__res_xhigh_po_5p73 l=5.6
xr6 r5 iref_sense 0 sky130_fd_pr__res_xhigh_po_5p73 l=5.6
viref iref_sense 0 0
fcopy vdd iref viref 1

* TARGET
vtarget_supply vddq target_vddq 0
xtarget iref vtgt target_vddq 0 calibration_target

* CAL PIN STAND-IN
* cal ramps 5 mV either side of VDDQ - 200 mV, up with swap low and back down with swap high.
vcal cal_drive 0 pwl(0 {vddq-0.205} 1u {vddq-0.195} 1.02u {vddq-0.195} 2.02u {vddq-0.205})
rcal cal_drive cal 25

* CONTROLS
vclk clk_drive 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_drive clk 50
vswap swap_drive 0 pwl(0 0 1.005u 0 1.0051u {vdd})
rswap swap_drive swap 50

* DUT
xdut cal vtgt swap clk out vdd 0 calibration_comparator
cload out 0 3f

.control
set num_threads=1
op
let drop_mv = (v(vddq) - v(vtgt)) * 1000
let mirror_error_pct = (i(vtarget_supply) / i(viref) - 1) * 100
let iref_ua = i(viref) * 1e6
echo "vtgt_drop_mv = $&drop_mv"
echo "mirror_error_pct = $&mirror_error_pct"
echo "iref_ua = $&iref_ua"

tran 100p 2.03u
let half = vdd_level / 2
let input_diff = v(xdut.cal_filt) - v(vtgt)

* The latch may start anywhere at the operating point, so trips are counted after the first decision.
meas tran trip_straight find input_diff when v(out)=$&half rise=1 from=30n > /dev/null
meas tran trip_swapped find input_diff when v(out)=$&half rise=2 from=30n > /dev/null
meas tran out_time when v(out)=$&half rise=1 from=30n > /dev/null
let edge = floor((out_time - 10n) / 20n) * 20n + 10n
meas tran clk_time when v(clk)=$&half rise=1 from=$&edge > /dev/null
let decision_ps = (out_time - clk_time) * 1e12

meas tran vtgt_high max v(vtgt) from=489n to=500n > /dev/null
meas tran vtgt_low min v(vtgt) from=489n to=500n > /dev/null
meas tran vtgt_before find v(vtgt) at=489n > /dev/null
let kick = max(vtgt_high - vtgt_before, vtgt_before - vtgt_low) * 1000
let straight_mv = trip_straight * 1000
let swapped_mv = trip_swapped * 1000
let residual_mv = (trip_straight + trip_swapped) / 2 * 1000
echo "offset_straight_mv = $&straight_mv"
echo "offset_swapped_mv = $&swapped_mv"
echo "offset_residual_mv = $&residual_mv"
echo "decision_ps = $&decision_ps"
echo "vtgt_kick_mv = $&kick"
.endc
.end
