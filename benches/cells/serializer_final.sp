serializer_final select delay, UI, glitch and function on ck800

.include ../../build/netlist/serializer_final.spice

.param tclk = 1.25n
.param tedge_clk = 60p

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* CLOCK
* clk is low for the first half of each cycle and high for the second.
vclk clk_src 0 pulse(0 {vdd} {tclk/2 - tedge_clk/2} {tedge_clk} {tedge_clk} {tclk/2 - tedge_clk} {tclk})
vclk_b clk_b_src 0 pulse({vdd} 0 {tclk/2 - tedge_clk/2} {tedge_clk} {tedge_clk} {tclk/2 - tedge_clk} {tclk})
rclk clk_src clk 50
rclk_b clk_b_src clk_b 50

* DATA
* Placeholders, the control block writes the pattern into them.
vd0 d0_src 0 pwl(0 0 1n 0)
vd1 d1_src 0 pwl(0 0 1n 0)
rd0 d0_src d0 200
rd1 d1_src d1 200

* DEVICE AND PREDRIVER LOAD
xdut d0 d1 clk clk_b out VDD VSS serializer_final
cload_predriver out 0 30f

.control
set num_threads=1
let vsupply = @vdd[dc]
let vhalf = vsupply/2
let tclk = 1.25n
let tbit = tclk/2

* PATTERN
* Serial stream d0[0] d1[0] d0[1] d1[1] ... chosen so that every rising clk edge meets all
* eight combinations of (old latch, d0, new d1), which covers the select moving while the
* latch opens.
compose serial values 1 0 0 0 0 1 0 1 1 0 1 0 1 1 1 1 0 0 1 0
let cycles = length(serial)/2
let wave0 = vector(4*cycles)
let wave1 = vector(4*cycles)
let k = 0
while k < cycles
  let tchange = (k + 0.25)*tclk
  let wave0[4*k] = tchange - 50p
  let wave0[4*k+2] = tchange + 50p
  let wave0[4*k+3] = vsupply*serial[2*k]
  let wave1[4*k] = tchange - 50p
  let wave1[4*k+2] = tchange + 50p
  let wave1[4*k+3] = vsupply*serial[2*k+1]
  if k > 0
    let wave0[4*k+1] = wave0[4*k-1]
    let wave1[4*k+1] = wave1[4*k-1]
  else
    let wave0[1] = wave0[3]
    let wave1[1] = wave1[3]
  end
  let k = k + 1
end
alter @vd0[pwl] = wave0
alter @vd0[dc] = wave0[1]
alter @vd1[pwl] = wave1
alter @vd1[dc] = wave1[1]

save v(clk) v(out)
let tstop = cycles*tclk
tran 2p $&tstop

* CROSSINGS
* clk and out at VDD/2, out also at 20 and 80% for its transition time
compose thresholds values 0.5 0.5 0.2 0.8
foreach probe 0 1 2 3
  if $probe eq 0
    let wave = v(clk)
  else
    let wave = v(out)
  end
  let threshold = vsupply*thresholds[$probe]
  let npts = length(wave)
  let above = wave gt threshold
  let step = above[1,npts-1] - above[0,npts-2]
  let running = floor(avg(abs(step))*(vector(npts-1) + 1) + 0.5)
  let count = running[npts-2]
  let times = vector(count + 1)*0 - 1
  let k = 1
  while k le count
    let lo = 0
    let hi = npts - 2
    while lo < hi
      let mid = floor((lo + hi)/2)
      if running[mid] ge k
        let hi = mid
      else
        let lo = mid + 1
      end
    end
    let times[k-1] = time[lo] + (threshold - wave[lo])*(time[lo+1] - time[lo])/(wave[lo+1] - wave[lo])
    let k = k + 1
  end
  let tc_{$probe} = times
end
let tc_clk = tc_0
let tc_out = tc_1
let tc_low = tc_2
let tc_high = tc_3

* SELECT EDGE TO OUTPUT
* The first cycle is skipped, the latch starts from its power-up state.
let delay_min = 1
let delay_max = 0
let k = 0
while k < length(tc_out) - 1
  if tc_out[k] gt tclk
    let before = tc_clk le tc_out[k]
    let latest = vecmax(tc_clk*before)
    let delay = tc_out[k] - latest
    if delay lt delay_min
      let delay_min = delay
    end
    if delay gt delay_max
      let delay_max = delay
    end
  end
  let k = k + 1
end
let delay_min_ps = delay_min*1e12
let delay_max_ps = delay_max*1e12
echo "clk_to_out_min_ps = $&delay_min_ps"
echo "clk_to_out_max_ps = $&delay_max_ps"

* UI AND OUTPUT TRANSITION
let worst = 0
let transition = 0
let previous = -1
let k = 0
while k < length(tc_out) - 1
  if tc_out[k] gt tclk
    if previous gt 0
      let interval = tc_out[k] - previous
      let deviation = abs(interval - tbit*floor(interval/tbit + 0.5))
      if deviation gt worst
        let worst = deviation
      end
    end
    let previous = tc_out[k]
    let edge_time = vecmin(abs(tc_low - tc_out[k])) + vecmin(abs(tc_high - tc_out[k]))
    if edge_time gt transition
      let transition = edge_time
    end
  end
  let k = k + 1
end
let ui_error = 100*worst/tbit
let transition_ps = transition*1e12
echo "ui_error_pct = $&ui_error"
echo "out_transition_ps = $&transition_ps"

* FUNCTION AND GLITCH
* Bit j is driven from the select edge at (j + 1)*tclk/2 and sampled 0.4 tclk later. Where
* a bit repeats, the output must stay at its rail through the whole half period.
let errors = 0
let glitch = 0
let j = 2
while j < length(serial) - 1
  let tedge = (j + 1)*tclk/2
  let window = (time ge tedge + 0.4*tclk)*(time lt tedge + 0.4*tclk + 10p)
  let level = vecmax(v(out)*window)
  if (level gt vhalf) ne serial[j]
    let errors = errors + 1
  end
  if serial[j] eq serial[j-1]
    let hold = (time ge tedge - 0.1*tclk)*(time le tedge + 0.45*tclk)
    let excursion = vecmax(abs(v(out) - vsupply*serial[j])*hold)
    if excursion gt glitch
      let glitch = excursion
    end
  end
  let j = j + 1
end
let glitch_mv = glitch*1000
echo "bit_errors = $&errors"
echo "glitch_mv = $&glitch_mv"
.endc

.end
