Byte logic
==========

The logic of the byte is synthesisable SystemVerilog under ``rtl/``, one module a file. It runs
on ck100 and ck200, and the receive side runs on strobe/4 up to its FIFOs. Every reset asserts
asynchronously and releases through two flops of its own clock. The code stays within what
Icarus 13 (``-g2012``) and Yosys's ``read_slang`` both accept, because the same files go through
the stock OpenROAD flow.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Function
   * - murva_byte
     - top: eight DQ and the strobe around one sequencer, parameter TAPS
   * - registers
     - register port, settings, time-out limits, status, held flags, error counts
   * - sequencer
     - reset, calibration, training, word alignment and mission, each step with its own time-out
   * - calibration
     - two-pass code search against the comparator, inputs swapped in the second pass
   * - strobe_control
     - delay code decoder and the write sequence to the strobe lines
   * - eye_training
     - coarse search, delay sweeps and Vref sweep of the byte
   * - prbs_generator, prbs_checker
     - PRBS7 or PRBS15, sixteen bits a clock out, eight bits a clock checked per slicer
   * - serializer
     - 16:8 from ck100 to txd at ck200 for every DQ, and the DQS pattern
   * - deserializer, receive_fifo
     - rxd pairs at strobe/4 into 16-bit words at ck100, one FIFO per DQ with one shared start
   * - word_alignment
     - bit and word alignment against the transmitted PRBS15
   * - margin_scan
     - error map of one slicer over every Vref and delay code, with a four-entry result FIFO
   * - synchronizer, reset_sync
     - two-flop synchroniser and reset release

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 28 10 12 50

   * - Port
     - Direction
     - Clock
     - Description
   * - ck100, ck200, rst_n
     - in
     -
     - word and transmit clocks, asynchronous reset
   * - reg_address[7:0], reg_write, reg_write_data[15:0]
     - in
     - ck100
     - register port, written when reg_write is high
   * - reg_read_data[15:0]
     - out
     - ck100
     - the register at reg_address, one clock later
   * - tx_word[8][15:0], rx_word[8][15:0], rx_valid
     - in, out
     - ck100
     - core words in mission, bit 0 first in time
   * - trained, error
     - out
     - ck100
     - mission reached; a flag is held
   * - txd[8][7:0], dqs_txd[7:0]
     - out
     - ck200
     - to the serializer muxes, in their order 0 4 2 6 1 5 3 7; DQS sends 0101
   * - s4_clk, rxd[8][7:0]
     - in
     - strobe/4
     - from the deserializers, in time order rxd 3 7 1 5 2 6 0 4 (rxd 7 to 4 from the rise slicer)
   * - vref_code_rise[8][6:0], vref_code_fall[8][6:0]
     - out
     - static
     - Vref taps of each DQ's two slicers
   * - drive_code[5:0], cal_en, cal_swap, cal_clk
     - out
     - ck100
     - driver legs, replica enable, comparator input swap and clock
   * - cal_high
     - in
     - async
     - comparator decision, synchronised before use
   * - sel_even, sel_odd [SELECTORS-1:0], wb[15:0], pol
     - out
     - static
     - strobe tap selectors, mixer weights, polarity
   * - strobe_rst_n
     - out
     - ck100
     - holds the strobe dividers in reset

Registers
---------

