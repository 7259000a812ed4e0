Byte logic
==========

The logic of the byte is synthesisable SystemVerilog under ``rtl/``, one module a file. It runs
on ck100 and ck200, and the receive side runs on strobe/4 up to its FIFO. Every reset asserts
asynchronously and releases through two flops of its own clock. The code stays within what
Icarus 13 (``-g2012``) and Yosys's ``read_slang`` both accept, because the same files go through
the stock OpenROAD flow. The top's parameter TAPS is 22, the tap count of the strobe path, so
the delay code runs from 0 to 335 in each polarity.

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
     - reset, calibration, training, word alignment and mission, each step with its own time-out;
       aborts every step on a time-out or a new start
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
     - rxd pairs at strobe/4 into 16-bit words at ck100, one FIFO for the eight DQ with one start
   * - word_alignment
     - bit and word alignment against the transmitted PRBS15
   * - margin_scan
     - error map of one slicer over a range of Vref and delay codes, with a four-entry result FIFO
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
     - ck200 fall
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
   * - sel_even, sel_odd [10:0], wb[15:0], pol
     - out
     - static
     - strobe tap selectors (SELECTORS = 11 at 22 taps), mixer weights, polarity
   * - strobe_rst_n
     - out
     - ck100
     - holds the strobe dividers in reset

Registers
---------

Limits count in units of 256 ck100 cycles. Flags are held until a 1 is written to them, and a
start clears the error output.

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
     - step (0 idle, 1 reset, 2 calibration, 3 training, 4 alignment, 5 mission, 6 stopped,
       7 aborting), busy, finished
   * - 0x02
     - flags
     - time-outs of reset, calibration, training and alignment (bits 0 to 3), cal_fail, coarse_fail,
       delay_window_end, vref_window_end, final_fail, align_fail, align_skew (bits 4 to 10),
       fifo_fault (bit 11)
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
   * - 0x09, 0x0a
     - Vref edge, dead
     - slicers whose Vref window touches a range end; slicers passing at no coarse point
   * - 0x0b
     - FIFO status
     - bit 0 underflow, bit 1 overflow of the receive FIFO since it last started
   * - 0x10
     - manual delay
     - delay code used at reset and by control bit 1
   * - 0x11 to 0x14
     - limits
     - reset 4, calibration 64, training 1024, alignment 33 (defaults)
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

Sequencer
---------

A start runs reset, calibration, eye training and word alignment in turn and ends in mission.
The reset step writes the manual delay to the strobe and waits for the FIFO to deliver words.
Each step has its own time-out, counted from the step's start. A time-out sets the step's flag,
sets error and stops the byte (step 6). So does a flag raised by a step.

Every step module (calibration, eye training, word alignment and margin scan) takes an abort
from the sequencer, which returns it to idle at once. A time-out or a stop pulses abort. A start
is taken in any step. It raises abort and holds it (step 7) until every step reports idle and no
strobe write is under way, and only then does the reset step begin. A step's done can therefore
only come from the run that the sequencer started, and no command of an aborted run (cal_en, a
Vref line, a counting point) outlives it. A strobe write that is under way at the abort finishes
its sequence, with the dividers held, so the lines never move out of their order.

In mission, the receive FIFO's underflow and overflow are watched. Either one sets fifo_fault
and error, drops rx_valid in the same clock and stops the byte, so a strobe lost in mission is
never passed on as data. A restart is needed to leave the stop.

Any restart of the FIFO after training is followed by word alignment, because a new start can
move the words by a word or by bits against the transmitted ones. A manual delay write in
mission (control bit 1) and the end of a margin scan both send the sequencer from mission back
to the alignment step, which waits for 64 clocks of valid words and searches again. During the
realignment rx_valid is low, trained stays high, and an alignment that fails or times out stops
the byte. A manual delay write while the byte is idle or stopped only moves the strobe.

Calibration
-----------

The replica is enabled and the code steps up from 0, one comparator decision at a time, until
the decision says that CAL is below the target. The last code above it plus a half is the pass's
threshold. The second pass does the same with the comparator inputs swapped and its output
inverted. The result is the mean of the two thresholds rounded to the nearer code, so the
comparator's offset cancels. With flip codes a and b the mean is (a + b + 1) / 2, and a mean that
falls halfway between two codes (a + b even) goes to the lower one, so two passes that flip at
the same code k give k. The crossing then lies anywhere between k and k + 1, so the result can
still be up to one code from it. A pass that finds no flip between codes 0 and 63 sets cal_fail.

