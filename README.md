# MURVA

MURVA is a DDR-style DQ data slice for the DRAM interface of a memory controller, on SKY130 at
1.8 V. It takes a 16-bit word on a 100 MHz word clock to the pad at 1.6 Gb/s and back, with a
forwarded differential strobe. Signalling is pseudo-open-drain to VDDQ: the line idles at VDDQ,
a 0 pulls current, and every receiver input sits near VDDQ.

The transmitter is a current-mode driver whose six binary legs are switches over current
devices biased from the chip's reference current. Its swing is set by a servo: a replica leg
drives the CAL pin into an external 25 ohm, a comparator holds that pin at VDDQ - IREF x R_T,
and IREF is itself a bandgap voltage across a resistor of R_T's type. The calibrated swing into
a 50 ohm line therefore depends only on the external 25 ohm and a resistor ratio.

The datasheet is `doc/datasheet.rst`: ports, registers, modes, results at each corner with their
sources, energy by supply, the margin scan and the open items.

## Block diagram

```
 CK800 --> clock_input --> ck800 --> clock_divider x3 --> ck400, ck200, ck100

 txd[7:0] @200 MHz --> serializer_mux x4 (ck200) --> serializer_mux x2 (ck400)
   --> serializer_final (ck800) --> predriver --> driver (6 legs, IREF bias) --> pad_esd --> DQ
                                                                                       |
 CAL <-- pad_esd <-- driver replica <-- predriver      calibration_target (VTGT)       |
  |                                                      |                             |
  +--> calibration_comparator (R + 2 pF, input swap) <---+--> cal_high            channel
                                                                                       |
 DQ --> pad_esd + termination --> slicer_pair (rise, fall) --> deserializer x6 --> rxd[7:0]
                       vref_ladder --> vref_select x2 --^          ^
                                                                   |
 DQS_T/C --> pad_esd + termination --> strobe_receiver --> delay_cell x22 --> tap_select
   --> phase_mixer, one such half for each DQS edge --> strobe_clock_tree (edge latch)
   --> clk/clk_b (eight slicer pairs), clock_divider x2
```

DQS leaves through the same serializer and driver cells as DQ with a fixed 0101 pattern, so DQ
and DQS are edge-aligned at the transmitter and the receiver delays the strobe into the eye.

## Operation

After reset the byte's logic calibrates the drive code, trains the strobe delay and the sixteen
Vref codes of its eight DQ together, aligns the words and enters mission mode (doc/logic.rst).
Calibration takes two passes of the replica against the target, with the comparator's inputs
swapped in the second, and keeps the rounded mean of the two flip points. Training starts with a
coarse search over Vref, delay and polarity, then centres the byte's delay on the intersection of
the sixteen slicers' passing windows and each Vref on its own window. A window that touches a
range end is flagged, never centred on.

The lane bench closes the same loop in simulation at each corner: it runs the blocks, builds the
link model from them, runs the logic's calibration and training in Icarus on that model, and
puts the codes found into the transistor lane.

## Results

