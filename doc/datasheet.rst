MURVA DQ byte
=============

MURVA is a DDR-style DQ byte for the DRAM interface of a memory controller, on SKY130 at 1.8 V.
Each of its eight DQ slices takes a 16-bit word on the 100 MHz word clock to the pad at 1.6 Gb/s
and back, and a forwarded differential strobe (DQS_T, DQS_C) clocks the receivers. Signalling is
pseudo-open-drain to VDDQ: the line idles at VDDQ, a 0 pulls current from a calibrated
current-mode driver, and the far end is terminated with 50 ohm to VDDQ.

The byte calibrates its drive current against an external 25 ohm resistor, trains one strobe
delay for the byte and two Vref codes for each DQ together, aligns its words and enters mission
mode by itself after reset. A built-in margin scan maps the PRBS errors of any one slicer over
every Vref code and every strobe delay code.

.. list-table:: Summary
   :header-rows: 1
   :widths: 46 54

   * - Parameter
     - Value
   * - Data rate, word
     - 1.6 Gb/s per DQ, 16 bits on a 100 MHz word clock
   * - Width
     - 8 DQ and one differential strobe
   * - Supplies
     - VDD and VDDQ 1.8 V (1.71 to 1.89 V)
   * - Signalling
     - pseudo-open-drain, 400 mV calibrated swing into 50 ohm, 50 ohm far-end termination
   * - Receiver
     - two StrongARM slicers per DQ (strobe rise and fall), 128 Vref taps from VDDQ - 20 mV to
       VDDQ - 528 mV
   * - Strobe delay
     - 336 codes in one polarity (21 tap intervals of 16 mixer steps), and a polarity bit that adds
       one UI
   * - Energy
     - 7.21 pJ/bit at tt, termination included (transistor lane)
   * - Process
     - SKY130 (sky130_fd_pr devices, sky130_fd_sc_hd cells for the logic)

Block diagram
-------------

.. code-block:: text

   CK800 -> clock_input -> clock_divider x3 -> ck400, ck200, ck100 (word clock)

   tx_word @ck100 -> logic 16:8 -> txd @ck200 -> serializer_mux x4, x2 -> serializer_final @ck800
     -> predriver -> driver (6 legs on IREF) -> pad_esd -> DQ

   DQ -> pad_esd + termination -> slicer_pair (rise, fall) -> deserializer -> rxd @strobe/4
     -> logic FIFO, 8:16 -> rx_word @ck100          vref_ladder -> vref_select x2 -> slicer_pair

   DQS_T/C -> pad_esd + termination -> strobe_receiver -> delay_cell x22 -> tap_select
     -> phase_mixer -> strobe_clock_tree -> clk, clk_b of the eight slicer pairs, strobe dividers

   CAL <- replica driver;  calibration_comparator (CAL against VTGT) -> cal_high -> logic

DQS leaves through the same serializer and driver cells as DQ with a fixed 0101 pattern, so DQ
and DQS are edge-aligned at the transmitter and the receiver delays the strobe into the eye.

Pins
----

.. list-table:: Pad and analog pins
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Description
   * - DQ[7:0]
     - inout
     - data pads, pad and ESD capacitance 250 fF at 1.6 V
   * - DQS_T, DQS_C
     - inout
     - strobe pads, same pad cell and termination as DQ
   * - CAL
     - analog
     - calibration pin, external 25 ohm to VDDQ
   * - IREF
     - in
     - 100 uA reference current at typical, a bandgap voltage across a res_xhigh_po resistor
   * - CK800
     - in
     - 800 MHz transmit clock
   * - VDD, VDDQ, VSS
     - supply
     - core supply, I/O supply, ground

The logic's ports face the core and the slices. Clocks ck100 and ck200 come from the byte's own
dividers, and s4_clk is the strobe divided by four. The serializer muxes take ck200 from its
divider ahead of the logic's clock tree, which delays it by 1.414 ns at slow and 0.566 ns at
fast (mean arrival at the registers). txd leaves on the ck200 fall and must change 0.3 to
3.3 ns after the fall at the divider. The mux tree takes every change from 0.1 to 3.7 ns after
the fall at slow and to 4.1 ns at tt and fast, and the routed logic changes txd 0.82 to 2.84 ns
after it (flow bench on 6968760, ``serializer_timing`` runs at each corner).

