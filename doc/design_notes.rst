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
- clock_input: the ck800 duty error moved with corner, and the serializer's output UI error was
  2.30% at slow and 2.37% at fast against 2% (``serializer_timing`` bench, slow and fast). Of the
  four stages of the true branch, the first (3.5/1 um, loaded by the next inverter and the
  complement pass gate) had the rise-fall skew that swung most, 21 ps between slow and fast. A
  first stage of 8.5/2 um brings the ck800 duty error to 0.09, 0.57 and 0.11% at tt, slow and fast
  (``dividers`` bench). With the serializer_final change under Serializer, the UI error is 0.67,
  1.17 and 1.22%. The insertion delay falls by about 50 ps at slow.
- clock_input: at ss, 1.71 V and -40 C the ck800 window is still about 8 ps long, against 5 ps
  short at slow, so the residual spread is the first stage's temperature dependence.
- dividers bench: a divider that stopped toggling made an edge measure find nothing, which voided
  the run instead of failing the phase row (found with the planted reset fault). Each edge measure
  is now preset and a missing edge counts as a phase error.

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
  placed so that slow stays under 150 ps. This target is still open. The crossed corners add no
  worse case (72.8 ps at ff and -40 C with high resistors, 140.5 ps fall and 107.1 ps rise at ss
  and -40 C). An NMOS pull-up beside each output PMOS, both at 0.6 of its width, was tried so
  that the switch gate would cross the switch's threshold on an NMOS edge. It slowed the fall to
  92 ps at fast but to 240 ps at slow, where the follower fades short of VDD, so it was not kept
  (``predriver_edge``, scratch runs at ff and ss). A gate ramp from an IREF-derived current is the
  next step.

Pad
---

- pad_esd: the kit's pd2nw diode from the pad to VDDQ stops every transient at its first time
  point with "timestep too small", at every temperature and with the gear method (swing and
  lane benches, tt). A copy of the model without its series resistance runs, so the tiny series
  resistance is the likely cause. The pad-to-VDDQ path is now the drain diode of a gate-tied
  PMOS clamp, sized with the pad metal for 250 fF at 1.6 V.
- termination: the standard-Vt enable leaked 20 uA when off at ff, 1.71 V and 100 C, and 173 uA
  with en_b 0.18 V below VDDQ (``termination_ohm`` bench, crossed corner ff_hot_low), against
  1 uA. The locked corners put -40 C on ff and set VDD = VDDQ, so they never showed it. A high-Vt
  enable of 700 um (was 600 um standard) leaks 0.54 uA there and 0.013 uA or less at tt, slow and
  fast. The termination is 50.0, 58.4 and 49.5 ohm at tt, slow and fast (was 50.1, 58.7 and
  42.2), because the high-Vt device is weaker at -40 C, and 61.4 ohm at ff, -40 C with high
  resistors, near the 62 ohm end of its range. The bench now prints the split-supply case too.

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
- vref_select: a full-scale downward jump (code 0 to 127) was 4.3 mV off after 150 ns at slow
  (``vref_taps`` bench, slow), against half a step (2 mV), and 7.7 mV at ss and -40 C (``make
  crossed``). The tail settled with about 35 ns, three times the 11 ns of the ladder's 5.6 kohm at
  tap 127 on 2 pF. The rest was the binary tree's seven PMOS in series, whose sources sit 0.5 V
  under their VDD wells at the bottom taps. Doubling levels 0 and 1 gave 3.5 mV and doubling the
  whole tree 3.7 mV at slow (scratch runs of the same bench), because the added junction
  capacitance cancelled most of the gain. The selector is now two one-hot levels (one of eight
  taps in each group of eight, 5 um, then one of sixteen groups, 10 um) with minimum NAND
  decoders, so two devices are in series. The same jump is 0.10, 0.66 and 0.005 mV off at tt, slow
  and fast, and 1.24 mV at ss and -40 C. The cell grew from 268 to 335 devices. The ladder
  current cannot rise, since it is 94 uA at fast against 100 uA.
- vref_ladder: the ladder on a long instance line lost its supply. ngspice substituted the
  parameter vddq for a node of that name past about the hundredth node, which left every tap at
  0 V. The rails of the cells and levels that connect to the ladder are named vdd_rail and
  vddq_rail.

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
- serializer_timing bench: the output UI error was 2.30% at slow and 2.37% at fast against 2%,
  with the serializer itself adding 1 to 4 ps. Most of it was the ck800 duty error of clock_input
  (ck800 high for 607 ps at slow), which passes straight into the UI. The clock_input entry under
  Clocking has the fix.
- serializer_final: at ss, 1.71 V and -40 C the output fell 11 ps later than it rose, so the cell
  alone had 2.1% of UI error (``serializer_final`` cell bench) and the tree 3.6 to 3.8%
  (``serializer_timing`` at that crossing). The late edge is mux_b rising through the PMOS pass
  device from a 1.28 um pull-up. Pull-ups of 3 um in the input and hold inverters, with the output
  NMOS cut from 5.5 to 3.8 um to re-centre, keep rise against fall within -2.4 to +0.2 ps at tt,
  slow, fast, ss -40 C and ff 100 C 1.71 V. Clock-to-output fell from 196 to 200 ps to 187 to
  189 ps at tt, and the tree's UI error at ss -40 C is 1.82%.
- Scratch decks must start ngspice with the same settings as signoff (``ngbehavior=hsa`` among
  them). Without them the serializer_timing UI error came out 0.1 to 0.7 points apart from the
  signoff run of the same netlist, which is as large as the effects being tuned.
- serializer_timing bench: ngspice read ``$j[...]`` in ``alter @vtxd$j[pwl]`` as a list index and
  left the sources flat. ``@vtxd{$j}[pwl]`` works. A margin window that opened before reset
  release saw the latches settle from their power-up state, so the window now opens at release.
- serializer and logic: txd left the logic on the ck200 rise, and the SDC timed it against a far end
  balanced with the logic's clock tree, while the muxes take ck200 from the divider ahead of that
  tree. The ck200 stage passes its even inputs on from the middle of the high phase and latches the
  odd ones at the fall, so a change from 1.3 ns (slow) or 1.7 ns (tt, fast) after the rise up to the
  fall is misread, and the tree's insertion delay (1.46 ns at slow in the flow run of e3d6e43) with
  the clock-to-output put txd there. The bench changed txd in the middle of the low phase, where the
  RTL never did. Launched on the rise and swept over the 0 to 3.4 ns that the flow signed off, 10, 7
  and 7 of 224 bits were wrong at slow, tt and fast (``serializer_timing`` on 1bdedf4). txd now
  leaves on the fall from a register of its own and the SDC holds it to 0.3 to 3.3 ns after the fall
  at the port. With ten words at 1.8 ns and sixteen swept over that window, 0 of 208 bits are wrong
  at each corner (6968760), and the routed logic changes txd 0.82 to 2.84 ns after the fall. The
  transmit latency grew by one ck200 cycle, which word alignment absorbs.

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
- deserializer_timing bench: the retiming-latch hold equals the slicer's clock-to-output time,
  because each first retiming latch closes on the clock edge that moves the SR latch output. It
  was 168 ps at tt and 125 ps at fast, under the 150 ps row (``deserializer_timing``, tt and
  fast, and 125 ps at ff, -40 C with high resistors in ``make crossed``). Each SR output now
  reached its first retiming latch through a pair of small inverters (M111 to M118), and the
  bench held the latch input against its edge. A first pair with L = 0.35 um added 235 ps at
  slow and left 44 ps of setup, so the pair went to L = 0.15 um: hold 178 ps at fast and 236 ps
  at tt, setup 187 ps at slow (``deserializer_timing`` at fast, tt and slow, schematic).
- slicer_pair: with estimated wiring of a compact layout (4 fF on each StrongARM output, 3 fF on
  set, reset, q and q_b) the decision took 461 ps at slow against 475 ps (``slicer`` bench,
  schematic with added loads). Of it, 192 ps went from set to q, because the NOR latch lifts q
  only after q_b has fallen, through two PMOS in series. Wider precharge devices gained 3 ps and
  a wider NOR stack nothing. Driving the latch's PMOS pull-ups straight from the StrongARM
  outputs (one gate from the decision) gave 348 ps, but the Miller charge of the pull-up that
  flips q loaded one output only, so the pair repeated its last decision at fast against
  10 mV. The latch is driven from set and reset on both sides instead: an NMOS pulls q down on
  reset and an NMOS follower lifts q past half VDD on set, with weak keepers that restore the
  rails. The StrongARM outputs see only the buffer inputs, as before. Decision 212, 280 and
  159 ps at tt, slow and fast (schematic), and 310, 407 and 232 ps with the estimated wiring;
  the outputs move at most 80 mV on a held input (``slicer`` bench, schematic). Hold 162 ps at
  fast and setup 199 ps at slow (``deserializer_timing``, schematic).