Strobe writes and the receive FIFO
----------------------------------

Every delay or polarity write first takes strobe_rst_n low, which holds the strobe dividers and
both sides of the receive FIFO in reset. Then the lines move one at a time, once a clock: the
polarity, then a selector only after the weights have left its tap (wb all zero before the odd
selector moves, all ones before the even one), then the final weights. A step to the next code
across a tap boundary is therefore two writes. After the last write the reset is held for the
settling time and released.

The eight DQ share one FIFO (``receive_fifo``), because they are written on the same strobe/4
edges from the same reset and read on the same ck100 edges. One write pointer and one read
pointer, each a 4-bit Gray count, serve 128-bit entries. The write side leaves reset two
strobe/4 edges after the release and pairs two rxd words into an entry. The reads start
together from one synchronised enable once two pairs are written (the fill).

The depth follows a written rule: the fill, up to three words of start latency, one word of
read-pointer synchronisation and one of drift, rounded up to a power of two for the Gray
pointers. With a fill of two that is seven, so the FIFO has eight entries, and the eighth also
takes a one-cycle slip of the start synchroniser. With a fill of one the rule gives six, and four
entries overflow.

Both faults are detected on the read side from the synchronised write pointer, which runs two
reads behind the true one. A read that finds no newer entry there is an underflow, and more than
eight unread entries there is an overflow. With a fill of two the synchronised view still shows
one to two entries at each read, so neither check fires on a healthy link. Each fault is held
in register 0x0b until the FIFO restarts, and it also takes the FIFO's valid low.

Eye training
------------

Each point counts checker errors over exactly 16 words (256 bits of each DQ, 128 bits a slicer),
and a slicer fails the point on any error. Counting starts two words after the FIFO restarts
from a delay write, and no sooner than the Vref settling time (150 ns) after a Vref write. The
checkers report a word's errors one clock after it, so the last word is taken in a clock of its
own before the next step. Each slicer has its own self-synchronising checker on its own bits,
because every other bit of a PRBS is the same PRBS. A history of all zeros counts as an error,
so a stuck-low DQ never passes.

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
rate is near 1e-3, which pass 256 bits often enough to form runs of a few codes at an eye edge.
A Vref run touching code 0 or 127 stops it with vref_window_end. The polarity is chosen by the
coarse search only and the sweeps never change it.

The coarse search and the Vref sweep drive one code onto all sixteen Vref lines, so while they
run each slicer's own Vref register holds its start code or the centre of its best run so far.
Each slicer keeps a pass flag, the length of its current run and of its best run (7 bits each)
and the coarse centre (4 bits), and the run lengths serve both searches.

Word alignment
--------------

After training every DQ sends the same PRBS15. DQ 0's received stream is compared with the words
sent at every bit shift of a 32-bit window and every word delay from 0 to 15, four words a
candidate, until one matches. Each other DQ is then tried at every bit shift but only at word
delays within two of DQ 0's. The candidate goes through the DQ's own mission shifter, so one
compare serves the byte. The shifted word and its reference are registered ahead of the compare
to keep the compare and the choice of the next candidate within a ck100 clock at slow, so a
candidate takes five clocks, one for each of its four words and one more in which the last word
is compared. A DQ that matches nowhere sets align_fail, and a DQ matching at another word delay
than DQ 0 sets align_skew, which is what a FIFO starting a word late looks like.

The longest search is (16 x 16 + 7 x 16 x 5) candidates of five clocks, 4080 clocks, after 64
clocks of PRBS15. The default limit (register 0x14) is twice that, rounded up to 33 units of
256 clocks, and is set in ``murva_byte`` from the same constants as the search.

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
dividers and both sides of the FIFO are held in reset while the lines move and a tap boundary is
crossed in two writes, as in training. The Vref codes of that delay then follow one by one. A
point is counted under the rules of training: no sooner than two words after the FIFO restarts
and vref_settle clocks (150 ns) after the Vref write. Its error count is the checker's errors of
the scanned slicer over exactly the set number of words, 16 words (128 bits of the slicer) by
default, and saturates at 1023.

