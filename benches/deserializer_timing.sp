deserializer timing and bit order behind one slicer_pair

.include ../build/netlist/slicer_pair.spice
.include ../build/netlist/deserializer.spice
.include ../build/netlist/pad_esd.spice
.include ../build/netlist/clock_divider.spice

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

* STROBE/2 AND STROBE/4
* Reset is released while clk is low, so the strobe rise at 3.0 ns sets s2 and the
* next s2 fall sets s4.
vrst rst_source 0 pwl(0 0 2.67n 0 2.73n {vdd})
rrst rst_source rst_n 50
xdivide_s2 clk clk_b rst_n s2 s2_b vdd vss clock_divider
xdivide_s4 s2_b s2 rst_n s4 s4_b vdd vss clock_divider

* The rest of the byte loads the divided clocks: 14 more first stages on s2 and 28 more
* second stages on s4, at 7.5 fF per deserializer clock pin.
cload_s2 s2 0 105f
cload_s2_b s2_b 0 105f
cload_s4 s4 0 210f
cload_s4_b s4_b 0 210f

* REFERENCES, VREF_SELECT STAND-IN
vref vref_source 0 {vddq-0.2}
rref_r vref_source vref_r 5k
rref_f vref_source vref_f 5k
cref_r vref_r 0 2p
cref_f vref_f 0 2p

* PAD INPUT
* PRBS7 (x^7 + x^6 + 1) in units of 10 mV, one bit per 625 ps. Each bit is centred on
* a strobe crossing, so the rise slicer takes every other bit and the fall slicer the rest.
vpattern pattern 0 pwl(
+ 0n 1 3.725n 1 3.775n -1 7.475n -1 7.525n 1 8.1n 1 8.15n -1 11.225n -1
+ 11.275n 1 12.475n 1 12.525n -1 14.975n -1 15.025n 1 15.6n 1 15.65n -1 16.225n -1
+ 16.275n 1 16.85n 1 16.9n -1 18.725n -1 18.775n 1 21.225n 1 21.275n -1 22.475n -1
+ 22.525n 1 23.1n 1 23.15n -1 24.975n -1 25.025n 1 25.6n 1 25.65n -1 26.225n -1
+ 26.275n 1 27.475n 1 27.525n -1 28.725n -1 28.775n 1 30.6n 1 30.65n -1 31.225n -1
+ 31.275n 1 31.85n 1 31.9n -1 32.475n -1 32.525n 1 33.1n 1 33.15n -1 34.35n -1
+ 34.4n 1 37.475n 1 37.525n -1 38.1n -1 38.15n 1 38.725n 1 38.775n -1 41.225n -1
+ 41.275n 1 43.1n 1 43.15n -1 44.975n -1 45.025n 1 45.6n 1 45.65n -1 46.85n -1
+ 46.9n 1 47.475n 1 47.525n -1 48.725n -1 48.775n 1 49.975n 1 50.025n -1 50.6n -1
+ 50.65n 1 51.85n 1 51.9n -1 52.475n -1 52.525n 1 53.1n 1 53.15n -1 53.725n -1
+ 53.775n 1 54.975n 1 55.025n -1 55.6n -1 55.65n 1 58.1n 1 58.15n -1 58.725n -1
+ 58.775n 1 59.975n 1 60.025n -1 61.85n -1 61.9n 1 63.1n 1 63.15n -1 63.725n -1
+ 63.775n 1 64.35n 1 64.4n -1 65.6n -1 65.65n 1 66.225n 1 66.275n -1 66.85n -1
+ 66.9n 1 68.725n 1 68.775n -1 69.35n -1 69.4n 1 71.225n 1 71.275n -1 72.475n -1
+ 72.525n 1 73.725n 1 73.775n -1 74.975n -1 75.025n 1 75.6n 1 75.65n -1 76.225n -1
+ 76.275n 1 76.85n 1 76.9n -1 77.475n -1 77.525n 1 78.1n 1 78.15n -1 78.725n -1
+ 78.775n 1 79.375n 1
+ ) r=0 td=0.2175n
bdin din_source 0 v = {vddq-0.2} + 0.01*v(pattern)
rdin din_source din 50
xpad din vddq vss pad_esd

