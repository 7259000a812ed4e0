import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from murva import ngspice
from murva.bench import CK800_PERIOD, UI, bus, bus_lines, digital, supply
from murva.waveform import read_wrdata

TAPS = 22
INTERVALS = TAPS - 1
WEIGHTS = 16
CODES = INTERVALS * WEIGHTS
SELECTORS = (TAPS + 1) // 2
FIELDS = (("sel_even", SELECTORS), ("sel_odd", SELECTORS), ("wb", WEIGHTS))
LOAD_PAIRS = 7         # the other slicer pairs of the byte on the strobe clock tree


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


def strobe_rx(name, pads, controls, outputs, rst_n, vdd, vddq, ramp=True, polarity=0):
    """The strobe_rx level with its control lines from bench sources."""
    lines = []
    for field_name, width in FIELDS:
        lines += bus_lines(f"{name}_{field_name}", width, controls[field_name], ramp)
    lines += digital(f"{name}_pol", f"{name}_pol", polarity)
    lines += digital(f"{name}_odt", f"{name}_odt_en_b", 0)
    lines.append(f"x{name} {pads} {name}_odt_en_b {bus(name + '_sel_even', SELECTORS)} "
                 f"{bus(name + '_sel_odd', SELECTORS)} {bus(name + '_wb', WEIGHTS)} {name}_pol {rst_n} {outputs} "
                 f"{vdd} {vddq} 0 strobe_rx")
    return lines + [latch_nodeset(name)]


def latch_nodeset(name):
    """The clock tree's edge latch is symmetric, so its operating point would sit at the midpoint."""
    return f".nodeset v(x{name}.xtree.set_x)=1.7 v(x{name}.xtree.set_y)=0"


def slicer_loads(clock, clock_b, count=LOAD_PAIRS):
    """The byte's other slicer pairs on the strobe clock, as their clock pins' measured charge.

    12.6 fF on clk and 12.9 fF on clk_b a pair, from the slicer_pair's clock-input charge at tt.
    Real cells here would cost ten minutes of netlist expansion a run.
    """
    return [f"cload_pairs_clk {clock} 0 {12.6 * count:.1f}f", f"cload_pairs_clk_b {clock_b} 0 {12.9 * count:.1f}f"]


def worker_count():
    return int(os.environ.get("MURVA_WORKERS", "1"))


# CODE WALK
PERIOD = CK800_PERIOD
HOLD = 1.6 * PERIOD          # time between writes; a settled full period follows each write
SETTLE = 700e-12             # write to settled mixer outputs: weight lines, then the mixing edge
WRITE_EDGE = 50e-12
WRITE_OHMS = 200
FIRST_EDGE = 1.0e-9          # first DQS_T rise; DQS_T is driven low before it
RELEASE = 3.3e-9             # strobe dividers leave reset
WALK_START = 6.0e-9          # first write, after the channel has settled on the strobe pattern
DRIVE_CURRENT = 8e-3         # driver-like DQS source: 8 mA into 50 ohm gives 400 mV
DRIVER_EDGE = 100e-12
PAD_CAP = 250e-15
CHANNEL = ngspice.ROOT / "build" / "channel" / "channel.spice"
POLARITY_CODES = tuple(interval * WEIGHTS for interval in range(0, INTERVALS, 2)) + (CODES - 1,)
RUNT_FRACTION = 0.6          # a pulse shorter than this share of its nominal width is a runt
CLOCKS = {"clk": PERIOD / 2, "clk_b": PERIOD / 2, "s2": PERIOD, "s2_b": PERIOD, "s4": 2 * PERIOD, "s4_b": 2 * PERIOD}


@dataclass
class Step:
    time: float
    controls: dict
    polarity: int
    code: int = -1           # -1: a write that is not measured