.. list-table:: Logic ports
   :header-rows: 1
   :widths: 30 10 12 48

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
     - to the serializer muxes
   * - s4_clk, rxd[8][7:0]
     - in
     - strobe/4
     - from the deserializers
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
   * - sel_even, sel_odd[10:0], wb[15:0], pol
     - out
     - static
     - strobe tap selectors, mixer weights, polarity
   * - strobe_rst_n
     - out
     - ck100
     - holds the strobe dividers and the receive FIFOs in reset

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

Modes
-----

**Calibration.** The replica leg drives CAL into the external 25 ohm while the code steps up from
0, one comparator decision every 20 ns or more. Each of two passes, the second with the
comparator's inputs swapped, finds the code where CAL crosses VTGT = VDDQ - IREF x R_T. The
mean of the two thresholds is kept, rounded to the nearer code and a halfway mean to the lower
one, so the comparator's offset cancels. A pass with no
flip, or a result at code 63, sets cal_fail and stops the byte.

**Training.** A coarse search (every eighth Vref code at four delays a quarter UI apart, both
polarities) places every slicer inside its eye. The byte's strobe delay is then centred on the
intersection of the sixteen slicers' passing windows, each Vref on its own window, and the delay
once more. Each point counts PRBS errors over exactly 16 words (256 bits), 16 bits after a delay write (with the
strobe dividers and receive FIFOs held in reset during the write) and 150 ns after a Vref write.
A window that touches either end of a range is flagged and never centred on.

**Margin scan.** The scan maps the PRBS errors of one slicer over a rectangle of Vref
and strobe delay codes at the trained polarity, by default every Vref code (0 to 127) against
every delay code (0 to 335). It starts from mission by a write to 0x50. Delay is the outer loop,
and each delay code is written as in training, with the strobe dividers and receive FIFOs held
in reset and a tap boundary crossed in two writes. Each point counts under the rules of training
(two words after the FIFOs restart, 150 ns after a Vref write) over 16 words, 128 bits of the
slicer. The results leave through a four-entry FIFO read at 0x58 and 0x59. A full FIFO holds the
scan, so no point is lost, and a scan of the whole map reads 43008 points. The other fifteen
slicers keep their trained codes, and at the end the trained delay and Vref are written back and
the byte aligns its words again before it returns to mission.

**Word alignment.** DQ 0 is searched at every bit shift and word delay against the transmitted
PRBS15, and the other DQ within two words of DQ 0's delay, so a DQ a word apart is flagged as
skew. The search takes 4080 clocks at most, and its default limit is twice that. Every restart of
the receive FIFO after training, a manual delay write in mission or the end of a scan, is
followed by a new alignment.

**Mission.** After word alignment the byte carries the core's words. The PRBS checkers can keep
counting errors in mission when the core sends PRBS. An underflow or overflow of the receive FIFO
in mission, as when the strobe stops, sets fifo_fault and error, drops rx_valid and stops the
byte until the next start.

**Aborts.** A time-out or a stop returns every step to idle at once, and a start waits in step 7
until every step is idle, so a step's done comes only from the run that was started.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 16 38

   * - Corner
     - Process
     - VDD, VDDQ
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 25 C
     - typical
   * - slow
     - ss
     - 1.71 V
     - 100 C
     - high
   * - fast
     - ff
     - 1.89 V
     - -40 C
     - low

Characteristics
---------------

The transistor figures come from the benches of ``signoff run signoff/murva.toml``. In every bench
the slicer pair is simulated from its drawn and extracted layout and every other cell from its
schematic. The lane runs one DQ slice and the strobe path through the channel and pads, with a
PRBS15 aggressor on the neighbouring line, at the codes that the logic found on the corner's own
link model. Model figures are estimates of the peak-distortion link model with 10 ps rms jitter
and 2 mV rms noise at 1e-12. A short transient proves no low error rate: the lane compares the
bits that it simulated and no more.