Every figure names the bench that made it. The slicer pair is simulated from its drawn and
extracted layout in every bench, and every other cell from its schematic. The lane is
transistors from the bench clock and the transmit words to rxd, through the channel with its
PRBS15 aggressor. Figures marked model are estimates of the link model, which
assumes 10 ps rms jitter and 2 mV rms noise at 1e-12. A short transient proves no low error rate:
the lane compares the bits that it simulated and no more.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 errors, through channel and aggressor | 0 of 137 bits | 0 of 137 bits | 0 of 138 bits | 0, at least 127 bits | lane |
| Eye height at the far-end pad | 168 mV | 142 mV (unmet) | 180 mV | 170 mV at slow | lane |
| Eye width at the far-end pad | 0.709 UI | 0.587 UI (unmet) | 0.801 UI | 0.65 UI at slow | lane |
| Energy, data path, termination, clocks and one eighth of the strobe path | 7.21 pJ/bit | 6.71 pJ/bit | 7.89 pJ/bit | 26 pJ/bit at tt (stretch 13) | lane |
| Model eye height against the lane's, same bits | 5.3% | 18.6% | 3.4% | 20% | lane and model |
| Trained codes: drive, strobe code and polarity, Vref rise and fall (DQ 0) | 44; 167, 0; 40, 39 | 52; 54, 0; 48, 48 | 37; 136, 0; 38, 39 |  | lane (logic on the model) |
| Estimated margin at 1e-12, worst slicer of the byte | | 0.189 UI (unmet), 85.5 mV | | 0.25 UI and 60 mV at slow | model |
| Worst-case eye at the far-end pad (peak distortion) | | 87 mV, 0.594 UI | | | model |
| Calibrated swing into 50 ohm (drive code) | 391.7 mV (44) | 399.0 mV (52) | 392.6 mV (37) | 400 mV within 8% | swing |
| Level asymmetry against VDDQ - 200 mV | 8.3 mV | 1.0 mV | 7.4 mV | 20 mV | swing |
| Far-end termination, enabled, pad at VDDQ - 200 mV | 50.0 ohm | 58.4 ohm | 49.5 ohm | 41 to 62 ohm | termination |
| Termination leakage, disabled, pad at VSS | 0.4 nA | 1.3 nA | 0.6 nA | 1 uA | termination |
| Strobe delay step, largest | 6.15 ps | 7.39 ps | 5.20 ps | 25 ps | strobe |
| Strobe delay step, smallest | 2.81 ps | 4.65 ps | 2.43 ps | 0 ps (monotonic) | strobe |
| Strobe delay range, one polarity | 1628 ps | 2091 ps | 1306 ps | 700 ps (1260 ps for one UI and a window) | strobe |
| Strobe clock duty at the slicers, every code and polarity | 52.4 to 52.7% | 53.3 to 53.7% | 50.7 to 51.0% | 40 to 60% | strobe |
| Runts in the code walk (clk, clk_b, strobe dividers) | 0 | 0 | 0 | 0 | strobe |
| Strobe edge change over the period before the measured one, every code, largest | 5.8 ps | 10.2 ps | 1.7 ps |  | strobe |
| Measured strobe period after its write, earliest | 2.13 ns | 2.13 ns | 2.13 ns | 2.1 ns | strobe |
| Short strobe table against the walk of every code, largest difference | 1.44 ps | 1.52 ps | 1.68 ps | 5 ps | strobe |
| Slicer pair clock charge on clk and clk_b, drawn pair's extraction | 28.26, 27.85 fF | 27.61, 27.24 fF | 28.61, 28.15 fF | | strobe, lane, model |
| Stated model against the lane's own: strobe table, taps, aperture centres, pulse; trained delay and Vrefs | 0.0005 ps, 0 mV, 0 ps, 0.00004 mV; 0 ps, 0 mV | the same | the same | 0.1 ps, 0.1 mV, 0.1 ps, 0.1 mV; 0 ps, 0 mV | lane |
| Slicer offset at the pad after training, worse slicer, tight-tolerance runs | 1.08 to 4.01 mV in 10 of 10 samples | | | 12 mV | offset (10 mismatch samples) |
| Vref creep after the flip, not in the offset | 1.03 to 1.21 mV | | | | offset |
| Serializer input-to-select margin | 289 ps | 231 ps | 223 ps | 150 ps | serializer_timing |
| Serializer output UI error | 0.67% | 1.17% | 1.22% | 2% | serializer_timing |
| Serial bits wrong, 26 words launched 0.3 to 3.3 ns after the ck200 fall (ten at 1.8 ns, sixteen swept) | 0 of 208 | 0 of 208 | 0 of 208 | 0 | serializer_timing |
| Deserializer setup, 10 mV at the slicer | 298 ps | 188 ps | 379 ps | 150 ps | deserializer_timing |
| Deserializer hold, 10 mV at the slicer | 277 ps | 377 ps | 204 ps | 150 ps | deserializer_timing |
| Dividers out of phase after reset | 0 of 5 | 0 of 5 | 0 of 5 | 0 | dividers |
| ck800 duty error | 0.09% | 0.57% | 0.11% | 2% | dividers |
| Vref ladder current | 77 uA | 64 uA | 94 uA | 100 uA | vref_taps |
| Logic bench: cases failed, DQ trained, failing calibration flagged, unknown outputs after reset | 0, 8, 1, 0 | | | 0, 8, 1, 0 | logic (tt, slow and fast models) |
| Smallest margin at the logic's trained point (model) | 0.431 UI, 51.7 mV | 0.188 UI, 85.1 mV | 0.528 UI, 57.4 mV | | logic |
| Margin scan window about the slow trained point (DQ 7 fall), passing codes through it, delay and Vref | | 16 of 16, 38 | | | logic (scan on the model) |

