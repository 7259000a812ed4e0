delay_cell tap delay with its real loads

.include ../../build/netlist/delay_cell.spice
.include ../../build/netlist/tap_select.spice

Vdd vdd 0 {vdd}
Vin in_src 0 pulse(0 {vdd} 0.2n 60p 60p 565p 1.25n)
Rin in_src in 50

* CHAIN
* Four cells so that the measured one (tap[2] to tap[3]) has real edges in and a real load out.
Xcell1 in tap[0] tap_b[0] vdd 0 delay_cell
Xcell2 tap[0] tap[1] tap_b[1] vdd 0 delay_cell
Xcell3 tap[1] tap[2] tap_b[2] vdd 0 delay_cell
Xcell4 tap[2] tap[3] tap_b[3] vdd 0 delay_cell
Xcell5 tap[3] tap[4] tap_b[4] vdd 0 delay_cell

* one selector input on every tap inverter, all selects off except tap 0
Vsel sel_src 0 {vdd}
Rsel sel_src sel 1k
Xselect 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tap_b[4] tap_b[3] tap_b[2] tap_b[1] tap_b[0]
+ 0 0 0 0 0 0 0 0 0 0 sel 0 0 0 0 0 0 0 0 0 0 sel
+ out_even out_odd vdd 0 tap_select

.control
set num_threads=1
tran 5p 3n
let half = v(vdd)[0] / 2
meas tran t_in_rise when v(tap[2])=$&half rise=2 > /dev/null
meas tran t_out_rise when v(tap[3])=$&half rise=2 > /dev/null
meas tran t_in_fall when v(tap[2])=$&half fall=2 > /dev/null
meas tran t_out_fall when v(tap[3])=$&half fall=2 > /dev/null
let rise = (t_out_rise - t_in_rise) * 1e12
let fall = (t_out_fall - t_in_fall) * 1e12
let mean = (rise + fall) / 2
let mismatch = rise - fall
echo "tap_delay_ps = $&mean"
echo "tap_rise_fall_ps = $&mismatch"
.endc
.end