.. list-table:: Characteristics (closing CI run of 042fd17; transistors: slicer pair from its extracted layout, every other cell from its schematic)
   :header-rows: 1
   :widths: 28 11 11 11 15 12 12

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
     - Source
     - Bench
   * - PRBS7 errors through channel and aggressor, bits compared
     - 0 of 137
     - 0 of 137
     - 0 of 138
     - 0, at least 127 bits
     - transistors
     - lane
   * - Eye height at the far-end pad
     - 168 mV
     - 142 mV (unmet)
     - 180 mV
     - at least 170 mV
     - transistors
     - lane
   * - Eye width at the far-end pad
     - 0.709 UI
     - 0.587 UI (unmet)
     - 0.801 UI
     - at least 0.65 UI
     - transistors
     - lane
   * - Model eye height against the lane's, same bits
     - 5.3%
     - 18.6%
     - 3.4%
     - at most 20%
     - model against transistors
     - lane, model
   * - Margin at 1e-12 through the trained point, worst slicer (model)
     -
     - 0.189 UI (unmet), 85.5 mV
     -
     - at least 0.25 UI and 60 mV at slow
     - model
     - model
   * - Calibrated swing into 50 ohm
     - 391.7 mV
     - 399.0 mV
     - 392.6 mV
     - 400 mV within 8%
     - transistors
     - swing
   * - Level asymmetry against VDDQ - 200 mV
     - 8.3 mV
     - 1.0 mV
     - 7.4 mV
     - at most 20 mV
     - transistors
     - swing
   * - Far-end termination, enabled, pad at VDDQ - 200 mV
     - 50.0 ohm
     - 58.4 ohm
     - 49.5 ohm
     - 41 to 62 ohm
     - transistors
     - termination
   * - Termination leakage, disabled, pad at VSS
     - 0.4 nA
     - 1.3 nA
     - 0.6 nA
     - at most 1 uA
     - transistors
     - termination
   * - Slicer offset at the pad after training, worse slicer, 10 mismatch samples
     - 1.08 to 4.01 mV in 10 of 10 samples
     -
     -
     - at most 12 mV
     - transistors
     - offset
   * - Strobe delay step, largest
     - 6.15 ps
     - 7.39 ps
     - 5.20 ps
     - at most 25 ps
     - transistors
     - strobe
   * - Strobe delay step, smallest
     - 2.81 ps
     - 4.65 ps
     - 2.43 ps
     - at least 0 ps
     - transistors
     - strobe
   * - Strobe delay range, one polarity
     - 1628 ps
     - 2091 ps
     - 1306 ps
     - at least 1260 ps
     - transistors
     - strobe
   * - Strobe clock high time at the slicers, every code and polarity
     - 52.4 to 52.7%
     - 53.3 to 53.7%
     - 50.7 to 51.0%
     - 40 to 60%
     - transistors
     - strobe
   * - Runts in the code walk
     - 0
     - 0
     - 0
     - 0
     - transistors
     - strobe
   * - Short strobe table against the walk of every code, largest difference
     - 1.44 ps
     - 1.52 ps
     - 1.68 ps
     - at most 5 ps
     - transistors
     - strobe
   * - Serializer input-to-select margin
     - 289 ps
     - 231 ps
     - 223 ps
     - at least 150 ps
     - transistors
     - serializer_timing
   * - Serializer output UI error
     - 0.67%
     - 1.17%
     - 1.22%
     - at most 2%
     - transistors
     - serializer_timing
   * - Serial bits wrong, 26 words launched 0.3 to 3.3 ns after the ck200 fall (ten at 1.8 ns,
       sixteen swept)
     - 0 of 208
     - 0 of 208
     - 0 of 208
     - 0
     - transistors
     - serializer_timing
   * - Deserializer setup, 10 mV at the slicer
     - 298 ps
     - 188 ps
     - 379 ps
     - at least 150 ps
     - transistors
     - deserializer_timing
   * - Deserializer hold, 10 mV at the slicer
     - 277 ps
     - 377 ps
     - 204 ps
     - at least 150 ps
     - transistors
     - deserializer_timing
   * - ck800 duty error
     - 0.09%
     - 0.57%
     - 0.11%
     - at most 2%
     - transistors
     - dividers
   * - Vref top and bottom tap below VDDQ, scaled to 1.8 V
     - 20, 528 mV
     - 20, 528 mV
     - 20, 528 mV
     - 19 to 21, 525 to 531 mV
     - transistors
     - vref_taps
   * - Vref step, smallest and largest
     - 4.0 mV
     - 3.8 mV
     - 4.2 mV
     - 3.5 to 4.5 mV
     - transistors
     - vref_taps
   * - Vref ladder current
     - 77 uA
     - 64 uA
     - 94 uA
     - at most 100 uA
     - transistors
     - vref_taps
   * - Pad and ESD capacitance at 1.6 V
     - 250 fF
     -
     -
     - 225 to 275 fF
     - transistors
     - pad_cap
   * - Slicer decision, 10 mV at the pad (extracted slicer pair alone)
     - 327.2 ps
     - 435.9 ps
     - 245.3 ps
     - at most 475 ps
     - extracted layout
     - slicer (slicer_pair.toml)