Every figure above is from the closing CI run, `.ci/run` on a clean clone of commit 042fd17
with an empty HOME, as are the Vref taps (20 and 528 mV below VDDQ scaled to 1.8 V, 4 mV steps)
and the pad capacitance (250 fF). The other seven slicer pairs of the byte load the strobe clock
as their clock pins' charge, because ngspice's netlist expansion grows with the square of the
device count. The strobe, lane and model benches each measure that charge first, with the slicer
bench's deck on the drawn pair's extraction at their own corner. The strobe bench walks every
code in three segments side by side under KLU. Each write is held 2.7 strobe periods (3.375 ns)
and each code is measured on the last full period of its hold, at least 2.1 ns after its write.
The lane and the model each walk a short strobe table of their own: the 22 taps at both
polarities and every weight of one even and one odd interval, each profile applied to the
intervals of its kind. The strobe bench builds the same table from its own walk and holds it
within 5 ps of the walk at every code (row strobe_short_table). The logic, offset and margin scan
benches train on the stated models in `murva/stated`, which `make stated` makes from the model
bench on a committed tree, and the lane holds them to the model it builds at its corner (rows
stated_*). The worst slicer at the logic's trained point has 51.7 mV of vertical margin on the tt
model and 85.1 mV on the slow one, where the margin rows are set.

![Far-end eyes of the lane](doc/eyes.png)

![Statistical eye of the model at slow](doc/margin_slow.png)

![Channel loss and crosstalk](doc/channel_loss.png)

![Margin scan at slow on the model](doc/margin_scan_slow.png)

![Training trace on the tt model](doc/training_trace.png)

The eyes are drawn by `murva/plot_eye.py` from the lane folders of the CI run of 2f6eba2, and the
statistical eye by `murva/plot_margin.py` from that run's model bench parameters at slow. The
margin map is the whole map of `make margin-map` on f37e224 (`murva/plot_scan.py`): the slicer
with the least time margin at slow, every Vref code against every delay code at 128 bits a point,
with the model's 1e-12 contour and the trained point. The training trace (`make trace-plot`,
`murva/plot_trace.py`) gives the codes against time of the good tt case of the logic bench run of
2de6271. CI's logic bench scans a window of 16 delay codes by 48 Vref codes about the trained
point and judges it against the model in the same way.

The channel is the project's own RLGC model: 5.0 dB of loss and -30.0 dB of far-end crosstalk at
800 MHz between 50 ohm ports, 50 ohm and 500 ps within 3% from 10 MHz to 1.6 GHz
(``tests/test_channel.py``, ngspice .ac). Because 5 dB at 800 MHz on a 500 ps line with a physical
internal inductance needs 56.5 ohm of series resistance, the line behaves as an RC line at low
frequency, and with the open near end of the current driver its ISI spans several UI. That costs
the lane about 40 mV of eye at slow, and the slow eye rows are not met (doc/design_notes.rst,
Lane).

What is not met or not built yet is listed in `signoff/pending`, with the best figure and the
attempts. The reset release in the transistor lane is still a pair of bench flops, because the
lane does not co-simulate the RTL.

## Drawn slicer pair

