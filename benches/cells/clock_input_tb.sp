MURVA clock_input: ck800 duty, crossing skew and edges with the lane load
.include ../../build/netlist/clock_input.spice
.include ../../build/netlist/clock_divider.spice

.param vdd=1.8
.param tper=1.25n

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0

* SOURCE, 800 MHZ FROM 50 OHM
Vck ck_source 0 PULSE(0 {vdd} 0.3n 60p 60p 565p {tper})
Rck ck_source ckin 50
Xdut ckin ck800 ck800_b VDD VSS clock_input

* LANE LOAD
* The ck400 divider runs from 1 ns, and three serializer_final clock pins of 8 fF sit on each phase.
Vrst rst_source 0 PWL(0 0 1n 0 1.06n {vdd})
Rrst rst_source rst_n 50
Xdiv400 ck800 ck800_b rst_n ck400 ck400_b VDD VSS clock_divider
Cmux_ck400 ck400 VSS 16f
Cmux_ck400_b ck400_b VSS 16f
Cfinal_ck800 ck800 VSS 24f
Cfinal_ck800_b ck800_b VSS 24f

.control
set num_threads=1
tran 5p 9n
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.2
let high = v(vdd)[0]*0.8

* DUTY, SKEW AND EDGES
* Four cycles from 2.7 ns, where both outputs sit between edges at every corner.
let duty_worst = 0
let duty_b_worst = 0
let skew_worst = 0
let edge_worst = 0
let k = 1
repeat 4
  let next = k + 1
  meas tran rise_a when v(ck800)=$&half rise=$&k td=2.7n > /dev/null
  meas tran fall_a when v(ck800)=$&half fall=$&k td=2.7n > /dev/null
  meas tran rise_next when v(ck800)=$&half rise=$&next td=2.7n > /dev/null
  meas tran fall_b when v(ck800_b)=$&half fall=$&k td=2.7n > /dev/null
  meas tran rise_b when v(ck800_b)=$&half rise=$&k td=2.7n > /dev/null
  meas tran fall_b_next when v(ck800_b)=$&half fall=$&next td=2.7n > /dev/null
  let duty = abs((fall_a - rise_a)/(rise_next - rise_a) - 0.5)
  if duty > duty_worst
    let duty_worst = duty
  end
  let duty_b = abs((fall_b_next - rise_b)/(fall_b_next - fall_b) - 0.5)
  if duty_b > duty_b_worst
    let duty_b_worst = duty_b
  end
  let skew = abs(rise_a - fall_b)
  if abs(fall_a - rise_b) > skew
    let skew = abs(fall_a - rise_b)
  end
  if skew > skew_worst
    let skew_worst = skew
  end

  meas tran edge_rise trig v(ck800) val=$&low rise=$&k td=2.7n targ v(ck800) val=$&high rise=$&k td=2.7n > /dev/null
  meas tran edge_fall trig v(ck800) val=$&high fall=$&k td=2.7n targ v(ck800) val=$&low fall=$&k td=2.7n > /dev/null
  if edge_rise > edge_worst
    let edge_worst = edge_rise
  end
  if edge_fall > edge_worst
    let edge_worst = edge_fall
  end
  let k = k + 1
end

* INSERTION DELAY
meas tran source_rise when v(ckin)=$&half rise=3 > /dev/null
meas tran output_rise when v(ck800)=$&half rise=1 td=$&source_rise > /dev/null

* FIGURES
let duty_pct = duty_worst*100
let duty_b_pct = duty_b_worst*100
let skew_ps = skew_worst*1e12
let edge_ps = edge_worst*1e12
let delay_ps = (output_rise - source_rise)*1e12
echo "ck800_duty_error_pct = $&duty_pct"
echo "ck800_b_duty_error_pct = $&duty_b_pct"
echo "ck800_skew_ps = $&skew_ps"
echo "ck800_edge_ps = $&edge_ps"
echo "ck800_delay_ps = $&delay_ps"
.endc
.end