Limits count in units of 256 ck100 cycles. Flags are held until a 1 is written to them.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Address
     - Name
     - Contents
   * - 0x00
     - control
     - bit 0 start, bit 1 apply the manual delay, bit 2 count checker errors in mission, bit 3 clear the counts
   * - 0x01
     - status
     - step (0 idle, 1 reset, 2 calibration, 3 training, 4 alignment, 5 mission, 6 stopped), busy, finished
   * - 0x02
     - flags
     - time-outs of reset, calibration, training and alignment (bits 0 to 3), cal_fail, coarse_fail,
       delay_window_end, vref_window_end, final_fail, align_fail, align_skew (bits 4 to 10)
   * - 0x03
     - trained
     - DQ whose two slicers pass at the trained point
   * - 0x04, 0x05
     - drive code, flips
     - calibrated code; last code below the target in the direct and the swapped pass
   * - 0x06
     - delay code
     - {polarity, interval, field} applied to the strobe
   * - 0x07, 0x08
     - window
     - first and last code of the delay window centred on
   * - 0x09, 0x0a, 0x0b
     - Vref edge, dead, underflow
     - slicers whose Vref window touches a range end; slicers passing at no coarse point; FIFO underflow
   * - 0x10
     - manual delay
     - delay code used at reset and by control bit 1
   * - 0x11 to 0x14
     - limits
     - reset 4, calibration 64, training 1024, alignment 32 (defaults)
   * - 0x15 to 0x17
     - settling
     - clocks after a strobe write 8, after a Vref write 15, before a comparator decision 4
   * - 0x18, 0x19
     - coarse search
     - first delay code 0, codes in a quarter UI 24
   * - 0x1a, 0x1b
     - shortest windows
     - delay window 8 codes, Vref window 4 codes; shorter runs are never centred on
   * - 0x20 + slicer
     - Vref
     - trained Vref code, slicer = 2 x DQ + edge (edge 0 rise, 1 fall)
   * - 0x30 + slicer
     - error count
     - checker errors counted in mission
   * - 0x40 + DQ
     - alignment
     - word delay (bits 7:4) and bit shift (bits 3:0)
   * - 0x50
     - scan control
     - write: bit 0 start, bit 1 stop; read: bit 0 busy, bit 1 done, bit 2 refused, bit 3 stalled,
       bits 6:4 results waiting
   * - 0x51
     - scan slicer
     - slicer scanned, 2 x DQ + edge (0)
   * - 0x52
     - scan words
     - words counted a point, 8 bits of the slicer each (16)
   * - 0x53, 0x54
     - scan delay range
     - first and last delay code (0, 335)
   * - 0x55, 0x56
     - scan Vref range
     - first and last Vref code (0, 127)
   * - 0x57
     - scan saved code
     - {polarity, delay code} saved at the start and written back at the end
   * - 0x58
     - scan point
     - delay code (bits 15:7) and Vref code (bits 6:0) of the oldest result
   * - 0x59
     - scan errors
     - bit 15 a result is waiting, bits 9:0 its error count (saturating at 1023); a write drops it

Calibration
-----------

The replica is enabled and the code steps up from 0, one comparator decision at a time, until
the decision says that CAL is below the target. The last code above it plus a half is the pass's
threshold. The second pass does the same with the comparator inputs swapped and its output
inverted. The result is the mean of the two thresholds rounded to the nearer code, so the
comparator's offset cancels. A pass that finds no flip, or a result at code 63, sets cal_fail.

Strobe writes
-------------

Every delay or polarity write first takes strobe_rst_n low, which holds the strobe dividers and
both sides of every receive FIFO in reset. Then the lines move one at a time, once a clock: the
polarity, then a selector only after the weights have left its tap (wb all zero before the odd
selector moves, all ones before the even one), then the final weights. A step to the next code
across a tap boundary is therefore two writes. After the last write the reset is held for the
settling time and released. The FIFOs start writing two strobe/4 edges after the release, and all
eight reads start together from one synchronised enable once two pairs are written.

Eye training
------------

Each point counts checker errors over 256 bits of every DQ (16 words, 128 bits a slicer). It
starts two words after the FIFOs restart from a delay write, and no sooner than the Vref settling
time (150 ns) after a Vref write. Each slicer has its own self-synchronising checker on its own
bits, because every other bit of a PRBS is the same PRBS. A history of all zeros counts as an
error, so a stuck-low DQ never passes.

1. Coarse search: every eighth Vref code (4, 12 to 124) at four delay codes a quarter UI apart,
   at both polarities. The polarity and delay whose worst slicer has the longest run of passing
   Vref codes win, and each slicer starts at the centre of its own run there.
