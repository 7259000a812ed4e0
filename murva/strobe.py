import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from murva import ngspice
from murva.bench import CK800_PERIOD, UI, bus, bus_lines, digital, release_flops, release_models, supply
from murva.waveform import read_wrdata

TAPS = 22
INTERVALS = TAPS - 1
WEIGHTS = 16
CODES = INTERVALS * WEIGHTS
SELECTORS = (TAPS + 1) // 2
FIELDS = (("sel_even", SELECTORS), ("sel_odd", SELECTORS), ("wb", WEIGHTS))
LOAD_PAIRS = 7         # the other slicer pairs of the byte on the strobe clock tree
END = CODES            # the last tap alone, one weight past the last code; a walk step, not a code
TAP_CODES = tuple(interval * WEIGHTS for interval in range(INTERVALS)) + (END,)
PROFILE_INTERVALS = (10, 11)    # one even and one odd interval, every weight


def strobe_controls(code):
    """Selector and weight lines of one delay code at polarity 0 (interval, then field)."""
    interval, weight_field = divmod(code, WEIGHTS)
    if interval % 2 == 0:
        even, odd, ones = interval // 2, interval // 2, weight_field
    else:
        even, odd, ones = (interval + 1) // 2, (interval - 1) // 2, WEIGHTS - weight_field
    return {"sel_even": 1 << even, "sel_odd": 1 << odd, "wb": (1 << ones) - 1}


def code_controls(code):
    """Selector and weight lines of a code, or of END."""
    if code == END:
        return tap_controls(TAPS - 1)
    if not 0 <= code < CODES:
        raise ValueError(f"no delay code {code}")
    return strobe_controls(code)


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


# SLICER CLOCK LOAD
SLICER_DECK = ngspice.ROOT / "benches" / "slicer.sp"


def clock_charge(setup, folder):
    """Clock pin charge of one slicer pair over VDD, fF on clk and clk_b, from the slicer bench's
    deck on the corner's netlist, which holds the drawn pair's extraction."""
    text, levels = ngspice.project_deck(SLICER_DECK)
    values = ngspice.figures(ngspice.run_deck("slicer pair clock charge", text, folder, "clock_charge", setup, levels))
    missing = [name for name in ("clk_load_ff", "clk_b_load_ff") if name not in values]
    if missing:
        raise ngspice.SimulationError(f"clock_charge: the slicer deck printed no {', '.join(missing)}")
    return values["clk_load_ff"], values["clk_b_load_ff"]


def slicer_loads(clock, clock_b, load, count=LOAD_PAIRS):
    """The byte's other slicer pairs on the strobe clock, as their clock pins' charge (fF a pair).

    Real cells here would cost ten minutes of netlist expansion a run.
    """
    if len(load) != 2 or not all(np.isfinite(value) and 0 < value < 1000 for value in load):
        raise ValueError(f"a slicer pair's clock load must be two charges in fF, not {load!r}")
    return [f"cload_pairs_clk {clock} 0 {load[0] * count:.2f}f", f"cload_pairs_clk_b {clock_b} 0 {load[1] * count:.2f}f"]


def worker_count():
    return int(os.environ.get("MURVA_WORKERS", "1"))


# CODE WALK
PERIOD = CK800_PERIOD
# Every code is measured on the last full period of its hold, which starts 2.1 ns or more after
# its write. At a 2.25 ns hold, steps at slow moved by up to 1.7 ps against a 4.5 ns hold.
HOLD = 2.7 * PERIOD          # time between writes
# The weight moves to the next interval's tap a period ahead of the selector write that makes
# the code, which is itself held for HOLD.
WEIGHT_HOLD = PERIOD
# Each segment starts with 16.5 ns that measure nothing, so few long segments cost the least CPU
SEGMENTS = 3                 # transients of the strobe bench's walk, run side by side
TABLE_SEGMENTS = 2           # transients of the short table's walk
# KLU matches the default Sparse solver on every step of the walk's first and last segments at
# slow and fast (make strobe-solver, benches/strobe_solver/results.csv) in about 37% less time
SOLVER = "klu"
WRITE_EDGE = 50e-12
WRITE_OHMS = 200
FIRST_EDGE = 1.0e-9          # first DQS_T rise; DQS_T is driven low before it
# The strobe dividers leave reset through two flops on clk, as in the lane, once clk runs at
# every code. Released straight from a source before the first clk edges, their phase followed
# whether the clock tree's edge latch took the first mixer edge, which differed between solvers.
RELEASE = 9.5e-9             # release request
RELEASE_STAGES = 2
# The DQS crossings through the channel settle for about 1.5 ns a decade after DQS starts, so a
# segment's first code read up to 1 ps late on clk and 2 ps early on clk_b at 6 ns (slow)
WALK_START = 13.0e-9         # first write
DRIVE_CURRENT = 8e-3         # driver-like DQS source: 8 mA into 50 ohm gives 400 mV
DRIVER_EDGE = 100e-12
PAD_CAP = 250e-15
CHANNEL = ngspice.ROOT / "build" / "channel" / "channel.spice"
POLARITY_CODES = TAP_CODES
RUNT_FRACTION = 0.6          # a pulse shorter than this share of its nominal width is a runt
DRIFT = 100e-12              # largest change of a mixer edge's period while a write settles
CLOCKS = {"clk": PERIOD / 2, "clk_b": PERIOD / 2, "s2": PERIOD, "s2_b": PERIOD, "s4": 2 * PERIOD, "s4_b": 2 * PERIOD}