- slicer_pair, drawn: the extracted decision is slower than the schematic's, so with the delay
  pair the setup at slow fell to 107 ps (``deserializer_timing``, slow, extraction) while the
  hold at fast rose to 278 ps. On the extraction the NMOS follower also lifted q slowly at slow,
  192 ps from set to q, because it stops near VDD - Vt and the keeper PMOS (0.42/0.3 um) took
  the node the rest of the way. The delay pair is removed, and the SR latch PMOS M17 and M21
  are 0.84/0.15 um, so q rises as soon as q_b falls while the 0.84 um pull-downs still win. The
  drawn pair decides in 436 ps at slow, and the retiming holds 204 ps at fast and sets up in
  188 ps at slow (``slicer`` and ``deserializer_timing``, extraction).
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
- offset bench: on the drawn pair's extraction two samples never found a threshold. Each
  flipped within 2 mV of the edge where two neighbouring ramps met, and read all ones on the
  upper ramp and all zeros on the lower one, so the search went back and forth between them.
  After such a reversal the next ramp is now centred on that edge, and both samples are
  measured (3.99 and 2.99 mV). Sample 2 still stops at a 5.52 mV band of mixed decisions
  (``offset`` bench, tt, ten samples, extraction).
- offset bench: the bands of mixed decisions were a simulation artefact. At sample 2's trained
  codes, at the default reltol and a 50 ps step limit, the fall slicer read 0s at 1611.55,
  1613.54 and 1615.56 mV among 1s from 1610.04 mV, spaced by the strobe/4 period, while at
  reltol 1e-4 and a 5 ps limit both slicers flipped cleanly. Even at reltol 1e-4 a flip moved
  by 0.5 mV when the run was repeated at reltol 1e-5 and a 2.5 ps limit (fall slicer of
  sample 4). On a 13-decision ramp of sample 2 the rise flip was 1607.81 mV at reltol 1e-4 and
  1607.56 mV at reltol 1e-5 and 1e-6 with 5 and 2.5 ps limits alike, and reltol 1e-5 at 5 ps
  cost no more CPU than 1e-4 (179 and 203 s, against 288, 356 and 418 s for the three tighter
  settings). The ramps at the trained codes now run at reltol 1e-5 and a 5 ps limit, at
  0.25 mV a decision where they measure. Each sample repeats its measuring ramp at reltol 1e-6
  and a 2.5 ps limit up to 0.75 mV past the higher flip, prints the larger move and fails at
  0.5 mV or more (scratch runs of samples 2, 4 and 8 with the signoff headers, tt, extraction).
- offset bench: Vref was read at the operating point, with the strobe idle. Once the strobe
  runs, the slicers' kickback lifts it by about 1.3 mV with a time constant near 15 ns, so the
  offsets that chose the trained codes were biased by 1 to 1.6 mV. Vref is now read at every
  decision, at the same instant as the pad, and interpolated at the flip. The pad threshold
  follows Vref while it settles: two ramps of sample 2 put the rise flip at 1607.49 and
  1608.05 mV, while the flip less Vref agreed within 0.04 mV. The trained threshold is
  therefore taken to the pad with Vref at the last decision of its ramp. Vref's path over a
  ramp does not depend on the pad level or the tolerance (within 0.015 mV at equal times).
- offset bench: ramps that began near a flip did not converge. With the pad held at the
  threshold while Vref settled, the first decisions came out differently at the two
  tolerances, and the flip after them moved by 0.5 mV (scratch runs of samples 2 and 8). The
  measuring ramp starts 2.5 mV below the lower located flip, and a flip less than 1.5 mV above
  its foot is located again.
- offset bench: at a 5 ps step limit a ramp costs about 8 s of CPU a nanosecond, against
  1.9 s at the default, and the tighter repeat about 2.2 times as much again. A 49-decision
  ramp at 0.25 mV across both flips and its tighter repeat cost sample 1 1762 s. Each sample
  now locates both flips on a 13-decision ramp at 1 mV, then measures them on one ramp that
  jumps across the gap between them. The bench's slice also leaves out the second rank of
  deserializers, which loads only the first rank's outputs and took 13% of each time point.
  Sample 2's trained flip and Vref at reltol 1e-5, and sample 4's untrained flips, are the same
  without it to 1 uV.
- offset bench: with these changes all ten samples at tt are measured, at 0.29 to 4.75 mV
  against 12 mV, with no band of mixed decisions. The tighter repeat moved no threshold by more
  than 0.25 mV, one decision (fall slicer of samples 6, 8 and 9). Vref at the flip stood 0.68
  to 1.62 mV above its operating point on the untrained ramps. The run took 195 CPU minutes,
  924 to 1394 s a sample of which the tighter repeat took 417 to 688 s, and 100 minutes of wall
  time two samples at a time (``signoff sim signoff/murva.toml offset --corner tt -j 2`` on
  7b91f0c, extraction). That is about four times the plan's 50 CPU minutes for the offset,
  model and short benches together.
- offset bench: the ten samples cost 195 CPU minutes, against the plan's 50 for the offset,
  model and short benches together. Most of it went into decisions far from either flip. One
  ramp carried both slicers, so each paid at a 5 ps step for the other's window, every ramp
  began with 4.4 periods of settling, and the fall output, read after its retiming latches,
  kept each ramp running 1.5 periods past its last decision. The pad source is now a PWL that
  moves 250 ps after each clock edge, so each slicer sees its own level at its own edge and
  both ramp in one run on their own levels. Decisions are read at each slicer's SR latch 0.6
  periods after its edge, and each run starts with a single settling decision.
- offset bench: in the first trial of the shorter runs one settling decision, 2.25 mV under the
  fall slicer's flip, read 1 at a 2.5 ps step (scratch run of sample 2). Settling decisions are
  therefore left out of every threshold.
- offset bench: the trained flips are now located on 13 decisions at 1 mV around each slicer's
  own eye centre from the model, and each is read as an offset on Vref. The fine ramp places its
  7 decisions, 0.25 mV apart, on that offset along the Vref path that the locating run saw at the
  same decisions (the paths of the two runs agreed within 0.01 mV on sample 6), so the flip lands
  near its middle. A slicer whose fine decisions are all alike is moved a whole ramp and both
  slicers are measured again, so one tighter run repeats both.
- offset bench: the source was set for a termination of exactly 50 ohm, and the pad stood about
  0.55 mV above each asked level near the flips. The fine ramps therefore reached only 0.2 mV
  below their located offsets, and sample 6's rise slicer read all ones on its fine ramp and
  needed a second one (run on 1e5a9d2). The fine ramp now asks for its levels less the
  mean error that its locating run showed.
- offset bench: the fine ramp ends about 10 ns into its run, while Vref creeps by about 1.2 mV
  over the first 40 ns. The threshold is taken to the pad with the fine run's last Vref carried
  on along the untrained run's creep after the same decision, which is 33 decisions long. On the
  ten samples' records of the run on 40fdc2b this estimate agreed with Vref at the end of the
  trained ramps within 0.11 mV, where the uncorrected Vref at 12 ns stood 0.5 to 0.7 mV low
  (scratch analysis of those records).
- offset bench: device bypass (``option bypass=1``) cut a 13-decision ramp of sample 2 from 174
  to 142 s of CPU with the same flips within 1 uV (scratch runs, tt). The locating and fine runs
  use it. The tighter run leaves it out and halves the step to 2.5 ps at the same reltol
  (1e-5), so it vouches for both. It is cheaper than reltol 1e-6 at 5 ps (140 against 180 s on
  an 11-decision run of sample 2), and reltol 1e-5 and 1e-6 had given the same flips.
- offset bench: the untrained ramps at 2 mV over 64 mV missed one slicer's flip on four samples
  (untrained offsets reach 42 mV), and each such sample paid a second ramp. The untrained ramp now
  spans 96 mV in 33 decisions of 3 mV. A band of mixed decisions showed on one of them (sample 6,
  one stray 0, 2.99 mV), within the 4 mV that the bench accepts.
- offset bench: the fine ramp's pad steps include Vref's creep between decisions, so a move of
  one decision in the tighter run read 0.32 to 0.44 mV on the pad (runs on 1e5a9d2 and
  cd1ee82), against 0.25 mV on the old uniform ramp. The check still compares pad levels and
  fails at 0.5 mV, so it is stricter than a check of the offset on Vref, which moves by one
  step, 0.25 mV.
- offset bench: before the pad error was taken out, the ten samples at tt measured 0.51 to
  5.34 mV in 72.7 CPU minutes and 37.6 minutes of wall time two samples at a time (run on
  1e5a9d2, extraction), with one second fine run (sample 6).
- offset bench: with these changes the ten samples at tt are measured at 0.52 to 5.13 mV
  against 12 mV, every one with one untrained, one locating, one fine and one tighter run. The
  tighter run moved no threshold by more than 0.43 mV. The run took 77.0 CPU minutes (439 to 501 s
  a sample, 77.3 minutes by ``/usr/bin/time``) and 39.9 minutes of wall time two samples at a
  time (``signoff sim signoff/murva.toml offset --corner tt -j 2`` on cd1ee82, extraction,
  figures below), against 195 CPU minutes on 40fdc2b. The training figures moved from the run on
  40fdc2b with the untrained offsets, because the codes follow them in 4 mV steps (sample 8's
  fall code went from 36 to 37 and its figure from 4.75 to 0.97 mV). The locating run (139 to
  161 s) and the tighter run (130 to 154 s) are the largest parts, and the whole is still about
  one and a half times the 50 CPU minutes of the plan for the offset, model and short benches.

