predriver and driver into pad and 50 ohm at 1.6 Gb/s

.include ../../build/netlist/predriver.spice
.include ../../build/netlist/driver.spice

* SUPPLIES AND BIAS
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Iref vdd iref 100u

* CODE 45 AND ENABLE
Vcode5 code5 0 {vdd}
Vcode4 code4 0 0
Vcode3 code3 0 {vdd}
Vcode2 code2 0 {vdd}
Vcode1 code1 0 0
Vcode0 code0 0 {vdd}
Vtx tx_en 0 {vdd}

* DATA, 625 PS UI, 50 PS EDGES, 50 OHM SOURCE
* Bits: 4 x 0, 8 x 1, 8 x 0, 64 bits of PRBS7, 8 x 0. A 0 pulls current.
Vdata data_source 0 pwl(0 0 2500p 0 2550p {vdd} 7500p {vdd} 7550p 0 12500p 0 12550p {vdd} 16875p {vdd}
+ 16925p 0 20625p 0 20675p {vdd} 21250p {vdd} 21300p 0 24375p 0 24425p {vdd} 25625p {vdd} 25675p 0 28125p 0
+ 28175p {vdd} 28750p {vdd} 28800p 0 29375p 0 29425p {vdd} 30000p {vdd} 30050p 0 31875p 0 31925p {vdd}
+ 34375p {vdd} 34425p 0 35625p 0 35675p {vdd} 36250p {vdd} 36300p 0 38125p 0 38175p {vdd} 38750p {vdd}
+ 38800p 0 39375p 0 39425p {vdd} 40625p {vdd} 40675p 0 41875p 0 41925p {vdd} 43750p {vdd} 43800p 0 44375p 0
+ 44425p {vdd} 45000p {vdd} 45050p 0 45625p 0 45675p {vdd} 46250p {vdd} 46300p 0 47500p 0 47550p {vdd}
+ 50625p {vdd} 50675p 0 51250p 0 51300p {vdd} 51875p {vdd} 51925p 0)
Rdata data_source data 50

* DEVICE UNDER TEST
Xpre data tx_en code5 code4 code3 code2 code1 code0 g5 g4 g3 g2 g1 g0 vdd 0 predriver
Xdrv pad g5 g4 g3 g2 g1 g0 iref 0 driver

* PAD AND LOAD
* A plain 250 fF stands in for pad_esd, whose diodes stop the transient (timestep too small) within picoseconds.
c_pad pad 0 250f
Rload vddq pad 50

.control
set num_threads=1

* A 2 ps step stops with timestep too small at the 24.375 ns data edge, and 5 ps runs clean.
tran 5p 57.5n

* LEVELS
meas tran v_low_dc find v(pad) at=2n > /dev/null
meas tran v_high find v(pad) at=7.45n > /dev/null
meas tran v_low find v(pad) at=12.45n > /dev/null
meas tran v_low_end find v(pad) at=57.45n > /dev/null
let swing = v_high - v_low
let v20 = v_high - 0.2*swing
let v80 = v_high - 0.8*swing
let v50 = v_high - 0.5*swing

* EDGES AFTER THE 8-BIT RUNS
meas tran fall20 when v(pad)=$&v20 fall=1 td=7.4n > /dev/null
meas tran fall80 when v(pad)=$&v80 fall=1 td=7.4n > /dev/null
meas tran rise80 when v(pad)=$&v80 rise=1 td=12.4n > /dev/null
meas tran rise20 when v(pad)=$&v20 rise=1 td=12.4n > /dev/null

* DATA TO PAD DELAY
let half = v(vdd)[0]/2
meas tran data_rise when v(data)=$&half rise=1 td=2.4n > /dev/null
meas tran pad_rise when v(pad)=$&v50 rise=1 td=2.4n > /dev/null

* DATA INPUT CHARGE ON THE FIRST RISING EDGE
meas tran charge integ i(vdata) from=2.45n to=3.2n > /dev/null

let pad_fall_ps = (fall80 - fall20)*1e12
let pad_rise_ps = (rise20 - rise80)*1e12
let swing_mv = swing*1e3
let shift_mv = (v_low_dc - v_low_end)*1e3
let delay_ps = (pad_rise - data_rise)*1e12
let load_ff = -charge/v(vdd)[0]*1e15
echo "pad_rise_ps = $&pad_rise_ps"
echo "pad_fall_ps = $&pad_fall_ps"
echo "swing_mv = $&swing_mv"
echo "low_level_shift_mv = $&shift_mv"
echo "pad_delay_ps = $&delay_ps"
echo "data_load_ff = $&load_ff"
.endc

.end
