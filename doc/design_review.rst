Design review
=============

The plan was reviewed before design work by readers who had no part in it and worked concrete
cases through it by hand. A second reading of the plan and the specification added cases S1 to
S6. Each fault below was shown with a failing case, and each fix is in the plan or the design.
The last column says which bench or test covers it now, and says so plainly where nothing does
yet. Benches marked tt have been run at the typical corner only so far.

.. list-table::
   :header-rows: 1
   :widths: 5 22 9 30 34

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With legs gated at VDD the unit current moves 2.2 to 2.6 times over corners, so one code
       is 4 to 5% of the swing at fast and the 20 mV symmetry row fails there.
     - serious
     - Every leg is a switch over a current device biased from IREF. Each calibration pass takes
       the flip code plus a half, and the mean of the two passes is rounded.
     - ``swing`` bench, rows swing and level_symmetry, met at tt, slow and fast (one run each).
   * - R2
     - The model knew the delay line's step but not the strobe path's absolute delay, so trained
       codes could sample the transistor lane up to half a UI off centre.
     - serious
     - The lane bench measures the absolute delay from the DQS pad to the slicer clock at every
       tap and across the weights of two tap pairs, and the Vref tap voltages, at its own corner.
     - ``lane`` bench prints sample_offset_ui: 0.095 UI at tt. The ``model`` bench reads the
       strobe table's absolute delay per code and the Vref tap voltages from block runs at its own
       corner. The lane does not take its codes from training on the model yet.
   * - R3
     - A 6-bit ladder from VDDQ - 96 to - 348 mV clipped the passing windows, so training ended
       13 to 21 mV off and some slicers started outside their eye at fast.
     - serious
     - 7-bit ladder, 128 taps of 4 mV from VDDQ - 20 to VDDQ - 528 mV, at most 100 uA.
     - ``vref_taps`` bench, rows vref_top, vref_bottom, vref_step_max, vref_step_min and
       vref_ladder_current, met at tt, slow and fast. The ``logic`` bench trains all eight DQ on
       the tt, slow and fast models and has a case with a window at a range end. ``offset`` bench,
       row slicer_offset, met at tt over ten mismatch samples (at most 3.4 mV after training).
   * - R4
     - serializer_final had no retiming latch, so its inputs changed inside a 625 ps slot and
       the pad showed a runt whenever the bits differed.
     - serious
     - serializer_final retimes like serializer_mux. Every mux level's inputs change at least
       150 ps away from its select edges.
     - ``serializer_timing`` bench, rows serializer_margin, serializer_bits and serializer_ui, met
       at tt, slow and fast (margins 289, 231 and 223 ps).
   * - R5
     - The rise slicer's output changed 80 to 280 ps after a strobe rise while the strobe/2
       edge sat 100 to 220 ps after the same rise, so the deserializer captured during the change.
     - serious
     - Each slicer decision is retimed on the other strobe phase before the first 1:2 stage,
       and the rise and fall bits have a fixed order in rxd.
     - ``deserializer_timing`` bench with a 10 mV slicer input on the extracted pair, rows
       deserializer_setup, deserializer_hold and deserializer_bits, met at tt, slow and fast
       (hold 277, 377 and 204 ps, setup 298, 188 and 379 ps).
   * - R6
     - VTGT sat behind 2 kohm with about 40 fF, and each comparator decision kicked it by up to
       100 mV, which chopping does not cancel.
     - serious
     - 2 pF MIM on VTGT, the same resistor and capacitor on the CAL input, 20 ns or more per
       decision, a kickback term in the budget.
     - ``swing`` bench prints the target's disturbance during decisions.
   * - R7
     - A synchronous divider reset cannot reach later dividers, and the strobe dividers see no
       edge while DQS idles, so divided phases were random after reset.
     - moderate
     - Asynchronous reset in every divider, release on one edge, strobe dividers released
       through a synchroniser on the strobe, benches start every divider from reset.
     - ``dividers`` bench, row divider_reset_phase, met at tt, slow and fast. The lane starts
       every divider from reset, with the release flops as bench stand-ins until the logic exists.
   * - R8
     - A delay code change across a tap boundary moved interval and weight at once, and about
       one crossing in eight caught a strobe edge.
     - moderate
     - Weights count down in odd intervals, so a selector moves only at zero weight, and a
       boundary is crossed in two writes.
     - ``strobe`` bench: one transient walks every code with the strobe running, crossing each
       boundary in two writes, and counts runts on clk, clk_b and the divider outputs (row
       strobe_runts, 0 at tt, slow and fast).
   * - R9
     - At fast the delay range is 1.24 UI, so for a third of insertion delays no whole window
       fits.
     - moderate
     - A polarity bit swaps clk and clk_b. See S1, which shows that this fix is not enough.
     - ``logic`` bench case window_end: a delay line half a UI long across a window edge of the
       fast model is flagged, never centred on.
   * - R10
     - The slow termination is 59 to 62 ohm, so the reflection is 8.5 to 10.5% and returns off
       the open near end.
     - moderate
     - The budget carries the kit's figures, and a termination trim is held in reserve.
     - Row eye_height at slow, from the ``lane`` bench: 180 mV in the first run at slow, met.
   * - R11
     - All-code delay characterisation in every chain and faults rerun after the main run
       could take CI to 25 to 40 minutes.
     - moderate
     - The lane characterises 14 taps and the weights of two tap pairs, and faults aim at short
       rows.
     - CI time in the README, from the landed run.
   * - S1
     - Both strobe edges sample, so the polarity bit moves sampling by exactly one UI and adds no
       phase. At fast the useful range is 13 x 60 = 780 ps, and a window placed at -200 to 200 ps
       and 425 to 825 ps touches an end in both polarities, so a good link fails training.
     - serious
     - The delay line has 22 taps, so one polarity covers one UI plus the widest window, 21
       intervals of about 62 ps at fast. Training must not count polarity as range.
     - ``strobe`` bench, row strobe_range_one_ui (at least 1260 ps at every corner).
   * - S2
     - Coarse search, sweeps and polarity swaps move the selectors at full weight with the
       strobe running, so runts reach the strobe dividers and the FIFO write pointer.
     - serious
     - The logic holds the strobe dividers and both sides of every receive FIFO in reset during
       every delay or polarity write, and counts from two words after the FIFOs restart.
     - ``logic`` bench checks the reset on every write to the strobe lines, and that counting
       never starts before the last stale word after a restart, at tt, slow and fast.
   * - S3
     - High resistance at -40 C gives IREF of 75 uA, so a driver needing code 50 at typical needs
       67 of 63, and low resistance at 100 C needs code 35.
     - serious
     - The legs are sized for about code 45 at typical, and IREF is a bandgap voltage across a
       resistor of R_T's type, so the code moves less than the case assumed.
     - ``swing`` bench at the crossed corners (``make crossed``): high resistance at -40 C takes
       code 51 (0.44%, 1.8 mV) and low resistance at 100 C code 39 (0.31%, 1.3 mV) with typical
       transistors. The worst crossing is ss at -40 C, 3.68% and 14.7 mV, met.
   * - S4
     - Separate FIFOs per DQ, each with its own synchroniser, can start reading one word apart,
       which word alignment cannot see.
     - moderate
     - All eight FIFO reads start from one shared synchronised enable after a fixed fill depth,
       and word alignment compares every DQ with the words sent, so a word apart is flagged.
     - ``logic`` bench case fifo_word_apart (DQ 5 one FIFO word late, align_skew flagged).
   * - S5
     - The self-synchronising PRBS checker reports an all-zero stream as error-free.
     - serious
     - The checker counts an error whenever its history register is all zeros.
     - ``logic`` bench case stuck_low (DQ 3 flagged, its two slicers marked dead), and the planted
       fault checker_zero_history. The lane compares with the bits sent, so a dead pin fails it.
   * - S6
     - The drawn slicer pair is never run in the lane, so layout parasitics could slow its
       decision unseen.
     - moderate
     - The pair is drawn (layout/slicer_pair.tcl), its decision bench runs on the extraction
       (signoff/slicer_pair.toml), and the models configuration simulates the extracted pair in
       every bench, the lane at tt, slow and fast included.
     - ``slicer`` bench on the extraction: 327.2, 435.9 and 245.3 ps at tt, slow and fast,
       against 475 ps. The lane, model, offset and deserializer_timing benches of
       signoff/murva.toml run on the same extraction.

