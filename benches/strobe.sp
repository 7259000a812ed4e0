strobe delay over all 208 codes, pol = 0

.include ../build/netlist/pad_esd.spice
.include ../build/netlist/termination.spice
.include ../build/netlist/strobe_receiver.spice
.include ../build/netlist/delay_cell.spice
.include ../build/netlist/tap_select.spice
.include ../build/netlist/phase_mixer.spice
.include ../build/netlist/strobe_clock_tree.spice
.include ../build/netlist/clock_divider.spice
.include ../spice/strobe_rx.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* FAR-END DQS PADS
Vdqs_t dqs_t_src 0 pulse({vddq-0.4} {vddq} 0.2n 100p 100p 525p 1.25n)
Vdqs_c dqs_c_src 0 pulse({vddq} {vddq-0.4} 0.2n 100p 100p 525p 1.25n)
Rdqs_t dqs_t_src dqs_t 50
Rdqs_c dqs_c_src dqs_c 50

* CONTROL LINES
.param odt_off=0 pol_set=0
.param se6=0 se5=0 se4=0 se3=0 se2=0 se1=0 se0=1
.param so6=0 so5=0 so4=0 so3=0 so2=0 so1=0 so0=1
.param w15=0 w14=0 w13=0 w12=0 w11=0 w10=0 w9=0 w8=0 w7=0 w6=0 w5=0 w4=0 w3=0 w2=0 w1=0 w0=0
Vodt odt_src 0 dc {vdd*odt_off}
Rodt odt_src odt_en_b 1k
Vpol pol_src 0 dc {vdd*pol_set}
Rpol pol_src pol 1k
Vrst rst_src 0 pwl(0 0 50p 0 100p {vdd})
Rrst rst_src rst_n 1k
Vse6 se6_src 0 dc {vdd*se6}
Vse5 se5_src 0 dc {vdd*se5}
Vse4 se4_src 0 dc {vdd*se4}
Vse3 se3_src 0 dc {vdd*se3}
Vse2 se2_src 0 dc {vdd*se2}
Vse1 se1_src 0 dc {vdd*se1}
Vse0 se0_src 0 dc {vdd*se0}
Rse6 se6_src sel_even[6] 1k
Rse5 se5_src sel_even[5] 1k
Rse4 se4_src sel_even[4] 1k
Rse3 se3_src sel_even[3] 1k
Rse2 se2_src sel_even[2] 1k
Rse1 se1_src sel_even[1] 1k
Rse0 se0_src sel_even[0] 1k
Vso6 so6_src 0 dc {vdd*so6}
Vso5 so5_src 0 dc {vdd*so5}
Vso4 so4_src 0 dc {vdd*so4}
Vso3 so3_src 0 dc {vdd*so3}
Vso2 so2_src 0 dc {vdd*so2}
Vso1 so1_src 0 dc {vdd*so1}
Vso0 so0_src 0 dc {vdd*so0}
Rso6 so6_src sel_odd[6] 1k
Rso5 so5_src sel_odd[5] 1k
Rso4 so4_src sel_odd[4] 1k
Rso3 so3_src sel_odd[3] 1k
Rso2 so2_src sel_odd[2] 1k
Rso1 so1_src sel_odd[1] 1k
Rso0 so0_src sel_odd[0] 1k
Vw15 w15_src 0 dc {vdd*w15}
Vw14 w14_src 0 dc {vdd*w14}
Vw13 w13_src 0 dc {vdd*w13}
Vw12 w12_src 0 dc {vdd*w12}
Vw11 w11_src 0 dc {vdd*w11}
Vw10 w10_src 0 dc {vdd*w10}
Vw9 w9_src 0 dc {vdd*w9}
Vw8 w8_src 0 dc {vdd*w8}
Vw7 w7_src 0 dc {vdd*w7}
Vw6 w6_src 0 dc {vdd*w6}
Vw5 w5_src 0 dc {vdd*w5}
Vw4 w4_src 0 dc {vdd*w4}
Vw3 w3_src 0 dc {vdd*w3}
Vw2 w2_src 0 dc {vdd*w2}
Vw1 w1_src 0 dc {vdd*w1}
Vw0 w0_src 0 dc {vdd*w0}
Rw15 w15_src wb[15] 1k
Rw14 w14_src wb[14] 1k
Rw13 w13_src wb[13] 1k
Rw12 w12_src wb[12] 1k
Rw11 w11_src wb[11] 1k
Rw10 w10_src wb[10] 1k
Rw9 w9_src wb[9] 1k
Rw8 w8_src wb[8] 1k
Rw7 w7_src wb[7] 1k
Rw6 w6_src wb[6] 1k
Rw5 w5_src wb[5] 1k
Rw4 w4_src wb[4] 1k
Rw3 w3_src wb[3] 1k
Rw2 w2_src wb[2] 1k
Rw1 w1_src wb[1] 1k
Rw0 w0_src wb[0] 1k

* STROBE PATH
Xdut dqs_t dqs_c odt_en_b
+ sel_even[6] sel_even[5] sel_even[4] sel_even[3] sel_even[2] sel_even[1] sel_even[0]
+ sel_odd[6] sel_odd[5] sel_odd[4] sel_odd[3] sel_odd[2] sel_odd[1] sel_odd[0]
+ wb[15] wb[14] wb[13] wb[12] wb[11] wb[10] wb[9] wb[8] wb[7] wb[6] wb[5] wb[4] wb[3] wb[2] wb[1] wb[0]
+ pol rst_n clk clk_b s2 s2_b s4 s4_b vdd vddq 0 strobe_rx

