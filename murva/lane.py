from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from murva import measure, ngspice, prbs, waveform

UI = 625e-12
CK800_PERIOD = 2 * UI
CK200_PERIOD = 8 * UI
SERIAL_ORDER = [0, 4, 2, 6, 1, 5, 3, 7]   # txd bit of each serial bit of a word, in time order
RECEIVE_ORDER = [3, 7, 1, 5, 2, 6, 0, 4]  # rxd bit of each received bit of a word, in time order
CHANNEL = ngspice.ROOT / "build" / "channel" / "channel.spice"

TAPS = 14
INTERVALS = 13
WEIGHTS = 16
CODES = INTERVALS * WEIGHTS
LOAD_PAIRS = 7         # the other slicer pairs of the byte on the strobe clock tree
CLOCK_START = 0.2e-9   # first rising edge of the bench clock
CLOCK_EDGE = 60e-12
WORKERS = 4            # ngspice runs side by side in one bench


# BENCH SOURCES
def supply(name, value="{vdd}"):
    return f"v{name} {name} 0 {value}"


def digital(name, node, level, ramp=True):
    """A static control line through 200 ohm, standing in for a register bit.

    Lines that are set rise from 0 during the first 200 ps, as registers do after reset. A
    transient that starts with the driver already on fails to take its first step.
    """
    value = ("pwl(0 0 100p 0 200p {vdd})" if ramp else "{vdd}") if level else "0"
    return [f"v{name} {name}_drive 0 {value}", f"r{name} {name}_drive {node} 200"]


def bus(node, width):
    """Bench nets of a bus, most significant first; ngspice's control language cannot name node[k]."""
    return " ".join(f"{node}_{bit}" for bit in reversed(range(width)))


def bus_lines(prefix, width, value, ramp=True):
    lines = []
    for bit in range(width):
        lines += digital(f"{prefix}{bit}", f"{prefix}_{bit}", (value >> bit) & 1, ramp)
    return lines


def iref_generator(pins):
    """1.2 V across 12 kohm of res_xhigh_po, the chip bias block's current, copied into each iref pin."""
    lines = ["viref_bandgap iref_top 0 1.2", "viref_sense iref_top iref_r0 0"]
    nodes = [f"iref_r{index}" for index in range(6)] + ["0"]
    # six units of the calibration target's R_T, so IREF x R_T is 1.2 V / 6 at every corner
    for index in range(6):
        lines.append(f"xiref_r{index} {nodes[index]} {nodes[index + 1]} 0 {R_T_UNIT}")
    for pin, source in pins:
        lines.append(f"firef_{pin} {source} {pin} viref_sense 1")
    return lines


R_T_UNIT = "sky130_fd_pr__res_xhigh_po_5p73 L=5.6 mult=1 m=1"  # calibration_target R_T


def clock_source(node):
    """800 MHz bench clock, 0 to VDD, 60 ps edges, 50% duty, through 50 ohm."""
    high = UI - CLOCK_EDGE
    return [f"vck800 {node}_drive 0 pulse(0 {{vdd}} {CLOCK_START} {CLOCK_EDGE} {CLOCK_EDGE} {high} {CK800_PERIOD})",
            f"rck800 {node}_drive {node} 50"]


def strobe_controls(code):
    """Selector and weight lines of one delay code at polarity 0 (interval, then field)."""
    interval, weight_field = divmod(code, WEIGHTS)
    if interval % 2 == 0:
        even, odd, ones = interval // 2, interval // 2, weight_field
    else:
        even, odd, ones = (interval + 1) // 2, (interval - 1) // 2, WEIGHTS - weight_field
    return {"sel_even": 1 << even, "sel_odd": 1 << odd, "wb": (1 << ones) - 1}


def tap_controls(tap):
    """Selector and weight lines that put one tap alone on the mixer output."""
    pair = tap // 2
    return {"sel_even": 1 << pair, "sel_odd": 1 << pair, "wb": 0 if tap % 2 == 0 else (1 << WEIGHTS) - 1}