The figures of that run are given below. Offsets are the trained thresholds less the model's eye
centre, Vref is read at the flip below VDDQ, the move is the tighter run's, and CPU is the
sample's ngspice and Python time.

======  ==========  ==========  ==========  ==========  ==========  ==========  =====
Sample  Rise (mV)   Fall (mV)   Vref rise   Vref fall   Move rise   Move fall   CPU
                                (mV)        (mV)        (mV)        (mV)        (s)
======  ==========  ==========  ==========  ==========  ==========  ==========  =====
1       -2.77       5.11        147.78      159.47      -0.43       -0.39       439
2       -4.14       1.21        203.67      147.60      -0.01       -0.37       450
3       0.52        0.50        199.09      154.86      0.00        0.01        444
4       5.06        -1.29       154.65      210.81      0.00        0.02        447
5       0.63        2.44        211.53      175.41      0.00        0.01        463
6       -0.38       -1.05       183.56      215.76      0.00        0.37        454
7       2.07        3.70        167.28      179.40      -0.03       0.00        469
8       -0.66       0.97        227.55      167.67      -0.01       -0.02       466
9       0.22        5.13        183.61      183.50      0.00        0.00        501
10      1.80        2.22        183.30      187.46      0.01        0.00        491
======  ==========  ==========  ==========  ==========  ==========  ==========  =====

- slicer_pair: the untrained offset over the ten samples of the ``offset`` bench (tt) is -18.2
  to 22.0 mV on the rise slicer and -13.5 to 24.6 mV on the fall slicer, a spread of about
  12 to 13 mV rms against the 10 mV in the cell's sizing comment. Training leaves at most
  3.4 mV, so the cell is left as it is. A ramp downwards finds the same thresholds within
  0.5 mV (scratch run of sample 5 at its trained codes).

- offset bench: offset_mv took each trained threshold to the pad with Vref carried on along the
  untrained run's creep, and that run is at the default tolerance (reltol 1e-3, 50 ps limit),
  which is not converged. At tt without mismatch the creep made 1.05 of 3.31 mV. offset_mv is now
  each trained threshold at the pad from the fine run alone (reltol 1e-5, 5 ps), less the
  model's eye centre. Vref's rise from each flip to the end of the untrained run is printed on
  its own (vref_creep_after_flip_mv). The ten samples at tt measured 0.58 to 5.19 mV against
  12 mV with a creep of 0.95 to 1.38 mV, so the figure is the threshold about 10 ns into a run,
  before Vref has settled. Adding each creep back gives the old figures to 0.01 mV. The run took
  52.1 CPU minutes (301 to 355 s a sample) and 38.5 minutes of wall time on a host loaded with
  other strobe walks (``signoff sim signoff/murva.toml offset --corner tt -j 2`` on 6766a92, the
  stated tt model of before 63e6b4c).
- offset bench: the tighter run reads a move in whole fine decisions, which Vref's creep makes
  0.34 to 0.46 mV on the pad (fine_step_at_flip_mv, run on 6766a92). A flip read one decision
  away passes the 0.5 mV limit and one read two away fails it, so a passing check holds the true
  move under two decisions (0.64 to 0.88 mV), not under 0.5 mV. In that run the tighter run
  moved four slicers by one decision (at most 0.43 mV) and left the rest in place. A finer ramp
  would resolve it at the cost of more decisions a run, and was not made.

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
- strobe bench, slow: the delay falls by 3.27 ps from code (11, 15) to code (12, 0), 3136.5 to
  3133.2 ps, so the strobe_monotonic row is missed at slow (step_min_ps = -3.27). At (11, 15)
  the mixer has tap 12 on fifteen slices and tap 11 on one, yet its output is later than tap 12
  alone. Every other boundary at slow steps up by 0.4 to 1 ps, so the mixer already saturates
  towards the later tap at the end of each 93 to 135 ps interval. This is open (first attempt,
  run with a per-code print of the strobe bench at slow).
- Duty collapse (the fall slicer at slow): with the path as it was, a scratch run at slow with
  code 161 and ideal 400 mV DQS sources had clk high for 392 ps of 1250 ps (31%). The high time
  fell from 637 ps at the receiver by about 3 ps a tap along the line, 55 ps in the selector and
  160 ps in the mixer, whose mixing node rises and falls at different rates. The lane's 183 ps,
  with the channel, was not run again. Trimming each stage would hold at one corner only, so the
  path now has two equal halves, one for each DQS edge. Each half carries only its receiver's
  falling edge, and the clock tree turns each rising mixer edge into a short pulse that sets an
  edge latch, so clk rises from the DQS_T rise and falls from the DQS_C rise. With mixer
  stand-ins high for only 400 ps the tree gives 53.1% duty at slow and rising edges 0.45 ps from
  half a period apart (``strobe_tree`` cell bench, slow).
- strobe_clock_tree, first latch: the pulse pulled one node low and the keeper alone lifted the
  other, so each phase fell 77 ps after the other rose and clk was high for 57% at tt (scratch
  run, code 161). Gating each phase with the other node to prevent any overlap gave 36% instead.
  Each pulse now also lifts the opposite node through a PMOS stack, and clk is high for 52.4%,
  53.2% and 51.2% at tt, slow and fast (same scratch runs).
- The edge latch is symmetric, so its operating point sits at the midpoint. ``strobe_rx()`` adds a
  nodeset with clk low and clk_b high, so the first DQS_T rise makes the first clk rise.
- Monotonicity at slow: a scratch run of the old path at slow did not repeat the -3.27 ps step
  from (11, 15) to (12, 0). It stepped +5.6 ps at the fifth strobe edge and +1.6 ps at the first
  edge from an idle operating point, so that figure came from the old bench's conditions. The
  tap load is now independent of the selection anyway: each delay_cell has its own tap inverter
  that drives the selector, so the line never sees the selector's enabled or disabled inputs. The
  mixing edge (20 to 80%) is 107 ps falling and 151 ps rising at fast against 63 ps taps.
- Range in one polarity: 22 taps (21 intervals) give 1303 ps at fast, 1627 ps at tt and
  2087 ps at slow (``strobe`` bench). The slow walk ran before the extra hold step ahead of the
  polarity write was added, so its last code's figures were taken the old way; they are within
  the rows there.
- phase_mixer: the A slices' PMOS enable gates were driven straight from the weight lines and
  the B slices' from the weight inverters, so a mixer with every slice on B was 19 ps faster than
  with every slice on A. Tap intervals alternated 80 and 120 ps at slow and weight steps 5 and
  7.5 ps (first walk at slow). A second inverter on every weight line now drives the enables, so
  each enable gate is held by a local inverter of one size, and the intervals at slow are 100.1
  and 100.8 ps (scratch run of codes 160, 176 and 192).
- strobe bench, code walk: a write settles in the weight inverters and then in the mixing edge,
  about 550 ps at slow, and a jump that moves a selector under weight adds the selector's 460 ps.
  Edges taken 250 ps after a write read up to 3.7 ps early and showed a false -3.7 ps step at tt.
  Each write is now held for 2.0 ns, the edges are taken from mixer edges at least 700 ps after
  it, and each polarity-1 code is written twice, since those writes jump.
- strobe bench, code walk: ``option klu`` with a 20 ps step limit cut the run by a quarter but
  the weight steps alternated 2.8 and 6.2 ps and the first delay moved by a whole period, so the
  walk keeps the default solver and a 10 ps limit.
- ``murva.strobe.characterise`` runs two short walks (the taps at both polarities, and every
  weight of intervals 10 and 11) in 316 s of wall time on two workers at tt (scratch run). Its
  code 0 delay, 1332.9 ps, is within 0.2 ps of the full walk's, and its range is 2 to 5 ps longer,
  since it reaches the last code by jumps.
- strobe bench, fast: the last code of the walk read a 93% duty and a -2.37 ps step, because
  the polarity write came while that code's edges were still in the clock tree, which swaps its
  outputs at once. The walk now holds the last code for one more step before the polarity write.
- strobe bench, slow: single codes read up to 4.5 ps early when their measured mixer edge came
  700 to 800 ps after the write (mean -1.2 ps), against about 0.1 ps for every later edge. This
  set the smallest step at slow, 0.33 ps from code 28 to 29. The cause is the mixing edge still
  settling at slow, not the circuit, so measuring the last full period of a longer hold would
  remove it.
- strobe bench, slow, in the CI run with the final walk: the smallest step is -0.024 ps, so
  strobe_monotonic is unmet at slow by 24 fs, well inside the early reads above.
- strobe bench, code walk in segments: one transient over the whole walk took 42 to 78 minutes
  a corner in CI. The walk now runs as six transients (``SEGMENTS``), up to ``MURVA_WORKERS`` at a
  time. Each starts from reset at a polarity-0 code that also ends the segment before it, so
  every step between two codes, a boundary's two writes included, is measured inside one run.
  The delay table chains the steps from the first segment's code 0, and join_max_ps gives how far
  the overlapping codes differ between their two runs. The polarity write and every polarity-1
  code are in the last segment, and a polarity-1 code takes its DQS edge from the polarity-0
  delays that the segments before it measured.