2. Delay sweep over every code of that polarity. The longest run of codes at which all sixteen
   slicers pass, that touches neither range end and is at least the shortest delay window long,
   is centred on.
3. Vref sweep of all 128 codes on every slicer at once, at that delay. Each slicer is centred on
   its longest run of passing codes that is at least the shortest Vref window long.
4. A second delay sweep at the centred Vref codes gives the final delay.
5. The final point is measured once more, and each DQ whose two slicers pass is marked trained.

A delay window touching a range end is never centred on, and if no other exists the training
stops with delay_window_end. The shortest windows keep out runs of lucky passes where the error
rate is near 1e-3, which pass 256 bits often enough to form runs of a few codes at an eye edge. A Vref run touching code 0 or 127 stops it with vref_window_end. The
polarity is chosen by the coarse search only and the sweeps never change it.

Word alignment
--------------

After training every DQ sends the same PRBS15. Each DQ's received stream is compared with the
words sent, at every bit shift of a 32-bit window and every word delay from 0 to 15, four words a
candidate. A DQ that matches nowhere sets align_fail, and DQ matching at different word delays
set align_skew, which is what a FIFO starting a word late looks like.

Margin scan
-----------

The margin scan maps the errors of one slicer over a rectangle of Vref codes and strobe delay
codes at the trained polarity, by default every Vref code (0 to 127) against every delay code
(0 to 335). A write of 1 to 0x50 starts it in mission. In any other step, or when a first code
is above its last, the start is refused and status bit refused is set. During the scan every DQ
sends its training PRBS7 in place of the core words, rx_valid stays low, the mission error counts
stop and the manual delay load is ignored. The scanned slicer's Vref line follows the scan, and
the other fifteen keep their trained codes.

Delay is the outer loop. Each delay code starts with a write through strobe_control, so the
dividers and both sides of every FIFO are held in reset while the lines move and a tap boundary
is crossed in two writes, as in training. The Vref codes of that delay then follow one by one. A
point is counted under the rules of training: no sooner than two words after the FIFOs restart
and vref_settle clocks (150 ns) after the Vref write. Its error count is the checker's errors of
the scanned slicer summed over the set number of words, 16 words (128 bits of the slicer) by
default, and saturates at 1023.

Each point goes into a four-entry FIFO as {delay code, Vref code, errors}. The oldest entry is
read at 0x58 and 0x59 and dropped by a write to 0x59, because the register port has no read
strobe. A full FIFO holds the scan before its next point, so no point is ever lost, and status
bit stalled shows that it waited. After the last point, or on a write of 2 to 0x50, the saved
delay code is written back and the Vref line is returned to the trained code. Once the FIFOs
have restarted and the Vref has settled, busy falls, done is set and the byte is back in
mission. A start of the sequencer during a scan ends the scan at once, since training reloads
every code.

A point costs about 33 clocks (331 ns with the delay writes), so the whole map of 43008 points
is 14.2 ms of simulated time. The block is 243 flops after Yosys (``proc; opt; techmap``), 104 of
them the FIFO.

Testbench
---------

``benches/logic/run.py`` is the command bench ``logic``. It compiles the RTL and
``benches/logic/tb_byte.sv`` with TAPS from ``murva.strobe`` and runs the cocotb cases in
``benches/logic/test_byte.py`` one after the other in Icarus. The plant is the link model
(``murva/model.py``), and at each corner it is ``model.stated(corner)``:

- The comparator compares ``link.cal_pin_voltage(code)`` with ``params.target`` with an offset of
  +4 mV at its own inputs, so the swap inverts it, and answers 2 ns after cal_clk rises.
- Each slicer decides each bit from ``link.error_map`` at its Vref code and the strobe delay code
  and polarity. A bit is wrong with that probability, drawn from a numpy Generator with a fixed
  seed. The plant works on words: rxd carries the txd bits of three ck200 cycles earlier, one bit
  later at polarity 1, and the first two words after the dividers start are random.
