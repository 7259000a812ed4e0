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

## Results

Every figure below comes from the schematic netlists (no layout exists yet) and names the bench
and corner that made it. A short transient proves no low error rate: the lane compares the bits
it simulated and no more.

| Figure | Value | Limit | Bench, corner |
|---|---|---|---|
| PRBS7 errors through channel and aggressor | 0 of 138 bits | 0, at least 127 bits | lane, tt |
| Eye height at the far-end pad | 198 mV | 170 mV at slow | lane, tt |
| Eye width at the far-end pad | 0.72 UI | 0.65 UI at slow | lane, tt |
| Sampling point against the eye centre | 0.086 UI | | lane, tt |
| Energy (data path, termination, clocks, one eighth of the strobe path) | 6.9 pJ/bit | 26 pJ/bit (stretch 13) | lane, tt |
| Calibrated swing into 50 ohm | 400.6 / 406.7 / 403.2 mV | 400 mV within 8% | swing, tt / slow / fast |
| Level asymmetry against VDDQ - 200 mV | 0.6 / 6.7 / 3.2 mV | 20 mV | swing, tt / slow / fast |
| Calibrated drive code | 45 / 53 / 38 | | swing, tt / slow / fast |
| Strobe delay step, largest | 7.3 / 15.9 / 5.1 ps | 25 ps | strobe, tt / slow / fast |
| Strobe delay step, smallest | 3.2 / 0.33 / 1.9 ps | 0 ps (monotonic) | strobe, tt / slow / fast |
| Strobe delay range, one polarity | 1627 / 2087 / 1303 ps | 700 ps (1260 ps for one UI and a window) | strobe, tt / slow / fast |
| Strobe clock duty at the slicers, every code | 52.2-52.6 / 52.0-53.6 / 51.0-51.3% | 40 to 60% | strobe, tt / slow / fast |
| Serializer input-to-select margin | 289 / 231 / 223 ps | 150 ps | serializer_timing, tt / slow / fast |
| Serializer output UI error | 0.67 / 1.17 / 1.22% | 2% | serializer_timing, tt / slow / fast |
| Deserializer setup, 10 mV input | 362 / 289 / 419 ps | 150 ps | deserializer_timing, tt / slow / fast |
| Deserializer hold, 10 mV input | 168 / 226 / 125 ps (fast unmet) | 150 ps | deserializer_timing, tt / slow / fast |
| Deserializer bit errors | 0 of 136 at each corner | 0 | deserializer_timing, tt / slow / fast |
| Dividers out of phase after reset | 0 of 5 at each corner | 0 | dividers, tt / slow / fast |
| ck800 duty error | 0.09 / 0.57 / 0.11% | 2% | dividers, tt / slow / fast |
| Vref top and bottom tap below VDDQ, scaled to 1.8 V | 20 and 528 mV at each corner | 19 to 21, 525 to 531 mV | vref_taps, tt / slow / fast |
| Vref step | 4.0 / 3.8 / 4.2 mV | 3.5 to 4.5 mV | vref_taps, tt / slow / fast |
| Vref ladder current | 77 / 64 / 94 uA | 100 uA | vref_taps, tt / slow / fast |
| Vref error 150 ns after a code change, worst of eight | 0.10 / 0.66 / 0.005 mV | | vref_taps, tt / slow / fast |
| Pad and ESD capacitance at 1.6 V | 250 fF | | pad_cap, tt |
| Logic bench cases failed (RTL in Icarus on the tt, slow and fast models) | 0 | 0 | logic |
| DQ trained, both slicers passing at the trained point | 8 of 8 | 8 | logic, tt model |
| Smallest margin at the trained point, slow model (estimate) | 0.302 UI, 125 mV | | logic, slow model |
| Failing calibration flagged, outputs unknown after reset | 1, 0 | 1, 0 | logic |
| Estimated margin at 1e-12, worst slicer of the byte (10 ps rms jitter, 2 mV rms noise) | 0.468 UI, 118 mV / 0.320 UI, 130 mV / 0.540 UI, 125 mV | 0.25 UI and 60 mV at slow | model, tt / slow / fast |
| Worst-case eye height at the far-end pad | 173 / 145 / 190 mV | | model, tt / slow / fast |
| Slicer offset at the pad after training, worse slicer | 3.4 mV (worst of 10 mismatch samples) | 12 mV | offset, tt |
| Slicer offset before training, rise and fall | -18.2 to 22.0 and -13.5 to 24.6 mV | | offset, tt |

