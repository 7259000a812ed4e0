slicer_pair decision time and offset of the StrongARMs

.include ../../build/netlist/slicer_pair.spice
.include ../../build/netlist/deserializer.spice
.include ../../build/netlist/pad_esd.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vss vss 0 0

* STROBE, 800 MHZ THROUGH 50 OHM
* Both phases start low, so that both StrongARMs start in reset like an idle strobe.
vclk clk_source 0 pulse(0 {vdd} 0.5n 60p 60p 565p 1.25n)
vclk_b clk_b_source 0 pulse(0 {vdd} 1.125n 60p 60p 565p 1.25n)
rclk clk_source clk 50
rclk_b clk_b_source clk_b 50

* REFERENCES, VREF_SELECT STAND-IN
vref vref_source 0 {vddq-0.2}
rref_r vref_source vref_r 5k
rref_f vref_source vref_f 5k
cref_r vref_r 0 2p
cref_f vref_f 0 2p

* PAD INPUT
* The pattern is in units of 10 mV: seven alternating bits that change at the
* strobe falls, then a ramp from -20 mV to +20 mV at 0.2 mV per strobe period.
vpattern pattern 0 pwl(0 -1 1.13n -1 1.18n 1 2.38n 1 2.43n -1 3.63n -1 3.68n 1
+ 4.88n 1 4.93n -1 6.13n -1 6.18n 1 7.38n 1 7.43n -1 8.63n -1 8.68n 1 9.88n 1 9.93n -1
+ 11n -1 12n -2 262n 2)
bdin din_source 0 v = {vddq-0.2} + 0.01*v(pattern)
rdin din_source din 50
xpad din vddq vss pad_esd

* DEVICE UNDER TEST AND ITS LOADS
xdut din vref_r vref_f clk clk_b q_r q_f vdd vss slicer_pair
xload_r q_r vss vdd early_r late_r vdd vss deserializer
xload_f q_f vss vdd early_f late_f vdd vss deserializer

* START STATE
* The SR latches have a metastable operating point with both StrongARMs in reset.
.nodeset v(xdut.rise_q)=0 v(xdut.fall_q)=0

.control
set num_threads=1
tran 5p 262n

let half = v(vdd)[0]/2

* DECISION TIME, RISE SLICER, 10 MV INPUT
let worst = 0
let fastest = 1
let k = 2
while k <= 8
  let edge = 0.4n + (k-1)*1.25n
  meas tran tclk when v(clk)=$&half rise=$&k > /dev/null
  meas tran tout when v(xdut.rise_q)=$&half td=$&edge cross=1 > /dev/null
  let delay = tout - tclk
  if delay > worst
    let worst = delay
  end
  if delay < fastest
    let fastest = delay
  end
  let k = k + 1
end
let slicer_decision = worst*1e12
echo "slicer_decision_ps = $&slicer_decision"
let slicer_decision_min = fastest*1e12
echo "slicer_decision_min_ps = $&slicer_decision_min"

* OFFSET FROM THE RAMP
* Each slicer flips for the last time on the ramp. Both inputs are read 0.6 ns
* before the flip, ahead of the deciding edge and clear of its kickback.
meas tran tflip_r when v(xdut.rise_q)=$&half rise=LAST > /dev/null
meas tran tflip_f when v(xdut.fall_q)=$&half rise=LAST > /dev/null
let tread_r = tflip_r - 0.6n
let tread_f = tflip_f - 0.6n
meas tran din_r find v(din) at=$&tread_r > /dev/null
meas tran ref_r find v(vref_r) at=$&tread_r > /dev/null
meas tran din_f find v(din) at=$&tread_f > /dev/null
meas tran ref_f find v(vref_f) at=$&tread_f > /dev/null
let slicer_offset = (din_r - ref_r)*1000
let slicer_offset_fall = (din_f - ref_f)*1000
echo "slicer_offset_mv = $&slicer_offset"
echo "slicer_offset_fall_mv = $&slicer_offset_fall"
.endc

.end