- strobe bench, segments, slow: the first code of a segment read 0.56 ps late on clk and 4.2 ps
  early on clk_b against the same code walked to in the segment before (scratch run of codes 20
  to 51 in two segments). The DQS crossings through the channel settle for about 1.5 ns a decade
  after DQS starts: holding one code from reset, the mixer_c edge came 2.0 ps early 8 ns after
  the start and 0.07 ps early at 13 ns (scratch run at slow). The first write now comes at 13 ns
  instead of 6 ns.
- strobe bench, measurement: each code is held 2.25 ns and measured on the last full strobe
  period before the next write, so every measured mixer edge comes 1 ns or more after its write.
  Runs that held codes 45 to 50 for 10 ns each (scratch runs at tt, slow and fast) show what a
  delay reads at a given time after its write. At slow the codes of interval 3, whose writes
  clear a weight line, read 2.9 ps early 0.87 ns after the write, 0.29 ps early at 2.1 ns and
  within 0.01 ps at 3.4 ns; the codes of interval 2 read 0.46 ps late at 0.85 ns and within
  0.02 ps at 2.1 ns. At tt codes read about 0.4 ps late 1.7 ns after the write. So a delay taken
  1.0 to 2.25 ns after its write can still be about 2 ps early at slow. settle_max_ps gives the
  largest change of an edge between the last two periods where the earlier one came 700 ps or
  more after the write, which is where the old walk measured.
- strobe bench, measurement: every delay alternates between strobe periods with the state of
  the s2 divider on the clock tree, by 0.21 ps at slow and 0.18 ps at fast (same scratch runs).
  With a 2.25 ns hold consecutive codes are not always measured in the same s2 phase, so a step
  can carry up to about 0.4 ps of it.
- strobe bench, measurement, tt: in one run the clock tree's edge latch missed the first mixer
  edge from its start state, so clk and the strobe dividers started a period late. The walk took
  the tree delay from that first edge and read every delay of the run a whole period long. The
  tree delay now comes from the first measured period. A settling edge could also move out of a
  fixed measuring window, so the measured period is the one that ends at the next write (found
  with synthetic waves of the whole walk, tests/test_strobe.py).
- strobe bench, solver: ``make strobe-solver`` runs the first and the last of the six segments
  under the default Sparse solver and under KLU, both at the 10 ps step limit, at slow, fast and
  tt, and writes benches/strobe_solver/results.csv (run on 1336415). KLU took 33 to 44% less
  simulator time. At fast both segments agree within 0.015 ps. At slow the first segment's steps
  differ by up to 0.43 ps, and at tt the last segment's by 0.56 ps, against 0.1 ps. The tt
  difference is the start-up above: under KLU the edge latch missed the first mixer edge, so the
  s2 divider ran in the other phase for the whole run and every delay moved by the 0.2 ps of
  the s2 alternation. Re-measured with the tree delay from the first measured period, the tt
  waves give 0.43 ps on a step and 0.22 ps on a delay. The walk kept the default solver then.
- strobe bench, solver, after the dividers' release through two flops on clk (ddd9c90): the same
  comparison at slow and fast (make strobe-solver at slow and fast) gives
  0.0008 ps at most on a step, 0.009 ps on a delay and on a high time, and no runts under either
  solver, on the first segment (codes 0 to 60, four tap boundaries, the reset launch) and the
  last (codes 299 to 335, the polarity write and polarity-1 codes 12 and up). KLU took 35 to 39%
  less simulator time (648 against 1006 s at slow, 732 against 1203 s on the first segment at
  fast). The divider phase no longer depends on the edge latch's first edge, which was the cause
  of the earlier differences. The walk now runs under KLU at the 10 ps limit. The tt run of the
  comparison was stopped before it finished and is not in the table.
- strobe bench, solver options: ``.options bypass=1`` on top of KLU cut a 30 ns piece of the
  first segment at fast from 169 to 134 CPU seconds, but moved clk edges by up to 0.76 ps and
  the mixer's by 0.82 ps against KLU alone (scratch ngspice runs of the segment's deck), far
  beyond the 0.1 ps that a step may move. The walk does not use it.
- strobe bench, cost: under KLU the walk took 78.6 CPU minutes at fast and 31 minutes of wall
  time with three segments at once, at a load of about 7 on 8 cores (``MURVA_WORKERS=3 signoff
  sim signoff/murva.toml strobe --corner fast`` on eb2abfb). The 10 ps step limit sets nearly
  every time point (17853 points in the 158 ns of the first segment), and each point costs
  about 39 ms of device evaluation and solving.
- strobe bench, DQS source: the DQS path from the current legs to the far-end pads is linear and
  carries a plain clock, so we tried driving dqs_t and dqs_c from ideal sources taken from a
  capture run (``run_capture`` in ``benches/strobe_source/capture.py``). The capture is the walk deck held at code 0 with no
  writes, run to 40 ns under KLU at the 10 ps limit. Its last two periods differ by 25 uV on
  both pads, because the strobe dividers kick back through the receiver and the pads repeat
  over the four periods of s4. The last two divider cycles differ by 0.1 uV at slow and by less
  than 0.05 uV at fast (capture records of the comparison below).
  The capture fails above 40 uV between periods or 2 uV between divider cycles.
- strobe bench, DQS source, grid: the simulator's points are 10 ps apart on the pad edges, where
  linear interpolation moves a crossing by 0.11 to 0.12 ps against a cubic through the same points. The
  capture is resampled to 1 ps by cubic Hermite interpolation, which leaves 0.002 ps. The source
  is a behavioural source whose ``pwl`` folds time onto the last full period. A PWL source with
  ``r=`` repeats in the same way, but it sets a breakpoint at every point, and ngspice cuts the
  step to a tenth after each one (scratch deck).
- strobe bench, DQS source, comparison: ``make strobe-source`` on 02fb000 ran the first and the
  last segment with each source at slow and fast and wrote benches/strobe_source/results.csv.
  The two corners ran at once, fast with its own ``--out``. No row matches within 0.1 ps, and
  neither source gave a runt. The capture run took 152 CPU seconds at slow and 163 s at fast.

  ======  =======  =========  ==========  ==============  ===========  ============
  Corner  Segment  Step (ps)  Delay (ps)  High time (ps)  Channel (s)  Captured (s)
  ======  =======  =========  ==========  ==============  ===========  ============
  slow    first    0.44       0.45        0.38            599          410
  slow    last     1.12       1.30        0.58            572          427
  fast    first    1.23       0.83        0.97            608          400
  fast    last     1.28       0.91        0.96            539          429
  ======  =======  =========  ==========  ==============  ===========  ============

  The DQS crossings of the two records agree within 0.17 ps, and on average within 0.007 ps.
  The clk edges move on average by 0.14 and 0.67 ps at slow (first and last segment) and by
  -0.21 and -0.12 ps at fast. The channel lines add about 15% to the time points (117 against
  103 a nanosecond, 18429 against 16250 in the first segment at slow), which points to the time
  grid through the delay line rather than the source. This was not tested further. The walk
  keeps the channel. The captured source took 20 to 34% less simulator time per segment.
- Strobe table, slow: the characterisation walk jumps from tap to tap, and each jump moved both
  selectors under weight in one write that was measured in the same hold. On the model bench at
  slow (ci branch before this fix) its tap delays were up to 37 ps off the strobe bench's code
  walk at tap 18 and 22 ps at tap 4, and the interpolated codes between them as much, so the
  model's fall slicers sampled off centre and margin_voltage fell from 98 to 27 mV at the trained
  point (0.116 UI). With the polarity-1 walk's own rule, a jump written and held one step before
  it is measured, every tap delay of walk0 at slow lies within 1 ps of the code walk (scratch
  ngspice run of the new walk0 deck, 938 CPU seconds against about 700). The table built from
  the code walk's own polarity-0 delays gave 0.187 UI and 84.4 mV at slow on the same model.
- Strobe table, cost: walk0 held every tap at polarity 1 too, two steps each, about half of its
  run. In that run at slow the polarity skew (a polarity-1 edge against the other edge at
  polarity 0) lay within 1.5 ps at every tap but code 0 (3.6 ps on clk_b), and interpolating it
  from every fourth tap and the last code would have been off by 0.9 ps on clk and 2.3 ps on
  clk_b at most. Walk0 now measures polarity 1 at those seven codes, 144 ns of transient in
  place of 212.