def walk_steps(codes=range(CODES), polarity_codes=POLARITY_CODES):
    """Writes of the walk: every code upward at polarity 0, crossing each tap boundary in two
    writes, then a set of codes at polarity 1. A step with code -1 is not measured."""
    steps = []
    previous = None
    for code in codes:
        controls = strobe_controls(code)
        if previous is not None and code == previous + 1 and code % WEIGHTS == 0:
            # weight to the boundary first, so the selector that moves next carries no weight
            steps.append(Step(0.0, {**strobe_controls(previous), "wb": controls["wb"]}, 0))
        steps.append(Step(0.0, controls, 0, code))
        previous = code
    if polarity_codes:
        # the polarity write swaps the tree at once, so the last code's edges still in the tree
        # must not share their step with it
        steps.append(Step(0.0, steps[-1].controls, 0))
    for code in polarity_codes:
        # these writes jump, moving both selectors under weight, so each code is written and
        # held for one step before it is measured
        steps.append(Step(0.0, strobe_controls(code), 1))
        steps.append(Step(0.0, strobe_controls(code), 1, code))
    for index, step in enumerate(steps):
        step.time = WALK_START + index * HOLD
    return steps


def line_sources(name, steps, vdd):
    """PWL control lines through a register-like source impedance, one per bit and polarity."""
    lines = []
    bits = [(field_name, bit) for field_name, width in FIELDS for bit in range(width)] + [("pol", None)]
    for field_name, bit in bits:
        def level(step):
            if bit is None:
                return step.polarity
            return (step.controls[field_name] >> bit) & 1
        node = f"{name}_pol" if bit is None else f"{name}_{field_name}_{bit}"
        points = [(0.0, level(steps[0]))]
        for before, after in zip(steps, steps[1:]):
            if level(after) != level(before):
                points += [(after.time, level(before)), (after.time + WRITE_EDGE, level(after))]
        pwl = " ".join(f"{time:.5e} {value * vdd:g}" for time, value in points)
        lines += [f"v{node} {node}_drive 0 pwl({pwl})", f"r{node} {node}_drive {node} {WRITE_OHMS}"]
    return lines


def dqs_sources():
    """DQS from a driver-like source: 8 mA current legs with real edges at the near-end pads,
    through the channel to the far-end pads, where the strobe path terminates it."""
    high = UI - DRIVER_EDGE
    return [f"idqs_t dqs_t_near 0 pulse({DRIVE_CURRENT} 0 {FIRST_EDGE} {DRIVER_EDGE} {DRIVER_EDGE} {high} {PERIOD})",
            f"idqs_c dqs_c_near 0 pulse(0 {DRIVE_CURRENT} {FIRST_EDGE} {DRIVER_EDGE} {DRIVER_EDGE} {high} {PERIOD})",
            f"cdqs_t_near dqs_t_near 0 {PAD_CAP}", f"cdqs_c_near dqs_c_near 0 {PAD_CAP}",
            f".include {CHANNEL}",
            "xchannel_t dqs_t_near dqs_t 0 channel_line", "xchannel_c dqs_c_near dqs_c 0 channel_line"]


WALK_VECTORS = ["v(dqs_t)", "v(dqs_c)", "v(xsrx.mixed_t)", "v(xsrx.mixed_c)", "v(clk)", "v(clk_b)",
                "v(s2)", "v(s2_b)", "v(s4)", "v(s4_b)"]


def walk_deck(steps, vdd):
    stop = steps[-1].time + HOLD + PERIOD
    body = [supply("vdd"), supply("vddq", "{vddq}")] + dqs_sources()
    body += [f"vrst rst_drive 0 pwl(0 0 {RELEASE} 0 {RELEASE + WRITE_EDGE} {vdd})", f"rrst rst_drive rst_n {WRITE_OHMS}"]
    body += line_sources("srx", steps, vdd)
    body += digital("srx_odt", "srx_odt_en_b", 0)
    body += [f"xsrx dqs_t dqs_c srx_odt_en_b {bus('srx_sel_even', SELECTORS)} {bus('srx_sel_odd', SELECTORS)} "
             f"{bus('srx_wb', WEIGHTS)} srx_pol rst_n clk clk_b s2 s2_b s4 s4_b vdd vddq 0 strobe_rx",
             latch_nodeset("srx")]
    # the eighth pair's clock pins stand in the same way as the other seven
    body += slicer_loads("clk", "clk_b", LOAD_PAIRS + 1)
    control = [f"tran 1p {stop:.5e} 0 10p", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               f"wrdata walk.txt {' '.join(WALK_VECTORS)}"]
    return "\n".join(body), "\n".join(control)


