import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from murva import model, ngspice, prbs, strobe, waveform
from murva.bench import CK800_PERIOD, CLOCK_EDGE, UI, bus, bus_lines, digital, echo_lines, iref_sources, supply

CHANNEL = ngspice.ROOT / "build" / "channel" / "channel.spice"
PULSE_STEP = UI / 64           # s, sample spacing of the pulse and crosstalk records
PULSE_START = 2e-9             # s, data edge at the predriver input
PULSE_LENGTH = 24 * UI         # s, recorded after the data edge
AGGRESSOR_CURRENT = 8e-3       # A, the bench aggressor's current for a 0
APERTURE_SWEEP = (110e-12, -40e-12)    # s, step times against the clock edge, late to early
APERTURE_CYCLES = 61                   # 2.5 ps a strobe period
APERTURE_STEP = 0.05           # V, input step either side of vref
APERTURE_BIAS = 0.8            # fraction of the step the vref is moved by


def workers():
    return max(1, int(os.environ.get("MURVA_WORKERS", "1")))


@dataclass
class Blocks:
    corner: str = ""
    vdd: float = 0.0
    vddq: float = 0.0
    driver_current: list = field(default_factory=list)   # A at each code, pad at VDDQ - 400 mV
    replica_current: list = field(default_factory=list)  # A at each code, CAL at VDDQ - 200 mV
    target: float = 0.0                                   # V, VTGT
    drive_code: int = -1
    calibration: dict = field(default_factory=dict)
    tap_voltage: list = field(default_factory=list)       # V of each Vref tap
    termination_ohm: float = 0.0
    pad_cap: float = 0.0                                  # F, pad_esd at VDDQ - 200 mV
    driver_fall: float = 0.0                              # s, 20-80% at a pad loaded by 50 ohm
    driver_rise: float = 0.0
    pulse: list = field(default_factory=list)             # V/A below VDDQ at the far pad, one UI of current
    pulse_code: int = -1
    crosstalk: list = field(default_factory=list)         # V below VDDQ at the victim far pad, one aggressor UI
    slicer_offset: tuple = (0.0, 0.0)                     # V, rise and fall slicers
    aperture: tuple = (0.0, 0.0)                          # s, rise and fall slicers, uniform-window width
    aperture_centre: tuple = (0.0, 0.0)                   # s, window centre after the clock's mid-point
    kickback: tuple = (0.0, 0.0)                          # V, peak-to-peak vref excursion, rise and fall
    strobe_table: object = None                           # strobe.StrobeTable
    clock_load: tuple = (0.0, 0.0)                        # fF, a slicer pair's clock charge on clk and clk_b
    dq_pad_to_slicer: float = 0.0                         # s; the DQ pad is the slicer input node
    runs: dict = field(default_factory=dict)              # figure: what made it
    folder: str = ""                                      # where the block runs were made