Review of the first lane
------------------------

A second review read the landed netlists, levels, benches and lane code, and measured the
channel's S-parameters. Each case was confirmed in a waveform before it was fixed, except L2,
whose step did not reproduce in the strobe bench's own runs of the old path.

.. list-table::
   :header-rows: 1
   :widths: 5 22 9 30 34

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - At slow the strobe clock at the slicers was high for 183 ps of 1250 ps at code 161, so the
       fall StrongARM never precharged and the fall slicer's rxd bits stayed at 1 (38 errors in
       140 bits). Nothing measured the strobe's duty.
     - serious
     - The strobe path has two equal halves, one per DQS edge, and the clock tree sets an edge
       latch from each half's rising mixer edge, so both edges of clk come from rising edges.
     - ``strobe`` bench rows strobe_duty_min and strobe_duty_max at every code, both polarities
       and every corner (52.0 to 53.6% at slow). ``lane`` bench row lane_prbs at slow.
   * - L2
     - The delay was not monotonic at slow (-3.27 ps at interval 11 to 12), because the mixer
       saturated and the odd selector changed tap 12's load.
     - serious
     - Each delay cell drives the selector through its own tap inverter, so the line's load does
       not depend on the selection, and both mixer sides have matched weight-line drivers.
     - ``strobe`` bench row strobe_monotonic at every corner: met at tt and fast, -0.024 ps at
       slow in the CI run (listed in signoff/pending, suspected to be the walk's settling).
   * - L3
     - The Vref code lines started at code 0, so early compared bits saw a Vref over 100 mV off.
     - serious
     - The lane's Vref code lines are static from the operating point on, as trained codes are
       long before mission.
     - ``lane`` bench prints vref_error_first_bit_mv, the Vref change from the first compared bit
       to the end of the run (3.4 mV at tt).
   * - L4
     - Only the clk rising edge was characterised, from ideal sources and at polarity 0, so the
       duty error was in neither the code choice nor the model.
     - serious
     - ``murva.strobe.characterise`` simulates both edges and the duty at both polarities with
       the DQS arriving through the channel from a driver-like source. The lane's codes come from
       the logic's training on the model built from those runs.
     - ``lane`` bench rows lane_prbs and model_agreement at every corner.
   * - L5
     - The slow eye was 0.605 UI against 0.65 UI, about half of it from the 2.3% UI error of the
       ck800 duty at slow.
     - serious
     - clock_input's first stage and serializer_final's pull-ups were resized, so the serializer
       UI error is 1.17% at slow and 1.22% at fast. The termination trim held in reserve (R10)
       is not built.
     - ``serializer_timing`` row serializer_ui at every corner. ``lane`` bench row eye_width at
       slow, still unmet (see L6).
   * - L6
     - The channel's skin ladder carried about 51 nH of internal inductance at DC, three times
       the external, so the line was 50 ohm and 500 ps only near 800 MHz.
     - moderate
     - The skin ladder is a thin conductor with 15% of the external inductance inside it at DC
       and a laminate's loss tangent. At 500 ps, 5 dB at 800 MHz then needs 56.5 ohm of DC
       resistance. The physical line costs the lane about 30 mV of eye at tt and 40 mV at slow
       against the old ladder.
     - ``tests/test_channel.py`` states Z0 and delay from 10 MHz to 1.6 GHz, the step's settling
       and the cursors. The slow eye rows are unmet on this channel (signoff/pending).

Review of the built specification
---------------------------------

A third review read the landed design at d315e09 in four parts (transmitter and channel, receiver
and strobe path, logic with flow and model, cost of CI) and ran short checks of its own at one
corner. A reading of the revised plan added E1 to E7. The cases below on benches, the flow, the
logic and CI have their fixes in the design. The CI budget of B7 and E2 is not met yet, and the
flow missed setup at slow on a path that the smaller logic brought in, until the alignment
compare was registered on e3d6e43. B1 to B4, B14 to B16, E3 to E5 and E7 belong to the transmit
mode with de-emphasis and the model from edge responses, which is not built yet, and are listed
at the end with no fix.

.. list-table::
   :header-rows: 1
   :widths: 5 22 9 30 34

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B5
     - The offset bench refused three samples because a slow ramp at the default reltol and a
       50 ps step limit read mixed decisions over 4 to 5.5 mV, and it took Vref at the operating
       point with the strobe idle, 1 to 1.6 mV from where the ramp decides.
     - serious
     - Each slicer's flip is located at reltol 1e-5 and a 5 ps step, then measured on a fine
       ramp of 0.25 mV steps about it, with Vref read at the flip during the ramp. A tighter
       run (2.5 ps step, no device bypass) repeats the fine ramp, and the bench fails if any
       threshold moves by 0.5 mV or more.
     - ``offset`` bench, row slicer_offset on 10 of 10 samples at tt: 1.08 to 4.01 mV against 12 mV from the tight runs alone (F10), largest move of the tighter run 0.41 mV, in the closing CI run of e44935a.
   * - B6
     - A 2.0 ns hold put about every fifth code's measured edge 700 to 950 ps after its write,
       where edges read up to 4.5 ps early at slow, so a step near 0 ps could not be resolved.
     - serious
     - Each code is measured on the last full strobe period before the next write. The walk runs
       in segments side by side, each from reset at its first code and overlapping the next by
       one code, so every step and both writes of each tap boundary lie inside one run. The
       previous period's difference is printed as settle_max_ps. F6 lengthened the hold.
     - ``strobe`` bench, row strobe_monotonic at every corner: 2.81, 4.65 and 2.43 ps at tt, slow and fast under KLU in the closing CI run of e44935a.
   * - B7
     - CI cost 470 to 610 CPU minutes and 91 to 106 minutes of wall time on 8 cores.
     - serious
     - Every simulator of a CI run (ngspice, Icarus, the flow's threads) first takes a core from
       one pool of nproc tokens (``murva/cores.py``), so signoff can start every bench at once
       and never more simulators run than there are cores. Every short deck has a step limit
       chosen for its figure, the strobe walk runs under KLU, the offset bench's tight ramps
       run only about each located flip, and the faults aim at their shortest rows (the
       termination fault at the termination bench). The flow routes on the access points that
       its global route step stored and repairs antennas ahead of detailed routing.
     - The README's CPU table, by bench and corner. The CI run of bf9e9b2 took 28.9 minutes of
       wall time and 190.6 CPU minutes. The closing CI run of e44935a, with the benches' own
       runs of F6 and F7, took 99.4 minutes and 668.2 CPU minutes on a host where unchanged
       benches took 2.6 to 3.6 times their CPU of bf9e9b2, so the budget is not met as measured
       (ci_budget in signoff/pending).
   * - B8
     - The flow synthesised the byte at TAPS 14 while every other view used 22.
     - serious
     - TAPS 22 is the RTL default and is passed by the flow.
     - ``flow`` bench rows, met on the 22-tap byte: hold, derate, routing and setup at fast met, setup at slow missed by 1.315 ns on a register-to-register path of the alignment search, and met at 0.467 ns once that compare was registered (flow bench on e3d6e43).
   * - B9
     - Port delays counted from an ideal clock while the capture clock came through a tree
       about 3 ns deep at slow.
     - serious
     - Every port delay is referenced to a register whose clock arrives at the mean arrival of
       the byte's registers once the tree is built, and the repair after the tree runs on that.
     - ``flow`` rows flow_setup_slow and flow_hold_slow: 0.467 and 0.275 ns at slow (flow bench
       on e3d6e43), 0.451 and 0.313 ns in the closing CI run of bf9e9b2.
   * - B10
     - A time-out stopped the sequencer but not the step, so a restart could take the old
       run's done.
     - serious
     - Every step takes an abort. A time-out or a stop pulses it, and a start holds it until
       every step is idle, so a done comes only from the run that was started.
     - ``logic`` bench cases restart_reset, restart_cal, restart_train, restart_align and
       restart_scan.
   * - B11
     - A strobe lost in mission showed only in register 0x0b, with rx_valid high and no error.
     - serious
     - FIFO underflow or overflow in mission sets fifo_fault and error, drops rx_valid and stops
       the byte.
     - ``logic`` bench case strobe_stop.
   * - B12
     - A FIFO restart after training did not rerun word alignment, so a restart could shift the
       byte by a word or two bits.
     - moderate
     - A manual delay write in mission and the end of a scan send the sequencer back to word
       alignment.
     - ``logic`` bench case strobe_phase: eight strobe/4 phases across a ck100 period, each with
       and without a one-cycle start slip.
   * - B13
     - A measure point counted 17 words, and the calibration's (a + b + 2) >> 1 always rounded
       up.
     - moderate
     - A point counts exactly 16 words, and the calibration takes (a + b + 1) >> 1, the mean of
       the two thresholds with a halfway mean to the lower code. The swing bench rounds the
       same way.
     - ``logic`` bench word-count check on every counting pulse; ``swing`` rows at every corner.
   * - B17
     - The logic was 24,287 cells and 250,535 um2, most of the flow's time.
     - moderate
     - One shared eight-entry FIFO for the byte, one alignment compare with DQ 0 searched in
       full, a pass flag and shared run lengths per slicer: 18,408 cells and 206,506 um2 at
       TAPS 22 (``benches/logic/area.py``), 19% fewer cells for the same function.
     - README flow figures: 30,811 cells without fill and 271,824 um2 of cells in the flow, 58.4
       CPU minutes and 20.8 minutes of wall time at four threads (flow bench on e3d6e43). In the
       closing CI run of bf9e9b2, at 35% utilization, 32,260 cells (8,879 taps) and 274,712 um2,
       36.6 CPU minutes and 20.7 minutes of wall time at two threads.
   * - E1
     - Four-entry receive FIFOs overflow in mission with a fill of two.
     - serious
     - The depth follows its rule (fill, three words of start latency, one of pointer
       synchronisation, one of drift): eight entries with a fill of two.
     - ``logic`` bench case strobe_phase, with the one-cycle slip.
   * - E2
     - The CI budget of 300 CPU minutes did not close, and KLU at a 20 ps step limit had moved
       the walk's delays.
     - serious
     - Budget of 360 CPU minutes and 60 minutes of wall time, measured per bench. KLU is used on
       the walk only after ``make strobe-solver`` matched the default solver within 0.001 ps
       on every step of two segments at slow and at fast (benches/strobe_solver/results.csv).
     - ``make strobe-solver`` (benches/strobe_solver/results.csv); the README's CPU table.
   * - E6
     - Word alignment one DQ at a time needs 12,288 clocks against an 8,192-clock limit.
     - moderate
     - DQ 0 is searched in full and the others within two words of its delay, 4080 clocks at
       most with the registered compare, and align_limit is derived from the same constants
       (33 units of 256 clocks).
     - ``logic`` bench good cases on the tt, slow and fast models.
   * - B1 to B4, B14 to B16, E3 to E5, E7
     - Transmit and model cases: the isolated 0's charge, the model's single-pulse sum, the
       aggressor's edges, the aperture centre, the bias mirrors' matching, the flat channel
       loss, the model's trained point, the timing budget's measured terms, main-to-post skew
       and the transmit clock load.
     - serious and moderate
     - Not fixed yet. They come with the de-emphasis mode and the model from edge responses.
     - Open, listed in signoff/pending.


Review of the corrected benches and logic
-----------------------------------------

A fourth review read the design after the sign-off budget work with short runs of its own (the
logic bench, Monte Carlo copies of the training rules on the stated models, the receive FIFO
alone, short strobe walk segments at two holds, the offset bench's nominal sample and benches
run against a walk stored by hand), and a reading of the plan's second revision added G1 to G5.
F6 to F10, G1, G2 and G4 are on the benches and have their fixes in the design. F1 to F5 and G3
are on the training and the receive FIFO, and G5 on the de-emphasis mode; none of these is
fixed yet, and they are listed at the end.

.. list-table::
   :header-rows: 1
   :widths: 5 22 9 30 34

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F6
     - The strobe walk measured some codes 0.9 ns after their write. Codes 10 to 36 at slow
       walked at 2.25 and 4.5 ns of hold gave steps up to 1.71 ps apart, and the settling
       figure counted 9 of 54 edges.
     - serious
     - Every write is held 2.7 strobe periods (3.375 ns) and each code is measured on the last
       full period of its hold, which starts 2.1 ns or more after the write. A move to the next
       interval's tap puts the weight there one period before the selector write that makes the
       code. The settling figure covers every code.
     - ``strobe`` bench, row strobe_monotonic at every corner (2.81, 4.65 and 2.43 ps), the
       measured period 2.13 ns or more after its write, settle_max_ps 5.8, 10.2 and 1.7 ps
       (closing CI run of e44935a). ``make strobe-hold`` walks a stretch across two tap
       boundaries and a polarity write at twice the hold: steps moved by up to 0.71 ps at slow
       and 0.96 ps at fast against 0.3 ps, and neither a longer hold nor a tighter reltol
       brought them under it (strobe_hold_check in signoff/pending).
   * - F7
     - Benches shared runs through a store keyed by a digest of their inputs, so a walk stored by
       hand with a -1 ps step was judged in 1 s with no deck run.
     - serious
     - The store is gone. Every bench makes the runs its figures come from, in its own folder.
       The lane and the model measure a short strobe table of their own.
     - Every row. The README gives each bench's CPU at each corner.
   * - F8
     - The strobe clock's load from the other slicer pairs was a number copied from one run.
     - moderate
     - The strobe, lane and model benches list slicer_pair and measure its clock charge on the
       drawn pair's extraction at their corner, with the slicer bench's deck.
     - ``strobe`` and ``lane`` benches print slicer_clock_load_ff and slicer_clock_b_load_ff:
       28.26 and 27.85 fF at tt, 27.61 and 27.24 fF at slow, 28.61 and 28.15 fF at fast
       (closing CI run of e44935a).
   * - F9
     - The stated models were written before the strobe table's method changed, so the offset
       bench trained on a superseded table.
     - moderate
     - ``make stated`` regenerates them from a committed tree and records the commit, and the
       strobe table's method is in each source field. The lane holds them to the model it builds.
     - ``lane`` rows stated_strobe, stated_taps, stated_aperture_centre, stated_pulse,
       stated_crosstalk, stated_trained_delay and stated_trained_vref at every corner, met in
       the closing CI run of e44935a (0.0005 ps, 0 mV, 0 ps, 0.00004 mV, 0.000005 mV, 0 ps and
       0 mV at each corner) on the stated models of 63e6b4c.
   * - F10
     - offset_mv carried Vref's creep from the untrained ramp at the default tolerance, 1.05 of
       3.31 mV at tt without mismatch.
     - moderate
     - offset_mv is each trained threshold at the pad from the fine run at the tight tolerance,
       against the model's eye centre. The creep is printed on its own.
     - ``offset`` bench, row slicer_offset on 10 of 10 samples: 1.08 to 4.01 mV, with a creep
       of 1.03 to 1.21 mV printed on its own (closing CI run of e44935a).
   * - G1
     - A strobe table from 22 taps and one weight profile was tens of ps off, because the tap
       spacing alternates and the weight counts down in odd intervals.
     - serious
     - The short table takes the 22 taps at both polarities and one even and one odd interval's
       weight profile, each applied to intervals of its own kind, with the clock edges' profiles
       swapped at polarity 1. The strobe bench builds the same table from its walk.
     - ``strobe`` row strobe_short_table (at most 5 ps) at every corner: 1.44, 1.52 and 1.68 ps at
       tt, slow and fast on 148b165 and in the closing CI run of e44935a. The model's timing
       budget carries the figure.
   * - G2
     - A stale stated model would pass a comparison of worst-case eyes, which use none of the
       figures that training reads.
     - serious
     - The lane compares the strobe table, the tap voltages, the aperture centres, the pulse and
       crosstalk responses, and the delay and Vrefs that the RTL trains on each model.
     - The ``lane`` rows of F9.
   * - G4
     - The CPU table was stated at a host about a quarter faster than earlier ones.
     - serious
     - The README states each bench's CPU at each corner from the closing run, with the host's
       speed against earlier runs, and that CI needs 8 cores.
     - README CPU table.
   * - T1
     - txd launched on the ck200 rise changed inside the mux tree's blind window at slow.
     - moderate
     - txd leaves on the ck200 fall, and the SDC allows 0.3 to 3.3 ns after it.
     - ``serializer_timing`` row serializer_launch_bits at every corner.
   * - F1 to F5, G3, G5
     - Vref centred away from the kept delay, near-equal windows picked by noise, the FIFO's late
       overflow flag, the README's mixed codes, a FIFO fault unwatched in alignment, the
       training time-out for de-emphasis, and the slicer and deserializer timing at the deeper
       eye centre of de-emphasis.
     - serious and moderate
     - Not fixed yet. F1 to F5 and G3 come with training that centres, G5 with the de-emphasis
       mode.
     - Open, listed in signoff/pending.

