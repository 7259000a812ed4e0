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
| Runts on clk, clk_b and strobe dividers in the code walk | 0 / 0 / 0 | 0 | strobe, tt / slow / fast |
| Serializer input-to-select margin | 282 ps | 150 ps | serializer_timing, tt |
| Serializer output UI error | 1.48% | 2% | serializer_timing, tt |
| Deserializer setup and hold, 10 mV input | 362 and 168 ps, 0 bit errors | 150 ps | deserializer_timing, tt |
| Dividers out of phase after reset | 0 of 5 | 0 | dividers, tt |
| ck800 duty error | 0.07% | 2% | dividers, tt |
| Vref top and bottom tap below VDDQ | 20 and 528 mV, 4 mV steps | | vref_taps, tt |
| Vref ladder current | 77 uA | 100 uA | vref_taps, tt |
| Pad and ESD capacitance at 1.6 V | 250 fF | | pad_cap, tt |

The lane figures at tt are from the lane bench's transistor run at tt (`signoff sim
signoff/murva.toml lane --corner tt`, 18 words of PRBS7, 33 CPU minutes), measured with
`murva.lane.measure_lane` on that run's waveforms. At slow the first lane run (5 ps step
limit) has 38 errors in 140 bits, because the fall slicer's four rxd bits stay at 1, and a far-end
eye of 180 mV and 0.605 UI. Both slow rows are open in `signoff/pending`. The other seven slicer
pairs of the byte load the strobe clock as their measured clock-pin charge (12.6 fF and 12.9 fF a
pair), not as transistors, because ngspice's netlist expansion grows with the square of the
device count.

![Far-end eye at typical](doc/eye_tt.png)

![Channel loss and crosstalk](doc/channel_loss.png)

The channel is the project's own RLGC model: 5.0 dB of loss and -30.0 dB of far-end crosstalk at
800 MHz between 50 ohm ports (``tests/test_channel.py``, ngspice .ac).

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The lane's
drive code comes from the transistor replica, CAL pin and comparator, but the chopped code
search is a bench search in the swing bench that stands in for the calibration logic, which does
not exist yet. The strobe code and Vref codes are chosen by the lane bench from its own block
characterisation, standing in for eye training on the link model, which does not exist yet
either. The reset release flops are bench stand-ins for the logic too.

A whole `signoff run` costs about 35 CPU minutes for each lane corner and about 40 for each
strobe corner (the code walk). On 8 cores the lane at three corners ran for about 40 minutes of wall time in the one
whole CI run so far, so CI is over its 30-minute aim.

## Set-up and use

On a fresh machine (the kit under `$PDK_ROOT`, ngspice, xschem and `signoff` on the path):

```
python3 -m pip install scipy matplotlib pytest
make all
```

| Command | What it does |
|---|---|
| `make lane` | the whole transistor lane at typical, through `signoff sim` |
| `make test` | the project's tests (pytest): netlist content, channel, PRBS, measurements |
| `signoff run signoff/murva.toml` | every bench at every corner against the specification's limits |

`signoff` is the project's sign-off tool, and the project needs it. Only its last line
`SIGNOFF PASS` means signed off. Rows that are not met yet are listed, with their reason and best
figure, in `signoff/pending`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic and symbol per leaf cell |
| spice/ | the levels above the leaves: clocking, tx_slice, strobe_tx, rx_slice, strobe_rx, calibration |
| benches/ | ngspice decks and the lane bench (`lane.py`); unit benches under benches/cells |
| murva/ | Python: channel model, PRBS sources, measurements, the lane's characterisation and deck |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, plots |
| tests/ | pytest tests; test inputs in tests/cases |