Energy
------

The lane measures the energy of one DQ slice and one eighth of the strobe path over its compared
bits, from each supply's current. Termination current dominates, and it is drawn from VDDQ.

.. list-table:: Energy per bit by supply and part, pJ/bit (lane bench, closing CI run of 042fd17)
   :header-rows: 1
   :widths: 16 44 13 13 14

   * - Supply
     - Part
     - tt
     - slow
     - fast
   * - VDD
     - clocking (clock input and dividers)
     - 0.60
     - 0.55
     - 0.65
   * - VDD
     - transmit (serializer and predriver)
     - 0.30
     - 0.30
     - 0.30
   * - VDD
     - receive (slicers, deserializer, Vref ladder)
     - 0.28
     - 0.26
     - 0.30
   * - VDD
     - driver bias from IREF
     - 0.11
     - 0.09
     - 0.14
   * - VDD
     - one eighth of the strobe transmit, receive and bias
     - 0.85
     - 0.74
     - 0.96
   * - VDDQ
     - DQ driver current through the termination
     - 4.13
     - 3.89
     - 4.49
   * - VDDQ
     - one eighth of the two strobe lines' termination
     - 0.94
     - 0.88
     - 1.05
   * - VDD
     - total
     - 2.14
     - 1.94
     - 2.36
   * - VDDQ
     - total
     - 5.07
     - 4.77
     - 5.54
   * -
     - **all supplies** (limit 26 pJ/bit at tt, stretch 13)
     - **7.21**
     - **6.71**
     - **7.89**

The limit covers the data path, termination and clock buffers plus one eighth of the strobe
path, with the calibration replica off.

Logic timing
------------

The logic goes through the kit's stock OpenROAD flow on sky130hd (``make flow``,
``flow/config.mk`` and ``flow/constraint.sdc``), read by Yosys's built-in ``read_slang``. It is
timed at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty in one session,
with a 5% on-chip variation derate on every cell and net. ck100 is 10 ns, ck200 5 ns and
edge-aligned with it, and s4_clk 5 ns and asynchronous to both. Every port budget but txd's is
30% of its clock period, and every crossing between s4_clk and ck100 is bounded to 5 ns without the clock
trees (doc/logic.rst). Port delays but txd's count from the mean clock arrival at the byte's
registers once the tree is built, and txd's from the ck200 fall at the port. The flow's own ``make lvs`` fails as installed and is not run.

.. list-table:: Logic timing after routing (flow bench of the closing CI run of 042fd17, two threads)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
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
   * - derate as the timer applied it, late and early
     - 5.00%, 5.00%
     -
     - 5%
   * - detailed-routing DRC and antenna violations
     - 0
     -
     - 0
   * - standard cells without fill, cell area
     - 32,453, 278,147 um2 (core 667,765 um2)
     -
     -

The word alignment search registers the searched DQ's word and its reference ahead of its
compare. Without that register setup at slow missed by 1.315 ns on the compare (CI run of
c47c008).

Margin scan and spot check
--------------------------

