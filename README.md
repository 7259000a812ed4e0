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
 DQS_T/C --> pad_esd + termination --> strobe_receiver --> delay_cell x14 --> tap_select
   --> phase_mixer --> strobe_clock_tree --> clk/clk_b (eight slicer pairs), clock_divider x2
```

DQS leaves through the same serializer and driver cells as DQ with a fixed 0101 pattern, so DQ
and DQS are edge-aligned at the transmitter and the receiver delays the strobe into the eye.

## Results

RESULTS_TABLE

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
