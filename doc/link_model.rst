Link model
==========

The link model (``murva/model.py``) is a peak-distortion model of one byte at one drive code. It
is built from block runs at the same corner (``murva/blocks.py``), made once for the lane and
the model bench, so every figure it gives follows the transistors of that corner. Every rate it gives is an
estimate that assumes 10 ps rms random jitter on the sampling instant and 2 mV rms noise at the
slicer input, both Gaussian.

Pulse and bit grid
------------------

The far-pad response to one UI of driver current is simulated once, at the calibrated code, and
scaled by the driver current of the code in use. The line idles at VDDQ, and a 0 bit draws
current, so the far pad is

    v(t) = VDDQ - I(code) * sum over 0 bits k of p(t - k UI) - sum over aggressor 0 bits k of x(t - k UI)

where p is the pulse per ampere and x the victim's response to one UI of the aggressor's 8 mA.
The bit boundary at the far pad is the crossing of a 1010 pattern built from p, which is also
where the strobe crosses, because DQ and DQS leave the transmitter edge-aligned over equal
channels. The strobe table's delay is measured from that crossing.

Worst-case eye
--------------

At each phase the eye height is the main cursor less the sum of the magnitudes of every other
cursor and of every crosstalk cursor, with the aggressor at the phase that hurts most. The eye
height is the largest of these, and the width is the part of the UI where it stays open.

Statistical eye
---------------