- strobe bench: a hold of 2.25 ns measured some codes on an edge 0.9 ns after the write, and
  codes 10 to 36 at slow walked at 2.25 and 4.5 ns gave steps up to 1.71 ps apart, against a
  smallest step of 1.72 ps at fast. Every write is now held 2.7 strobe periods (3.375 ns), and
  each code is measured on the last full period of its hold, which starts 2.13 ns or more after
  its write at every corner (after_write_min_ns). The settling figure, the change from the
  period before, now covers every code: 5.8, 10.2 and 1.7 ps at tt, slow and fast, the largest
  at slow on the last tap at polarity 1, whose whole weight moves in one write, and 2.8 ps at
  most on a code at polarity 0. The smallest step is 2.81, 4.65 and 2.43 ps (code 320, 321 and
  321), the largest 6.15, 7.39 and 5.20 ps, the range 1628, 2091 and 1306 ps, and no clock has
  a runt (``signoff sim signoff/murva.toml strobe`` on 148b165, three segments a corner).
- strobe bench: the walk is 1281 ns a corner in three segments of about 435 ns, where it was 888
  ns in two. A move to the next interval's tap puts the whole weight on the new tap first and
  holds that write one period, then moves the selector that now carries no weight, so a tap jump
  costs 4.6 ns instead of two full holds. The three walks took 75.7, 68.0 and 78.3 CPU minutes at
  tt, slow and fast, with every core of the host busy (runs on 148b165), where the CI run of
  bf9e9b2 took 21.7, 21.6 and 24.0 for 888 ns. The walk is 1.44 times as long, so the rest is the
  host. Each segment took 24 minutes of wall time.
- strobe bench, hold check: ``make strobe-hold`` walks codes 10 to 40 and polarity-1 codes 16
  and 32 at the walk's hold and at twice it. Steps moved by up to 0.71 ps at slow and 0.96 ps at
  fast, against the 0.3 ps that the check allows (run on cbc9099,
  benches/strobe_hold/results.csv). At fast 21 of the 30 steps moved by more than 0.3 ps. A
  3.7-period hold against 7.4 periods moved steps by up to 1.20 ps at fast, so a longer hold
  does not bring the runs together, and the walk at reltol 1e-4 moved them by 0.67 ps (scratch
  runs of the same bench on 101ba78, HOLD and the walk deck's reltol changed). Settled codes
  also alternate by 0.2 to 0.3 ps from one clk period to the next with the strobe/2 phase, and
  the two holds measure different periods of that cycle. What is left is the solver's error and
  that alternation, not settling. The walk keeps 2.7 periods, and the check stands in
  signoff/pending.
- Strobe table for the lane and the model: each bench now walks its own short table, the 22
  taps at both polarities and every weight of intervals 10 and 11 at polarity 0 (116 writes,
  320 ns in two segments). Every other code takes its two taps and the measured profile of the
  interval of its own kind, because the weight counts down in odd intervals, so an odd
  interval's profile is not an even one's. The taps lie 77 to 80, 99 to 102 and 62 to 64 ps
  apart at tt, slow and fast. At polarity 1 the clock edges
  swap, so each edge takes the other edge's profile. The strobe bench builds the same table from
  its own walk: it lies within 1.44, 1.52 and 1.68 ps of the walk at tt, slow and fast, over
  every code, both edges and both polarities, against the 5 ps of the strobe_short_table row
  (runs on 148b165). The model's timing budget carries these figures.
- strobe bench: the other seven slicer pairs' clock charge was a number copied from one run of
  the slicer bench. The strobe, lane and model benches now run the slicer bench's deck on the
  drawn pair's extraction at their own corner before the walk, and measure 28.26 and 27.85 fF at tt, 27.61 and 27.24 fF at slow and 28.61 and 28.16 fF at fast
  on clk and clk_b, the figures that had been copied.

Lane
----

- Netlist expansion in ngspice grows with the square of the number of kit device instances: 2000
  inverters took 361 s to expand against 21 s for 500, and the first lane deck (about 3700
  transistors) spent 265 s there before its first time step. The other seven slicer pairs on the
  strobe clock are now their measured clock-pin charge, and the Vref selector lost its NMOS
  halves.
- The first lane deck failed at its first time step with every control line already high. The
  control lines now rise during the first 200 ps, as registers do after reset.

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
- Lane bench, tt: the Sparse solver spent 33 CPU minutes on the lane. ``.options klu`` brings the
  same deck to 13 CPU minutes with the same bits, eye and energy (197.2 mV, 0.728 UI, 6.90
  pJ/bit). The lane runs no .noise, which KLU breaks.
- Lane bench, on the physical channel (L6): the far-end eye at tt fell from 197 to 168 mV and at
  slow to 138 mV and 0.54 UI, before the strobe and transmit changes. The line's 56.5 ohm of
  series resistance makes it an RC line below about 400 MHz, and the near end is open behind the
  current driver, so ISI reaches several UI. With the two-half strobe path and the resized
  transmit cells the slow eye is 145 mV and 0.589 UI with no bit errors. Neither slow eye row is
  met. The architecture has no equalisation and no near-end termination; either is the next step,
  and both are larger than this change.

Logic
-----

- eye_training: the first delay sweep ran at the last coarse Vref code (124) on every slicer, not
  at each slicer's start code, so no delay window passed and training stopped with
  delay_window_end (``logic`` bench, known-answer case on the rectangular stand-in eye). A state
  before each sweep now loads the start codes.
- eye_training: with 2% of bits wrong outside the eye, a slicer passes 256 bits about once in 180
  points, and one such lucky point at Vref code 127 marked a slicer's window as touching the range
  end (same case). The stand-in eye now gives 0.5 outside, as a slicer far from its eye does. A
  lucky pass at a range end still stops training with vref_window_end, which is the safe side.
- prbs_generator: the next word was written bit by bit into one vector that also fed the later
  bits, so Icarus sent the whole 31-bit vector again for every bit and a training run took 47 s
  (``logic`` bench, stand-in case). Blocks of bits that depend only on earlier blocks, each one
  vector operation, and checkers built the same way, bring it to 17 s.
- eye_training: in the range-end case on the fast model, two codes of lucky passes near an eye
  edge (codes 124 and 125) formed the only run clear of the range ends, so training centred on
  them and stopped at the final point with final_fail instead of delay_window_end (``logic``
  bench, window_end case). A run shorter than a set minimum (an eighth of a UI from the bench,
  4 codes for Vref) is no longer taken.
- prbs_generator: the reset loaded the seed input, which is a mux of the transmit mode, so Yosys
  made 67 flops with an asynchronous load. The reset now loads a constant seed per DQ.
- margin_scan bench: the whole map of one slicer (43008 points, 14.2 ms of simulated time) costs
  about 22 CPU minutes in Icarus with the word-level plant, more than the logic bench's 20 minutes
  in one simulation (``run.py --scan tt`` in two parts as a scratch run: 22.6 CPU minutes, 11.5
  minutes wall). The scan runs as delay ranges side by side, each part training the byte again
  from the same seed, with every point still counted over 128 bits. It then took 22 of the
  bench's 28 CPU minutes, so the whole map moved to ``make margin-map`` outside CI and the bench
  scans a window about the trained point.
- eye_training: the coarse search's metric, the shortest best run over sixteen slicers, was a
  chain of sixteen compares. After placement it was a 45 ns path from best_length to start_vref,
  with a worst slack of -34.9 ns at the slow corner (``make flow``, detailed placement report).
  Because a run is at most 16 codes long, the minimum is now read off a thermometer of "every
  slicer reaches this length", sixteen compares side by side. The logic is unchanged (200,000
  random sets of lengths agreed with the chain in Icarus, and the ``logic`` bench gave the same
  codes and margins at tt, slow and fast), and the worst slack after placement became -0.75 ns,
  which the flow's repair brought to +0.079 ns by the end of global routing.
- flow: the floorplan's timing repair worked on the unbuffered reset and enable nets under a
  wire load model, saw a worst slack of -143 ns and made no progress in 420 passes (``make flow``,
  slow corner). The floorplan now removes the synthesis buffers and leaves repair to placement
  (``REMOVE_ABC_BUFFERS``).
- flow: synthesis merges the top bit of each FIFO's Gray write pointer with the top bit of its
  binary count, so a constraint naming the write_gray registers reached 24 of the 32 pointer bits.
  The Gray crossing is now named from the s4_clk clock to the first synchroniser flops, and a
  check on the synthesised netlist found every s4_clk to ck100 path under one of the three bounds.
- flow: the repair left +0.079 ns of setup slack after global routing, but with the final
  extraction the path from reg_address through the register read mux to read_data misses by
  0.020 ns at the slow corner (``flow`` bench, commit fa892cf). On the tree with the margin scan
  merged (``make flow`` on 18a199a, NUM_CORES = 5) the same repair left 0.042 ns, with no change
  to the path, so the row is met by the placement of that run and the path stays the first to
  watch. Registering the register port's address ahead of the read mux is the fix held in
  reserve.
- flow: the flow synthesised murva_byte at the RTL's default TAPS of 14 (208 codes, 7-bit
  selectors), while the strobe path, the logic bench and the scan use 22 (review case B8). The
  flow now passes TAPS = 22 itself (``VERILOG_TOP_PARAMS``). The synthesis of d315e09 grew from
  24,287 to 26,492 cells.