- The bench sets the coarse step to a quarter UI and the shortest delay window to an eighth of a
  UI, from the mean step of ``params.strobe_delay``.
- The strobe dividers stop while strobe_rst_n is low and start glitch-free two strobe/4 edges
  after it rises. strobe/4 runs at the ck200 rate 1.2 ns after it.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Pass when
   * - good_tt, good_slow, good_fast
     - no flag; drive code equal to the search worked out from the model; all DQ trained; every
       slicer's estimated error rate at the trained point at most 1e-12; mission words come back
       at one latency; no rule broken
   * - cal_fail
     - replica current halved: cal_fail is set and the sequencer stops
   * - stuck_low
     - DQ 3 reads 0: coarse_fail is set and exactly DQ 3's two slicers are marked dead
   * - fifo_word_apart
     - DQ 5 arrives one FIFO word late: align_skew is set
   * - window_end
     - the fast model behind a delay line half a UI long laid across a window edge:
       delay_window_end is set
   * - decoder
     - every code written through the register port gives ``strobe_controls(code)`` on the lines
   * - timeouts
     - dividers that never start, then a calibration limit of 256 clocks, then a training limit of
       512 clocks: each sets its own time-out flag alone and stops the byte
   * - reset
     - no output X or Z after reset (Icarus starts every flop at X)
   * - scan_slow
     - the margin scan of the slicer with the least time margin at the trained point, on the slow
       model, judged as below

On every change of the strobe lines the bench checks that the dividers and both FIFO sides are
held (S2) and that a selector moves only while its weights are zero and alone (R8). It also
checks that counting, of training or of the scan, never starts before the last random word after
a restart, and that the transmitted streams keep the PRBS7 recurrence. The good tt case writes
the codes against time to ``trace.csv`` in its run folder.

The bench runs up to three simulations at once (``MURVA_LOGIC_JOBS`` sets fewer). The scan is
split into three delay ranges (0 to 111, 112 to 223, 224 to 335), each in its own simulation
that calibrates and trains the byte from the same seed and then scans its range through the
register port. The parts must reach the same drive code, trained point and slicer. The scanned
slicer is the one with the least time margin at 1e-12 at the trained point in the model, because
time is the tighter axis at slow. The map is judged against the model's error map of the same
slicer and polarity at the calibrated drive code:

- every point of the 336 x 128 is present exactly once (``murva.scan_map.read``)
- the trained point passes
- every point of the model's 1e-12 region through the trained point lies in the passing piece
  (eight-connected) that holds the trained point
- no point passes where the model's rate is 0.2 or more, and none fails where it is below 1e-12
- the scan ends with done and neither refused nor busy, the trained delay code, polarity and Vref
  lines are back, the byte is in mission and the mission words come back at the latency found
  before the scan
- no S2, R8 or early-count violation

The passing region of a scan over 336 codes is not one piece. Every other bit of a PRBS is the
same PRBS, so a slicer's checker also passes one UI either side of the trained eye, and lucky
passes at the edges form small islands. The judgement therefore asks for the piece through the
trained point and checks it against the model's contour. The map goes to ``scan_slow`` in the
run folder as ``margin_scan.csv`` and ``margin_scan.json``, and ``make margin-scan-plot`` draws
it over the model's 1e-12 contour into ``doc/margin_scan_slow.png`` (``SCAN_RUN`` names another
run folder).

One scan alone runs with

.. code-block:: sh

   python3 benches/logic/run.py --scan CORNER --dq N --edge rise|fall --out DIR [--jobs 1..3] [--words N]