At each of 256 phases a UI, the pulse is first averaged over the slicer's aperture. The other
cursors and the aggressor's cursors (the aggressor launched with the victim) each add their
value or nothing with equal chance, which gives the exact distribution of the interference on a
0.25 mV grid. Gaussian noise is added to it, the rate at each threshold is the mean of the two
bit values' tails, and jitter is applied by averaging the rate over the phase with Gaussian
weights. Vref kickback moves the threshold either way, so the worse of the two shifted rates is
kept. A slicer sees this table at its own phase (strobe delay less its DQ's skew) and its own
threshold (tap voltage plus its offset).

The margin at a point is the opening of the 1e-12 contour through it, taken as twice the
distance to the nearer side, across in time and up and down in voltage. A point that is not
centred in its contour loses margin for it.

Training
--------

The model places each slicer as the logic's training does. Each Vref is centred in its passing
window at the byte's delay, the byte's delay is centred on the intersection of the sixteen
slicers' passing delay windows, and this is repeated twice. A point passes when its estimated
rate is under 1e-3, since the logic counts errors over 256 bits a point.

Byte
----

The eight DQ share the strobe and differ in the following:

- slicer offsets: the block run's offsets of the pair plus seeded draws with 10 mV sigma, the
  spread before training,
- arrival time: a stated spread of 30 ps over the byte, in a seeded order.

Block runs
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - driver current per code
     - operating points, pad held at VDDQ - 400 mV
   * - replica current per code
     - operating points, CAL held at VDDQ - 200 mV
   * - VTGT, Vref taps, termination
     - one operating point, termination at VDDQ - 200 mV
   * - pad capacitance
     - .ac at 100 MHz, pad_esd at VDDQ - 200 mV
   * - drive code
     - the swing bench's chopped search on the replica and comparator
   * - pulse response and driver edge
     - transient, predriver and driver at the drive code, pads, channel pair and far-end
       termination; a second driver into 50 ohm gives the 20-80% edges
   * - crosstalk pulse
     - transient, one UI of the bench aggressor's 8 mA, victim idle high
   * - slicer offsets
     - transient, slow input ramp through vref
   * - slicer aperture and its centre
     - two transients, an input step swept across the clock edge with vref moved by 0.8 of
       the step either way, which finds the 10% and 90% points of the sampling window; the
       window's centre after the clock's mid-point is their mean (not used by the model yet)
   * - vref kickback
     - transient, both slicers with their vref_select and the ladder at code 45, deciding a
       400 mV pattern that changes every UI for 24 strobe periods; the peak-to-peak vref
       excursion of the worse slicer
   * - slicer pairs' clock charge
     - the slicer bench's deck on the drawn pair's extraction, which loads the strobe walk
   * - strobe delay and duty
     - ``murva.strobe.characterise``, a walk of its own in two segments: both edges and the duty
       at the 22 taps at both polarities and at every weight of intervals 10 and 11 at polarity
       0, the other codes from their taps and the profile of their kind of interval
   * - strobe table error
     - stated: the strobe bench's largest difference of that table from its walk of every code

The trained offset term of the voltage budget (12 mV, the specification's offset row) is a
stated figure, not simulated here. The model bench makes every block run itself, its short
strobe table the longest of them, and took 27.9 CPU minutes at slow in the closing CI run of
e44935a, on a host where unchanged benches took 2.6 to 3.6 times their CPU of the run of bf9e9b2.

Stated figures
--------------

``model.stated(corner)`` gives fixed figures for tt, slow and fast to benches that have no corner
of their own. Each is ``murva/stated/CORNER.json``, the Params that the model bench wrote at that
corner, and its ``source`` field names the run behind every figure, the strobe table's method and
the commit it was made on. ``make stated`` makes them from a committed tree. The lane bench
builds the same model at its corner and holds the stated one to it: the strobe table, the tap
voltages, the aperture centres, the pulse and crosstalk responses, and the delay and Vrefs that
the RTL trains on each (rows stated_*).

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - margin in time, worst slicer (UI)
     - 0.468
     - 0.320
     - 0.540
   * - margin in voltage, worst slicer (mV)
     - 117.7
     - 130.3
     - 124.6
   * - worst-case eye height (mV)
     - 173.4
     - 145.1
     - 190.4
   * - PRBS7 eye on the lane's bits, with the aggressor (mV)
     - 211.8
     - 191.3
     - 225.2
   * - drive code
     - 45
     - 53
     - 38
   * - termination (ohm)
     - 50.1
     - 58.7
     - 42.2
   * - slicer aperture (ps)
     - 28.1
     - 37.5
     - 21.9
   * - vref kickback, peak to peak (mV)
     - 4.7
     - 3.9
     - 5.6

These are the model bench's figures (``signoff sim signoff/murva.toml model --corner CORNER``).
The limits are 0.25 UI and 60 mV at slow. The statistical eye at slow, with the trained point of
the byte's worst slicer, is in ``margin_slow.png`` (made by ``python3 -m murva.plot_margin`` from
the stated slow figures).

The PRBS7 eye of the model is 7% above the lane's transistor eye at tt (198 mV, lane bench) and
6% above it at slow (180 mV). The model has no serializer UI error and treats the driver as
linear, and these are the likely causes.

The strobe table holds the clk and clk_b rises and the clk duty at every code and polarity. It
is built from the 22 taps at both polarities and the weight profiles of one even and one odd
interval, each applied to the intervals of its kind, with the clock edges' profiles swapped at
polarity 1. The strobe bench builds the same table from its walk of every code and finds it
within 1.44, 1.52 and 1.68 ps of the walk at tt, slow and fast (runs on 148b165, row
strobe_short_table at most 5 ps), and the timing budget carries that figure as strobe_table.

Planted fault
-------------

The fault ``termination_length`` (``tests/faults/termination_length.patch``) draws the
termination's poly resistors at twice their length. On a patched copy the model bench at slow
gave a 96 ohm termination, a worst-case eye of 34 mV and margins of 0.046 UI and 18.6 mV, so
both margin rows fail there. CI aims the fault at the termination bench's row
termination_resistance (41 to 62 ohm at every corner), which reads 82, 96 and 76 ohm at tt, slow
and fast on the patched copy (``signoff sim signoff/murva.toml termination`` on 4cd07cc with the
patch applied) and costs seconds where the model bench costs a strobe walk.