- flow: the port budgets counted from the ideal clock edge while the registers were clocked
  through a tree about 3 ns deep at slow (review case B9), so input setup was about 3 ns
  optimistic and hold repair padded the input paths by the tree's depth. The 0.042 ns of setup
  slack on reg_address to read_data above was that padding cancelling the latency. Every port
  delay now counts from the mean arrival of its clock at the byte's registers at each corner (a
  reference pin after the tree). On d315e09 at TAPS 22 the same path then held 0.277 ns at slow
  after the clock tree with no hold buffer on it (``make flow`` to the clock tree step, placement
  parasitics).
- flow: pin access took 951 s of a 22-minute global routing step on two threads, and the
  detailed router computed it again for 25 CPU minutes (``make flow`` on d315e09 at TAPS 22,
  NUM_CORES = 2). Most cells abutted, and pin access checks every pair of access patterns of every
  two abutting cells. A free site on each side of every cell brought it to 171 s on ba3b394, and
  the detailed router then took the access points stored by the global router
  (``-no_pin_access``), which gave the same violation counts through its first pass.
- flow: the detailed router's first pass took 22.5 CPU minutes and left 11,988 violations, 6,088
  of them shorts on met1, with 414 mm of wire on met1 against 67 mm on met3 (``make flow`` on
  ba3b394, one global routing adjustment of 0.4 on every layer). With 0.6 on met1, 0.4 on met2 and
  0.2 above, the first pass took 17.9 CPU minutes and left 6,674, and the second left 1,312
  against 5,570 (scratch routing runs from the same clock tree).
- flow: with the detailed router taking the global router's access points, its second route
  after the antenna repair aborted on an assertion in the guide processing (``flow`` bench at tt
  on 81b2c20, after 31 minutes of routing to no violations). The repair had inserted 50 diodes
  after routing, and they had no access points. The router now computes pin access itself.
- flow: on the final RTL (b4e7670) the alignment search misses setup at slow. The path runs from
  ``lane`` through the searched DQ's shift select, its shifter and the DQ mux, the compare with
  ``history[candidate_delay]`` and ``match_now`` into the next candidate (``last_delay``,
  ``candidate_delay``, ``shift``), about sixteen cells and 11.1 ns from clock pin to D at slow.
  The repair after the clock tree left -0.75 ns. After global routing the repair ran 562 s and
  gained 0.02 ns on that path after its first hundred passes, and the report gave -1.34 ns
  (``flow`` bench at tt on 81b2c20, ck100 minimum period 11.34 ns). No flow setting other than the
  repair's own sizing and buffering was tried on it. The fix is in the RTL: register the searched
  DQ's compare and count a candidate's words one clock later.
- flow: word_alignment now registers the searched DQ's shifted word and its reference word, and
  the compare and the choice of the next candidate take the next clock. A candidate takes five
  clocks instead of four, the longest search 4080 clocks, and align_limit defaults to 33 units.
  The logic bench trains to the same codes and margins as before at all three corners, and every
  DQ aligns at word delay 6 and shift 8 with a loopback latency of 9 words (``signoff sim
  signoff/murva.toml logic`` on e3d6e43). Setup is met at 0.467 ns at slow and 2.693 ns at fast,
  hold at 0.275 and 0.087 ns, with no routing, DRC or antenna violations, 30,811 cells and 271,824
  um2 without fill, in 58.4 CPU minutes and 20.8 minutes of wall time (``signoff sim
  signoff/murva.toml flow`` on e3d6e43, MURVA_FLOW_CORES=4). The worst ck100 path at slow is now a
  PRBS checker's error count. The alignment search's worst is the registered word at 0.87 ns, and
  the next candidate has 2.79 ns (OpenSTA on that run's final netlist, SDC and extraction with the
  slow Liberty). Global routing with its repair took 2.1 minutes of wall time.
- sequencer: a time-out stopped the sequencer but not the step. With a calibration limit of one
  unit cal_en stayed high in the stopped byte, a new start landed while calibration still waited
  and was dropped, and the new run took the old search's done; with a training limit of eight the
  old training ran on through the recalibration and its done was accepted (review case B10,
  Icarus probes at tt). Every step now takes an abort, and a start raises it and waits for every
  step to be idle before the reset step (``logic`` bench, restart cases at tt).
- deserializer: with the strobe stopped in mission the FIFO's underflow showed only in register
  0x0b, while rx_valid stayed high, error low and trained high (review case B11). Underflow and
  overflow now set fifo_fault and error, drop rx_valid and stop the byte (``logic`` bench,
  strobe_stop at tt: rx_valid falls 6 clocks after the last strobe edge, once the words already
  written are read).
- word_alignment: a FIFO restart after training kept the old alignment (review case B12). In the
  bench's phase sweep on the tt model a one-cycle slip of the FIFO start moves every DQ's word
  delay from 6 to 7, and a start one strobe/4 edge later moves the bit shift from 8 to 0 and the
  word delay up by one, so the mission latency runs from 9 to 11 words over the sixteen
  restarts. Every FIFO restart in mission is now followed by alignment (``logic`` bench,
  strobe_phase at tt).
- eye_training: a measure point counted 17 words, because counting stayed high through the
  clock in which the count reached 16 (review case B13). The count now ends on the sixteenth valid
  word and the last word's errors are taken in a clock of their own. The bench counts the valid
  words of every counting pulse (929 points a training, none other than 16).
- calibration: (a + b + 2) >> 1 gave the common flip code plus one whenever the two passes'
  thresholds had a mean halfway between codes, which with the bench's +4 mV comparator offset
  happens at all three corners (flips 45 and 43 at tt). The mean of the thresholds is now rounded with a tie to
  the lower code, (a + b + 1) >> 1. On the stated models the CAL crossing lies at code 44.88,
  52.08 and 37.64 at tt, slow and fast, and the result moved from 45, 53 and 38 to 44, 52 and 37,
  so a tie still leaves up to one code of error (0.88 code at tt). The slow eye at the trained
  point is smaller at 52 than at 53, and the smallest model margin there fell from 0.250 to
  0.189 UI at delay code 160 (model at the RTL's codes, slow).
- byte: 22,807 cells and 252,991 um2 at TAPS 22 before the clock tree (quick Yosys synthesis,
  ``benches/logic/area.py`` on d315e09), 27% of it training, 20% the eight FIFOs and 17% word
  alignment with its sixteen shifters (review case B17). One FIFO for the byte, one alignment
  compare through the mission shifters, and a pass flag and two run lengths per slicer in
  training bring it to 18,408 cells and 206,506 um2 (ba3b394). The FIFO keeps eight entries,
  because four overflow with a fill of two (review case E1).
- word_alignment: searching each DQ in full in turn would take 8 x 256 candidates of six clocks,
  12,288 clocks, beyond the 8,192-clock limit of the time (review case E6). DQ 0 is searched in
  full and the others only within two word delays of it, four clocks a candidate, at most 3,264
  clocks, and the limit is set to twice that.
- logic bench: the training in Icarus ran at about 4.5 us of simulated time a CPU second, most
  of it in the Python plant, which woke on every ck200 edge (``logic`` bench, good_tt, 90 s). The
  link now runs in the testbench and Python only follows the control lines, and the PRBS
  checker is one procedural block instead of a network of continuous assignments, which Icarus
  evaluates bit by bit. A tt training now costs about 60 CPU seconds beside other benches.
- prbs_checker: temporaries declared inside the asynchronously reset always_ff drew a warning
  from ``read_slang`` for each (asynchronous load value missing). They moved into an
  always_comb block.
- logic bench, slow: the trained delay is 160 against 162 on the earlier bench, from other lucky
  passes at the window edges, and the smallest model margin at 160 is 0.189 UI against 0.280 at
  162 with the same Vref codes (stated slow model, drive code 52). The margin at the point the
  training picks moves by a tenth of a UI with two codes of delay, which bears on the margin rows
  judged at the RTL's point.
- flow: in the closing CI run of bdbcb8a the flow bench took 64.3 CPU minutes at two threads,
  46.8 of them in detailed routing. The router computed pin access again after the global route
  step had stored it, and its first route left 30 nets over an antenna limit, so 37 diodes went
  in and the whole design was routed a second time, with pin access once more. That second route
  cost 10.7 CPU minutes and the stage reports before the final one about two (``signoff sim
  signoff/murva.toml flow`` on b75053f, MURVA_FLOW_CORES=2). The router now takes the stored
  access points, and the repair after detailed routing runs from ``flow/detail_route.tcl``, whose
  later routes compute pin access themselves, so the second route no longer aborts. The repair
  after global routing inserts diodes at 70% of each limit, which leaves three nets for the
  second route instead of 30. At 35% utilization instead of 40% the first route leaves as many
  violations after its first pass but fewer after the next two. The earlier stage reports are left
  off. Run side by side, the bench took 40.7 CPU minutes and 22.6 minutes of wall time on 0499bb1
  and 34.3 and 18.9 on 32597fd, 25.3 of them in detailed routing against 29.7. Every figure is
  met: setup 0.451 and 2.764 ns and hold 0.313 and 0.098 ns at slow and fast, no routing, DRC or
  antenna violations, 32,260 cells on a core of 663,295 um2. The same host had run the old flow at
  61.5 CPU minutes two hours earlier, so the figure to compare is the cut of 16%, which puts the
  CI run near 54 minutes. That is under the plan's 60 but not under the 48 that leaves room for
  the load of CI. A 45% margin inserted 665 diodes, cut setup slack at slow to 0.179 ns and still
  left two nets. 0.6 on met1 or a utilization of 30% each cost more CPU than they saved.

Link model
----------

- model bench, slow: the worst-case eye at the far pad is 145 mV, under the 190 to 260 mV that
  the plan estimated. Of the 304 mV main cursor, the first post cursor takes 58 mV, the next
  three take 39 mV, and the aggressor at its worst phase and pattern takes 51 mV. The crosstalk
  pulse peaks at +25 and -17 mV for one UI of the aggressor's 8 mA, far more than -30 dB at
  800 MHz suggests, because far-end crosstalk follows the aggressor's edges. The margin rows are
  still met (0.320 UI and 130 mV), since the aggressor is launched with the victim in the
  statistical eye and its worst patterns are rare, but the 170 mV eye row has little room against
  a longer PRBS than the lane's.

- Stated models: the logic bench, the offset bench and the margin scan trained on stated models
  written before the strobe table's method changed, so the offset bench's nominal training at tt
  gave delay 48 and drive 45 where the CI lane gave 41 and 44. ``make stated`` now refuses a
  tree with uncommitted changes, and ``murva/stamp.py`` writes the commit into each file's
  source, beside the strobe table's method. The stated models are from the model bench at tt,
  slow and fast on 63e6b4c. The lane builds the same model at its corner, trains the RTL on both
  with DQ 0 as its own pair, and prints the largest differences. On 185287d they were 0.0005 ps
  on the strobe table (seven-digit rounding), 0 mV on the taps, 0.00004 mV on the pulse, and the
  same trained delay and Vrefs at every corner (``signoff sim signoff/murva.toml lane`` at tt,
  slow and fast). A worst-case eye would not show a stale model, since it reads none of these.
- model bench: the aperture runs now give each slicer's window centre after the clock's
  mid-point as well as its width: 28.75 and 26.25 ps (rise, fall) at tt, 38.75 and 36.25 ps at
  slow and 20.0 and 18.75 ps at fast (model bench on 63e6b4c). The model does not use them yet,
  and the lane holds the stated ones to its own.

Slicer pair layout
------------------

The pair is drawn by ``layout/slicer_pair.tcl`` (``make layout``) as two compact halves, the fall
half the mirror image of the rise half about the centre line. Each half is a two-dimensional
cluster around its StrongARM's axis. From the bottom up it holds the input quad (A B B A between
shorted dummies, with the two halves of the tail device M1 between the B devices), the StrongARM
NMOS with the SR latch NMOS beside them, a channel, the StrongARM and keeper PMOS, the VDD rail,
the precharge row of din_side and ref_side (M10, M25, M11), and above it the retiming latches. The
devices are the kit's generator cells without guard rings. Tap strips run under every NMOS row and
over every PMOS row, so every device has a tap within about 3 um. Gate contacts of an NMOS and a
PMOS on one net face each other across the channel and are joined on metal1. Each differential pair
swaps tracks on the StrongARM's axis. din and the Vrefs run below the VSS rail between VSS shields,
clk and clk_b come down each half's axis on metal4 and are mirror images of each other. The figures
are from ``signoff sim signoff/slicer_pair.toml slicer`` on the extraction unless a schematic run
is named.