@dataclass
class Step:
    time: float
    controls: dict
    polarity: int
    code: int = -1           # -1: a write that is not measured
    hold: float = HOLD       # s, until the next write


def writes(previous, code, polarity):
    """The steps from one code to the next, the last of them measured.

    A move into the next interval's tap puts the weight on the new tap first, so the selector
    that moves next carries no weight. Any other jump moves both selectors under weight, so the
    code is held a step before it is measured.
    """
    controls = code_controls(code)
    steps = []
    if previous is not None:
        if code % WEIGHTS == 0 and previous // WEIGHTS == code // WEIGHTS - 1:
            weighted = {**code_controls(previous), "wb": controls["wb"]}
            if weighted != controls:
                steps.append(Step(0.0, weighted, polarity, hold=WEIGHT_HOLD))
        elif code != previous + 1:
            steps.append(Step(0.0, controls, polarity))
    return steps + [Step(0.0, controls, polarity, code)]


def walk_steps(codes=tuple(range(CODES)) + (END,), polarity_codes=POLARITY_CODES, scale=1.0):
    """Writes of the walk: codes upward at polarity 0, then codes upward at polarity 1, every
    hold multiplied by scale. A step with code -1 is not measured."""
    steps = []
    previous = None
    for code in codes:
        steps += writes(previous, code, 0)
        previous = code
    if polarity_codes:
        # the polarity write swaps the tree at once, so the last code's edges still in the tree
        # must not share their step with it, and the first code at polarity 1 is a jump
        steps.append(Step(0.0, steps[-1].controls, 0))
        steps.append(Step(0.0, code_controls(polarity_codes[0]), 1))
        previous = None
        for code in polarity_codes:
            steps += writes(previous, code, 1)
            previous = code
    return retimed([replace(step, hold=step.hold * scale) for step in steps])


def table_codes():
    """Polarity-0 codes of the short table's walk: every tap, and every weight of the profile intervals."""
    first = PROFILE_INTERVALS[0] * WEIGHTS
    return tuple(sorted(set(TAP_CODES) | set(range(first, first + len(PROFILE_INTERVALS) * WEIGHTS + 1))))


def table_steps(scale=1.0):
    """The short table's walk: the taps and profile intervals at polarity 0, the taps at polarity 1."""
    return walk_steps(table_codes(), TAP_CODES, scale)


def retimed(steps):
    """Steps one after the other from WALK_START, each for its own hold."""
    times = WALK_START + np.concatenate([[0.0], np.cumsum([step.hold for step in steps[:-1]])])
    return [replace(step, time=float(time)) for step, time in zip(steps, times)]


def split_walk(steps, count=SEGMENTS):
    """The walk as count segments of about equal length.

    Each segment starts from reset at a measured polarity-0 code that also ends the segment
    before it, so every step between two codes, a boundary's two writes included, lies inside
    one segment.
    """
    joins = [index for index, step in enumerate(steps[1:-1], 1) if 0 <= step.code < CODES and step.polarity == 0]
    if count < 1 or len(joins) < count - 1:
        raise ValueError(f"a walk of {len(steps)} steps cannot be split into {count} segments")
    cuts = []
    for part in range(1, count):
        target = part * (len(steps) - 1) / count
        later = [index for index in joins if not cuts or index > cuts[-1]]
        if len(later) < count - part:
            raise ValueError(f"a walk of {len(steps)} steps cannot be split into {count} segments")
        cuts.append(min(later[:len(later) - (count - 1 - part)], key=lambda index: abs(index - target)))
    bounds = [0] + cuts + [len(steps) - 1]
    return [retimed(steps[first:last + 1]) for first, last in zip(bounds, bounds[1:])]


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


