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

Channel
-------

- The first channel (64 sections, five skin and four dielectric stages) cost about 200 s per
  192-bit lane on its own. Fifty sections of four and three stages halve it, and the pulse
  response moves less than 1%.
- The skin fit missed its DC resistance, because it was fitted above 20 MHz only. A weighted DC
  row fixes it.
- The skin ladder was fitted to Rdc * sqrt(1 + jf/ft) with 4 ohm at DC, so the 800 MHz loss
  needed a tenfold rise in resistance, and that law's DC internal inductance is the 800 MHz
  internal inductance times the same ratio. The ladder held 51 nH at DC against 17.7 nH external.
  The open and shorted line gave 70.4 ohm and 946 ps at 10 MHz, the step reached 99% at 9.6 ns,
  and the loss tangent was 0.156 at 800 MHz (channel check, ngspice .ac, before the fix).
- A ladder whose DC internal inductance is L0 adds at most omega * L0 / 2 of resistance at omega,
  and a laminate's loss tangent gives a few tenths of a dB at 800 MHz. With a physical L0 the
  5 dB must therefore come mostly from DC resistance. The conductor is now thin (its skin depth
  equals its thickness at 2 GHz) with 56.5 ohm at DC and 3.2 nH of DC internal inductance, 15% of
  the 21.9 nH external. The dielectric has a loss tangent of 0.02, and L and C centre Z0 and
  delay over 10 MHz to 1.6 GHz. The skin ladder has three stages (2, 4 and 8 GHz) where it had
  four. The channel test now holds Z0 and delay to 3% over that band.
- Between 50 ohm ports the new line loses 3.9 dB at DC. In the lane the near end is a current
  driver, so the far-end DC level does not drop, but the near-end pad's low level falls by the
  driver current times 56.5 ohm (about 0.45 V at 8 mA). For that drive (open near end and 50
  ohm far end, 250 fF at each) the section chain gives a unit-pulse cursor of 0.77 of the DC
  level and post-cursors of 0.146, 0.049 and 0.018, against 0.82, 0.125, 0.034 and 0.008 for the
  old line, so the lane's eye may be somewhat smaller. The lane has not been rerun on this
  channel.
- The unit-response test first used a plain delay, whose spectrum the 25.6 GHz grid truncates,
  and the cursor read 1.037. The case now rolls off with a 28 ps Gaussian.

The channel check (``python3 -m murva.channel --write build/channel/channel.spice --check``)
gives these figures for channel_line between 50 ohm ports. Z0 and delay are those of the line's
own L and C.

============  ===========  ========  ==========
Frequency     abs(S21)     Z0        Delay
============  ===========  ========  ==========
DC            -3.89 dB
10 MHz                     49.4 ohm  507.7 ps
100 MHz                    49.8 ohm  503.4 ps
400 MHz       -4.39 dB
800 MHz       -5.00 dB     50.5 ohm  496.1 ps
1.6 GHz       -5.65 dB     50.7 ohm  492.6 ps
============  ===========  ========  ==========

FEXT is -30.0 dB at 800 MHz. The step reaches 90% at 655 ps and 99% at 1.35 ns. For a unit
pulse of one UI the cursor is 0.621 and the first three post-cursors are 0.0141, 0.0015 and
0.0006.

Measurements
------------

- The energy sum was wrong on stepped currents, because the trapezoid rule samples a step at its
  own time. Two-point Gauss on every piece is exact for piecewise-linear records.
- compare_bits chose the shift by error count, which favours a short overlap. It now chooses by
  error fraction with a minimum overlap of 16 bits.

Serializer
----------

- serializer_mux: clocked inverters left a floating stack node whose charge moved the select
  delay by 5 ps either way with the data history. Pass gates fed from static inverters replace
  them.
- serializer_final: the first output taper gave 18 ps (2.9%) between rise and fall delay. A
  trimmed first stage (0.7 um NMOS) and a 5.5 um last NMOS bring the UI error to 0.6% with ideal
  clocks.
- serializer_timing bench: the output UI error is 2.30% at slow and 2.37% at fast against 2%, with
  the serializer itself adding 1 to 4 ps. Most of it is the ck800 duty error of clock_input
  (ck800 high for 607 ps at slow), which passes straight into the UI. This stays open on the
  clocking side.
- serializer_timing bench: ngspice read ``$j[...]`` in ``alter @vtxd$j[pwl]`` as a list index and
  left the sources flat. ``@vtxd{$j}[pwl]`` works. A margin window that opened before reset
  release saw the latches settle from their power-up state, so the window now opens at release.

Receiver
--------

- slicer_pair: a NAND SR latch driven straight from the StrongARM outputs loaded them
  differently with the stored state, which gave over 10 mV of offset, so a 10 mV input decided
  wrongly (``slicer_decision`` bench, tt). Inverter buffers and a NOR SR latch fix it.
- slicer_pair: at slow the side that discharged came back only to VDD - 27 mV during
  precharge, which gave 16 mV of hysteresis. PMOS equalisers between the outputs and between the
  pair drains fix it.
- slicer_pair: the SR latches, and a StrongARM that is evaluating at time zero, start from a
  metastable operating point, and the transient fails at its first step. Benches start with both
  strobe phases low and a nodeset on the SR outputs.