The slicer pair (two StrongARMs with their SR latches and retiming latches, 84 devices) is drawn
in Magic by `layout/slicer_pair.tcl`. Each input pair is a common-centroid quad with dummies, the
rise and fall halves are mirror images, clk and clk_b carry equal wiring, and din and the two
Vrefs run between VSS shields away from the clocks. Its own configuration,
`signoff/slicer_pair.toml`, holds the locked decision row and checks DRC (Magic and the kit's
KLayout deck), LVS and the planted layout fault (a missing via in one input quad).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Decision, 10 mV at the pad, extracted | 327.2 ps | 435.9 ps | 245.3 ps | 475 ps |
| Decision, 10 mV at the pad, schematic | 198.6 ps | 260.8 ps | 151.5 ps | |
| Area, wiring capacitance | 980.3 um2, 161.5 fF | | | |

The extracted figures are from `signoff sim signoff/slicer_pair.toml slicer` at each corner, the
schematic ones from the same bench with `--schematic`, and area and wiring from `signoff run
signoff/slicer_pair.toml --only drc,lvs,pex,faults`. Each StrongARM output carries 5.3 to 5.4 fF
of wiring and each input-pair drain 4.9 fF, above the 3 fF and 1.5 fF aimed at (listed in
`signoff/pending`), and that wiring is most of the difference from the schematic.

![Drawn slicer pair](doc/slicer_pair_layout.png)

## Logic flow

`make flow` takes the byte's RTL at TAPS 22 through the kit's stock OpenROAD flow on sky130hd
(flow/, doc/logic.rst), with the slow and fast Liberty corners in one session and a 5% derate.
Every port delay but txd's counts from the mean clock arrival at the byte's registers, through a
reference register once the clock tree is built. txd counts from the ck200 edge at the port,
because the serializer muxes take ck200 ahead of the logic's tree (doc/logic.rst). The command
bench `flow` runs it and reads the figures from the flow's reports.

| Figure | slow | fast | Limit |
|---|---|---|---|
| Worst setup slack | 0.313 ns | 1.668 ns | 0 ns |
| Worst hold slack | 0.280 ns | 0.108 ns | 0 ns |
| txd setup and hold slack | 0.360 ns, 1.886 ns | 2.130 ns, 0.466 ns | 0 ns |
| Derate as applied by the timer, late and early | 5.00%, 5.00% | | 5% |
| Detailed-routing DRC and antenna violations | 0 (0 DRC, 0 antenna nets) | | 0 |
| Standard cells without fill, tap cells among them | 32,453, 8,909 | | |
| Cell area, core area (35% utilization) | 278,147 um2, 667,765 um2 | | |
| CPU and wall time, two threads | 40.6 CPU minutes, 22.9 minutes | | |