# DRIVER AND REPLICA
def leg_currents(setup, folder, name, drop):
    """Driver current at every code with the pad held drop below VDDQ, one operating point a code."""
    vdd = setup["vdd"]
    gates = bus("g", 6)
    body = [supply("vdd"), "vpad pad_level pad 0", f"vpad_level pad_level 0 {{vddq-{drop}}}"]
    body += iref_sources([("iref", "vdd")])
    body += [f"vcode{bit} code_{bit} 0 0" for bit in range(6)]
    body += [f"xpredriver 0 vdd {bus('code', 6)} {gates} vdd 0 predriver", f"xdriver pad {gates} iref 0 driver"]
    control = []
    for code in range(64):
        control += [f"alter vcode{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
        control += ["op", f"let current{code} = abs(i(vpad))", f'echo "current{code} = $&current{code}"', "destroy all"]
    values = ngspice.figures(ngspice.run(f"driver current per code at VDDQ - {drop} V", "\n".join(body), folder,
                                         name, setup, control="\n".join(control)))
    missing = [code for code in range(64) if f"current{code}" not in values]
    if missing:
        raise ngspice.SimulationError(f"{name}: no current at codes {missing[:4]}")
    return [values[f"current{code}"] for code in range(64)]


def driver_currents(setup, folder):
    return leg_currents(setup, folder, "driver_current", 0.4)


def replica_currents(setup, folder):
    """The replica into CAL sits at VDDQ - 200 mV when calibrated."""
    return leg_currents(setup, folder, "replica_current", 0.2)


# REFERENCE, TERMINATION AND PAD
def reference_levels(setup, folder):
    """Vref taps, termination at VDDQ - 200 mV, VTGT and the pad capacitance."""
    taps = bus("tap", 128)
    body = [supply("vdd"), supply("vddq_rail", "{vddq}"), f"xladder {taps} vddq_rail 0 vref_ladder",
            "vterm_level pad 0 {vddq-0.2}", "xtermination pad 0 vddq_rail 0 termination",
            "vcap_level pad_probe 0 dc {vddq-0.2} ac 1", "xpad pad_probe vddq_rail 0 pad_esd"]
    body += iref_sources([("iref", "vdd")])
    body += ["xtarget iref vtgt vddq_rail 0 calibration_target"]
    names = [f"tap{index}" for index in range(128)]
    control = "op\n" + "\n".join(f"let tap{index} = v(tap_{index})" for index in range(128))
    control += "\nlet termination = 0.2/abs(i(vterm_level))\nlet target = v(vtgt)\n"
    control += echo_lines(names + ["termination", "target"])
    control += "\nac lin 1 100meg 100meg\nlet pad_cap = abs(imag(i(vcap_level))) / (2*pi*100e6)\n"
    control += echo_lines(["pad_cap"])
    values = ngspice.figures(ngspice.run("vref taps, termination, target and pad", "\n".join(body), folder,
                                         "reference", setup, control=control))
    wanted = names + ["termination", "target", "pad_cap"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ngspice.SimulationError(f"reference: no {missing[:4]}")
    return [values[name] for name in names], values["termination"], values["target"], values["pad_cap"]


# SLICERS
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


def aperture_steps():
    """Step time against its own clock edge, one a strobe period, swept late to early."""
    return np.linspace(*APERTURE_SWEEP, APERTURE_CYCLES)


def aperture_input(steps, first_edge, level):
    """din: low, a step up at each edge plus its step time, low again a third of a UI after the edge."""
    low, high = f"{{{level}-{APERTURE_STEP}}}", f"{{{level}+{APERTURE_STEP}}}"
    edge = 10e-12
    points = [(0.0, low)]
    for cycle, offset in enumerate(steps):
        for half in range(2):
            when = first_edge + cycle * CK800_PERIOD + half * UI
            points += [(when + offset, low), (when + offset + edge, high),
                       (when + UI / 3, high), (when + UI / 3 + edge, low)]
    text = [f"{when:.5e} {value}" for when, value in points]
    return "pwl(" + "\n+ ".join(" ".join(text[i:i + 6]) for i in range(0, len(text), 6)) + ")"


def aperture_run(setup, folder, bias):
    """Last step time at which each slicer still decides 1, with vref moved bias x step below the middle."""
    vdd = setup["vdd"]
    steps = aperture_steps()
    first_edge = 2e-9
    level = "vddq-0.2"
    stop = first_edge + (len(steps) + 1) * CK800_PERIOD
    body = [supply("vdd"), f"vvref_r vref_r 0 {{{level}-{bias * APERTURE_STEP}}}",
            f"vvref_f vref_f 0 {{{level}-{bias * APERTURE_STEP}}}",
            f"vdin din_drive 0 {aperture_input(steps, first_edge, level)}", "rdin din_drive din 10",
            f"vclk clk_drive 0 pulse(0 {{vdd}} {first_edge - CLOCK_EDGE / 2} {CLOCK_EDGE} {CLOCK_EDGE} "
            f"{UI - CLOCK_EDGE} {CK800_PERIOD})",
            f"vclk_b clk_b_drive 0 pulse({{vdd}} 0 {first_edge - CLOCK_EDGE / 2} {CLOCK_EDGE} {CLOCK_EDGE} "
            f"{UI - CLOCK_EDGE} {CK800_PERIOD})",
            "rclk clk_drive clk 50", "rclk_b clk_b_drive clk_b 50",
            "xslicer din vref_r vref_f clk clk_b q_r q_f vdd 0 slicer_pair",
            "xload_r q_r s2 s2_b r_early r_late vdd 0 deserializer",
            "xload_f q_f s2 s2_b f_early f_late vdd 0 deserializer",
            "vs2 s2 0 0", "vs2_b s2_b 0 {vdd}"]
    control = [f"tran 2p {stop:.5e} 0 5p", "set wr_singlescale", "set wr_vecnames",
               f"wrdata aperture_{'high' if bias > 0 else 'low'}.txt v(q_r) v(q_f)"]
    name = f"aperture_{'high' if bias > 0 else 'low'}"
    ngspice.run("slicer aperture", "\n".join(body), folder, name, setup, control="\n".join(control))
    waves = waveform.read_wrdata(folder / f"{name}.txt", single_scale=True)

    # each decision is read just before the next edge of the slicer's own clock
    found = []
    for slicer, wave in ((0, waves["v(q_r)"]), (1, waves["v(q_f)"])):
        reads = first_edge + slicer * UI + (np.arange(len(steps)) + 1) * CK800_PERIOD - 100e-12
        ones = wave.at(reads) > vdd / 2
        found.append(flip_time(steps, ones))
    return found


def flip_time(steps, ones, tolerance=3):
    """Step time where a sweep from late to early steps turns from 0 to 1.

    Decisions next to the flip point see almost no input and may go either way, so the flip is
    placed by the count of zeros, and only a sweep with more than a few out of place fails.
    """
    ones = np.asarray(ones, dtype=bool)
    if ones.all() or not ones.any():
        raise ngspice.SimulationError("aperture: the decision never changes over the swept step times")
    zeros = int(np.count_nonzero(~ones))
    misplaced = int(np.count_nonzero(ones[:zeros])) + int(np.count_nonzero(~ones[zeros:]))
    if misplaced > tolerance:
        raise ngspice.SimulationError(f"aperture: {misplaced} decisions out of order over the sweep")
    return float((steps[zeros - 1] + steps[zeros]) / 2)


def slicer_apertures(setup, folder):
    """Uniform-window aperture of each slicer from its 10% and 90% points of the sampling function,
    and the window's centre after the clock's mid-point.

    A step at time t reads 1 while the share of the window before t is under (1 + bias) / 2, so
    moving vref by +-0.8 of the step finds the 90% and 10% points, which are 0.8 windows apart.
    """
    late = aperture_run(setup, folder, APERTURE_BIAS)
    early = aperture_run(setup, folder, -APERTURE_BIAS)
    widths = tuple(aperture_width(late[slicer], early[slicer]) for slicer in range(2))
    return widths, tuple((late[slicer] + early[slicer]) / 2 for slicer in range(2))


def aperture_width(late, early, bias=APERTURE_BIAS):
    """Uniform-window width from the step times of the (1 + bias) / 2 and (1 - bias) / 2 points."""
    if not late > early:
        raise ngspice.SimulationError(f"aperture: the late point {late:.3g} s is not after the early one "
                                      f"{early:.3g} s")
    return (late - early) / bias


KICKBACK_CODE = 45          # tap near VDDQ - 200 mV
KICKBACK_CYCLES = 24


def vref_kickback(setup, folder):
    """Peak-to-peak excursion of each slicer's vref while it decides a full-swing pattern.

    The vref nodes start from the operating point with the clocks parked, so only the decisions
    move them. The rails are not named vdd, which ngspice reads as the parameter on a long
    instance line. Both slicers see the data change every UI, the worst case for kickback.
    """
    taps = bus("tap", 128)
    first_edge = 1e-9
    stop = first_edge + KICKBACK_CYCLES * CK800_PERIOD
    bits = [1, 0] * KICKBACK_CYCLES + [1, 0]
    data = prbs.pwl(bits, UI, first_edge - UI / 2, setup["vddq"] - 0.4, setup["vddq"], 60e-12)
    body = [supply("vdd_rail", "{vdd}"), supply("vddq_rail", "{vddq}"), f"xladder {taps} vddq_rail 0 vref_ladder"]
    body += bus_lines("vcode", 7, KICKBACK_CODE, ramp=False)
    body += [f"xselect_r {taps} {bus('vcode', 7)} vref_r vdd_rail 0 vref_select",
             f"xselect_f {taps} {bus('vcode', 7)} vref_f vdd_rail 0 vref_select",
             f"vdin din_drive 0 {data}", "rdin din_drive din 50",
             f"vclk clk_drive 0 pulse(0 {{vdd}} {first_edge - CLOCK_EDGE / 2} {CLOCK_EDGE} {CLOCK_EDGE} "
             f"{UI - CLOCK_EDGE} {CK800_PERIOD})",
             f"vclk_b clk_b_drive 0 pulse({{vdd}} 0 {first_edge - CLOCK_EDGE / 2} {CLOCK_EDGE} {CLOCK_EDGE} "
             f"{UI - CLOCK_EDGE} {CK800_PERIOD})",
             "rclk clk_drive clk 50", "rclk_b clk_b_drive clk_b 50",
             "xslicer din vref_r vref_f clk clk_b q_r q_f vdd_rail 0 slicer_pair",
             "xload_r q_r s2 s2_b r_early r_late vdd_rail 0 deserializer",
             "xload_f q_f s2 s2_b f_early f_late vdd_rail 0 deserializer",
             "vs2 s2 0 0", "vs2_b s2_b 0 {vdd}"]
    control = [f"tran 2p {stop:.5e} 0 10p",
               f"meas tran rise_high max v(vref_r) from={first_edge - 0.5e-9:.4e} to={stop:.4e}",
               f"meas tran rise_low min v(vref_r) from={first_edge - 0.5e-9:.4e} to={stop:.4e}",
               f"meas tran fall_high max v(vref_f) from={first_edge - 0.5e-9:.4e} to={stop:.4e}",
               f"meas tran fall_low min v(vref_f) from={first_edge - 0.5e-9:.4e} to={stop:.4e}",
               "let rise_kick = rise_high - rise_low", "let fall_kick = fall_high - fall_low",
               echo_lines(["rise_kick", "fall_kick"])]
    values = ngspice.figures(ngspice.run("vref kickback", "\n".join(body), folder, "kickback", setup,
                                         control="\n".join(control)))
    if "rise_kick" not in values or "fall_kick" not in values:
        raise ngspice.SimulationError("kickback: no vref excursion measured")
    return values["rise_kick"], values["fall_kick"]


# CALIBRATION
def calibrate(setup, folder):
    """The replica's switching code, from the swing bench's chopped search on the transistors."""
    text, levels = ngspice.project_deck(ngspice.ROOT / "benches" / "swing.sp")
    values = ngspice.figures(ngspice.run_deck("calibration search", text, folder, "calibration", setup, levels))
    if "cal_code" not in values:
        raise ngspice.SimulationError("calibration: the search printed no cal_code")
    return {"code": int(values["cal_code"]), **values}


# CHANNEL RESPONSES
def link_deck(code, victim_data, aggressor):
    """Driver, pads, channel pair and far-end termination, with the lane's aggressor."""
    lines = [supply("vdd"), supply("vddq", "{vddq}")]
    lines += iref_sources([("iref", "vdd"), ("iref_edge", "vdd")])
    lines += bus_lines("code", 6, code, ramp=False) + digital("tx_en", "tx_en", 1, ramp=False)
    lines += [f"vdata data_drive 0 {victim_data}", "rdata data_drive data 50"]
    gates = bus("g", 6)
    lines += [f"xpredriver data tx_en {bus('code', 6)} {gates} vdd 0 predriver",
              f"xdriver near {gates} iref 0 driver", "xpad_near near vddq 0 pad_esd",
              f".include {CHANNEL}", "xchannel near far aggressor_near aggressor_far 0 channel_pair",
              "xpad_far far vddq 0 pad_esd", "xtermination far 0 vddq 0 termination",
              f"iaggressor aggressor_near 0 {aggressor}", "caggressor_near aggressor_near 0 250f",
              "raggressor aggressor_far vddq 50", "caggressor_far aggressor_far 0 250f"]
    # edge at a pad loaded by the bench 50 ohm, as in the swing bench
    edge_gates = bus("ge", 6)
    lines += [f"xpredriver_edge data tx_en {bus('code', 6)} {edge_gates} vdd 0 predriver",
              f"xdriver_edge edge_pad {edge_gates} iref_edge 0 driver", "xpad_edge edge_pad vddq 0 pad_esd",
              "rload_edge vddq edge_pad 50"]
    return "\n".join(lines)


def one_ui(high, low, start, edge):
    points = [(0, high), (start, high), (start + edge, low), (start + UI, low), (start + UI + edge, high)]
    return "pwl(" + " ".join(f"{when:.5e} {level}" for when, level in points) + ")"


def record(folder, name, vector):
    """A far-pad record on the pulse grid, as volts below its level before the edge."""
    waves = waveform.read_wrdata(folder / f"{name}.txt", single_scale=True)
    wave = waves[vector]
    grid = PULSE_START + np.arange(int(round(PULSE_LENGTH / PULSE_STEP))) * PULSE_STEP
    idle = wave.at(PULSE_START - 50e-12)
    return idle - wave.at(grid), waves


def pulse_response(setup, folder, code, current):
    """Far-pad response to one UI of driver current at the code, per ampere, and the driver's edges."""
    stop = PULSE_START + PULSE_LENGTH + UI
    data = one_ui("{vdd}", 0, PULSE_START - CLOCK_EDGE / 2, CLOCK_EDGE)
    control = [f"tran 2p {stop:.5e} 0 5p", "set wr_singlescale", "set wr_vecnames",
               "wrdata pulse.txt v(far) v(near) v(edge_pad)"]
    ngspice.run("pulse response through the channel", link_deck(code, data, "0"), folder, "pulse", setup,
                control="\n".join(control))
    drop, waves = record(folder, "pulse", "v(far)")

    # 20-80% of the edge pad's fall and rise, between VDDQ and its low level
    pad = waves["v(edge_pad)"]
    window = (pad.time > PULSE_START) & (pad.time < PULSE_START + 2 * UI)
    high, low = setup["vddq"], pad.values[window].min()
    levels = (low + 0.8 * (high - low), low + 0.2 * (high - low))
    inside = pad.time > PULSE_START - 100e-12
    times, values = pad.time[inside], pad.values[inside]
    falling = [crossing(times, values, level, rising=False) for level in levels]
    rising = [crossing(times, values, level, rising=True) for level in reversed(levels)]
    return (drop / current).tolist(), falling[1] - falling[0], rising[1] - rising[0]


def crossing(times, values, level, rising):
    above = values > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    if not len(index):
        raise ngspice.SimulationError(f"edge: the pad never crosses {level:.4g} V")
    k = index[0]
    return float(times[k] + (level - values[k]) / (values[k + 1] - values[k]) * (times[k + 1] - times[k]))


def crosstalk_response(setup, folder):
    """Victim far-pad response to one UI of the aggressor's 8 mA, victim driver idle high."""
    stop = PULSE_START + PULSE_LENGTH + UI
    aggressor = one_ui(0, AGGRESSOR_CURRENT, PULSE_START - 25e-12, 50e-12)
    control = [f"tran 2p {stop:.5e} 0 5p", "set wr_singlescale", "set wr_vecnames",
               "wrdata crosstalk.txt v(far) v(aggressor_far)"]
    ngspice.run("crosstalk pulse through the channel", link_deck(0, "{vdd}", aggressor), folder, "crosstalk", setup,
                control="\n".join(control))
    drop, _ = record(folder, "crosstalk", "v(far)")
    return drop.tolist()


# ALL BLOCKS
def other_blocks(blocks, setup, folder, count):
    """Every block run but the strobe table's, on count workers."""
    with ThreadPoolExecutor(count) as pool:
        calibration = pool.submit(calibrate, setup, folder)
        driver = pool.submit(driver_currents, setup, folder)
        replica = pool.submit(replica_currents, setup, folder)
        reference = pool.submit(reference_levels, setup, folder)
        offsets = pool.submit(slicer_offsets, setup, folder)
        apertures = pool.submit(slicer_apertures, setup, folder)
        kickback = pool.submit(vref_kickback, setup, folder)
        crosstalk = pool.submit(crosstalk_response, setup, folder)
        blocks.driver_current = driver.result()
        blocks.replica_current = replica.result()
        blocks.tap_voltage, blocks.termination_ohm, blocks.target, blocks.pad_cap = reference.result()
        blocks.slicer_offset = offsets.result()
        blocks.aperture, blocks.aperture_centre = apertures.result()
        blocks.kickback = kickback.result()
        blocks.crosstalk = crosstalk.result()
        blocks.calibration = calibration.result()
        blocks.drive_code = blocks.calibration["code"]
        pulse = pool.submit(pulse_response, setup, folder, blocks.drive_code,
                            blocks.driver_current[blocks.drive_code])
        blocks.pulse, blocks.driver_fall, blocks.driver_rise = pulse.result()
        blocks.pulse_code = blocks.drive_code


def characterise(setup, folder):
    """Every block figure that the model and the codes are made from, runs side by side."""
    folder = folder / "blocks"
    count = workers()
    blocks = Blocks(corner=setup.get("name", ""), vdd=setup["vdd"], vddq=setup["vddq"], folder=str(folder))
    # the strobe walk loads its clock tree with the other slicer pairs' charge
    blocks.clock_load = strobe.clock_charge(setup, folder)
    if count == 1:
        other_blocks(blocks, setup, folder, 1)
        blocks.strobe_table = strobe.characterise(setup, folder, blocks.clock_load, 1)
    else:
        # the strobe walk's segments are the longest runs and need no other block, so they start
        # first, and the short runs share a third of the workers beside them
        with ThreadPoolExecutor(1) as walks:
            table = walks.submit(strobe.characterise, setup, folder, blocks.clock_load, count)
            other_blocks(blocks, setup, folder, max(1, count // 3))
            blocks.strobe_table = table.result()
    corner = blocks.corner or "this corner"
    blocks.runs = {
        "driver_current": f"driver_current deck at {corner}",
        "replica_current": f"replica_current deck at {corner}",
        "drive_code": f"calibration search (benches/swing.sp) at {corner}",
        "tap_voltage termination_ohm target pad_cap": f"reference deck at {corner}",
        "slicer_offset": f"slicer_offset ramp deck at {corner}",
        "aperture": f"aperture_high and aperture_low step decks at {corner}",
        "aperture_centre": f"aperture_high and aperture_low step decks at {corner}, rise and fall slicers",
        "kickback": f"kickback deck at {corner}, Vref code {KICKBACK_CODE}",
        "pulse driver_edge": f"pulse deck at {corner}, code {blocks.drive_code}",
        "crosstalk": f"crosstalk deck at {corner}",
        "clock_load": f"clock_charge deck (benches/slicer.sp) at {corner} on the drawn pair's extraction",
        "strobe": f"murva.strobe.characterise at {corner}: {blocks.strobe_table.source}",
    }
    return blocks


# MODEL PARAMETERS
TRAINED_OFFSET_SIGMA = 10e-3    # V, slicer offset spread before training
BYTE_SKEW = 30e-12              # s, DQ arrival spread across the byte
# short_table_error_ps of the strobe bench, the short table against the whole walk, which the
# strobe_short_table row holds under 5 ps at every corner
STROBE_TABLE_ERROR = {"tt": 1.44e-12, "slow": 1.52e-12, "fast": 1.68e-12}
STROBE_TABLE_RUN = "strobe bench, signoff sim signoff/murva.toml strobe at each corner on 148b165"


def to_params(blocks, seed=1):
    """The model's figures from one corner's block runs, the byte's spread drawn with a fixed seed."""
    table = blocks.strobe_table
    source = dict(blocks.runs)
    source["slicer_offset"] = (f"{source.get('slicer_offset', 'slicer_offset ramp deck')} plus seeded draws "
                               f"(seed {seed}, sigma {TRAINED_OFFSET_SIGMA * 1e3:g} mV) for each DQ")
    source["dq_skew"] = f"stated: {BYTE_SKEW * 1e12:g} ps spread over the byte, seed {seed}"
    source["aperture"] = f"{source.get('aperture', '')}, the wider slicer"
    source["kickback"] = f"{source.get('kickback', '')}, the larger slicer"
    if blocks.corner in STROBE_TABLE_ERROR:
        table_error = STROBE_TABLE_ERROR[blocks.corner]
        source["strobe_table_error"] = f"stated: {table_error * 1e12:.2f} ps at {blocks.corner}, {STROBE_TABLE_RUN}"
    else:
        table_error = max(STROBE_TABLE_ERROR.values())
        source["strobe_table_error"] = (f"stated: {table_error * 1e12:.2f} ps, the largest of the locked corners' "
                                        f"figures, none measured at {blocks.corner or 'this corner'}; "
                                        f"{STROBE_TABLE_RUN}")
    return model.Params(
        corner=blocks.corner, vdd=blocks.vdd, vddq=blocks.vddq,
        driver_current=blocks.driver_current, replica_current=blocks.replica_current,
        target=blocks.target, cal_resistor=25.0, driver_edge=max(blocks.driver_fall, blocks.driver_rise),
        termination_ohm=blocks.termination_ohm, pad_cap=blocks.pad_cap,
        pulse=blocks.pulse, pulse_step=PULSE_STEP, pulse_code=blocks.pulse_code, crosstalk=blocks.crosstalk,
        tap_voltage=blocks.tap_voltage,
        slicer_offset=model.byte_offsets(blocks.slicer_offset, TRAINED_OFFSET_SIGMA, seed),
        aperture=max(blocks.aperture), aperture_centre=blocks.aperture_centre,
        strobe_delay=np.asarray(table.delay) - blocks.dq_pad_to_slicer, strobe_duty=table.duty,
        strobe_table_error=table_error,
        dq_skew=model.byte_skew(BYTE_SKEW, seed), kickback=max(blocks.kickback), source=source)