- deserializer_timing bench: the retiming-latch hold equals the slicer's clock-to-output time.
  It is 168 ps at tt, and the fastest case at fast is about 131 ps, under the 150 ps row. Delaying
  the SR output into the retiming latches by about 40 ps would fix it, since setup at slow has
  about 290 ps to spare. This is open.
- vref_select: the NMOS halves of the pass gates barely conduct with the taps within 0.53 V of
  VDDQ, and they doubled the device count of the selector. The tree is now PMOS only (268
  devices), and the select error at tt went from 1.45 to 1.33 mV (``vref_taps`` bench, tt).

- offset bench: the fall slicer's output passes two retiming latches (on clk, then on clk_b)
  and changes about 80 ps after the clk_b rise one period after its decision. Read one period
  after the decision, like the rise output, it gave the previous decision, so every fall
  threshold came out one ramp step high (2 mV at the middle code, 0.5 mV at the trained code).
  The fall output is now read one and a half periods after its edge, and a test reads it one
  period after and expects the step (``offset`` bench, tt, ten samples).
- offset bench: each StrongARM kicks the pad by about 2.5 mV at its own clock edge, which
  recovers over about 300 ps through the 25 ohm of source and termination. The pad read at the
  clock crossing therefore moved by 0.3 mV with the time step. It is now read 50 ps before the
  edge.
- offset bench: expanding the rx_slice netlist (ladder, two selectors, slicer pair and six
  deserializers) took 15 to 25 s of each ngspice process, as long as a whole ramp. One process
  in pipe mode now serves every ramp of a sample, and codes and ramps change by ``alter``. KLU
  cut a 33-decision ramp from 39 to 25 s with the same thresholds (scratch runs, tt).
- offset bench: scratch runs outside signoff drew other mismatch than signoff runs with the
  same header, because the .spiceinit that signoff supplies sets ``ngbehavior=hsa``. Scratch
  runs point SPICE_USERINIT_DIR at signoff's spice folder.
- slicer_pair: the untrained offset over the ten samples of the ``offset`` bench (tt) is -18.2
  to 22.0 mV on the rise slicer and -13.5 to 24.6 mV on the fall slicer, a spread of about
  12 to 13 mV rms against the 10 mV in the cell's sizing comment. Training leaves at most
  3.4 mV, so the cell is left as it is. A ramp downwards finds the same thresholds within
  0.5 mV (scratch run of sample 5 at its trained codes).

Strobe path
-----------

- delay_cell: with only the first stage at long L, rise and fall differed by about 60 ps a tap,
  which would collapse the duty cycle over 14 taps. The same L in both stages and equal fanout
  bring it to 4 ps.
- tap_select and phase_mixer: minimum tri-state devices made the selector take about 500 ps, and
  the mixer's long-channel input devices put about 90 fF on it. Larger selector devices, minimum
  mixer inputs and the long channel moved to the mixer's enable devices fix both.
- A P/N ratio of 2 in the stacked selector and mixer gave about 230 ps of rise and fall mismatch
  through the path. P/N of 3 in the selector and 2.2/0.42 um in the mixer fix it.
- strobe_clock_tree: P/N of 2.5 gave 13 to 21 ps of crossing skew at fast. P/N of 3 gives 7.4 ps.
- strobe bench: ``alterparam`` with ``reset`` re-parsed the netlist at about 3.5 s a code. ``alter``
  on the control sources avoids it.

Lane
----

- Netlist expansion in ngspice grows with the square of the number of kit device instances: 2000
  inverters took 361 s to expand against 21 s for 500, and the first lane deck (about 3700
  transistors) spent 265 s there before its first time step. The other seven slicer pairs on the
  strobe clock are now their measured clock-pin charge, and the Vref selector lost its NMOS
  halves.
- The first lane deck failed at its first time step with every control line already high. The
  control lines now rise during the first 200 ps, as registers do after reset.

- strobe bench, slow: the delay falls by 3.27 ps from code (11, 15) to code (12, 0), 3136.5 to
  3133.2 ps, so the strobe_monotonic row is missed at slow (step_min_ps = -3.27). At (11, 15)
  the mixer has tap 12 on fifteen slices and tap 11 on one, yet its output is later than tap 12
  alone. Every other boundary at slow steps up by 0.4 to 1 ps, so the mixer already saturates
  towards the later tap at the end of each 93 to 135 ps interval. This is open (first attempt,
  run with a per-code print of the strobe bench at slow).
- Lane bench, first runs: the received stream starts after the first bit sent, so an alignment
  search over latencies of zero and up found no match and reported 29 errors in 67 bits at tt.
  The search now runs over negative shifts too, and the first strobe/4 word after the dividers
  leave reset is skipped while the deserializer pipeline fills. The same waveform then gives 0
  errors in 138 bits.
- Lane bench, slow (first run, 5 ps steps): the four rxd bits of the fall slicer stay at 1, so 38
  of 140 bits are wrong, while the rise slicer's bits follow the data. The far-end eye is 180 mV
  and 0.605 UI there, under the 0.65 UI row. The fall path at slow is open.
- Lane bench: XSPICE release flops made ngspice cut trtol to 1 for the whole deck, and a 5 ps step
  limit was tighter than the edges need. Sampling switches on small capacitors as release flops
  and a 20 ps limit cut the lane at tt from 78 to 33 CPU minutes, with the eye within 1 mV and
  0.01 UI.