The figures are from the flow bench of the closing CI run (042fd17). Detailed routing takes
31.1 of the 40.6 CPU minutes and global routing with its timing repair 3.9. The detailed router
takes the access points that the global route step stored, and the antenna repair after
global routing inserts diodes at 70% of each limit, so the second route after the repair that
follows detailed routing covers a few nets. The core is drawn at 35% utilization instead of
40%, which costs 14% of core area and saves about 5% of the flow's CPU (doc/design_notes.rst,
Logic). The word alignment search registers the searched DQ's word and its reference ahead of
the compare, which took setup at slow from -1.315 ns (CI run of c47c008) to 0.467 ns (flow
bench on e3d6e43, where the worst path at slow was a PRBS checker's error count). The flow's
own `make lvs` fails as installed and is left out; LVS of a drawn block goes through Magic and
Netgen.

## CPU time

Every simulator of a CI run, ngspice, Icarus or an OpenROAD thread, first takes a core from one
pool of as many tokens as the machine has cores (`murva/cores.py`). signoff's own ngspice runs
lease one from their init line (`bin/murva-core-lease`), and the command benches hold one around
each run that they start, the flow one for each of its threads. signoff can therefore start every
run at once (`-j 48`) without more simulators running than there are cores. The queue serves the
lanes, the model, the strobe walk, the logic and the flow first, because theirs are the longest
chains, then signoff's decks, the tests and the drawn pair, and last the offset samples, which no
other run waits for. A run's time-out counts its wait for a core, so `patience = 3`.

Benches share no results and write no cache. Every figure that a bench prints comes from runs
that it made in its own folder, so a fault's rerun always simulates. The lane and the model bench
therefore make the same block runs at slow, each its own, and the lane, the model and the strobe
bench each walk the strobe path: the strobe bench every code, the other two the short table. CI
needs 8 cores. CI runs the tests and `signoff/slicer_pair.toml` beside the models configuration, with
MURVA_WORKERS = 6, MURVA_LOGIC_JOBS = 3 and MURVA_FLOW_CORES = 2, and stops sign-off 117 minutes
after its start, because a run past 120 minutes does not land.

The closing CI run (`.ci/run` on a clean clone of 042fd17 with an empty HOME, under
`/usr/bin/time`) took 43.1 minutes of wall time and 289.5 CPU minutes, user and system of the
whole run, inside the plan's 60 minutes and 360 CPU minutes but over its 30-minute aim. It ended
in SIGNOFF OPEN, every miss on the pending list, with `make test` (709 tests) and the drawn
pair's configuration passed. signoff's run time report gives these CPU minutes for each bench and
corner, beside the run of bf9e9b2 and the plan's budget, which is stated at that run's host:

| Bench, CPU minutes | tt | slow | fast | bf9e9b2, all corners | Plan |
|---|---|---|---|---|---|
| strobe (its own walk of every code, three segments) | 38.4 | 38.3 | 41.1 | 67.3 (two segments, 2.25 ns hold) | 100 |
| lane (its own block runs and short table, two trainings, the lane) | 22.9 | 21.2 | 26.9 | 40.2 | 70 |
| model (its own block runs and short table) | | 12.9 | | 2.5 | 11 |
| flow (two threads, 22.9 minutes of wall time) | 40.6 | | | 36.6 | 37 |
| offset (ten samples) | 23.7 | | | 24.7 | 25 |
| logic (three simulations at once) | 4.3 | | | 4.3 | 8 |
| deserializer_timing | 1.5 | 1.5 | 1.6 | 4.2 | |
| serializer_timing (ten words and sixteen swept launches) | 1.5 | 1.4 | 1.6 | 1.6 | |
| swing | 0.36 | 0.34 | 0.37 | 1.2 | |
| dividers | 0.23 | 0.20 | 0.21 | 0.6 | |
| vref_taps | 0.20 | 0.15 | 0.16 | 0.6 | |
| termination | 0.01 | 0.01 | 0.01 | 0.03 | |
| pad_cap | 0.01 | | | 0.01 | |
| fault checker_zero_history (logic) | 4.5 | | | 4.1 | |
| fault divider_reset_gate (dividers) | 0.19 | 0.20 | 0.21 | 0.6 | |
| fault termination_length (termination) | 0.01 | 0.01 | 0.01 | 0.03 | |
| all runs | 286.7 | | | 188.3 | 270 |

This host ran the benches that did not change at about the speed of bf9e9b2's (offset 23.7
against 24.7, deserializer_timing 4.6 against 4.2, the logic fault 4.5 against 4.1). The closing run of
e44935a, on a host where they took 2.6 to 3.6 times their CPU, needed 99.4 minutes and 668 CPU
minutes, and that risk is listed in `signoff/pending` (ci_budget). The serializer_timing bench
now simulates 26 words and a short run that finds the ck200 edge, where it simulated 10, and
costs about three times its earlier CPU. Measured as it ran, the run needs 8 cores: its 290 CPU
minutes alone fill 36 minutes of eight cores, and on 2 cores it would not finish within 120
minutes.

A command bench gives its own CPU time and its children's, and a deck its simulator's run time
less its wait for a core (`python3 -m murva.usage report build/signoff/murva`, which CI prints
and which fails on a run without its time). The whole run's CPU is printed last, from the shell's
own count of every process that it waited for.

The same simulations do not cost the same from run to run, because the CPU time of every
process grows with the load on the host and with the host itself. The strobe walk is 1281 ns a
corner in three segments, where it was 888 ns in two: every code is held 2.7 strobe periods in
place of 1.8, and the 22 taps are walked at polarity 1 too. Each of the lane and the model walks
its short table of 320 ns and makes its own block runs, where the lane and the model read the
strobe bench's walk and the model read the lane's block runs.

