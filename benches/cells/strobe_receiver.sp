strobe receiver duty and delay from the DQS pads

.include ../../build/netlist/pad_esd.spice
.include ../../build/netlist/termination.spice
.include ../../build/netlist/strobe_receiver.spice
.include ../../build/netlist/delay_cell.spice

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vodt odt_en_b 0 0

* FAR-END DQS PADS
Vdqs_t dqs_t_src 0 pulse({vddq-0.4} {vddq} 0.2n 100p 100p 525p 1.25n)
Vdqs_c dqs_c_src 0 pulse({vddq} {vddq-0.4} 0.2n 100p 100p 525p 1.25n)
Rdqs_t dqs_t_src dqs_t 50
Rdqs_c dqs_c_src dqs_c 50
Xpad_t dqs_t vddq 0 pad_esd
Xpad_c dqs_c vddq 0 pad_esd
Xterm_t dqs_t odt_en_b vddq 0 termination
Xterm_c dqs_c odt_en_b vddq 0 termination

Xdut dqs_t dqs_c strobe vdd 0 strobe_receiver
Xload strobe line tap vdd 0 delay_cell
Xnext line line_next tap_next vdd 0 delay_cell

.control
set num_threads=1
tran 5p 6.5n
let half = v(vdd)[0] / 2
meas tran t_pad_rise when v(dqs_t)=v(dqs_c) rise=3 > /dev/null
meas tran t_pad_fall when v(dqs_t)=v(dqs_c) fall=3 > /dev/null
meas tran t_out_rise when v(strobe)=$&half rise=3 > /dev/null
meas tran t_out_fall when v(strobe)=$&half fall=3 > /dev/null
meas tran t_out_next when v(strobe)=$&half rise=4 > /dev/null
meas tran supply avg i(Vdd) from=2.5n to=6.25n > /dev/null
let period = t_out_next - t_out_rise
let high = t_out_fall - t_out_rise
let duty_error = abs(high / period - 0.5) * 100
let delay_rise = (t_out_rise - t_pad_rise) * 1e12
let delay_fall = (t_out_fall - t_pad_fall) * 1e12
let current = -supply * 1e6
echo "rx_duty_error_pct = $&duty_error"
echo "rx_delay_rise_ps = $&delay_rise"
echo "rx_delay_fall_ps = $&delay_fall"
echo "rx_supply_ua = $&current"
.endc
.end
