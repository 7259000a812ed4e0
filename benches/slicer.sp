slicer_pair decision time, both StrongARMs, 10 mV at the pad

.include ../build/netlist/slicer_pair.spice
.include ../build/netlist/deserializer.spice
.include ../build/netlist/pad_esd.spice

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
* Two bits up, two bits down, in units of 10 mV. The level changes midway between a fall
* decision and the next rise decision, so every decision of either slicer is the opposite
* of its last one.
vpattern pattern 0 pulse(-1 1 1.4125n 50p 50p 1.2n 2.5n)
bdin din_source 0 v = {vddq-0.2} + 0.01*v(pattern)
rdin din_source din 50
xpad din vddq vss pad_esd

* DEVICE UNDER TEST AND ITS DESERIALIZERS
xdut din vref_r vref_f clk clk_b q_r q_f vdd vss slicer_pair
xload_r q_r vss vdd early_r late_r vdd vss deserializer
xload_f q_f vss vdd early_f late_f vdd vss deserializer

* START STATE
* The SR latches have a metastable operating point with both StrongARMs in reset.
.nodeset v(xdut.rise_q)=0 v(xdut.fall_q)=0

.control
set num_threads=1
tran 5p 21n

let half = v(vdd)[0]/2

* DECISION TIMES
* From each StrongARM's own clock rise to its SR latch output, for eight decisions from
* the third clock on. An output that stops flipping finds no crossing, and the measure keeps
* its last value in the loop, so each one starts from zero and a miss counts as 1 s.
let worst_rise = 0
let worst_fall = 0
let k = 3
while k <= 10
  meas tran tclk when v(clk)=$&half rise=$&k > /dev/null
  let tout = 0
  meas tran tout when v(xdut.rise_q)=$&half td=$&tclk cross=1 > /dev/null
  let delay = tout - tclk
  if delay < 0
    let delay = 1
  end
  if delay > worst_rise
    let worst_rise = delay
  end
  meas tran tclk when v(clk_b)=$&half rise=$&k > /dev/null
  let tout = 0
  meas tran tout when v(xdut.fall_q)=$&half td=$&tclk cross=1 > /dev/null
  let delay = tout - tclk
  if delay < 0
    let delay = 1
  end
  if delay > worst_fall
    let worst_fall = delay
  end
  let k = k + 1
end
let decision_rise = worst_rise*1e12
let decision_fall = worst_fall*1e12
let decision = max(decision_rise, decision_fall)
echo "decision_rise_ps = $&decision_rise"
echo "decision_fall_ps = $&decision_fall"
echo "decision_ps = $&decision"

* CLOCK PIN CHARGE
* Charge that each clock source delivers over the same eight periods, split into windows of half
* a period centred on its edges so that the Miller charge of the evaluating StrongARM is counted,
* and given as the capacitance that would take the same charge over VDD. A clock without all
* its edges prints no figure.
let period = 1.25e-9
let half_period = period/2
foreach clock clk clk_b
  let charge = 0
  let edges = 0
  let k = 3
  while k <= 10
    let tedge = -1
    meas tran tedge when v($clock)=$&half rise=$&k > /dev/null
    if tedge > 0
      let from = tedge - half_period/2
      let middle = tedge + half_period/2
      let to = tedge + 3*half_period/2
      meas tran rising integ i(v$clock) from=$&from to=$&middle > /dev/null
      meas tran falling integ i(v$clock) from=$&middle to=$&to > /dev/null
      let charge = charge + falling - rising
      let edges = edges + 1
    end
    let k = k + 1
  end
  if edges = 8
    let load = charge/(2*edges*v(vdd)[0])*1e15
    echo {$clock}_load_ff = $&load
  end
end
.endc

.end