``make margin-map`` scans the slicer with the least time margin at 1e-12 at the slow trained
point (DQ 0 fall, trained at delay code 160, Vref code 50, polarity 0) on the slow model, over
every one of the 43008 points at 128 bits a point. The passing piece through the trained point
holds 2059 points, 54 delay codes wide and 39 Vref codes high through the trained point, and
holds the model's whole 1e-12 region (970 points). More eyes pass one UI either side, because
every other bit of a PRBS is the same PRBS. These figures are from ``make margin-map`` on commit
f37e224 (benches/logic/margin_map_slow.json), and the map is ``margin_scan_slow.png`` below. CI's
logic bench scans a window of 16 delay codes by 48 Vref codes about the same trained point.

The spot check (``make spot-check``, outside CI) scans DQ 0's rise slicer on the tt model and runs
the transistor lane at tt at the four corners of the largest box about the trained point whose
points all pass, at 0.75 of the way to the last passing code in each direction. The lane trains
on its own blocks (delay code 176, Vref codes 40 and 40) and moves only the scanned slicer's Vref
and the byte's delay. Its scan ran on the stated tt model of the schematic slicer pair, and it
was not rerun on the renewed one.

.. list-table:: Spot check at tt (benches/spot/results.csv)
   :header-rows: 1
   :widths: 20 20 15 20 25

   * - Delay, Vref code
     - Model error probability
     - Scan errors
     - Lane errors, scanned slicer
     - Result
   * - 147, 33
     - 1.7e-11
     - 0 of 128
     - 0 of 68
     - passed
   * - 147, 52
     - 6.2e-4
     - 0 of 128
     - 0 of 68
     - passed
   * - 213, 33
     - 1.7e-22
     - 0 of 128
     - 0 of 68
     - passed
   * - 213, 52
     - 5.9e-4
     - 0 of 128
     - 10 of 68
     - missed

The other slicer read 0 errors in 69 bits at every point. At (213, 52) every error is a 0 read
as 1. The lane's error rate there is what its own model gives about 34 ps later or 28 mV deeper,
so the transistor eye's late, low-threshold corner is smaller than the model's. The cause is not
traced. A lane of 68 bits a slicer says nothing about low error rates at the three corners that
passed.

Plots
-----

.. figure:: channel_loss.png

   Channel loss and far-end crosstalk of the project's RLGC channel model (ngspice .ac).

.. figure:: eyes.png

   Far-end eyes of the transistor lane at tt, slow and fast.

.. figure:: margin_scan_slow.png

   Margin scan at slow on the link model, with the model's 1e-12 contour and the trained point.

.. figure:: margin_slow.png

   Statistical eye of the link model at slow for the worst slicer, at the trained point.

.. figure:: training_trace.png

   Codes against time during calibration and training on the tt model (logic bench).

.. figure:: slicer_pair_layout.png

   The drawn slicer pair.

Open items
----------

Every row of the specification is built. The rows below are not met, and each stands in
``signoff/pending`` with its best figure, the run that gave it and what was tried.

- **Eye at slow.** The far-end eye is 142 mV and 0.594 UI against 170 mV and 0.65 UI, and the
  model's timing margin at 1e-12 is 0.186 UI against 0.25 UI. The channel's 56.5 ohm of series
  resistance and the open near end behind the current driver spread ISI over several UI.
  Equalisation or a near-end termination would be needed, and neither is in the architecture.
  Three attempts are recorded for each of these rows.
- **Spot check.** One of the four scanned corners misses in the transistor lane (above).
- **Outside the locked rows.** The pad edges at fast are 73 to 80 ps against 80 to 150 ps. The
  deserializer setup at ss, 1.71 V and -40 C with high resistors is 142 ps against 150 ps
  (outside CI). The drawn pair's nets carry more wiring than its layout targets. The lane
  releases its resets through bench flops rather than the logic's synchronisers. CI takes
  longer than its 30-minute aim.
- **Strobe clock at ss, 1.71 V, -40 C.** At this crossing of the supply and temperature ranges
  the strobe clock stops a few periods after DQS starts, at mid-range delay codes as well as the
  upper ones, so the byte receives no data there.

The locked rows that are missed have no ``out_of_reach`` entry in the locked limits, so a
release run (``signoff run --release``) cannot pass while they stand.