## Crossed corners

The locked corners pair ss with 100 C and ff with -40 C. The short benches also run once, outside
CI, at the crossings that the specification's supply and temperature ranges allow, from their
own configuration in `benches/crossed/crossed.toml`:

| Corner | Process | VDD, VDDQ | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 100 C | low |
| ss_rc_low | ss | 1.71 V | 100 C | low |
| ff_rc_high | ff | 1.89 V | -40 C | high |
| tt_res_high_cold (swing only) | tt | 1.8 V | -40 C | high |
| tt_res_low_hot (swing only) | tt | 1.8 V | 100 C | low |

`make -j2 crossed` runs them (54 runs, about 14 minutes on two cores) and
`benches/crossed/compare.py` holds each figure against the rows that apply at every corner and
the leaf-cell targets of the architecture. The last run is in `benches/crossed/results.csv`,
failures included. Three crossings found faults that are now fixed: the termination enable
leaked 20 uA at ff and 100 C, serializer_final's rise and fall delays were 11 ps apart at ss and
-40 C, and Vref settled 7.7 mV short at ss and -40 C. The deserializer_timing and slicer_decision runs in that file are on the drawn slicer pair's
extraction, the vref_taps runs from after the vref_select change, and the rest from the run
before it (no other crossed bench contains vref_select or the slicer pair). The misses left,
all listed in `signoff/pending`, are the pad edges at ff with high resistors, the same as at
fast, the deserializer setup at ss and -40 C (142 ps against 150 ps), where the drawn pair
decides in 470 ps, and the strobe clock at ss, 1.71 V and -40 C. There the strobe clock stops a
few periods after DQS starts, at mid-range delay codes as well as the upper ones, so the lane
receives no data at that crossing.

## Spot check of the margin scan

The margin scan counts errors on the link model, so `make spot-check` puts four of its points
into the transistor lane, outside CI. It runs the scan on the tt model for the rise slicer of DQ 0
(`benches/logic/run.py --scan tt --dq 0 --edge rise`, 128 bits a point) and takes the points with
no error as the passing region. About the scan's trained point we take the largest box whose
half-extents are k times the distance to the last passing code along the trained row and column,
in each of the four directions, with k in steps of 1/64 up to 1 and every scanned point in the box
passing (`murva/spot.py`). The box's corners go to the lane at tt from their own configuration
(`benches/spot/spot.toml`). The blocks and the training run once, and the four lane decks run side
by side with the strobe delay and the rise slicer's Vref at the corner's codes and every other code
as trained on the lane's own blocks. Errors are counted on each slicer's own bits (rxd 7 to 4 from
the rise slicer, 3 to 0 from the fall slicer), and a point passes when the scanned slicer has none.

The last run is in `benches/spot/results.csv` (one whole `make spot-check` at tt, 45 minutes on
four cores). The scan trained to delay 177 and Vref 43, and the box has k = 48/64. The lane trained
on its own blocks to delay 176 and Vref 40, because the scan's stated model then was the one from
the schematic slicer pair. `make stated` has since renewed the stated models from the drawn pair's
extraction, and the spot check was not rerun on them.

| Corner (delay, Vref code) | Model error probability, stated tt | Same, lane's own blocks | Scan errors | Lane errors, rise slicer | Lane errors, fall slicer | Passed |
|---|---|---|---|---|---|---|
| 147, 33 | 1.7e-11 | 8.7e-18 | 0 of 128 | 0 of 68 | 0 of 69 | yes |
| 147, 52 | 6.2e-4 | 5.7e-3 | 0 of 128 | 0 of 68 | 0 of 69 | yes |
| 213, 33 | 1.7e-22 | 2.6e-18 | 0 of 128 | 0 of 68 | 0 of 69 | yes |
| 213, 52 | 5.9e-4 | 4.3e-3 | 0 of 128 | 10 of 68 (missed) | 0 of 69 | no |