- The first drawing was a single row of guard-ringed devices with channel routing (3329 um2,
  308 fF of wiring, about 10.5 fF on each StrongARM output). It took 519.6 ps at tt and 404.4 ps
  at fast, and at slow the pair locked to one decision because the discharged output started
  each evaluation about 20 mV short of VDD. On the schematic, 0.3 fF more on rise_din_side alone
  or 0.5 fF more on rise_out_n alone stopped the rise decisions (tt). The ABBA quad is symmetric
  while the cross-coupled pair is not, so the pairs have to cross on the axis, and every net of
  a pair needs the mirror image of the other's wiring.
- The first compact drawing never flipped at tt. ref_side's quad tracks were shorter than
  din_side's, which left din_side 0.38 fF heavier, mostly to VSS. With ref_side's tracks as long
  as din_side's (5.11 and 5.13 fF) the pair decided in 548 ps at tt.
- At fast the same drawing again held one decision, and removing the extracted capacitance of
  din_side and ref_side alone freed it (305 ps, fast). din_side now sits on the inner strips of
  the A devices, away from the dummies, which shortens the quad tracks, and din_side and
  ref_side rise to the precharge row on metal4. Decision 408, 527 and 319 ps at tt, slow and
  fast on the schematic before the SR latch change.
- After the SR latch change (pull-downs, NMOS followers and long keepers), a first drawing that
  sent set and reset across the PMOS row took 519 ps at slow. Removing the extracted
  capacitance of the outputs, of set and reset, or of q and q_b each gained about 110 ps (slow),
  against 26 ps for din_side, ref_side and the tail. With set and reset on channel tracks the
  pair took 508.6 ps (slow), and with q and q_b at the two edges of the channel, since they
  swing against each other, 498.5 ps. Each side now holds the latch devices that its own
  inverter drives (M22 and the follower M16 on set's side, M18 and M20 on reset's side), so set
  and reset no longer cross the StrongARM. The followers' gate contacts face the gap above the
  quad, and their drains run straight up to the VDD rail. set and reset fell from 5.3 to 3.2 fF
  and the decision to 471.7 ps at slow.
- Gate links and risers: a set riser over the strips of M13 and M12 sat 0.22 um from their gate
  link, which carries out_n, and an out_n riser sat beside the out_p gate link of M4 and M6.
  Both risers now stand 0.6 um or more from the gate links, with short metal2 jogs to the drains.
- LVS: the VDD strap at the outer edge of the first compact drawing overlapped the via stacks of
  q and q_b, which shorted them to VDD, so the edge moved out. The keepers M17, M19, M21 and M23
  were L = 0.3 um in the schematic and were first drawn at 0.15 um.
- DRC: wires that ended at the centre of the wire they met left notches at every corner (li.1,
  met1.1, met2.1, met3.1), so every wire now runs half its width past its end points. Via pads
  wider than the strap or riser they sit on left notches (met1.2, met3.2), so straps are as tall
  as a via pad and the bridges crossing the axis are 0.33 um wide. A PMOS gate contact joined
  on local interconnect alone fell under the metal1 area (met1.6), and the strobe via stacks
  under the metal3 area (met3.6). The n-tap rails ended at the nwell edge (diff/tap.10).
- The schematic then dropped the delay pair (M111 to M118), and the first retiming latches
  take rise_q and fall_q_b again. The SR latch PMOS M17, M21, M47 and M51 became 0.84/0.15 um.
  They stand 0.075 um outside their NMOS keepers, which stay 0.42/0.3 um, so the q and q_b
  strips of both rows still line up under one riser. rise_q and fall_q_b leave their channel
  tracks between the reset riser and the q riser and climb on metal3 to the latch gate link,
  2.2 um away on metal2. The freed columns are left empty, and the area is unchanged. The
  drawn pair with the delay pair had taken 350.9, 471.7 and 258.6 ps at tt, slow and fast.

- The lane and the strobe bench load the strobe clock with the other slicer pairs as a fixed
  charge that was measured on the schematic pair (12.6 and 12.9 fF). The drawn pair takes 28.9
  and 27.5 fF on clk and clk_b, because each clock carries 12.7 to 12.9 fF of wiring (scratch
  ngspice run at tt on the extraction). The slicer bench now prints each clock's charge over
  VDD (clk_load_ff and clk_b_load_ff, in windows of half a period about each edge so that the
  StrongARM's Miller charge is counted): 28.26 and 27.85 fF at tt, 27.61 and 27.24 fF at slow,
  28.61 and 28.16 fF at fast (``signoff sim signoff/slicer_pair.toml slicer`` at each corner on
  b6e6082). ``murva.strobe.slicer_loads`` takes these per corner.

Drawn pair figures: 980.3 um2, 161.5 fF of wiring, decision 327.2, 435.9 and 245.3 ps at tt,
slow and fast (``signoff run signoff/slicer_pair.toml --only drc,lvs,pex,faults`` and the
``slicer`` bench at each corner). Summing every extracted capacitor on a net, the kit cells' own
strips and contacts included, each StrongARM output carries 5.3 to 5.4 fF, din_side and
ref_side 4.9 fF, set and reset 3.2 to 3.4 fF, q and q_b 4.8 to 6.9 fF (6.4 fF on rise_q and
6.9 fF on fall_q_b, which feed the retiming).

Margin scan spot check
----------------------

- Spot check at tt (``make spot-check``, DQ 0 rise): the scan's box corner at delay 213 and Vref
  52 reads 10 of 68 rise-slicer bits wrong in the transistor lane, every one a 0 read as 1, where
  the scan counted 0 of 128 and the model gives 5.9e-4 on the stated tt figures and 4.3e-3 on the
  lane's own blocks. The point samples 0.30 UI after the transistor eye centre with Vref at
  VDDQ - 228 mV, on the model's steep edge (9e-5 three delay codes earlier on the lane's own
  model). The lane's rate is what its own model gives about 7 delay codes (34 ps) later or 7 Vref
  codes (28 mV) deeper, so the model is optimistic at the eye's late and deep corner. Because the
  box is drawn on the 128-bit passing region, which reaches rates near 1e-2, its corners sit close
  to that edge. The cause is not traced and nothing is changed; the miss is in signoff/pending as
  spot_check.

