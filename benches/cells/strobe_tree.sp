strobe clock tree crossing skew with both polarities

.include ../../build/netlist/strobe_clock_tree.spice
.include ../../build/netlist/clock_divider.spice

Vdd vdd 0 {vdd}

* mixer output stand-in, 80 ps edges through 200 ohm
Vin in_src 0 pulse(0 {vdd} 0.2n 80p 80p 545p 1.25n)
Rin in_src in 200
Vpol pol_src 0 dc 0
Rpol pol_src pol 1k
Vrst rst_src 0 pwl(0 0 50p 0 100p {vdd})
Rrst rst_src rst_n 1k

Xdut in pol clk clk_b vdd 0 strobe_clock_tree
Xdivide clk clk_b rst_n s2 s2_b vdd 0 clock_divider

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
  tran 5p 4.5n
  let half = v(vdd)[0] / 2
  let high = v(vdd)[0] * 0.8
  let low = v(vdd)[0] * 0.2
  meas tran t_clk_rise when v(clk)=$&half rise=2 > /dev/null
  meas tran t_clkb_fall when v(clk_b)=$&half fall=2 > /dev/null
  meas tran t_clk_fall when v(clk)=$&half fall=2 > /dev/null
  meas tran t_clkb_rise when v(clk_b)=$&half rise=2 > /dev/null
  meas tran t_in_rise when v(in)=$&half rise=2 > /dev/null
  meas tran t_edge trig v(clk) val=$&low rise=2 targ v(clk) val=$&high rise=2 > /dev/null
  let skew_rise = abs(t_clk_rise - t_clkb_fall) * 1e12
  let skew_fall = abs(t_clk_fall - t_clkb_rise) * 1e12
  if skew_rise > $worst
    set worst = "$&skew_rise"
  end
  if skew_fall > $worst
    set worst = "$&skew_fall"
  end

  * pol = 0 puts the clk rise within half a period after the input rise, pol = 1 does not
  let lag = t_clk_rise - t_in_rise
  if $p = 0
    let edge_ps = t_edge * 1e12
    let lag0 = lag * 1e12
    set edge = "$&edge_ps"
    set delay0 = "$&lag0"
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
echo "tree_polarity_ok = $pol_ok"
.endc
.end