The late corner with the deep threshold misses: every wrong bit is a 0 read as 1, and the lane's
rate there (0.15) is what its own model gives about 7 delay codes (34 ps) later or 7 Vref codes
(28 mV) deeper. The miss is listed in `signoff/pending`. A lane compares only 68 bits a slicer, so
the three passing corners show no low error rate. The model's figures assume 10 ps rms jitter and
2 mV rms noise, which the transistor lane does not have.

## Set-up and use

On a fresh machine with the kit under `$PDK_ROOT` and ngspice, xschem, Magic, Icarus Verilog 13
and `signoff` on the path, two commands build and check the design. Each installs the Python
packages that it needs (numpy, scipy, matplotlib, pytest, cocotb) before it runs.

```
make lane    # the whole transistor lane at typical, through signoff sim
make test    # the project's tests (pytest)
```

| Command | What it does |
|---|---|
| `make lane` | block runs, link model, the logic's training on it and the transistor lane at typical |
| `make test` | netlist content, channel, PRBS, measurements, model, logic runner, strobe walk, offset |
| `make logic` | the byte's RTL in Icarus (cocotb) around the link model at tt, slow and fast |
| `make stated` | the model bench at tt, slow and fast, kept as the stated figures in murva/stated |
| `make -j2 crossed` | the short benches at the crossed corners, outside CI (benches/crossed) |
| `make spot-check` | the margin scan at tt and the transistor lane at four of its points, outside CI (benches/spot) |
| `make margin-map` | the whole margin map of the slicer with the least time margin at slow, judged against the model, into benches/logic/margin_map_slow.json and doc/margin_scan_slow.png, outside CI |
| `make margin-scan-plot` | a plot of the logic bench's scan window next to its run folder |
| `make trace-plot` | doc/training_trace.png from the last `make logic` |
| `make strobe-solver` | the strobe walk's first and last segments under the Sparse and KLU solvers at slow and fast, into benches/strobe_solver/results.csv, outside CI |
| `make strobe-source` | the strobe walk's first and last segments with DQS through the channel and from its captured far-end pads at slow and fast, into benches/strobe_source/results.csv, outside CI |
| `make strobe-hold` | a stretch of the strobe walk across two tap boundaries and the polarity write at the walk's own hold and at twice it, at slow and fast, into benches/strobe_hold/results.csv, outside CI |
| `make flow` | the byte's RTL through the stock OpenROAD flow on sky130hd into build/flow (FLOW_WORK moves it), outside `make all` |
| `make layout` | the slicer pair drawn in Magic (layout/slicer_pair.tcl) into build/layout/slicer_pair.gds |
| `make layout-plot` | doc/slicer_pair_layout.png from that GDS |
| `signoff run signoff/murva.toml` | every bench at every corner against the specification's limits |
| `signoff run signoff/slicer_pair.toml` | DRC, LVS and extraction of the drawn slicer pair, and its decision bench on the extraction |

`signoff` is the project's sign-off tool, and the project needs it. Only its last line
`SIGNOFF PASS` means signed off. Rows that are not met yet are listed, with their reason and best
figure, in `signoff/pending`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic and symbol per leaf cell |
| spice/ | the levels above the leaves: clocking, tx_slice, strobe_tx, rx_slice, strobe_rx, calibration |
| rtl/ | the byte's logic in SystemVerilog (doc/logic.rst) |
| flow/ | settings, constraints and the corner report step of the logic's stock OpenROAD flow |
| layout/ | the slicer pair's Magic script and its plot script |
| benches/ | ngspice decks and Python command benches (lane, model, strobe, offset); unit benches under benches/cells; the logic's cocotb bench under benches/logic; crossed corners under benches/crossed; the scan's spot check under benches/spot |
| murva/ | Python: channel, bench sources, strobe path, block runs, link model (doc/link_model.rst), the logic's training runner, lane deck and measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| bin/ | `murva-core-lease`, which signoff's ngspice runs call from their init line to take a core of CI's pool |
| doc/ | design review, design notes, link model, logic, plots |
| tests/ | pytest tests; test inputs in tests/cases; planted faults in tests/faults |