It trains on that corner's stated model, scans the slicer in ``--jobs`` delay ranges side by side
and writes the two files into DIR with the same judgement.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - File
     - Contents
   * - margin_scan.csv
     - ``delay_code,vref_code,bits,errors``, one row a point, at the trained polarity
   * - margin_scan.json
     - corner, dq, edge, polarity, trained_delay_code, trained_vref_code, bits_per_point,
       delay_codes, vref_codes, sim_time_us (the scan's simulated time summed over its parts),
       and also training_sim_time_us, drive_code and processes

``murva.training.train(params, folder, seed)`` runs the same good case on the model built from
any Params and raises if the simulation fails or the training flags an error.

Results
-------

From ``signoff sim signoff/murva.toml logic --corner tt`` on the stated models from the drawn
pair's extraction (the bench runs the tt, slow and fast models itself). With two simulations at
once (``MURVA_LOGIC_JOBS=2``) it took 16.5 minutes and 27.8 CPU minutes, most of it the scan.
With the default three it was not timed. Rates and margins are the model's estimates at the
trained point, with its 10 ps rms jitter and 2 mV rms noise.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - drive code
     - 45
     - 53
     - 38
   * - delay code, polarity
     - 176, 0
     - 162, 0
     - 147, 1
   * - DQ trained
     - 8
     - 8
     - 8
   * - largest estimated error rate at a trained point
     - 1e-300
     - 1e-300
     - 1e-300
   * - Vref code against the model's centre, largest
     - 2
     - 1
     - 1
   * - smallest margin at 1e-12, UI and mV
     - 0.421, 49.6
     - 0.238, 110.5
     - 0.519, 61.8

Every case passed (failures 0), the failing calibration was flagged, and no output was unknown
after reset. The cases ran with the 22 taps (336 codes) of the strobe path.

The slow scan took the DQ 7 fall slicer (0.238 UI at its trained point, the least of the
sixteen) at delay code 162, Vref code 51 and polarity 0. All 43008 points came back once and
none was judged a miss. The scan never waited on its FIFO, and each part ended in mission with
the trained codes and the mission latency of 10 words it had before.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Scan figure (slow)
     - Value
   * - points passing 128 bits
     - 5963
   * - the passing piece through the trained point, points
     - 2101
   * - the model's 1e-12 region through the trained point, points
     - 1012
   * - passing delay codes through the trained point, at Vref code 51
     - 56
   * - passing Vref codes through the trained point, at delay code 162
     - 41
   * - simulated time of the scan, three parts
     - 14.2 ms

The passing runs through the trained point include the edge points that pass 128 bits by luck,
so they are wider than the model's 1e-12 opening. ``doc/margin_scan_slow.png`` is drawn from
this run.

.. image:: margin_scan_slow.png

Earlier runs, on the stated models from the schematic pair and the 14-tap strobe path, also
showed that with the planted fault checker_zero_history on a copy the stuck_low case is missed
(failures = 1), and that scratch runs with noise seeds 2 to 4 trained all eight DQ at every
corner. Neither was repeated on the present models.

Stock flow
----------

``make flow`` takes ``rtl/*.sv`` through the stock OpenROAD flow on sky130hd, read by Yosys's
built-in ``read_slang`` (``SYNTH_HDL_FRONTEND = slang``). The flow's settings are in
``flow/config.mk`` and the constraints in ``flow/constraint.sdc``, and the run folder is
``build/flow`` unless ``FLOW_WORK`` names another. The command bench ``flow``
(``benches/flow.py``) runs the same target in its own folder and reads the figures from the
flow's reports with ``murva/flow_report.py``.

The flow times two corners in one session (``CORNERS = slow fast``) with the kit's Liberty at
ss, 100 C, 1.60 V and at ff, -40 C, 1.95 V. Both lie outside the project's slow and fast supplies
(1.71 V and 1.89 V), so they err on the safe side. Synthesis runs with ``-noabc``, because adders
on sky130hd otherwise map to ripple chains, and timing repair aims at 0.1 ns of setup and hold
margin at both corners. ``OR_SEED`` is 1.

Clocks
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Clock
     - Period
     - Relation
   * - ck100
     - 10 ns
     - word clock, from the transmit divider chain
   * - ck200
     - 5 ns
     - edge-aligned with ck100 (the same chain leaves reset on one ck800 edge), timed as synchronous
   * - s4_clk
     - 5 ns
     - strobe/4, asynchronous to both

The uncertainty is 0.1 ns for setup and 0.05 ns for hold on every clock. ``cal_clk`` is a register
output of the calibration state machine that clocks only the comparator outside the logic, so it
is timed as a ck100 output and has no generated clock.

Ports
~~~~~

The far end of every port takes 30% of its clock period (3 ns on ck100, 1.5 ns on ck200 and
s4_clk). Inputs arrive up to that long after the clock edge, and outputs must settle that long
before the capturing edge. The earliest input change is taken at the edge itself, so hold repair
pads the input paths by the clock tree's latency. Inputs are driven by a ``buf_4`` and outputs carry 10 fF.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Ports
     - Clock
     - Budget
   * - reg_address, reg_write, reg_write_data, tx_word
     - ck100
     - input, 3 ns
   * - reg_read_data, rx_word, rx_valid, trained, error, the Vref, drive, calibration and strobe lines
     - ck100
     - output, 3 ns
   * - txd, dqs_txd
     - ck200
     - output, 1.5 ns
   * - rxd
     - s4_clk
     - input, 1.5 ns

Crossings
~~~~~~~~~

Each crossing is bounded to 5 ns, one period of the faster clock, without the clock trees
(``set_max_delay -ignore_clock_latency``, OpenSTA's form of ``-datapath_only``), and has no hold
check. No clock group is set, so any other path between the clocks would be timed as synchronous.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Crossing
     - Exception
     - Why
   * - Gray write pointers into the first synchroniser flops (s4_clk to ck100)
     - 5 ns
     - named from the s4_clk clock, because synthesis merges each pointer's top bit with the binary count
   * - FIFO entries into the read word (s4_clk to ck100)
     - 5 ns
     - an entry is read two ck100 edges after its pointer crosses
   * - fill_done into the shared read start synchroniser (s4_clk to ck100)
     - 5 ns
     -
   * - strobe_rst_n into the write-side reset synchroniser (ck100 to s4_clk)
     - 5 ns
     - asserts asynchronously and is released by the synchroniser
   * - rst_n, cal_high
     - false path
     - each meets a two-flop synchroniser in every domain that uses it

Every path is timed with a 5% on-chip variation derate (``set_timing_derate -early 0.95 -late
1.05``) on cells and nets, clock and data. The bench reads back the derate that the timer applied
as the ratio of a launch arc's delay inside a timed path to its bare delay calculation, at each
corner (``6_derate.rpt``).

Results of the flow
~~~~~~~~~~~~~~~~~~~

From ``make flow`` on the tree of commit 18a199a, which holds the margin scan, with NUM_CORES = 5
(50 minutes of wall time), read with ``murva/flow_report.py``. Slack is read from the final
design with the flow's own extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - Limit
   * - worst setup slack
     - 0.042 ns
     - 2.388 ns
     - 0 ns
   * - worst hold slack
     - 0.289 ns
     - 0.101 ns
     - 0 ns
   * - derate, late and early
     - 5.00%, 5.00%
     -
     - 5%
   * - detailed-routing DRC and antenna nets
     - 0, 0
     -
     - 0
   * - standard cells with fill, area
     - 38,376, 331,168 um2
     -
     -

The first run of the ``flow`` bench, on commit fa892cf before the margin scan and with
NUM_CORES = 2 (84 minutes), missed setup at slow by 0.020 ns, on the reg_address input with its
3 ns budget through the register read mux to read_data. That path was not changed, so the
0.042 ns above comes from the placement of the larger design and is thin. At the slow corner the
ck100 tree is about 3.0 ns deep and the ck200 tree about 1.0 ns (global-route database of a
scratch run), so the ck100 to ck200 transfer into the serializer has about 3 ns rather than 5 ns.