CI cost
-------

- Short decks, each alone with ``signoff sim`` at a load of about 7 on 8 cores: under ``.options
  klu`` with a step limit stated for the figure each prints, every figure of deserializer_timing
  (5 ps), serializer_timing (4 ps), dividers and vref_taps is the same to the printed digit at
  tt, slow and fast, and the CPU fell from 371, 380 and 328 s to 230, 241 and 281 s
  (deserializer_timing), 146, 118 and 140 s to 92, 67 and 83 s (serializer_timing), about 52 to
  34 s (dividers) and 51 to 35 s (vref_taps). A 10 ps or 8 ps limit on deserializer_timing moved
  its setup or hold by more than 1 ps at some corner, so it keeps 5 ps.
- swing: both passes flip at the same code at every corner (44.5, 52.5 and 37.5), so the mean is
  halfway between two codes and the old upward rounding gave codes 45, 53 and 38. The bench
  now rounds a halfway mean down, as the calibration logic does, and gives codes 44, 52 and 37:
  391.7, 399.0 and 392.6 mV (2.07, 0.24 and 1.86% against 8%) and 8.3, 1.0 and 7.4 mV of level
  asymmetry against 20 mV. KLU alone left the thresholds as they were. CPU fell from about 74 to
  50 s a corner.
- With signoff starting up to ``-j`` benches and each bench's own workers, jobs and threads on
  top, the last CI runs stood at a load of 10 to 11 on 8 cores, and every run's CPU grew with
  it. Every simulator of a CI run now takes a core from one pool of nproc tokens
  (``murva/cores.py``): signoff's ngspice runs lease one from their init line
  (``murva-core-lease``), and the benches hold one around each run they start, the flow as many
  as its threads. The lanes and the flow go first in the queue, because theirs are the longest
  chains. A run's time-out counts its wait for a core, so ``patience = 3``.
- Closing CI run of c47c008, one FIFO queue after the lanes and the flow: each run of a bench
  that runs many in turn took a new ticket behind the eighteen strobe segments and ten offset
  samples, which had all asked at the start. The logic bench timed out at 60 minutes, the model
  bench at 90, and the deserializer and drawn-pair decks waited 75 minutes for a core. The
  queue now has three priorities: the lanes, the model, the logic and the flow first, signoff's
  decks, the tests and the drawn pair next, and the strobe segments and offset samples last,
  where no other run waits for them. The model and logic time-outs are doubled, and the strobe
  table's two walks, the longest block runs, start beside the other block runs instead of after
  them.
- The lane and the model bench made the same block runs at each corner, and the lane's and the
  model's strobe table walked the taps and two intervals' weights again after the strobe bench
  had walked every code. In the CI run of c47c008 the model bench's block runs alone cost 19.5
  CPU minutes at slow (its fault rerun). The three benches at a corner now share their runs
  (``murva/shared.py``): the first to reach the block runs or the strobe walk makes it and keeps
  its result under a digest of every input, and the others wait for it, holding no core. The
  strobe table is now the walk of every code, measured, where it was interpolated from taps and
  two weight profiles. On 8fe24a7 at tt (``signoff sim`` of lane, model and strobe side by
  side) the lane's figures stayed as they were (0 errors in 137 bits, 167.8 mV and 0.708 UI,
  model agreement 5.4%) and the strobe bench read the lane's walk with the figures of the CI
  run. At slow the model gave 0.186 UI and 84.0 mV against 0.180 UI and 79.9 mV on the old
  table (``signoff sim signoff/murva.toml model --corner slow``, a77a15b and 8fe24a7).
- The termination fault reran the model bench at slow, which now costs a strobe walk, because
  the termination is part of the strobe path too. A termination bench (``termination``, the
  cell deck ``benches/cells/termination_ohm.sp``) now holds the resistance at 41 to 62 ohm and
  the leakage under 1 uA at every corner, the plan's budget, and the fault is aimed at it: 82,
  96 and 76 ohm on the patched copy against 50.0, 58.4 and 49.5 ohm on the design
  (``signoff sim signoff/murva.toml termination`` on 4cd07cc).
- With shared runs, the first CI run (``.ci/run`` on a clean clone of 248259c) lost the lane at
  slow: the model bench had made the block runs, so the lane's own folder did not exist when it
  wrote its model parameters, and the lane stopped there. The lane now makes its folder first,
  and a unit test holds it. That run took 50.6 minutes of wall time.
- CI of 1618fca and of bdbcb8a, the same benches: 48.7 and 54.9 minutes of wall time, 332.6 and
  368.2 CPU minutes in signoff's runs. The strobe walks alone took 143.9 and 169.8 CPU minutes,
  the tt walk 42.3 and 58.5, with the same segments and figures. The runs are measured as they
  come, so the CPU budget is met in the first and missed in the second.
- The CPU of a run grows with the load, whatever the simulator. A Python loop that keeps to its
  cache took 2.1 to 2.9 s alone and 3.0 to 3.8 s with seven other busy threads, and the first
  strobe segment at tt took 6.7 CPU minutes alone against about 9.8 a segment in the CI run of
  bdbcb8a, with the same 17,914 points. Only less work lowers CI's CPU at the same wall time.
- Solver settings for the strobe walk, on the first 60 ns of the first segment at tt (scratch
  ngspice runs with signoff's start-up file): against reltol 1e-4 at a 2.5 ps limit, today's walk
  (reltol 1e-3, 10 ps) is off by up to 0.51 ps on a step and 2.2 ps on a delay. Device bypass
  cuts the time by 30% but moves steps by 0.34 ps against the walk without it, a 20 ps limit
  moves them by several ps, and reltol 1e-4 or 5e-4 with bypass costs as much as today. None
  keeps a step within the 0.1 ps that the solver change was held to, so the walk keeps its
  settings.
- Each segment of the walk spends 16.5 ns on its start, its closing period and the code it
  shares with the segment before, measuring nothing new. CI runs the three corners' walks side
  by side on six cores, so two segments a corner take about as long as six did, in 888 ns
  instead of 954 ns a corner. ``signoff sim signoff/murva.toml strobe --corner tt`` on 6ca3797
  (two segments, two workers, next to two flow runs) took 39.6 CPU minutes and 20 minutes of
  wall time, and the figures moved little: smallest step 3.66 ps at code 330 (3.31 ps at code
  323 in six segments), largest 6.42 ps (6.57), range 1628.2 ps (1625.9), first delay 1369.6
  ps, settle 2.09 ps (2.17), and the one join 0.26 ps against 0.70 ps over five. Every node
  of a 444 ns segment would take gigabytes, so the deck saves only the vectors it reads.
- Forty processes waiting for a core, each polling the queue ten times a second, took 9.3 CPU
  seconds a minute between them (a pool of one token held for a minute). Only the head of the
  queue now polls that often, the rest once a second, which takes 1.3 s a minute, and a lease
  checks its simulator every half second.
- Closing CI run of bf9e9b2 (``.ci/run`` on a clean clone, empty HOME): 28.9 minutes of wall
  time and 190.6 CPU minutes, the strobe walks 21.7, 21.6 and 24.0, the flow 36.6, the lanes
  40.2 and the offset samples 24.7. The benches that did not change took 0.57 to 0.82 of their
  CPU in the CI run of 1618fca, so the host was faster than in that run, and at that run's speed
  this one would have taken about 265 CPU minutes. The lane's training on the model took the
  strobe one UI earlier at tt and slow than in the run of bdbcb8a (codes 41 and 154 against 169
  and 255), with the walk in two segments instead of six, whose strobe ranges moved by 2.4 ps
  at tt and 1.9 ps at slow. The eye heights are those of that run to the millivolt, and the widths moved by 0.006 UI at
  most (0.588 against 0.594 UI at slow). The
  training's choice between the two windows was not traced.
- The shared run store let a bench judge a walk that another run had stored, with no deck run of
  its own, and its digest left out the ngspice start-up lines, the kit's model files and the
  slicer extraction. It is gone: every bench makes the runs its figures come from. The closing CI
  run of e44935a (``.ci/run`` on a clean clone, empty HOME) took 99.4 minutes of wall time and
  668.2 CPU minutes, with the strobe walks at 262, the lanes at 156 and the model at 28. On the
  same run the benches that did not change took 2.6 to 3.6 times their CPU in the run of
  bf9e9b2 (flow 95.6 against 36.6, offset 63.8 against 24.7, deserializer_timing 12.5 against
  4.2), so the host was that much slower, and the same work would have taken about 200 to 255
  CPU minutes there. The run stays within the 120 minutes after which it cannot land, but not
  within its 60-minute and 360-minute budget as measured; the drawn pair's configuration, queued
  behind the long chains, took 69 minutes of it.