* RECEIVER
xslicer din vref_r vref_f clk clk_b q_r q_f vdd vss slicer_pair
xfirst_fall q_f s2 s2_b early_fall late_fall vdd vss deserializer
xfirst_rise q_r s2 s2_b early_rise late_rise vdd vss deserializer
xsecond_fall_early early_fall s4 s4_b rx_fee rx_fel vdd vss deserializer
xsecond_fall_late late_fall s4 s4_b rx_fle rx_fll vdd vss deserializer
xsecond_rise_early early_rise s4 s4_b rx_ree rx_rel vdd vss deserializer
xsecond_rise_late late_rise s4 s4_b rx_rle rx_rll vdd vss deserializer

* RECEIVE LOGIC INPUTS, ONE FLOP AND WIRE EACH
cload_fee rx_fee 0 5f
cload_ree rx_ree 0 5f
cload_fle rx_fle 0 5f
cload_rle rx_rle 0 5f
cload_fel rx_fel 0 5f
cload_rel rx_rel 0 5f
cload_fll rx_fll 0 5f
cload_rll rx_rll 0 5f

* START STATE
* The SR latches have a metastable operating point with both StrongARMs in reset.
.nodeset v(xslicer.rise_q)=0 v(xslicer.fall_q)=0

.options klu

.control
set num_threads=1
tran 5p 98n 0 5p

let half = v(vdd)[0]/2
let npoints = length(time)
let last = npoints - 1
let before_last = npoints - 2

* CLOCK EDGES
* Edges are taken from 9 ns, data changes from 12 ns to 94 ns, so every data change
* has a clock edge on both sides.
let tedge = 9n
let tfirst = 12n
let tlast = 94n
let edge_window = time ge tedge

let high = v(clk) gt half
let change = high[1,$&last] - high[0,$&before_last]
let count = mean((change gt 0)*edge_window[1,$&last])*length(change)
let clk_up = vector(count)
let k = 0
while k < count
  let index = k + 1
  meas tran tedge_found when v(clk)=$&half rise=$&index td=$&tedge > /dev/null
  let clk_up[k] = tedge_found
  let k = k + 1
end
let count = mean((change lt 0)*edge_window[1,$&last])*length(change)
let clk_down = vector(count)
let k = 0
while k < count
  let index = k + 1
  meas tran tedge_found when v(clk)=$&half fall=$&index td=$&tedge > /dev/null
  let clk_down[k] = tedge_found
  let k = k + 1
end

let high = v(s2) gt half
let change = high[1,$&last] - high[0,$&before_last]
let count = mean(abs(change)*edge_window[1,$&last])*length(change)
let s2_edges = vector(count)
let k = 0
while k < count
  let index = k + 1
  meas tran tedge_found when v(s2)=$&half cross=$&index td=$&tedge > /dev/null
  let s2_edges[k] = tedge_found
  let k = k + 1
end

let high = v(s4) gt half
let change = high[1,$&last] - high[0,$&before_last]
let count = mean(abs(change)*edge_window[1,$&last])*length(change)
let s4_edges = vector(count)
let k = 0
while k < count
  let index = k + 1
  meas tran tedge_found when v(s4)=$&half cross=$&index td=$&tedge > /dev/null
  let s4_edges[k] = tedge_found
  let k = k + 1
end