def run_walk(setup, folder, steps=None):
    """One transient over the whole walk; the waveforms as {vector: Waveform}."""
    steps = steps or walk_steps()
    body, control = walk_deck(steps, setup["vdd"])
    ngspice.run("strobe path code walk", body, folder, "walk", setup, levels=["strobe_rx"], control=control)
    return steps, read_wrdata(folder / "walk.txt", single_scale=True)


# MEASUREMENT
def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    shifted = np.asarray(values, dtype=float) - level
    if rising:
        index = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))
    else:
        index = np.flatnonzero((shifted[:-1] >= 0) & (shifted[1:] < 0))
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, when, name):
    later = times[times > when]
    if not len(later):
        raise ValueError(f"no {name} edge after {when * 1e9:.3f} ns")
    return later[0]


def runts(time, values, vdd, nominal_width, start, stop):
    """Pulses on one clock between start and stop that are runts.

    A runt crosses the middle of the supply and returns without reaching 20% or 80% of it, or is
    a pulse shorter than RUNT_FRACTION of its nominal width.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 2 or len(time) != len(values) or not np.all(np.isfinite(values)):
        raise ValueError("a clock record is empty, ragged or not finite")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError("the runt window lies outside the record")
    inside = (time >= start) & (time <= stop)
    time, values = time[inside], values[inside]
    level = np.where(values > 0.8 * vdd, 1, np.where(values < 0.2 * vdd, -1, 0))
    middle = np.where(values > vdd / 2, 1, -1)
    changes = np.flatnonzero(np.diff(middle)) + 1
    bad = []
    for first, second in zip(changes, changes[1:]):
        reached = np.any(level[first:second] == middle[first])
        bad.append(not reached or time[second] - time[first] < RUNT_FRACTION * nominal_width)
    # a runt also shortens the pulses on either side of it, so a run of bad pulses is one runt
    bad = np.array(bad, dtype=int)
    return int(np.sum(np.diff(np.concatenate([[0], bad])) == 1))


def measure_walk(steps, waves, vdd):
    """Delay of both edges and duty at every measured step, and the runts of the polarity-0 walk."""
    time = waves["v(clk)"].time
    dqs = waves["v(dqs_t)"].values - waves["v(dqs_c)"].values
    dqs_rise = crossings(time, dqs, 0.0)
    mixer = {name: crossings(time, waves[f"v(xsrx.mixed_{name})"].values, vdd / 2) for name in "tc"}
    clk_rise = crossings(time, waves["v(clk)"].values, vdd / 2)
    clk_fall = crossings(time, waves["v(clk)"].values, vdd / 2, rising=False)
    clk_b_rise = crossings(time, waves["v(clk_b)"].values, vdd / 2)
    if len(dqs_rise) < 3:
        raise ValueError("the DQS record holds fewer than three rising crossings")

    # the first mixer edge after the first DQS rise belongs to it, since the path idled before
    launch = first_after(mixer["t"], dqs_rise[0], "mixer")
    previous = [first_after(clk_rise, launch, "clk") - dqs_rise[0]]
    previous.append(previous[0] + UI)

    def delay(edge, guess):
        candidates = edge - dqs_rise[dqs_rise < edge]
        if not len(candidates):
            raise ValueError("a clock edge has no DQS crossing before it")
        return candidates[np.argmin(abs(candidates - guess))]

    delays = {0: {}, 1: {}}
    duty = {0: {}, 1: {}}
    polarity = 0
    for step in steps:
        if step.code < 0:
            continue
        if step.polarity != polarity:
            # the polarity swap exchanges the two clock edges
            previous, polarity = previous[::-1], step.polarity
        settled = step.time + SETTLE
        own, other = ("t", "c") if step.polarity == 0 else ("c", "t")
        rise_source = first_after(mixer[own], settled, "mixer")
        fall_source = first_after(mixer[other], settled, "mixer")
        if max(rise_source, fall_source) > step.time + HOLD:
            raise ValueError(f"code {step.code}: no settled mixer edge before the next write")
        rise = first_after(clk_rise, rise_source, "clk")
        fall = first_after(clk_fall, fall_source, "clk")
        rise_b = first_after(clk_b_rise, fall_source, "clk_b")
        if step.polarity == 1 and step.code in delays[0]:
            previous = [delays[0][step.code][1], delays[0][step.code][0]]
        found = (delay(rise, previous[0]), delay(rise_b, previous[1]))
        delays[step.polarity][step.code] = found
        previous = list(found)
        high = fall - rise if fall > rise else PERIOD - (rise - fall)
        duty[step.polarity][step.code] = high / PERIOD

    walked = [step for step in steps if step.polarity == 0]
    start, stop = walked[0].time, walked[-1].time + HOLD
    runt_count = {name: runts(time, waves[f"v({name})"].values, vdd, width, start, stop)
                  for name, width in CLOCKS.items()}
    return delays, duty, runt_count


def walk_figures(delays, duty, runt_count):
    """The bench's printed figures; steps and range over both edges of the polarity-0 walk."""
    codes = sorted(delays[0])
    if codes != list(range(CODES)):
        raise ValueError("the polarity-0 walk does not hold every code")
    table = np.array([delays[0][code] for code in codes])
    steps = np.diff(table, axis=0)
    taps = table[::WEIGHTS]
    duties = list(duty[0].values()) + list(duty[1].values())
    figures = {
        "codes": len(codes),
        "step_max_ps": steps.max() * 1e12,
        "step_min_ps": steps.min() * 1e12,
        "range_ps": (table[-1] - table[0]).min() * 1e12,
        "tap_min_ps": np.diff(taps, axis=0).min() * 1e12,
        "tap_max_ps": np.diff(taps, axis=0).max() * 1e12,
        "delay_first_ps": table[0, 0] * 1e12,
        "duty_min_pct": min(duties) * 100,
        "duty_max_pct": max(duties) * 100,
        "runts": sum(runt_count.values()),
    }
    for name, count in runt_count.items():
        figures[f"runts_{name}"] = count
    for polarity_code in sorted(delays[1]):
        for edge in range(2):
            skew = delays[1][polarity_code][edge] - delays[0][polarity_code][1 - edge]
            figures["polarity_skew_max_ps"] = max(figures.get("polarity_skew_max_ps", 0.0), abs(skew) * 1e12)
    return figures


