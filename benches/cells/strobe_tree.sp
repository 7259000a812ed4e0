strobe clock tree edge spacing and duty with both polarities

.include ../../build/netlist/strobe_clock_tree.spice
.include ../../build/netlist/clock_divider.spice

Vdd vdd 0 {vdd}

* mixer output stand-ins, 80 ps edges through 200 ohm, high for only 400 ps of the period
* so that the tree shows it builds both phases from rising edges alone
Vin_t in_t_src 0 pulse(0 {vdd} 0.2n 80p 80p 320p 1.25n)
Vin_c in_c_src 0 pulse(0 {vdd} 0.825n 80p 80p 320p 1.25n)
Rin_t in_t_src in_t 200
Rin_c in_c_src in_c 200
Vpol pol_src 0 dc 0
Rpol pol_src pol 1k
Vrst rst_src 0 pwl(0 0 50p 0 100p {vdd})
Rrst rst_src rst_n 1k

Xdut in_t in_c pol clk clk_b vdd 0 strobe_clock_tree
Xdivide clk clk_b rst_n s2 s2_b vdd 0 clock_divider
.nodeset v(xdut.set_x)=1.7 v(xdut.set_y)=0

* LOADS
* eight slicer_pair clock inputs (12.6 fF each at tt) and 40 fF of wire
Cslicers_clk clk 0 104f
Cslicers_clk_b clk_b 0 104f
Cwire_clk clk 0 40f
Cwire_clk_b clk_b 0 40f

.control
set num_threads=1
set worst = 0
set pol_ok = 1
foreach p 0 1
  let level = $p * 1.8
  alter vpol dc = $&level
  tran 5p 6n
  let half = v(vdd)[0] / 2
  let high = v(vdd)[0] * 0.8
  let low = v(vdd)[0] * 0.2
  meas tran t_clk_rise when v(clk)=$&half rise=3 > /dev/null
  meas tran t_clk_fall when v(clk)=$&half fall=3 > /dev/null
  meas tran t_clkb_rise when v(clk_b)=$&half rise=3 > /dev/null
  meas tran t_in_rise when v(in_t)=$&half rise=3 > /dev/null
  meas tran t_edge trig v(clk) val=$&low rise=3 targ v(clk) val=$&high rise=3 > /dev/null

  * rising edges of clk and clk_b half a period apart
  let spacing = abs(abs(t_clkb_rise - t_clk_rise) - 625e-12) * 1e12
  if spacing > $worst
    set worst = "$&spacing"
  end

  * pol = 0 puts the clk rise within half a period after the in_t rise, pol = 1 does not
  let lag = t_clk_rise - t_in_rise
  if $p = 0
    let edge_ps = t_edge * 1e12
    let lag0 = lag * 1e12
    let high_time = t_clk_fall - t_clk_rise
    if high_time < 0
      let high_time = high_time + 1.25e-9
    end
    let duty_pct = high_time / 1.25e-9 * 100
    set edge = "$&edge_ps"
    set delay0 = "$&lag0"
    set duty = "$&duty_pct"
    if lag > 625e-12
      set pol_ok = 0
    end
  else
    if lag < 625e-12
      set pol_ok = 0
    end
  end
end
echo "tree_skew_ps = $worst"
echo "tree_edge_ps = $edge"
echo "tree_delay_ps = $delay0"
echo "tree_duty_pct = $duty"
echo "tree_polarity_ok = $pol_ok"
.endc
.end
