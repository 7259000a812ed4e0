MURVA clock_divider: asynchronous reset while running, then the first edge after each release
.include ../../build/netlist/clock_input.spice
.include ../../build/netlist/clock_divider.spice

.param vdd=1.8
.param tper=1.25n

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0

* CLOCK, 800 MHZ FROM 50 OHM
Vck ck_source 0 PULSE(0 {vdd} 0.3n 60p 60p 565p {tper})
Rck ck_source ckin 50
Xinput ckin ck800 ck800_b VDD VSS clock_input
Cfinal_ck800 ck800 VSS 24f
Cfinal_ck800_b ck800_b VSS 24f

* RESET
* Released three times in the low phase of ck800. The first assertion falls in the
* high phase of ck800 and the second in the low phase, each while q is high.
Vrst rst_source 0 PWL(0 0 2.72n 0 2.78n {vdd} 5.92n {vdd} 5.98n 0 7.72n 0 7.78n {vdd}
+ 11.32n {vdd} 11.38n 0 12.72n 0 12.78n {vdd})
Rrst rst_source rst_n 50

* DIVIDER AND ITS LOAD
Xdut ck800 ck800_b rst_n ck400 ck400_b VDD VSS clock_divider
Xnext ck400 ck400_b rst_n ck200 ck200_b VDD VSS clock_divider
Cmux_ck400 ck400 VSS 16f
Cmux_ck400_b ck400_b VSS 16f
Cmux_ck200 ck200 VSS 32f
Cmux_ck200_b ck200_b VSS 32f

.control
set num_threads=1
tran 5p 14n
let half = v(vdd)[0]/2
let errors = 0
let reset_worst = 0

* ASSERTIONS
* q must be low and q_b high 300 ps after rst_n falls, with no clock edge needed.
let n = 1
repeat 2
  meas tran assert_at when v(rst_n)=$&half fall=$&n > /dev/null
  meas tran q_low_at when v(ck400)=$&half fall=1 td=$&assert_at > /dev/null
  let check_at = assert_at + 300p
  meas tran q_check find v(ck400) at=$&check_at > /dev/null
  meas tran qb_check find v(ck400_b) at=$&check_at > /dev/null
  if q_check > half | qb_check < half
    let errors = errors + 1
  end
  if q_low_at - assert_at > reset_worst
    let reset_worst = q_low_at - assert_at
  end
  let n = n + 1
end

* RELEASES
* After each release q stays low up to the first rising ck800 edge and is high
* half a period later.
let n = 1
repeat 3
  meas tran release_at when v(rst_n)=$&half rise=$&n > /dev/null
  meas tran clock_at when v(ck800)=$&half rise=1 td=$&release_at > /dev/null
  meas tran q_before find v(ck400) at=$&clock_at > /dev/null
  let check_at = clock_at + 625p
  meas tran q_after find v(ck400) at=$&check_at > /dev/null
  if q_before > half | q_after < half
    let errors = errors + 1
  end
  let n = n + 1
end

* FIGURES
let reset_ps = reset_worst*1e12
echo "reset_errors = $&errors"
echo "reset_to_q_ps = $&reset_ps"
.endc
.end