* SLICER LOADS
* Eight slicer_pair clock inputs, 12.6 fF (clk) and 12.9 fF (clk_b) each from a charge
* measurement at tt. The cells themselves are left out because their regenerating nodes
* cost about 15 times the simulation time of the whole strobe path.
Cslicers_clk clk 0 104f
Cslicers_clk_b clk_b 0 104f

.control
set num_threads=1

op
let level_now = v(vdd)
set level = "$&level_now"
set codes = 0
set failed = 0
set stop_time = 4n

* CODE SWEEP
* The extra pass k = 13 puts the full weight on tap 13, which closes the last tap interval.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  foreach f 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $k < 13 | $f = 0
      let je = floor(($k + 1) / 2)
      let jo = floor($k / 2)
      let n = $f + ($k % 2) * (16 - 2 * $f)
      if $k = 13
        let je = 6
        let jo = 6
        let n = 16
      end

      let x = $level * (abs(je - 6) lt 0.5)
      alter vse6 dc = $&x
      let x = $level * (abs(je - 5) lt 0.5)
      alter vse5 dc = $&x
      let x = $level * (abs(je - 4) lt 0.5)
      alter vse4 dc = $&x
      let x = $level * (abs(je - 3) lt 0.5)
      alter vse3 dc = $&x
      let x = $level * (abs(je - 2) lt 0.5)
      alter vse2 dc = $&x
      let x = $level * (abs(je - 1) lt 0.5)
      alter vse1 dc = $&x
      let x = $level * (abs(je) lt 0.5)
      alter vse0 dc = $&x
      let x = $level * (abs(jo - 6) lt 0.5)
      alter vso6 dc = $&x
      let x = $level * (abs(jo - 5) lt 0.5)
      alter vso5 dc = $&x
      let x = $level * (abs(jo - 4) lt 0.5)
      alter vso4 dc = $&x
      let x = $level * (abs(jo - 3) lt 0.5)
      alter vso3 dc = $&x
      let x = $level * (abs(jo - 2) lt 0.5)
      alter vso2 dc = $&x
      let x = $level * (abs(jo - 1) lt 0.5)
      alter vso1 dc = $&x
      let x = $level * (abs(jo) lt 0.5)
      alter vso0 dc = $&x
      let x = $level * (n gt 15)
      alter vw15 dc = $&x
      let x = $level * (n gt 14)
      alter vw14 dc = $&x
      let x = $level * (n gt 13)
      alter vw13 dc = $&x
      let x = $level * (n gt 12)
      alter vw12 dc = $&x
      let x = $level * (n gt 11)
      alter vw11 dc = $&x
      let x = $level * (n gt 10)
      alter vw10 dc = $&x
      let x = $level * (n gt 9)
      alter vw9 dc = $&x
      let x = $level * (n gt 8)
      alter vw8 dc = $&x
      let x = $level * (n gt 7)
      alter vw7 dc = $&x
      let x = $level * (n gt 6)
      alter vw6 dc = $&x
      let x = $level * (n gt 5)
      alter vw5 dc = $&x
      let x = $level * (n gt 4)
      alter vw4 dc = $&x
      let x = $level * (n gt 3)
      alter vw3 dc = $&x
      let x = $level * (n gt 2)
      alter vw2 dc = $&x
      let x = $level * (n gt 1)
      alter vw1 dc = $&x
      let x = $level * (n gt 0)
      alter vw0 dc = $&x

      * first DQS rise at 0.25 ns, so the first clk rise belongs to it
      tran 20p $stop_time
      let t_dqs = 0
      let t_clk = 0
      meas tran t_dqs when v(dqs_t)=v(dqs_c) rise=1 > /dev/null
      meas tran t_clk when v(clk)=v(clk_b) rise=1 > /dev/null
      if t_clk <= t_dqs
        set failed = 1
      end
      let delay = (t_clk - t_dqs) * 1e12

      * Stop the next run 300 ps after this clk edge. A step is far smaller, and a missed
      * edge fails the run rather than reading the wrong one.
      let stop_next = t_clk + 300e-12
      set stop_time = "$&stop_next"

      * STEP STATISTICS
      if $k < 13
        if $codes = 0
          set delay_first = "$&delay"
          set step_max = -1e9
          set step_min = 1e9
        else
          let step = delay - $delay_last
          if step > $step_max
            set step_max = "$&step"
          end
          if step < $step_min
            set step_min = "$&step"
          end
        end
        set delay_last = "$&delay"
        let codes_now = $codes + 1
        set codes = "$&codes_now"
      end

      * TAP INTERVALS
      if $f = 0
        if $k = 0
          set tap_max = -1e9
          set tap_min = 1e9
        else
          let interval = delay - $tap_last
          if interval > $tap_max
            set tap_max = "$&interval"
          end
          if interval < $tap_min
            set tap_min = "$&interval"
          end
        end
        set tap_last = "$&delay"
      end
      if $k = 12
        if $f = 15
          set delay_end = "$&delay"
        end
      end
    end
  end
end

let range = $delay_end - $delay_first
if $failed = 1
  echo "a clk edge was missing for at least one code"
  quit 1
end
echo "codes = $codes"
echo "delay_first_ps = $delay_first"
echo "step_max_ps = $step_max"
echo "step_min_ps = $step_min"
echo "range_ps = $&range"
echo "tap_min_ps = $tap_min"
echo "tap_max_ps = $tap_max"
.endc
.end