Each point goes into a four-entry FIFO as {delay code, Vref code, errors}. The oldest entry is
read at 0x58 and 0x59 and dropped by a write to 0x59, because the register port has no read
strobe. A full FIFO holds the scan before its next point, so no point is ever lost, and status
bit stalled shows that it waited. After the last point, or on a write of 2 to 0x50, the saved
delay code is written back and the Vref line is returned to the trained code. Once the FIFO has
restarted and the Vref has settled, busy falls, done is set and the sequencer aligns the words
again before mission. A start or a stop of the sequencer during a scan aborts it at once, since
training reloads every code.

A point costs about 33 clocks (331 ns with the delay writes), so the whole map of 43008 points
is 14.2 ms of simulated time.

Area
----

We measure the area with a quick Yosys synthesis of ``rtl/*.sv`` at TAPS 22 with the hierarchy
kept (``read_slang --keep-hierarchy``, ``synth``, ``dfflibmap`` and ``abc`` on the kit's tt
Liberty, ``stat -liberty``), one process, with

.. code-block:: sh

   python3 benches/logic/area.py [--rtl DIR] [--taps N]

The figures are cells and um2 before placement, the clock tree and fill. They come out close to
the flow's own synthesis, which gave 24,287 cells and 250,535 um2 for the byte of commit d315e09.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Block
     - d315e09 cells
     - d315e09 um2
     - ba3b394 cells
     - ba3b394 um2
   * - eye_training
     - 7,134
     - 68,011
     - 4,955
     - 40,773
   * - deserializer with its FIFO
     - 2,718
     - 50,802
     - 2,468
     - 44,803
   * - word_alignment
     - 4,355
     - 42,490
     - 2,171
     - 26,895
   * - registers
     - 2,337
     - 23,452
     - 2,353
     - 23,588
   * - 16 prbs_checker
     - 2,288
     - 21,140
     - 2,288
     - 21,140
   * - margin_scan
     - 1,260
     - 12,160
     - 1,277
     - 12,372
   * - 8 prbs_generator
     - 912
     - 10,837
     - 912
     - 10,837
   * - top's own logic
     - 572
     - 10,018
     - 709
     - 11,522
   * - serializer, strobe_control, sequencer, calibration, resets
     - 1,231
     - 14,079
     - 1,275
     - 14,576
   * - byte
     - 22,807
     - 252,991
     - 18,408
     - 206,506

The byte lost 19% of its cells and 18% of its area for the same function. Training lost 40% of
its area to the single pass flag per slicer, the shared Vref registers and the run lengths that
serve both searches. Word alignment lost 37% to one compare for the byte and the mission
shifters that serve the search. The FIFO kept its eight entries (its rule allows no fewer with a
fill of two), and sharing the pointers, synchronisers and fill control across the eight DQ saved
12%. The d315e09 column was synthesised with ``-G TAPS=22``, since that commit's default was 14.

Testbench
---------

``benches/logic/run.py`` is the command bench ``logic``. It compiles the RTL and
``benches/logic/tb_byte.sv`` with TAPS from ``murva.strobe`` and runs the cocotb cases in
``benches/logic/test_byte.py`` in Icarus, up to three at once (``MURVA_LOGIC_JOBS`` sets fewer).
The plant is the link model (``murva/model.py``), and at each corner it is
``model.stated(corner)``:

- The comparator compares ``link.cal_pin_voltage(code)`` with ``params.target`` with an offset of
  +4 mV at its own inputs, so the swap inverts it, and answers 2 ns after cal_clk rises.
- Each slicer decides each bit from ``link.error_map`` at its Vref code and the strobe delay code
  and polarity. Python works out the sixteen slicers' error rates whenever a control line
  changes, and the testbench's word-level link applies them. It delays each DQ's serial transmit
  bits by three ck200 cycles (one bit more at polarity 1), flips each bit with its slicer's rate
  from a seeded ``$random``, and gives random words for the first two words after the dividers
  start and while the lines hold no delay code. The link in Verilog keeps Python out of the
  per-cycle loop, which took most of the bench's time before.
- The bench sets the coarse step to a quarter UI and the shortest delay window to an eighth of a
  UI, from the mean step of ``params.strobe_delay``.
- The strobe dividers stop while strobe_rst_n is low and start glitch-free two strobe/4 edges
  after it rises. strobe/4 runs at the ck200 rate, 1.2 ns after it unless a case moves it.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Pass when
   * - good_tt, good_slow, good_fast
     - no flag; drive code equal to the search worked out from the model; all DQ trained; every
       slicer's estimated error rate at the trained point at most 1e-12; mission words come back
       at one latency; FIFO status clear; no rule broken
   * - scan_slow
     - the margin scan of good_slow's run over a window of 16 delay codes by 48 Vref codes about
       the trained point of the slicer with the least time margin, judged as below
   * - cal_fail
     - replica current halved: cal_fail is set and the sequencer stops
   * - stuck_low
     - DQ 3 reads 0: coarse_fail is set and exactly DQ 3's two slicers are marked dead
   * - fifo_word_apart
     - DQ 5 arrives one FIFO word late: align_skew is set
   * - window_end
     - the fast model behind a delay line half a UI long laid across a window edge:
       delay_window_end is set
   * - restart_reset, restart_cal, restart_train, restart_align
     - the step times out (dividers that never start, a calibration limit of 256 clocks, a
       training limit of 2048 clocks, an alignment limit of 256 clocks after a manual delay write
       in mission): the byte stops with that flag alone, error high and trained low, every step
       idle, cal_en and cal_clk low, no counting and no abort; then a start with the default
       limits passes as a good case
   * - restart_scan
     - a start written 2000 clocks into a margin scan: in the first clock of the reset step the
       scan has let go of the byte and every step is idle; the new run passes as a good case
   * - strobe_phase
     - after good training on the tt model, a manual delay write of the trained code at each of
       eight strobe/4 phases 1.25 ns apart across a ck100 period (0.3 to 9.05 ns), each once with
       and once without a one-cycle slip of the FIFO start, 16 restarts: each comes back to
       mission with no flag and a clear FIFO status, all DQ at one word delay, and mission words
       at a latency that differs from the word delay by the same count as after training
   * - strobe_stop
     - the strobe stops in mission after strobe_phase: fifo_fault, error, step 6 and the FIFO's
       underflow are set, and rx_valid is low within 8 clocks and stays low
   * - decoder
     - every code written through the register port gives ``strobe_controls(code)`` on the lines
   * - timeouts
     - dividers that never start, then a calibration limit of 256 clocks, then a training limit of
       512 clocks: each sets its own time-out flag alone and stops the byte
   * - reset
     - no output X or Z after reset (Icarus starts every flop at X)

A phase from 5 to 10 ns is made as the same strobe/4 waveform 5 ns earlier with one more strobe
edge before the dividers start, since strobe/4 runs at the ck200 rate. The slip holds the start
synchroniser's first flop for one ck100 edge, as a metastable capture may.

On every change of the strobe lines the bench checks that the dividers and both FIFO sides are
held (S2) and that a selector moves only while its weights are zero and alone (R8). It also
checks that counting, of training or of the scan, never starts before the last random word after
a restart, that every counting pulse holds exactly its number of valid words, and that the
transmitted streams keep their PRBS7 and PRBS15 recurrences and DQS its pattern. The good tt
case writes the codes against time to ``trace.csv`` in its run folder.

The scan is judged against the model's error map of the same slicer and polarity at the
calibrated drive code:

- every point of the window is present exactly once (``murva.scan_map.read``)
- the trained point passes
- every point of the model's 1e-12 region through the trained point lies in the passing piece
  (eight-connected) that holds the trained point
- no point passes where the model's rate is 0.2 or more, and none fails where it is below 1e-12
- the scan ends with done and neither refused nor busy, the trained delay code, polarity and Vref
  lines are back, the byte is aligned again and in mission with no flag, and the mission words
  come back at the latency found before the scan
- no S2, R8, early-count or word-count violation

A case that still misses for a known reason can be listed in ``LISTED_MISSES`` of ``run.py`` with
its cause. It is then printed as ``listed miss: NAME: CAUSE`` and not counted in failures, and it
has a row in ``signoff/pending``. No case is listed today.

``murva.training.train(params, folder, seed)`` runs the same good case on the model built from
any Params and raises if the simulation fails or the training flags an error.

Results
-------

From ``MURVA_LOGIC_JOBS=3 signoff sim signoff/murva.toml logic --corner tt`` on commit 185287d
(run folder ``build/signoff/murva.sim.logic/spec/logic/tt``), on the stated models of 63e6b4c,
with the short strobe table (the bench runs the tt, slow and fast models itself). Every case
passed (failures 0), the failing calibration was flagged and no output was unknown after reset.
Rates and margins are the model's estimates at the trained point, with its 10 ps rms jitter and
2 mV rms noise.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - drive code
     - 44
     - 52
     - 37
   * - delay code, polarity
     - 40, 0
     - 253, 0
     - 138, 0
   * - DQ trained
     - 8
     - 8
     - 8
   * - largest estimated error rate at a trained point
     - 1e-300
     - 3e-53
     - 1e-300
   * - Vref code against the model's centre, largest
     - 2
     - 2
     - 2
   * - smallest margin at 1e-12, UI and mV
     - 0.431, 51.7
     - 0.188, 85.1
     - 0.528, 57.4
   * - points counted in training, all of 16 words
     - 929
     - 929
     - 929

The slow scan took the DQ 7 fall slicer (the least time margin of the sixteen at slow) over
delay codes 245 to 260 and Vref codes 26 to 73 about its trained point (253, 50). 614 of the 768
points passed 128 bits, all of them in the passing piece through the trained point, the model's
1e-12 region there held 334, and 38 Vref codes passed through the trained point. No point was
judged a miss, and after the scan the byte aligned again and returned to mission.

Each of the five stops left every step idle, and each new start trained all eight DQ to a point
below 1e-12 with drive code 44. All sixteen strobe/4 phase restarts came back aligned with no
flag. In the run on 2de6271 a start slip moved the word delay from 6 to 7 and a start one strobe
edge later moved the bit shift from 8 to 0, and in both runs the mission latency was 9, 10 or 11 words, always three more than the
word delay. With the strobe stopped, rx_valid stayed high for 6 clocks while the words already
written were read, then fell with fifo_fault set and both FIFO status bits up (the read pointer
passes the stopped write pointer).

The run on 185287d took 11.2 CPU minutes and 12.5 minutes of wall time with three simulations at
once, beside three lane benches on a loaded host. In the closing CI run of e44935a it took 14.5
CPU minutes. On 2de6271 the bench took 12.5 CPU minutes and 6.6 minutes of wall time with
two simulations at once at a load of about 8 on 8 cores. A tt training costs about
a minute of CPU, and the bench runs ten whole trainings and parts of four more. A planted fault
reruns the whole bench. The
bench was not timed with three simulations at once. ``doc/training_trace.png`` is drawn from the
good tt case of this run (``make trace-plot``).

.. image:: training_trace.png

Whole margin map
----------------

``make margin-map`` scans the slicer with the least time margin at the slow trained point over
every delay code (0 to 335) and every Vref code, in ``MAP_JOBS`` delay ranges side by side
(three by default), each part training the byte again from the same seed. It writes
``margin_scan.csv`` and ``margin_scan.json`` into ``build/margin_map``, judges the map as the
bench judges its window, draws it over the model's 1e-12 contour into
``doc/margin_scan_slow.png`` and writes the figures with the commit and the command into
``benches/logic/margin_map_slow.json``. It runs outside CI.

The map below is from ``make margin-map MAP_JOBS=2`` on commit f37e224, whose RTL is the RTL of
the results above less one comment. It scanned the DQ 0 fall slicer at polarity 0 with drive
code 52, trained at delay code 160 and Vref code 50. All 43008 points came back once and none was
judged a miss. It took 45 CPU minutes and 25 minutes of wall time beside other benches at a load
of about 10.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure (slow)
     - Value
   * - points passing 128 bits
     - 5826
   * - passing pieces
     - 34
   * - the passing piece through the trained point, points
     - 2059
   * - the model's 1e-12 region through the trained point, points
     - 970
   * - passing delay codes through the trained point, at Vref code 50
     - 54
   * - passing Vref codes through the trained point, at delay code 160
     - 39
   * - simulated time of the scan, two parts
     - 14.7 ms

The passing region is not one piece. Every other bit of a PRBS is the same PRBS, so a slicer's
checker also passes one UI either side of the trained eye, and lucky passes at the edges form
small islands. The judgement therefore asks for the piece through the trained point and checks
it against the model's contour. The passing runs through the trained point include the edge
points that pass 128 bits by luck, so they are wider than the model's 1e-12 opening.

.. image:: margin_scan_slow.png

One scan alone runs with

.. code-block:: sh

   python3 benches/logic/run.py --scan CORNER [--dq N --edge rise|fall] --out DIR [--jobs 1..3] [--words N]

It trains on that corner's stated model, scans the slicer (by default the one with the least
time margin) in ``--jobs`` delay ranges side by side and writes the two files into DIR with the
same judgement. ``make margin-scan-plot SCAN_RUN=DIR`` draws any such folder.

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

Stock flow
----------

``make flow`` takes ``rtl/*.sv`` through the stock OpenROAD flow on sky130hd, read by Yosys's
built-in ``read_slang`` (``SYNTH_HDL_FRONTEND = slang``). The flow's settings are in
``flow/config.mk`` and the constraints in ``flow/constraint.sdc``, and the run folder is
``build/flow`` unless ``FLOW_WORK`` names another. The command bench ``flow``
(``benches/flow.py``) runs the same target in its own folder and reads the figures from the
flow's reports with ``murva/flow_report.py``. The flow passes ``TAPS = 22`` to the top itself
(``VERILOG_TOP_PARAMS``), so what it builds does not hang on the RTL's default.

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

The far end of every port but txd takes 30% of its clock period for its clock-to-output and
wiring. Inputs arrive up to that long after the far end's clock edge, and outputs must settle
that long before it. The earliest input change is taken at the edge itself. Inputs are driven by a
``buf_4`` and outputs carry 10 fF.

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
     - output, changes 0.3 to 3.3 ns after the fall at the port
   * - rxd
     - s4_clk
     - input, 1.5 ns

The far end of every port but txd is taken to run on a clock tree balanced with the byte's own,
so its edge comes at the mean arrival of the same clock at the byte's registers, at each corner.
The SDC gets this from ``at_mean_arrival`` in ``/opt/signoff/sdc.tcl``. Once the tree is built
it names, as
``-reference_pin`` of every port delay, the register whose clock arrives nearest that mean at
both corners. Before the tree it gives the bare clock, whose ideal edge is then the right
reference. The flow's own timing repair inside its clock tree step is skipped
(``SKIP_CTS_REPAIR_TIMING = 1``), and ``flow/clock_tree.tcl`` reads the SDC again after the tree
and repairs there. The SDC that the flow writes from then on keeps the reference pins.

The serializer muxes, the far end of txd, take ck200 straight from its divider, which drives
the byte's ck200 port ahead of the byte's clock tree, so txd counts from the port's own edge. The
lines leave on the ck200 fall from a register of their own. The mux tree's ck200 stage passes
its even inputs on from the middle of the high phase and latches the odd ones at the fall. It
takes every change from 0.1 ns after the fall to 3.7 ns after it at slow and to 4.1 ns at tt and
fast, and misreads a change from there up to the next fall (the ``serializer_timing`` deck of
6968760 with its sweep widened to the whole period in 0.1 ns steps, scratch runs at each
corner). The SDC allows 0.3 to 3.3 ns after the fall, and the ``serializer_timing`` bench sweeps
that window at every corner. The lane bench changes txd 0.97 ns (slow) to 1.19 ns (fast) after
the fall at its serializers (closing CI run of 042fd17). In the flow run below, the byte's ck200 reaches its registers
1.414 ns after the port at slow and 0.566 ns at fast, and txd changes from 0.82 ns (fast) to
2.84 ns (slow) after the fall.

The timer gives no reconvergence credit between the reference pin's clock path and the
capturing register's, although they share the tree's upper levels, so the 5% derate on the tree
counts against a port path at both ends (about 0.25 ns on ck100 at slow). The mean arrivals of
the final design are written to ``6_clock_arrival.rpt`` and given under the results below.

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

The latest figures come from the ``flow`` bench at tt on commit 6968760 with
MURVA_FLOW_CORES = 4 (``signoff sim signoff/murva.toml flow``), on the final RTL at TAPS 22 with
txd launched on the ck200 fall.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, final design
     - slow
     - fast
     - Limit
   * - worst setup slack
     - 0.313 ns
     - 1.668 ns
     - 0 ns
   * - worst hold slack
     - 0.280 ns
     - 0.108 ns
     - 0 ns
   * - txd setup and hold slack
     - 0.360 ns, 1.886 ns
     - 2.130 ns, 0.466 ns
     - 0 ns
   * - derate, late and early
     - 5.00%, 5.00%
     -
     - 5%
   * - detailed-routing DRC and antenna nets
     - 0, 0
     -
     - 0
   * - mean clock arrival, ck100
     - 2.391 ns
     - 0.949 ns
     -
   * - mean clock arrival, ck200
     - 1.414 ns
     - 0.566 ns
     -
   * - mean clock arrival, s4_clk
     - 1.779 ns
     - 0.708 ns
     -
   * - standard cells without fill (8,909 tap cells included)
     - 32,453
     -
     -
   * - cell area without fill, core area
     - 278,150 um2, 667,760 um2
     -
     -

Every row is met. The worst setup path at slow runs from a register address input to the read
data, and the worst hold path at fast from a tx_word input into its register. The run took 37.6
CPU minutes and 12.9 minutes of wall time at four threads, 27.8 CPU minutes of them in detailed
routing.

An earlier run, the ``flow`` bench at tt on commit 81b2c20 with MURVA_FLOW_CORES = 2, aborted
in the second detailed route after the antenna repair (see the design notes). The same folder was
then finished from the global route by ``make flow`` with the settings of d6eaacc, in which the
detailed router computes pin access itself. That design missed setup at slow by 1.315 ns on the
alignment search's compare, from ``lane`` through the searched DQ's shifter and the compare into
the next candidate (``last_delay``, ``candidate_delay``, ``shift``), about sixteen cells deep. At
the end of global routing the minimum ck100 period was 11.34 ns at slow and 201 endpoints missed
setup, and the repair did not close the path. Its other figures were setup 2.741 ns at fast, hold
0.294 and 0.088 ns, no DRC or antenna violations, and 32,433 cells on 283,158 um2 without fill.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step, bench run on 81b2c20
     - CPU minutes
     - Wall minutes
   * - synthesis
     - 1.8
     - 1.8
   * - floorplan
     - 0.8
     - 0.7
   * - placement
     - 7.2
     - 5.7
   * - clock tree and its repair
     - 11.2
     - 5.7
   * - global route and its repair
     - 28.0
     - 17.2
   * - detailed route to no violations, antenna repair and the abort
     - 60.0
     - 31.0
   * - whole run to the abort (``/usr/bin/time``)
     - 109.6
     - 62.4
   * - ``make flow`` from the global route to the end
     - 104.2
     - 56.1

The global route step spends 562 s of its wall time in the timing repair after routing. The
detailed router takes 16 to 17 CPU minutes a pass for its first three passes, which leave 7,865,
1,950 and 1,597 violations, most of them shorts and spacing on met1, and reaches none in the fifth.
In the finishing run the detailed route step took 99.3 CPU minutes, with pin access computed
twice (6.2 and 7.4 CPU minutes) and a second route of 16 CPU minutes after 50 diodes went in, and
the final report 4.3. A whole flow therefore cost about 150 CPU minutes at two threads. With the
alignment compare registered, the flow bench in the CI run of bdbcb8a took 64.3 CPU minutes and
37.6 minutes of wall time at two threads, 46.8 of them in detailed routing, against the plan's
60. The detailed router now takes the access points that the global route step stored, the
antenna repair after global routing inserts diodes at 70% of each limit and the core is drawn at
35% utilization. In the closing CI run of bf9e9b2 the flow took 36.6 CPU minutes and 20.7 minutes
of wall time, 27.4 of them in detailed routing, with setup 0.451 and 2.764 ns and hold 0.313 and
0.098 ns at slow and fast, no DRC or antenna violations, and 32,260 cells (8,879 of them taps) on
a core of 663,295 um2.

The run before those, ``make flow`` on commit 18a199a at the RTL's default TAPS of 14 (review case
B8), with the margin scan and NUM_CORES = 5 (50 minutes of wall time), met every row: setup 0.042
and 2.388 ns, hold 0.289 and 0.101 ns at slow and fast, a 5.00% derate, no DRC or antenna
violations, and 38,376 standard cells with fill on 331,168 um2. Its port budgets still counted
from the ideal clock edge (review case B9).