The lane figures at tt are from the lane bench's transistor run at tt (`signoff sim
signoff/murva.toml lane --corner tt`, 18 words of PRBS7, 33 CPU minutes), measured with
`murva.lane.measure_lane` on that run's waveforms. At slow the first lane run (5 ps step
limit) has 38 errors in 140 bits, because the fall slicer's four rxd bits stay at 1, and a far-end
eye of 180 mV and 0.605 UI. Both slow rows are open in `signoff/pending`. The other seven slicer
pairs of the byte load the strobe clock as their measured clock-pin charge (12.6 fF and 12.9 fF a
pair), not as transistors, because ngspice's netlist expansion grows with the square of the
device count.

The offset figures come from `signoff sim signoff/murva.toml offset --corner tt --samples 10`.
Each sample ramps the pad of one rx_slice with mismatch to find both slicers' thresholds at
the middle Vref code, trains the two Vref codes on the link model (typical figures, DQ 0's
offsets replaced by the measured ones), and ramps again at the trained codes. The figure is
the larger distance of the two thresholds from the model's eye centre. Each sample costs
about one CPU minute.

![Far-end eye at typical](doc/eye_tt.png)

The link model (`murva/model.py`, described in `doc/link_model.rst`) is a peak-distortion and
statistical model of the byte, built from block runs made at the same corner by the same
command. Its margins are estimates that assume 10 ps rms jitter and 2 mV rms noise.

![Statistical eye of the model at slow](doc/margin_slow.png)

![Channel loss and crosstalk](doc/channel_loss.png)

The channel is the project's own RLGC model: 5.0 dB of loss and -30.0 dB of far-end crosstalk at
800 MHz between 50 ohm ports (``tests/test_channel.py``, ngspice .ac).

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The lane's
drive code comes from the transistor replica, CAL pin and comparator, but the chopped code
search is a bench search in the swing bench that stands in for the calibration logic, which does
not exist yet. The strobe code and Vref codes are chosen by the lane bench from its own block
characterisation, standing in for eye training on the link model, which the lane does not use
yet. The reset release flops are bench stand-ins for the logic too.

A whole `signoff run` costs about 35 CPU minutes for each lane corner and about 40 for each
strobe corner (the code walk). On 8 cores the lane at three corners ran for about 40 minutes of wall time in the one
whole CI run so far, so CI is over its 30-minute aim.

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
-40 C, and Vref settled 7.7 mV short at ss and -40 C. The vref_taps runs in that file are from
after the vref_select change, the rest from the run before it (no other crossed bench contains
vref_select). The three misses left are the deserializer hold and the pad edges at ff with high
resistors, the same as at fast and listed in `signoff/pending`.

## Set-up and use

On a fresh machine (the kit under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog 13 and `signoff` on
the path):

```
python3 -m pip install scipy matplotlib pytest cocotb
make all
```

| Command | What it does |
|---|---|
| `make lane` | the whole transistor lane at typical, through `signoff sim` |
| `make logic` | the byte's RTL in Icarus (cocotb) around the link model at tt, slow and fast |
| `signoff sim signoff/murva.toml model --corner slow` | block runs and the link model at one corner |
| `make test` | the project's tests (pytest): netlist content, channel, PRBS, measurements |
| `signoff run signoff/murva.toml` | every bench at every corner against the specification's limits |
| `make -j2 crossed` | the short benches at the crossed corners (outside CI), compared with the limits in `benches/crossed/results.csv` |

`signoff` is the project's sign-off tool, and the project needs it. Only its last line
`SIGNOFF PASS` means signed off. Rows that are not met yet are listed, with their reason and best
figure, in `signoff/pending`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic and symbol per leaf cell |
| spice/ | the levels above the leaves: clocking, tx_slice, strobe_tx, rx_slice, strobe_rx, calibration |
| rtl/ | the byte's logic in SystemVerilog (doc/logic.rst) |
| benches/ | ngspice decks and the lane bench (`lane.py`); unit benches under benches/cells; the logic's cocotb bench under benches/logic |
| murva/ | Python: channel model, PRBS sources, measurements, the lane's characterisation and deck |
| benches/ | ngspice decks and the lane bench (`lane.py`); unit benches under benches/cells |
| murva/ | Python: channel model, PRBS sources, measurements, block runs, link model, the lane's deck |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, plots |
| tests/ | pytest tests; test inputs in tests/cases |
