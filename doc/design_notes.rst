Design notes
============

Each entry is a design failure met while building the lane, with its cause and the fix. The
bench and corner that showed it are named.

Clocking
--------

- clock_divider: q_b came from an inverter after the slave, so it lagged q by 80 to 100 ps and
  clk-to-q was 170 to 250 ps (``clock_divider`` bench, tt). Both slave nodes are now written at
  once, each with one output stage.
- clock_divider: a reset asserted while clk was low acted only through the clocked keepers, and
  q fell 555 ps after rst_n, after the next clock edge. A direct reset device on each slave node
  brings it to about 200 ps.
- clock_divider: a 6 um PMOS in the slave gates loaded clk_b 2.7 times as much as clk and gave
  9.4 ps of ck800 skew. Near-equal gates balance the two clock pins.
- clock_input: a P/N ratio of 2 lengthened the ck800 high time by 36 ps (2.9% duty error). A ratio
  of about 3 puts the input threshold near VDD/2.
- dividers bench: the first release times assumed 100 ps of clock_input delay. The real 180 to
  300 ps put the release in the ck800 high phase, so the release is now placed from the measured
  delay range.

Transmitter
-----------

- driver: current devices of 12/1 with 10 pF on the bias node let each turn-on kick the bias by
  37 mV, so the data current ran about 10% above the replica current (``predriver_edge`` bench,
  tt). The current devices are now 4/0.5 and the bias node has 29 pF. The pattern low-level
  shift is 1.3 mV at tt.
- driver: a res_xhigh_po in series with each switch gate, tried to narrow the corner spread of the
  pad edge, widened it (fall edge 2.6 times slower at slow than at fast), so plain inverters were
  kept.
- predriver: the pad fall edge at fast is 73 ps against the 80 ps floor, and the fall edge moves
  by a factor of 2.0 from fast to slow where the 80 to 150 ps window allows 1.875. The edge is
  placed so that slow stays under 150 ps. This target is still open.

Pad
---

- pad_esd: the kit's pd2nw diode from the pad to VDDQ stops every transient at its first time
  point with "timestep too small", at every temperature and with the gear method (swing and
  lane benches, tt). A copy of the model without its series resistance runs, so the tiny series
  resistance is the likely cause. The pad-to-VDDQ path is now the drain diode of a gate-tied
  PMOS clamp, sized with the pad metal for 250 fF at 1.6 V.

Calibration
-----------

- calibration_target: a plain long-L mirror was 0.9% (L = 8 um) to 2% (L = 4 um) off with vtgt at
  1.6 V. A self-biased cascode mirror is 0.07% off.
- calibration_comparator: the NAND SR latch loaded its two inputs differently with the stored
  state, which gave more than 5 mV of hysteresis. Equal-load inverters ahead of a NOR latch
  remove it.
- calibration_comparator: the clock edge pulled the StrongARM input gates down about 270 mV
  behind minimum transmission gates. Wider swap gates (PMOS 2 um) hold it, and the dip is
  common mode. The chopped residual is under 0.06 mV.
- swing bench: when both passes find the same flip code k, the mean of the thresholds is exactly
  k + 0.5, so the result can be up to one code off, not half a code. At slow the crossing was at
  code 52.0 and the search chose 53, which gave 6.7 mV of asymmetry. The budget line for rounding
  must carry a full code, which still closes against 20 mV with the reserve.
- swing bench: ngspice evaluated ``if reads_high = 1 - pass`` wrongly, so the search never moved.
  The flag is now computed with plain arithmetic. In ngspice 45, ``alter`` between ``stop`` and
  ``resume`` has no effect, so each decision is its own transient.
- After a data driver switches on from idle, its bias takes a few hundred ns to settle. The low
  level reads 1.1% more current at 10 to 20 ns and is settled at 500 ns, so the lane sees a
  slightly pattern-dependent current.

Reference
---------

- vref_select: with 2 um PMOS everywhere the tree was 32 mV off 150 ns after a jump. A tapered
  tree is 1.45 mV off at tt. Doubling the taper was worse (2.5 mV), because the added junction
  capacitance cost more than the resistance saved.
- vref_select: a full-scale downward jump (code 0 to 127) is still 4.6 mV off after 150 ns at
  slow, because the ladder's impedance at tap 127 (about 5.6 kohm) drives 2 pF. The ladder current
  cannot rise, since it is 94 uA at fast against 100 uA. This is open; small steps settle.
- vref_ladder: the ladder on a long instance line lost its supply. ngspice substituted the
  parameter vddq for a node of that name past about the hundredth node, which left every tap at
  0 V. The rails of the cells and levels that connect to the ladder are named vdd_rail and
  vddq_rail.
- termination: with en_b driven from VDD 0.18 V below VDDQ the off leakage is 1.2 uA at 25 C,
  over the 1 uA target. The corners set VDD = VDDQ, so the benches do not show it.

Channel and measurements
------------------------

- The first channel (64 sections, five skin and four dielectric stages) cost about 200 s per
  192-bit lane on its own. Fifty sections of four and three stages halve it, and the pulse
  response moves less than 1%.
- The skin fit missed its DC resistance, because it was fitted above 20 MHz only. A weighted DC
  row fixes it.
- The energy sum was wrong on stepped currents, because the trapezoid rule samples a step at its
  own time. Two-point Gauss on every piece is exact for piecewise-linear records.
- compare_bits chose the shift by error count, which favours a short overlap. It now chooses by
  error fraction with a minimum overlap of 16 bits.