def walk_deck(steps, vdd, load, solver=SOLVER, dqs=None, stop=None, vectors=WALK_VECTORS):
    """The walk's deck, with load the clock charge of a slicer pair (fF on clk and clk_b); dqs
    replaces the DQS sources and channel of dqs_sources() where given."""
    if solver not in ("sparse", "klu"):
        raise ValueError(f"unknown solver {solver!r}")
    if stop is None:
        stop = steps[-1].time + steps[-1].hold + PERIOD
    body = [".options klu"] if solver == "klu" else []
    body += [supply("vdd"), supply("vddq", "{vddq}")]
    body += dqs_sources() if dqs is None else dqs
    body += release_models() + [f"vrst rst_request 0 pwl(0 0 {RELEASE} 0 {RELEASE + WRITE_EDGE} {vdd})"]
    body += release_flops("rst", "clk", "rst_request", "rst_n", RELEASE_STAGES)
    body += line_sources("srx", steps, vdd)
    body += digital("srx_odt", "srx_odt_en_b", 0)
    body += [f"xsrx dqs_t dqs_c srx_odt_en_b {bus('srx_sel_even', SELECTORS)} {bus('srx_sel_odd', SELECTORS)} "
             f"{bus('srx_wb', WEIGHTS)} srx_pol rst_n clk clk_b s2 s2_b s4 s4_b vdd vddq 0 strobe_rx",
             latch_nodeset("srx")]
    # the eighth pair's clock pins stand in the same way as the other seven
    body += slicer_loads("clk", "clk_b", load, LOAD_PAIRS + 1)
    # every node of a segment over all its points would take gigabytes
    body.append(f".save {' '.join(vectors)}")
    control = [f"tran 1p {stop:.5e} 0 10p", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               f"wrdata walk.txt {' '.join(vectors)}"]
    return "\n".join(body), "\n".join(control)


def run_walk(setup, folder, steps, load, solver=SOLVER, dqs=None):
    """One transient over a walk; the waveforms as {vector: Waveform}."""
    body, control = walk_deck(steps, setup["vdd"], load, solver, dqs)
    ngspice.run("strobe path code walk", body, folder, "walk", setup, levels=["strobe_rx"], control=control)
    return read_wrdata(Path(folder) / "walk.txt", single_scale=True)


def run_segments(setup, folder, segments, load, workers=None, solver=SOLVER, dqs=None):
    """Every segment's transient, up to workers at once, each measured in walk order.

    Segments are measured in order because a polarity-1 code takes its DQS edge from the
    polarity-0 delays that the segments before it measured.
    """
    folder = Path(folder)

    def one(index):
        return run_walk(setup, folder / f"segment{index}", segments[index], load, solver, dqs)

    with ThreadPoolExecutor(max(1, min(workers or worker_count(), len(segments)))) as pool:
        runs = [pool.submit(one, index) for index in range(len(segments))]
        try:
            records = [run.result() for run in runs]
        except BaseException:
            for run in runs:
                run.cancel()
            raise
    parts = []
    guide = {}
    for steps, waves in zip(segments, records):
        part = measure_walk(steps, waves, setup["vdd"], guide)
        for code, found in part.delays[0].items():
            guide.setdefault(code, found)
        parts.append(part)
    return parts


# MEASUREMENT
@dataclass
class Walk:
    order: list = field(default_factory=list)                   # polarity-0 codes in walk order
    delays: dict = field(default_factory=lambda: {0: {}, 1: {}})  # s, DQS crossing to (clk, clk_b) rise
    duty: dict = field(default_factory=lambda: {0: {}, 1: {}})    # clk high time over the period
    settle: dict = field(default_factory=lambda: {0: {}, 1: {}})  # s, last period less the one before, and
                                                                  # the earlier mixer edges' time after the write
    after: dict = field(default_factory=lambda: {0: {}, 1: {}})   # s, measured mixer edges' time after the write
    runts: dict = field(default_factory=dict)


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    shifted = np.asarray(values, dtype=float) - level
    if rising:
        index = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))
    else:
        index = np.flatnonzero((shifted[:-1] >= 0) & (shifted[1:] < 0))
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def last_before(times, when, name):
    earlier = times[times < when]
    if not len(earlier):
        raise ValueError(f"no {name} edge before {when * 1e9:.3f} ns")
    return earlier[-1]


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