# TABLE FOR THE MODEL
@dataclass
class StrobeTable:
    delay: np.ndarray    # s, [polarity, code, edge]: DQS pad crossing to the clk (0) or clk_b (1) rise at the slicers
    duty: np.ndarray     # [polarity, code]: clk high time over its period at the slicers
    source: str          # what was simulated and what was assumed


PROFILE_INTERVALS = (10, 11)    # one even and one odd interval, every weight
TAP_CODES = tuple(interval * WEIGHTS for interval in range(INTERVALS)) + (CODES - 1,)


def characterisation_walks():
    """Two short walks: every tap at both polarities, and every weight of two intervals."""
    first = PROFILE_INTERVALS[0] * WEIGHTS
    weights = range(first, first + len(PROFILE_INTERVALS) * WEIGHTS)
    return [walk_steps(TAP_CODES, TAP_CODES), walk_steps(weights, ())]


def merge_walks(parts):
    delays = {0: {}, 1: {}}
    duty = {0: {}, 1: {}}
    for part_delays, part_duty in parts:
        for polarity in (0, 1):
            delays[polarity].update(part_delays[polarity])
            duty[polarity].update(part_duty[polarity])
    return delays, duty


def fill_codes(delays, duty):
    """Polarity-0 delay of every code from its taps and the weight profiles of PROFILE_INTERVALS."""
    taps = {code // WEIGHTS: np.array(delays[0][code]) for code in TAP_CODES[:-1]}
    profiles = {}
    for interval in PROFILE_INTERVALS:
        span = taps[interval + 1] - taps[interval]
        profiles[interval % 2] = [(np.array(delays[0][interval * WEIGHTS + field]) - taps[interval]) / span
                                  for field in range(WEIGHTS)]
    # the last tap is not a code, so the last interval's span comes from its last code
    last = INTERVALS - 1
    taps[last + 1] = taps[last] + (np.array(delays[0][CODES - 1]) - taps[last]) / profiles[last % 2][WEIGHTS - 1]
    filled = {}
    for code in range(CODES):
        interval, field = divmod(code, WEIGHTS)
        if code in delays[0]:
            filled[code] = tuple(delays[0][code])
        else:
            span = taps[interval + 1] - taps[interval]
            filled[code] = tuple(taps[interval] + profiles[interval % 2][field] * span)
    measured = sorted(duty[0])
    filled_duty = dict(zip(range(CODES), np.interp(range(CODES), measured, [duty[0][code] for code in measured])))
    return {0: filled, 1: dict(delays[1])}, {0: filled_duty, 1: dict(duty[1])}


def strobe_table(delays, duty):
    """The model's table from a measured walk: every code at polarity 0, a few at polarity 1."""
    codes = np.arange(CODES)
    delay = np.empty((2, CODES, 2))
    table_duty = np.empty((2, CODES))
    for code in codes:
        delay[0, code] = delays[0][code]
        table_duty[0, code] = duty[0][code]
    measured = sorted(delays[1])
    if len(measured) < 2:
        raise ValueError("the walk holds fewer than two codes at polarity 1")
    for edge in range(2):
        skew = [delays[1][code][edge] - delays[0][code][1 - edge] for code in measured]
        delay[1, :, edge] = delay[0, :, 1 - edge] + np.interp(codes, measured, skew)
    table_duty[1] = np.interp(codes, measured, [duty[1][code] for code in measured])
    return delay, table_duty


def characterise(setup, folder, workers=None):
    """Strobe path delay of both clock edges at every code and polarity, and the clk duty.

    DQS arrives through the channel from a driver-like source. Two walks run with the strobe
    running: every tap at both polarities, and every weight of intervals 10 and 11 at polarity 0.
    The other codes take the measured weight profile of an interval of their parity, and
    polarity 1 between the taps is the other edge at polarity 0 plus the measured polarity skew.
    """
    walks = characterisation_walks()
    folder = Path(folder)

    def one(index):
        steps, waves = run_walk(setup, folder / f"walk{index}", walks[index])
        delays, duty, _ = measure_walk(steps, waves, setup["vdd"])
        return delays, duty

    with ThreadPoolExecutor(min(workers or worker_count(), len(walks))) as pool:
        parts = list(pool.map(one, range(len(walks))))
    delays, duty = fill_codes(*merge_walks(parts))
    delay, table_duty = strobe_table(delays, duty)
    source = ("transistors, strobe running, DQS through the channel from a driver-like source: both edges and the "
              f"duty simulated at the {len(TAP_CODES)} tap codes at both polarities and at every weight of intervals "
              f"{PROFILE_INTERVALS[0]} and {PROFILE_INTERVALS[1]} at polarity 0; the other codes interpolated from "
              "those weight profiles, polarity 1 between taps from the other edge at polarity 0 plus the measured skew")
    return StrobeTable(delay, table_duty, source)