* SETUP AND HOLD
* Each data change is held against the last sampling edge before it and set up against
* the next one. A deserializer samples on both edges of its clock. A retiming latch
* samples as it closes, and its setup is taken to the edge that opens it, because its
* output must move only there. The two latches on q_f form one flip-flop on the clk fall.
* The first retiming latch of each slicer takes rise_q or fall_q_b, so that is the data it
* holds against.
let setup_min = 1
let hold_min = 1
let stage_setup_min = 1
let stage_hold_min = 1
let stage = 0
foreach data q_f q_r early_fall late_fall early_rise late_rise xslicer.rise_q xslicer.fall_q_b
  let stage = stage + 1
  if stage <= 2
    let hold_edges = s2_edges
    let setup_edges = s2_edges
  end
  if stage > 2
    let hold_edges = s4_edges
    let setup_edges = s4_edges
  end
  if stage = 7
    let hold_edges = clk_up
    let setup_edges = clk_down
  end
  if stage = 8
    let hold_edges = clk_down
    let setup_edges = clk_up
  end
  let data_window = (time ge tfirst)*(time le tlast)
  let high = v($data) gt half
  let change = high[1,$&last] - high[0,$&before_last]
  let count = mean(abs(change)*data_window[1,$&last])*length(change)
  let hold_index = 0
  let setup_index = 0
  let k = 0
  while k < count
    let index = k + 1
    meas tran tdata when v($data)=$&half cross=$&index td=$&tfirst > /dev/null
    while hold_edges[hold_index + 1] le tdata
      let hold_index = hold_index + 1
    end
    while setup_edges[setup_index] lt tdata
      let setup_index = setup_index + 1
    end
    let hold = tdata - hold_edges[hold_index]
    let setup = setup_edges[setup_index] - tdata
    if hold < hold_min
      let hold_min = hold
    end
    if setup < setup_min
      let setup_min = setup
    end
    if stage <= 6
      if hold < stage_hold_min
        let stage_hold_min = hold
      end
      if setup < stage_setup_min
        let stage_setup_min = setup
      end
    end
    let k = k + 1
  end
end
let deser_setup_min = setup_min*1e12
let deser_hold_min = hold_min*1e12
echo "deser_setup_min_ps = $&deser_setup_min"
echo "deser_hold_min_ps = $&deser_hold_min"
let stage_setup_min = stage_setup_min*1e12
let stage_hold_min = stage_hold_min*1e12
echo "deser_stage_setup_min_ps = $&stage_setup_min"
echo "deser_stage_hold_min_ps = $&stage_hold_min"

* RECEIVED BITS
* Each word is read 2.5 ns after an s4 rise, from the third rise on. Within a word the
* outputs are in the order the bits were sent: fee ree fle rle fel rel fll rll, where
* f and r name the slicer and the letters after it the first and second stage outputs.
let words = 17
let received = vector(8*words)
let w = 0
while w < words
  let index = w + 3
  meas tran tword when v(s4)=$&half rise=$&index > /dev/null
  let tread = tword + 2.5n
  let b = 8*w
  meas tran level find v(rx_fee) at=$&tread > /dev/null
  let received[b] = level gt half
  meas tran level find v(rx_ree) at=$&tread > /dev/null
  let received[b + 1] = level gt half
  meas tran level find v(rx_fle) at=$&tread > /dev/null
  let received[b + 2] = level gt half
  meas tran level find v(rx_rle) at=$&tread > /dev/null
  let received[b + 3] = level gt half
  meas tran level find v(rx_fel) at=$&tread > /dev/null
  let received[b + 4] = level gt half
  meas tran level find v(rx_rel) at=$&tread > /dev/null
  let received[b + 5] = level gt half
  meas tran level find v(rx_fll) at=$&tread > /dev/null
  let received[b + 6] = level gt half
  meas tran level find v(rx_rll) at=$&tread > /dev/null
  let received[b + 7] = level gt half
  let w = w + 1
end

* PRBS7 reference, a(n) = a(n-6) xor a(n-7) from seven ones
let sent = vector(127)
let n = 0
while n < 127
  let sent[n] = 1
  if n >= 7
    let x = sent[n - 6]
    let y = sent[n - 7]
    let sent[n] = x + y - 2*x*y
  end
  let n = n + 1
end

* Word alignment: the rotation of the pattern that best matches the first two words,
* then every word is compared at that rotation
let offset_best = 0
let errors_min = 17
let offset = 0
while offset < 127
  let errors = 0
  let n = 0
  while n < 16
    let position = offset + n
    let position = position - 127*floor(position/127)
    let errors = errors + abs(received[n] - sent[position])
    let n = n + 1
  end
  if errors < errors_min
    let errors_min = errors
    let offset_best = offset
  end
  let offset = offset + 1
end
let errors = 0
let n = 0
while n < 8*words
  let position = offset_best + n
  let position = position - 127*floor(position/127)
  let errors = errors + abs(received[n] - sent[position])
  let n = n + 1
end
let deser_bits_compared = 8*words
echo "deser_bit_errors = $&errors"
echo "deser_bits_compared = $&deser_bits_compared"

* RUN TIME
rusage totalcputime
.endc

.end
