MURVA clocking review bench: clock_input, ripple dividers and strobe dividers from reset
.include ../build/netlist/clock_input.spice
.include ../build/netlist/clock_divider.spice
.include ../build/netlist/deserializer.spice

.param vdd=1.8
.param tper=1.25n
.param td_ck=0.3n
.param td_strobe=0.5n

* Each reset is released 400 ps after a falling source edge. clock_input lags its
* source by 180 to 300 ps over corners, so the release comes 100 to 220 ps after the
* falling clock edge and 400 to 530 ps ahead of the next rising one.
.param release_ck={td_ck + 0.655n + 3*tper + 0.4n}
.param release_strobe={td_strobe + 0.655n + 3*tper + 0.4n}

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0

* TRANSMIT CLOCK, 800 MHZ FROM 50 OHM
Vck ck_source 0 PULSE(0 {vdd} {td_ck} 60p 60p 565p {tper})
Rck ck_source ckin 50
Xinput ckin ck800 ck800_b VDD VSS clock_input
* three serializer_final clock pins on each phase, 8 fF each
Cfinal_ck800 ck800 VSS 24f
Cfinal_ck800_b ck800_b VSS 24f

* TRANSMIT DIVIDERS
Vrst rst_source 0 PWL(0 0 {release_ck - 30p} 0 {release_ck + 30p} {vdd})
Rrst rst_source rst_n 50
Xdiv400 ck800 ck800_b rst_n ck400 ck400_b VDD VSS clock_divider
Xdiv200 ck400 ck400_b rst_n ck200 ck200_b VDD VSS clock_divider
Xdiv100 ck200 ck200_b rst_n ck100 ck100_b VDD VSS clock_divider
* serializer_mux clock pins, 8 fF each: two on ck400, four on ck200
Cmux_ck400 ck400 VSS 16f
Cmux_ck400_b ck400_b VSS 16f
Cmux_ck200 ck200 VSS 32f
Cmux_ck200_b ck200_b VSS 32f
* word clock into the logic, two clock pins
Clogic_ck100 ck100 VSS 16f

* STROBE CLOCK
* A second clock_input on its own source stands in for the strobe clock tree.
Vst st_source 0 PULSE(0 {vdd} {td_strobe} 60p 60p 565p {tper})
Rst st_source stin 50
Xstrobe stin st st_b VDD VSS clock_input

* STROBE DIVIDERS
Vrst_s rst_s_source 0 PWL(0 0 {release_strobe - 30p} 0 {release_strobe + 30p} {vdd})
Rrst_s rst_s_source rst_s_n 50
Xdiv_s2 st st_b rst_s_n s2 s2_b VDD VSS clock_divider
Xdiv_s4 s2_b s2 rst_s_n s4 s4_b VDD VSS clock_divider
* the deserializers of one slice: two on strobe/2, four on strobe/4
Xdes_s2a VSS s2 s2_b des_s2a_early des_s2a_late VDD VSS deserializer
Xdes_s2b VSS s2 s2_b des_s2b_early des_s2b_late VDD VSS deserializer
Xdes_s4a VSS s4 s4_b des_s4a_early des_s4a_late VDD VSS deserializer
Xdes_s4b VSS s4 s4_b des_s4b_early des_s4b_late VDD VSS deserializer
Xdes_s4c VSS s4 s4_b des_s4c_early des_s4c_late VDD VSS deserializer
Xdes_s4d VSS s4 s4_b des_s4d_early des_s4d_late VDD VSS deserializer

.options klu

.control
set num_threads=1
tran 5p 12n 0 5p
let half = v(vdd)[0]/2
meas tran release_a when v(rst_n)=$&half rise=1 > /dev/null
meas tran release_b when v(rst_s_n)=$&half rise=1 > /dev/null