def strobe_rx(name, pads, controls, outputs, rst_n, vdd, vddq, ramp=True):
    """The strobe_rx level with its control lines from bench sources."""
    lines = []
    for field_name, width in (("sel_even", 7), ("sel_odd", 7), ("wb", 16)):
        lines += bus_lines(f"{name}_{field_name}", width, controls[field_name], ramp)
    lines += digital(f"{name}_pol", f"{name}_pol", 0)
    lines += digital(f"{name}_odt", f"{name}_odt_en_b", 0)
    lines.append(f"x{name} {pads} {name}_odt_en_b {bus(name + '_sel_even', 7)} {bus(name + '_sel_odd', 7)} "
                 f"{bus(name + '_wb', 16)} {name}_pol {rst_n} {outputs} {vdd} {vddq} 0 strobe_rx")
    return lines


def slicer_loads(clock, clock_b, count=LOAD_PAIRS):
    """The byte's other slicer pairs on the strobe clock, as their clock pins' measured charge.

    12.6 fF on clk and 12.9 fF on clk_b a pair, from the slicer_pair's clock-input charge at tt.
    Real cells here would cost ten minutes of netlist expansion a run.
    """
    return [f"cload_pairs_clk {clock} 0 {12.6 * count:.1f}f", f"cload_pairs_clk_b {clock_b} 0 {12.9 * count:.1f}f"]


def release_models():
    return [".model switch_high sw(vt={vdd/2} vh=0.05 ron=100 roff=1e12)",
            ".model switch_low sw(vt={-vdd/2} vh=0.05 ron=100 roff=1e12)"]


def release_flops(name, clock, request, output, stages):
    """Bench stand-in for the logic's reset release: flops that move just after a falling clock edge.

    Each flop is two sampling switches on small capacitors, the master closed while the clock is
    high and the slave while it is low. XSPICE flops would do, but ngspice then cuts trtol to 1 for
    the whole deck and the lane runs a third slower.
    """
    lines = []
    data = request
    for stage in range(stages):
        master, slave = f"{name}_master{stage}", f"{name}_slave{stage}"
        lines += [f"s{name}_m{stage} {data} {master} {clock} 0 switch_high", f"c{name}_m{stage} {master} 0 10f",
                  f"e{name}_m{stage} {master}_buffer 0 {master} 0 1",
                  f"s{name}_s{stage} {master}_buffer {slave} 0 {clock} switch_low", f"c{name}_s{stage} {slave} 0 10f",
                  f"e{name}_s{stage} {slave}_buffer 0 {slave} 0 1"]
        data = f"{slave}_buffer"
    lines.append(f"r{name}_out {data} {output} 200")
    return lines


# CHARACTERISATION
@dataclass
class Blocks:
    driver_current: list = field(default_factory=list)   # A at each code, pad at VDDQ - 400 mV
    drive_code: int = -1
    calibration: dict = field(default_factory=dict)
    tap_voltage: list = field(default_factory=list)      # V of each Vref tap
    termination_ohm: float = 0.0
    tap_delay: list = field(default_factory=list)        # s, DQS pad crossing to slicer clock, per tap
    weight_delay: dict = field(default_factory=dict)     # interval: delay at each of the 16 weights
    dq_pad_to_slicer: float = 0.0                        # s; the DQ pad is the slicer input node
    slicer_offset: tuple = (0.0, 0.0)                    # V, rise and fall slicers


def echo_lines(names):
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