def measure_walk(steps, waves, vdd, guide=None):
    """Both clock edges and the duty of every measured step on the last full period of its hold,
    the change from the period before, and the runts of the polarity-0 part.

    guide holds polarity-0 delays measured in other runs, {code: (clk, clk_b)}; a polarity-1 code
    takes the DQS edge nearest to them when this run did not measure the code at polarity 0.
    """
    guide = guide or {}
    time = waves["v(clk)"].time
    dqs = waves["v(dqs_t)"].values - waves["v(dqs_c)"].values
    dqs_rise = crossings(time, dqs, 0.0)
    mixer = {name: crossings(time, waves[f"v(xsrx.mixed_{name})"].values, vdd / 2) for name in "tc"}
    clk_rise = crossings(time, waves["v(clk)"].values, vdd / 2)
    clk_fall = crossings(time, waves["v(clk)"].values, vdd / 2, rising=False)
    clk_b_rise = crossings(time, waves["v(clk_b)"].values, vdd / 2)
    if len(dqs_rise) < 3:
        raise ValueError("the DQS record holds fewer than three rising crossings")

    # The first mixer edge after the first DQS rise belongs to it, since the path idled before.
    # The clock tree's delay is taken from the first measured period instead of the launch,
    # because the edge latch can miss the first mixer edge from its start state.
    launch = first_after(mixer["t"], dqs_rise[0], "mixer")
    first = next(step for step in steps if step.code >= 0)
    if first.polarity != 0:
        raise ValueError("a walk must measure a polarity-0 code first")
    source = last_before(mixer["t"], first.time + first.hold, "mixer")
    previous = [launch - dqs_rise[0] + first_after(clk_rise, source, "clk") - source]
    previous.append(previous[0] + UI)

    def delay(edge, guess):
        candidates = edge - dqs_rise[dqs_rise < edge]
        if not len(candidates):
            raise ValueError("a clock edge has no DQS crossing before it")
        return candidates[np.argmin(abs(candidates - guess))]

    def sources(before, polarity):
        """The last mixer edges ahead of a time that make the clk rise and fall."""
        own, other = ("t", "c") if polarity == 0 else ("c", "t")
        return last_before(mixer[own], before, "mixer"), last_before(mixer[other], before, "mixer")

    def period(edges, guess):
        """Delays and duty from one period's mixer edges."""
        rise_source, fall_source = edges
        rise = first_after(clk_rise, rise_source, "clk")
        fall = first_after(clk_fall, fall_source, "clk")
        rise_b = first_after(clk_b_rise, fall_source, "clk_b")
        high = fall - rise if fall > rise else PERIOD - (rise - fall)
        return (delay(rise, guess[0]), delay(rise_b, guess[1])), high / PERIOD

    walk = Walk()
    polarity = 0
    for step in steps:
        if step.code < 0:
            continue
        if step.polarity != polarity:
            # the polarity swap exchanges the two clock edges
            previous, polarity = previous[::-1], step.polarity
        if step.polarity == 1:
            known = walk.delays[0].get(step.code) or guide.get(step.code)
            if known is not None:
                previous = [known[1], known[0]]
        # the last full period of the hold: the last mixer edges before the next write, which
        # come a period less a few ps of drift after the measured period's start
        edges = sources(step.time + step.hold, step.polarity)
        if min(edges) < step.time + step.hold - PERIOD - DRIFT:
            raise ValueError(f"code {step.code}: no mixer edge in the last period of its hold")
        found, duty = period(edges, previous)
        walk.delays[step.polarity][step.code] = found
        walk.duty[step.polarity][step.code] = duty

        earlier = sources(min(edges), step.polarity)
        before, _ = period(earlier, found)
        walk.settle[step.polarity][step.code] = (found[0] - before[0], found[1] - before[1],
                                                 earlier[0] - step.time, earlier[1] - step.time)
        walk.after[step.polarity][step.code] = min(edges) - step.time
        if step.polarity == 0 and step.code < CODES:
            walk.order.append(step.code)
        previous = list(found)

    walked = [step for step in steps if step.polarity == 0]
    start, stop = walked[0].time, walked[-1].time + walked[-1].hold
    walk.runts = {name: runts(time, waves[f"v({name})"].values, vdd, width, start, stop)
                  for name, width in CLOCKS.items()}
    return walk