* DIVIDERS
* A divider passes when q is low at release and just before the first rising input
* edge, and high 0.4 input periods after it. A divider or input clock that stops, so
* that an edge measure finds nothing, counts as a phase error. Each edge measure is
* preset to -1 first, because a failed measure keeps its old value.
set clocks = ( ck800 ck400 ck200 st s2_b )
set outputs = ( ck400 ck200 ck100 s2 s4 )
set complements = ( ck400_b ck200_b ck100_b s2_b s4_b )
set releases = ( $&release_a $&release_a $&release_a $&release_b $&release_b )
let phase_errors = 0
let worst_delay = 0
let i = 1
repeat 5
  set clock = $clocks[$&i]
  set out = $outputs[$&i]
  set out_b = $complements[$&i]
  set release = $releases[$&i]
  let clock_rise1 = -1
  let clock_rise2 = -1
  meas tran q_reset find v($out) at=$release > /dev/null
  meas tran qb_reset find v($out_b) at=$release > /dev/null
  meas tran clock_rise1 when v($clock)=$&half rise=1 td=$release > /dev/null
  meas tran clock_rise2 when v($clock)=$&half rise=2 td=$release > /dev/null
  if clock_rise1 < 0 | clock_rise2 < 0
    let phase_errors = phase_errors + 1
  else
    meas tran q_before find v($out) at=$&clock_rise1 > /dev/null
    let settled = clock_rise1 + 0.4*(clock_rise2 - clock_rise1)
    meas tran q_after find v($out) at=$&settled > /dev/null
    let q_rise = -1
    let qb_fall = -1
    let q_fall = -1
    let qb_rise = -1
    meas tran q_rise when v($out)=$&half rise=1 td=$&clock_rise1 > /dev/null
    meas tran qb_fall when v($out_b)=$&half fall=1 td=$&clock_rise1 > /dev/null
    meas tran q_fall when v($out)=$&half fall=1 td=$&clock_rise2 > /dev/null
    meas tran qb_rise when v($out_b)=$&half rise=1 td=$&clock_rise2 > /dev/null
    let stopped = (q_rise lt 0) + (qb_fall lt 0) + (q_fall lt 0) + (qb_rise lt 0)
    if q_reset > half | qb_reset < half | q_before > half | q_after < half | stopped > 0
      let phase_errors = phase_errors + 1
    end
    if stopped = 0
      let delays = vector(4)
      let delays[0] = q_rise - clock_rise1
      let delays[1] = qb_fall - clock_rise1
      let delays[2] = q_fall - clock_rise2
      let delays[3] = qb_rise - clock_rise2
      if vecmax(delays) > worst_delay
        let worst_delay = vecmax(delays)
      end
    end
  end
  let i = i + 1
end

* CK800 DUTY AND SKEW
* Four cycles around the release, starting while ck800 is low at every corner.
let duty_worst = 0
let skew_worst = 0
let k = 1
repeat 4
  let next = k + 1
  meas tran rise_a when v(ck800)=$&half rise=$&k td=2.7n > /dev/null
  meas tran fall_a when v(ck800)=$&half fall=$&k td=2.7n > /dev/null
  meas tran rise_next when v(ck800)=$&half rise=$&next td=2.7n > /dev/null
  meas tran fall_b when v(ck800_b)=$&half fall=$&k td=2.7n > /dev/null
  meas tran rise_b when v(ck800_b)=$&half rise=$&k td=2.7n > /dev/null
  let duty = abs((fall_a - rise_a)/(rise_next - rise_a) - 0.5)
  if duty > duty_worst
    let duty_worst = duty
  end
  let skew = abs(rise_a - fall_b)
  if abs(fall_a - rise_b) > skew
    let skew = abs(fall_a - rise_b)
  end
  if skew > skew_worst
    let skew_worst = skew
  end
  let k = k + 1
end

* FIGURES
let clk_to_q = worst_delay*1e12
let duty_pct = duty_worst*100
let skew_ps = skew_worst*1e12
echo "divider_phase_errors = $&phase_errors"
echo "clk_to_q_ps = $&clk_to_q"
echo "ck800_duty_error_pct = $&duty_pct"
echo "ck800_skew_ps = $&skew_ps"

* RUN TIME
rusage totalcputime
.endc
.end