def driver_currents(setup, folder):
    """Driver current at every code, pad held at VDDQ - 400 mV, one operating point a code."""
    vdd = setup["vdd"]
    gates = bus("g", 6)
    body = [supply("vdd"), "vpad pad_level pad 0", "vpad_level pad_level 0 {vddq-0.4}"]
    body += iref_generator([("iref", "vdd")])
    body += [f"vcode{bit} code_{bit} 0 0" for bit in range(6)]
    body += [f"xpredriver 0 vdd {bus('code', 6)} {gates} vdd 0 predriver", f"xdriver pad {gates} iref 0 driver"]
    control = []
    for code in range(64):
        control += [f"alter vcode{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
        control += ["op", f"let current{code} = abs(i(vpad))", f'echo "current{code} = $&current{code}"', "destroy all"]
    values = ngspice.figures(ngspice.run("driver current per code", "\n".join(body), folder, "driver_current", setup,
                                         control="\n".join(control)))
    missing = [code for code in range(64) if f"current{code}" not in values]
    if missing:
        raise ngspice.SimulationError(f"driver_current: no current at codes {missing[:4]}")
    return [values[f"current{code}"] for code in range(64)]


def reference_levels(setup, folder):
    """Vref tap voltages and the termination's resistance at VDDQ - 200 mV."""
    taps = bus("tap", 128)
    body = [supply("vddq_rail", "{vddq}"), f"xladder {taps} vddq_rail 0 vref_ladder",
            "vterm_level pad 0 {vddq-0.2}", "xtermination pad 0 vddq_rail 0 termination"]
    names = [f"tap{index}" for index in range(128)]
    control = "op\n" + "\n".join(f"let tap{index} = v(tap_{index})" for index in range(128))
    control += "\nlet termination = 0.2/abs(i(vterm_level))\n" + echo_lines(names + ["termination"])
    values = ngspice.figures(ngspice.run("vref taps and termination", "\n".join(body), folder, "reference", setup,
                                         control=control))
    return [values[name] for name in names], values["termination"]


def strobe_settings():
    """The 14 taps alone, then every weight of one even and one odd interval."""
    settings = [("tap", tap, tap_controls(tap)) for tap in range(TAPS)]
    for interval in (6, 7):
        for weight in range(WEIGHTS):
            settings.append(("code", interval * WEIGHTS + weight, strobe_controls(interval * WEIGHTS + weight)))
    return settings


def strobe_delays(setup, folder, workers=WORKERS):
    """Absolute delay from the DQS pad crossing to the slicer clock, per setting, DQS from idle."""
    settings = strobe_settings()
    batches = [list(range(index, len(settings), workers)) for index in range(workers)]
    with ThreadPoolExecutor(workers) as pool:
        found = pool.map(lambda batch: strobe_batch(setup, folder, settings, batch), batches)
    delays = {}
    for part in found:
        delays.update(part)
    ordered = [delays[index] for index in range(len(settings))]
    return ordered[:TAPS], {6: ordered[TAPS:TAPS + WEIGHTS], 7: ordered[TAPS + WEIGHTS:]}


def strobe_batch(setup, folder, settings, batch):
    first_edge = 0.5e-9
    vdd = setup["vdd"]
    body = [supply("vdd"), supply("vddq", "{vddq}"),
            # far-end pads: 50 ohm bench sources against the 50 ohm termination give a 400 mV swing
            f"vdqs_t dqs_t_drive 0 pulse({{vddq-0.8}} {{vddq}} {first_edge} 100p 100p {UI - 100e-12} {CK800_PERIOD})",
            f"vdqs_c dqs_c_drive 0 pulse({{vddq}} {{vddq-0.8}} {first_edge} 100p 100p {UI - 100e-12} {CK800_PERIOD})",
            "rdqs_t dqs_t_drive dqs_t 50", "rdqs_c dqs_c_drive dqs_c 50",
            "vrst rst_n 0 0"]
    body += strobe_rx("srx", "dqs_t dqs_c", tap_controls(0), "clk clk_b s2 s2_b s4 s4_b", "rst_n", "vdd", "vddq",
                      ramp=False)
    body += slicer_loads("clk", "clk_b", LOAD_PAIRS + 1)
    control = []
    for index in batch:
        controls = settings[index][2]
        for field_name, width in (("sel_even", 7), ("sel_odd", 7), ("wb", 16)):
            for bit in range(width):
                level = vdd if (controls[field_name] >> bit) & 1 else 0.0
                control.append(f"alter vsrx_{field_name}{bit} dc = {level}")
        control += [f"tran 1p {first_edge + 2 * CK800_PERIOD + 2.4e-9:.4e} 0 10p",
                    "meas tran dqs_edge when v(dqs_t)=v(dqs_c) rise=2 > /dev/null",
                    f"meas tran clk_edge when v(clk)={vdd / 2} rise=2 > /dev/null",
                    f"let delay{index} = clk_edge - dqs_edge",
                    f'echo "delay{index} = $&delay{index}"', "destroy all"]
    name = f"strobe_delay_{batch[0]}"
    values = ngspice.figures(ngspice.run("strobe path delay per setting", "\n".join(body), folder, name,
                                         setup, levels=["strobe_rx"], control="\n".join(control)))
    missing = [index for index in batch if f"delay{index}" not in values]
    if missing:
        raise ngspice.SimulationError(f"{name}: no clock edge measured for settings {missing[:3]}")
    return {index: values[f"delay{index}"] for index in batch}


def slicer_offsets(setup, folder):
    """Input offset of both slicers of the pair, from a slow ramp through the decision level."""
    span, periods = 0.016, 64
    stop = periods * CK800_PERIOD
    vdd = setup["vdd"]
    body = [supply("vdd"), "vvref vref 0 {vddq-0.2}",
            f"vdin din 0 pwl(0 {{vddq-0.2-{span / 2}}} {stop} {{vddq-0.2+{span / 2}}})",
            f"vclk clk_drive 0 pulse(0 {{vdd}} {UI / 2} {CLOCK_EDGE} {CLOCK_EDGE} {UI - CLOCK_EDGE} {CK800_PERIOD})",
            f"vclk_b clk_b_drive 0 pulse({{vdd}} 0 {UI / 2} {CLOCK_EDGE} {CLOCK_EDGE} {UI - CLOCK_EDGE} {CK800_PERIOD})",
            "rclk clk_drive clk 50", "rclk_b clk_b_drive clk_b 50",
            "xslicer din vref vref clk clk_b q_r q_f vdd 0 slicer_pair"]
    control = [f"tran 5p {stop}",
               f"meas tran rise_flip when v(q_r)={vdd / 2} rise=1",
               f"meas tran fall_flip when v(q_f)={vdd / 2} rise=1",
               # each output moves about a strobe period after its decision
               f"let rise_offset = {span} * ((rise_flip - {CK800_PERIOD}) / {stop} - 0.5)",
               f"let fall_offset = {span} * ((fall_flip - {CK800_PERIOD}) / {stop} - 0.5)",
               echo_lines(["rise_offset", "fall_offset"])]
    values = ngspice.figures(ngspice.run("slicer offsets", "\n".join(body), folder, "slicer_offset", setup,
                                         control="\n".join(control)))
    if "rise_offset" not in values or "fall_offset" not in values:
        raise ngspice.SimulationError("slicer_offset: a slicer never decided 1 on the ramp")
    return values["rise_offset"], values["fall_offset"]


# LANE
@dataclass
class Codes:
    drive: int
    vref_rise: int
    vref_fall: int
    strobe: int


@dataclass
class Stimulus:
    words: int = 18
    seed: int = 0x5A
    aggressor_seed: int = 0x1D2B
    reset_request: float = 2.0e-9                 # TX release flop sees this, releases on a ck800 fall
    receive_request: float = 7.0e-9               # strobe release, through two flops on the strobe
    word_change: float = CLOCK_START + 2 * CK800_PERIOD + 4.0e-9   # mid ck200 low after release
    transmit_delay: float = 0.6e-9                # bench clock to near-end pad, for the aggressor's grid

    @property
    def stop(self):
        return self.word_change + (self.words + 2) * CK200_PERIOD


LANE_SUPPLIES = {
    # name: (node, level, share of this lane)
    "clocking": ("vdd_clk", "{vdd}", 1.0),
    "transmit": ("vdd_tx", "{vdd}", 1.0),
    "receive": ("vdd_rx", "{vdd}", 1.0),
    "termination": ("vddq_rx", "{vddq}", 1.0),
    "bias": ("vdd_iref_dq", "{vdd}", 1.0),
    "strobe_transmit": ("vdd_stx", "{vdd}", 0.125),
    "strobe_receive": ("vdd_srx", "{vdd}", 0.125),
    "strobe_termination": ("vddq_srx", "{vddq}", 0.125),
    "strobe_bias": ("vdd_iref_dqs", "{vdd}", 0.125),
}


def word_bits(serial, words):
    """txd bit values of each word, from the serial stream."""
    table = []
    for word in range(words):
        values = [0] * 8
        for position, txd in enumerate(SERIAL_ORDER):
            values[txd] = serial[8 * word + position]
        table.append(values)
    return table


def lane_deck(codes, stimulus, serial, aggressor, vdd):
    lines = ["* SUPPLIES"]
    for node, level, _ in LANE_SUPPLIES.values():
        lines.append(supply(node, level))
    # pad diodes of the near ends, the other slicer pairs and the aggressor are not this lane's energy
    lines += [supply("vddq_tx", "{vddq}"), supply("vddq_stx", "{vddq}"), supply("vddq_agg", "{vddq}")]
    lines += ["* BIAS"] + iref_generator([("iref_dq", "vdd_iref_dq"), ("iref_dqs_t", "vdd_iref_dqs"),
                                           ("iref_dqs_c", "vdd_iref_dqs")])

    lines += ["* CLOCK AND TRANSMIT RESET"] + clock_source("ckin") + release_models()
    lines += [f"vtx_request tx_request 0 pwl(0 0 {stimulus.reset_request} 0 {stimulus.reset_request + 50e-12} {{vdd}})"]
    lines += release_flops("txrst", "ck800", "tx_request", "rst_n_tx", 1)
    lines += ["xclocking ckin rst_n_tx ck800 ck800_b ck400 ck400_b ck200 ck200_b ck100 ck100_b vdd_clk 0 clocking"]

    lines += ["* TRANSMIT DATA"]
    table = word_bits(serial, stimulus.words)
    for txd in range(8):
        bits = [row[txd] for row in table]
        source = prbs.pwl(bits, CK200_PERIOD, stimulus.word_change - CK200_PERIOD, 0, vdd, 100e-12)
        lines += [f"vtxd{txd} txd{txd}_drive 0 {source}", f"rtxd{txd} txd{txd}_drive txd_{txd} 200"]
    lines += bus_lines("code", 6, codes.drive) + digital("tx_en", "tx_en", 1)
    lines.append(f"xtx {bus('txd', 8)} ck800 ck800_b ck400 ck400_b ck200 ck200_b tx_en {bus('code', 6)} "
                 "iref_dq dq_near vdd_tx vddq_tx 0 tx_slice")
    lines.append(f"xstx ck800 ck800_b ck400 ck400_b ck200 ck200_b tx_en {bus('code', 6)} "
                 "iref_dqs_t iref_dqs_c dqs_t_near dqs_c_near vdd_stx vddq_stx 0 strobe_tx")

    lines += ["* CHANNEL AND AGGRESSOR", f".include {CHANNEL}",
              "xchannel_dq dq_near dq_far aggressor_near aggressor_far 0 channel_pair",
              "xchannel_dqs_t dqs_t_near dqs_t_far 0 channel_line",
              "xchannel_dqs_c dqs_c_near dqs_c_far 0 channel_line"]
    # PRBS15 current-mode aggressor on the victim's bit grid: 8 mA for a 0, 50 ps edges
    source = prbs.pwl(aggressor, UI, CLOCK_START + stimulus.transmit_delay, 8e-3, 0, 50e-12)
    lines += [f"iaggressor aggressor_near 0 {source}", "caggressor_near aggressor_near 0 250f",
              "raggressor aggressor_far vddq_agg 50", "caggressor_far aggressor_far 0 250f"]

    lines += ["* RECEIVE"]
    lines += bus_lines("vcode_r", 7, codes.vref_rise) + bus_lines("vcode_f", 7, codes.vref_fall)
    lines += digital("odt", "odt_en_b", 0)
    lines.append(f"xrx dq_far odt_en_b {bus('vcode_r', 7)} {bus('vcode_f', 7)} clk clk_b s2 s2_b s4 s4_b "
                 f"{bus('rxd', 8)} vdd_rx vddq_rx 0 rx_slice")
    lines += strobe_rx("srx", "dqs_t_far dqs_c_far", strobe_controls(codes.strobe), "clk clk_b s2 s2_b s4 s4_b",
                       "rst_n_rx", "vdd_srx", "vddq_srx")
    lines += slicer_loads("clk", "clk_b")
    # the SR latches would otherwise start from a metastable operating point
    lines += [".nodeset v(xrx.xslicer.rise_q)=0 v(xrx.xslicer.fall_q)=0"]
    lines += [f"vrx_request rx_request 0 pwl(0 0 {stimulus.receive_request} 0 "
              f"{stimulus.receive_request + 50e-12} {{vdd}})"]
    lines += release_flops("rxrst", "clk", "rx_request", "rst_n_rx", 2)
    return "\n".join(lines)


def lane_control(stimulus):
    vectors = ["v(dq_far)", "v(dq_near)", "v(clk)", "v(s4)", "v(dqs_t_far)", "v(dqs_c_far)"]
    vectors += [f"v(rxd_{bit})" for bit in range(8)]
    vectors += [f"i(v{node})" for node, _, _ in LANE_SUPPLIES.values()]
    return "\n".join([f"tran 1p {stimulus.stop:.4e} 0 20p", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=7", f"wrdata lane.txt {' '.join(vectors)}"])


def crossings(wave, level, rising=True):
    """Times at which a waveform crosses level in one direction."""
    values = wave.values - level
    index = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0) if rising else (values[:-1] >= 0) & (values[1:] < 0))
    fraction = -values[index] / (values[index + 1] - values[index])
    return wave.time[index] + fraction * (wave.time[index + 1] - wave.time[index])


def received_bits(waves, start, vdd):
    """rxd read at each s4 falling edge after start, put in time order."""
    bits = []
    for when in crossings(waves["v(s4)"], vdd / 2, rising=False):
        if when < start:
            continue
        word = {bit: waves[f"v(rxd_{bit})"].at(when) > vdd / 2 for bit in range(8)}
        bits += [int(word[bit]) for bit in RECEIVE_ORDER]
    return bits


# CODE CHOICE
def predicted_delay(blocks):
    """Delay of every code at polarity 0, from the taps and the two measured weight profiles."""
    taps = blocks.tap_delay
    profiles = {}
    for parity, interval in ((0, 6), (1, 7)):
        measured = np.array(blocks.weight_delay[interval])
        span = taps[interval + 1] - taps[interval]
        profiles[parity] = (measured - taps[interval]) / span
    delays = []
    for code in range(CODES):
        interval, weight_field = divmod(code, WEIGHTS)
        step = taps[interval + 1] - taps[interval]
        delays.append(taps[interval] + profiles[interval % 2][weight_field] * step)
    return np.array(delays)


def wrap_ui(time):
    """Time folded into [-UI/2, UI/2)."""
    return (np.asarray(time) + UI / 2) % UI - UI / 2


def choose_codes(blocks, setup):
    """Codes that put the slicers at the centre of the expected eye."""
    vddq = setup["vddq"]
    current = blocks.driver_current[blocks.drive_code]
    low = vddq - current * blocks.termination_ohm
    centre = (vddq + low) / 2
    taps = np.array(blocks.tap_voltage)
    vref_rise = int(np.argmin(abs(taps - (centre - blocks.slicer_offset[0]))))
    vref_fall = int(np.argmin(abs(taps - (centre - blocks.slicer_offset[1]))))

    # sample half a UI after the DQ edges, which leave the far-end pads with the DQS edges
    delays = predicted_delay(blocks)
    error = abs(wrap_ui(delays - blocks.dq_pad_to_slicer - UI / 2))
    middle = abs(np.arange(CODES) - CODES / 2) / CODES
    strobe = int(np.argmin(error + 1e-15 * middle))
    return Codes(blocks.drive_code, vref_rise, vref_fall, strobe), centre, delays[strobe]


# RUN
def characterise(setup, folder):
    """Every block figure that the codes are chosen from, the runs side by side."""
    with ThreadPoolExecutor(WORKERS) as pool:
        driver = pool.submit(driver_currents, setup, folder)
        reference = pool.submit(reference_levels, setup, folder)
        offsets = pool.submit(slicer_offsets, setup, folder)
        calibration = pool.submit(calibrate, setup, folder)
        strobe = pool.submit(strobe_delays, setup, folder)
        blocks = Blocks()
        blocks.driver_current = driver.result()
        blocks.tap_voltage, blocks.termination_ohm = reference.result()
        blocks.slicer_offset = offsets.result()
        blocks.calibration = calibration.result()
        blocks.drive_code = blocks.calibration["code"]
        blocks.tap_delay, blocks.weight_delay = strobe.result()
    return blocks


def run(setup, folder):
    folder = folder / "lane"
    blocks = characterise(setup, folder)
    codes, centre, predicted = choose_codes(blocks, setup)

    stimulus = Stimulus()
    serial = prbs.prbs7(8 * stimulus.words, seed=stimulus.seed)
    aggressor = prbs.prbs15(int(stimulus.stop / UI) + 1, seed=stimulus.aggressor_seed)
    deck = lane_deck(codes, stimulus, serial, aggressor, setup["vdd"])
    ngspice.run("MURVA lane", deck, folder, "lane", setup,
                levels=["clocking", "tx_slice", "strobe_tx", "rx_slice", "strobe_rx"], control=lane_control(stimulus))

    figures = measure_lane(folder / "lane.txt", setup, stimulus, serial)
    figures.update({
        "drive_code": codes.drive,
        "vref_code_rise": codes.vref_rise,
        "vref_code_fall": codes.vref_fall,
        "strobe_code": codes.strobe,
        "strobe_delay_ps": predicted * 1e12,
        "eye_centre_expected_mv": (setup["vddq"] - centre) * 1e3,
        "drive_current_ma": blocks.driver_current[codes.drive] * 1e3,
        "termination_ohm": blocks.termination_ohm,
        "slicer_offset_rise_mv": blocks.slicer_offset[0] * 1e3,
        "slicer_offset_fall_mv": blocks.slicer_offset[1] * 1e3,
        "tap_min_ps": min(np.diff(blocks.tap_delay)) * 1e12,
        "tap_max_ps": max(np.diff(blocks.tap_delay)) * 1e12,
    })
    return figures


def measure_lane(path, setup, stimulus, serial):
    """Bits, far-end eye, sampling point and energy of a finished lane run."""
    waves = waveform.read_wrdata(path, single_scale=True)

    # BITS
    # the deserializer pipeline fills in the first strobe/4 period after the dividers leave reset
    received = received_bits(waves, stimulus.receive_request + 2 * CK200_PERIOD, setup["vdd"])
    errors, compared, shift = measure.compare_bits(received, serial, max_shift=len(received) // 2,
                                                   min_shift=-len(serial) // 2)

    # FAR-END EYE
    far = waves["v(dq_far)"]
    first = measure.bit_grid(far.time, far.values, UI, serial, max_shift=len(serial))
    skip = 16
    last = min(len(serial), int((far.time[-1] - first) / UI) - 1)
    window = serial[skip:last]
    result = measure.eye(far.time, far.values, UI, first + skip * UI, window)

    # SAMPLING POINT
    clock_edges = crossings(waves["v(clk)"], setup["vdd"] / 2)
    clock_edges = clock_edges[(clock_edges > first + skip * UI) & (clock_edges < first + last * UI)]
    phase = np.angle(np.mean(np.exp(2j * np.pi * (clock_edges - first) / UI))) / (2 * np.pi) * UI
    offset = float(wrap_ui(phase - result.centre_phase_s) / UI)

    # ENERGY
    start, stop = first + skip * UI, far.time[-1]
    supplies = []
    for name, (node, level, share) in LANE_SUPPLIES.items():
        volts = setup["vddq"] if "vddq" in level else setup["vdd"]
        current = waves[f"i(v{node})"]
        supplies.append((name, volts * share, (current.time, -current.values)))
    energy = measure.energy_pj_per_bit(supplies, start, stop, 1 / UI)

    figures = {
        "prbs7_errors": errors,
        "bits_compared": compared,
        "first_bit_received": -shift,
        "eye_height_mv": result.height_mv,
        "eye_width_ui": result.width_ui,
        "energy_pj_per_bit": energy.total_pj,
        "sample_offset_ui": offset,
    }
    for name, value in energy.per_supply_pj.items():
        figures[f"energy_{name}_pj"] = value
    return figures


def calibrate(setup, folder):
    """The replica's switching code, from the swing bench's chopped search on the transistors."""
    text, levels = ngspice.project_deck(ngspice.ROOT / "benches" / "swing.sp")
    values = ngspice.figures(ngspice.run_deck("calibration search", text, folder, "calibration", setup, levels))
    if "cal_code" not in values:
        raise ngspice.SimulationError("calibration: the search printed no cal_code")
    return {"code": int(values["cal_code"]), **values}