def first_measured(parts, name, polarity):
    """Each code's value from the first segment that measured it (name is delays or duty)."""
    found = {}
    for part in parts:
        for code, value in getattr(part, name)[polarity].items():
            found.setdefault(code, value)
    return found


def code_steps(parts):
    """Delay steps of consecutive polarity-0 codes, each taken inside the one segment that walked
    both codes, and the overlapping codes' differences between the two segments that hold them."""
    steps = {}
    first = first_measured(parts, "delays", 0)
    seen = set()
    joins = []
    for part in parts:
        for before, after in zip(part.order, part.order[1:]):
            if after != before + 1:
                raise ValueError(f"a segment steps from code {before} to code {after}")
            if before in steps:
                raise ValueError(f"the step from code {before} is measured twice")
            steps[before] = np.subtract(part.delays[0][after], part.delays[0][before])
        for code in part.order:
            if code in seen:
                joins.append(np.subtract(part.delays[0][code], first[code]))
            seen.add(code)
    return steps, first, joins


def walk_figures(parts):
    """The bench's figures over the segments of one walk. Steps and range are over both edges of
    the polarity-0 walk; the delay table chains the steps from the first segment's code 0."""
    steps, first, joins = code_steps(parts)
    if not set(range(CODES)) <= set(first) or sorted(steps) != list(range(CODES - 1)):
        raise ValueError("the polarity-0 walk does not step through every code")
    for part in parts:
        for polarity in (0, 1):
            unsettled = sorted(code for code in part.delays[polarity]
                               if code not in part.settle[polarity] or code not in part.after[polarity])
            if unsettled:
                raise ValueError(f"codes {unsettled[:4]} at polarity {polarity} have no settling figures")
    step_table = np.array([steps[code] for code in range(CODES - 1)])
    table = np.vstack([first[0], first[0] + np.cumsum(step_table, axis=0)])
    taps = table[::WEIGHTS]
    duties = [value for part in parts for polarity in (0, 1) for value in part.duty[polarity].values()]
    settle = [abs(change) for part in parts for polarity in (0, 1) for found in part.settle[polarity].values()
              for change in found[:2]]
    after = [since for part in parts for polarity in (0, 1) for since in part.after[polarity].values()]
    runt_count = {}
    for part in parts:
        for name, count in part.runts.items():
            runt_count[name] = runt_count.get(name, 0) + count
    figures = {
        "codes": sum(code < CODES for code in first),
        "segments": len(parts),
        "step_max_ps": step_table.max() * 1e12,
        "step_min_ps": step_table.min() * 1e12,
        "step_min_code": int(np.argmin(step_table.min(axis=1))),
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
    figures["settle_max_ps"] = max(settle) * 1e12
    figures["after_write_min_ns"] = min(after) * 1e9
    if joins:
        figures["join_max_ps"] = np.abs(joins).max() * 1e12
    for part in parts:
        for polarity_code, found in part.delays[1].items():
            for edge in range(2):
                skew = found[edge] - first[polarity_code][1 - edge]
                figures["polarity_skew_max_ps"] = max(figures.get("polarity_skew_max_ps", 0.0), abs(skew) * 1e12)
    return figures


def walk_rows(parts):
    """Every measured code of every segment, for the run folder."""
    rows = []
    for index, part in enumerate(parts):
        for polarity in (0, 1):
            for code, (rise, rise_b) in part.delays[polarity].items():
                settle = part.settle[polarity].get(code)
                after = part.after[polarity].get(code)
                row = {"segment": index, "polarity": polarity, "code": code,
                       "clk_ps": f"{rise * 1e12:.4f}", "clk_b_ps": f"{rise_b * 1e12:.4f}",
                       "duty_pct": f"{part.duty[polarity][code] * 100:.4f}",
                       "after_write_ps": "" if after is None else f"{after * 1e12:.1f}"}
                for position, name in enumerate(("settle_clk_ps", "settle_clk_b_ps", "earlier_clk_ps", "earlier_clk_b_ps")):
                    row[name] = "" if settle is None else f"{settle[position] * 1e12:.4f}"
                rows.append(row)
    return rows


# SOLVER COMPARISON
SOLVER_TOLERANCE = 0.1e-12


def interpolated_guide(parts):
    """Polarity-0 delays of every code, interpolated from the codes that the parts measured, as a
    guide to the DQS edge behind polarity-1 codes that no run measured at polarity 0."""
    measured = {}
    for part in parts:
        for code, found in part.delays[0].items():
            measured.setdefault(code, found)
    if len(measured) < 2:
        raise ValueError("a guide needs two or more measured codes")
    codes = sorted(measured)
    table = np.array([measured[code] for code in codes])
    return {code: tuple(np.interp(code, codes, table[:, edge]) for edge in range(2)) for code in range(CODES)}


def compare_walks(reference, other, tolerance=SOLVER_TOLERANCE):
    """Largest differences between two runs of one walk: each code step, each delay over both
    edges and polarities, and the clk high time; match is 1 when every one is within tolerance
    and every clock has the same runts.

    The steps are those between consecutive polarity-0 codes and between consecutive
    polarity-1 codes, and each polarity-1 delay, since a polarity-1 code follows the
    polarity write or a jump rather than the code below it.
    """
    if reference.order != other.order or any(list(reference.delays[polarity]) != list(other.delays[polarity])
                                             for polarity in (0, 1)):
        raise ValueError("the two runs measured different codes")
    if len(reference.order) < 2:
        raise ValueError("the runs hold no step to compare")

    def step(walk, polarity, before, after):
        return np.subtract(walk.delays[polarity][after], walk.delays[polarity][before])

    polarity_codes = list(reference.delays[1])
    step_difference = [step(reference, 0, before, after) - step(other, 0, before, after)
                       for before, after in zip(reference.order, reference.order[1:])]
    step_difference += [step(reference, 1, before, after) - step(other, 1, before, after)
                        for before, after in zip(polarity_codes, polarity_codes[1:])]
    step_difference += [np.subtract(reference.delays[1][code], other.delays[1][code]) for code in polarity_codes]
    delay_difference = [np.subtract(reference.delays[polarity][code], other.delays[polarity][code])
                        for polarity in (0, 1) for code in reference.delays[polarity]]
    high_difference = [(reference.duty[polarity][code] - other.duty[polarity][code]) * PERIOD
                       for polarity in (0, 1) for code in reference.duty[polarity]]
    compared = {
        "steps": len(reference.order) - 1,          # polarity 0 only
        "step_difference_max_ps": np.abs(step_difference).max() * 1e12,
        "delay_difference_max_ps": np.abs(delay_difference).max() * 1e12,
        "high_difference_max_ps": np.abs(high_difference).max() * 1e12,
        "runts_reference": sum(reference.runts.values()),
        "runts_other": sum(other.runts.values()),
    }
    within = max(compared["step_difference_max_ps"], compared["delay_difference_max_ps"],
                 compared["high_difference_max_ps"]) <= tolerance * 1e12
    compared["match"] = int(within and reference.runts == other.runts)
    return compared


# WALK OF EVERY CODE
# DQS comes through the channel. Driven from the captured far-end pads, the first and last segments
# moved steps and delays by up to 1.3 ps at slow and fast (make strobe-source,
# benches/strobe_source/results.csv), against the 0.1 ps that a step may move.
def walk(setup, folder, load, workers=None):
    """The strobe bench's walk of every code, in its segments side by side."""
    return run_segments(setup, folder, split_walk(walk_steps()), load, workers)


def walk_table(parts):
    """Each code's edges and duty from the first segment that measured it, at both polarities."""
    delays = {polarity: first_measured(parts, "delays", polarity) for polarity in (0, 1)}
    duty = {polarity: first_measured(parts, "duty", polarity) for polarity in (0, 1)}
    missing = sorted(set(range(CODES)) - set(delays[0]))
    if missing:
        raise ValueError(f"the walk measured no delay at polarity 0 for codes {missing[:4]}")
    return delays, duty


def strobe_table(delays, duty):
    """The table of a walk of every code: each code at polarity 0 as measured, polarity 1 from
    the other edge at polarity 0 plus the polarity skew interpolated between the codes measured
    at polarity 1."""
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


# SHORT TABLE
def short_table(delays, duty):
    """Every code at both polarities from the 22 taps and two weight profiles.

    A code of an even interval takes the profile of PROFILE_INTERVALS' even interval, and one of
    an odd interval the odd one's, as its fraction of the way between its two taps. The clock
    edges swap at polarity 1, so there each edge takes the other edge's profile. Duty is linear
    in the weight between taps.
    """
    needed = {0: table_codes(), 1: TAP_CODES}
    for polarity, codes in needed.items():
        missing = [code for code in codes if code not in delays[polarity] or code not in duty[polarity]]
        if missing:
            raise ValueError(f"the short table needs codes {missing[:4]} at polarity {polarity}")
    taps = np.array([[delays[polarity][code] for code in TAP_CODES] for polarity in (0, 1)], dtype=float)
    tap_duty = np.array([[duty[polarity][code] for code in TAP_CODES] for polarity in (0, 1)], dtype=float)
    profiles = np.empty((2, WEIGHTS, 2))
    for interval in PROFILE_INTERVALS:
        span = taps[0, interval + 1] - taps[0, interval]
        if np.any(span <= 0):
            raise ValueError(f"tap {interval + 1} is not later than tap {interval} at polarity 0")
        measured = np.array([delays[0][interval * WEIGHTS + weight] for weight in range(WEIGHTS)], dtype=float)
        profiles[interval % 2] = (measured - taps[0, interval]) / span

    interval, weight = np.divmod(np.arange(CODES), WEIGHTS)
    delay = np.empty((2, CODES, 2))
    table_duty = np.empty((2, CODES))
    for polarity in (0, 1):
        fraction = profiles[interval % 2, weight]
        if polarity == 1:
            fraction = fraction[:, ::-1]
        low, high = taps[polarity, interval], taps[polarity, interval + 1]
        delay[polarity] = low + fraction * (high - low)
        low, high = tap_duty[polarity, interval], tap_duty[polarity, interval + 1]
        table_duty[polarity] = low + weight / WEIGHTS * (high - low)
    return delay, table_duty


def table_error(delays, duty):
    """Largest difference of the short table from the walk's own table, over every code, both
    edges and both polarities, and where it lies."""
    walk_delay, walk_duty = strobe_table(delays, duty)
    short_delay, short_duty = short_table(delays, duty)
    difference = np.abs(short_delay - walk_delay)
    polarity, code, edge = np.unravel_index(np.argmax(difference), difference.shape)
    return {
        "short_table_error_ps": difference.max() * 1e12,
        "short_table_error_polarity": int(polarity),
        "short_table_error_code": int(code),
        "short_table_error_edge": int(edge),
        "short_table_error_p0_ps": difference[0].max() * 1e12,
        "short_table_duty_error_pct": np.abs(short_duty - walk_duty).max() * 100,
    }


@dataclass
class StrobeTable:
    delay: np.ndarray    # s, [polarity, code, edge]: DQS pad crossing to the clk (0) or clk_b (1) rise at the slicers
    duty: np.ndarray     # [polarity, code]: clk high time over its period at the slicers
    source: str          # what was simulated and what was assumed


def characterise(setup, folder, load, workers=None):
    """The short strobe table: both clock edges and the clk duty at every code and polarity.

    DQS arrives through the channel from a driver-like source, and the strobe runs through a walk
    of the taps at both polarities and every weight of the profile intervals.
    """
    parts = run_segments(setup, Path(folder) / "walk", split_walk(table_steps(), TABLE_SEGMENTS), load, workers)
    delays = {polarity: first_measured(parts, "delays", polarity) for polarity in (0, 1)}
    duty = {polarity: first_measured(parts, "duty", polarity) for polarity in (0, 1)}
    delay, table_duty = short_table(delays, duty)
    even, odd = sorted(PROFILE_INTERVALS, key=lambda interval: interval % 2)
    source = ("transistors, strobe running, DQS through the channel from a driver-like source, the other slicer "
              f"pairs as {load[0]:.2f} and {load[1]:.2f} fF of clock charge each from the drawn pair's extraction: "
              f"both edges and the duty measured at the {TAPS} taps at both polarities and at every weight of "
              f"intervals {even} and {odd} at polarity 0, each on the last full period of a {HOLD * 1e9:.3f} ns "
              "hold; every other code from its two taps and the weight profile of the measured interval of its "
              "kind, even or odd, the clock edges' profiles swapped at polarity 1, the duty linear in the weight")
    return StrobeTable(delay, table_duty, source)
