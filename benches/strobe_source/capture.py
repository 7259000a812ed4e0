from dataclasses import dataclass
from pathlib import Path

import numpy as np

from murva import ngspice
from murva.strobe import FIRST_EDGE, PERIOD, SOLVER, WALK_START, Step, strobe_controls, walk_deck
from murva.waveform import read_wrdata

CAPTURE_STOP = 40e-9          # end of the capture run; the pads settle to 2 uV by about 30 ns
CAPTURE_FILE = "capture.txt"
CAPTURE_VECTORS = ("v(dqs_t)", "v(dqs_c)")
CAPTURE_STEP = 1e-12          # grid of the captured source
CAPTURE_GRID = 0.01e-12       # largest shift of a pad crossing by linear interpolation of the grid
# The strobe dividers kick back through the receiver onto the pads, so the pads repeat over the
# four DQS periods of s4 and two periods differ by about 25 uV (0.005 ps at a DQS edge). The pads
# are taken as settled when the last two periods differ by no more than CAPTURE_SETTLE and the
# last two divider cycles by no more than CAPTURE_CYCLE_SETTLE.
CAPTURE_SETTLE = 40e-6
CAPTURE_CYCLE_SETTLE = 2e-6
DIVIDER_CYCLE = 4 * PERIOD
# The repeated period starts between a fall and the next rise of DQS_T, where the pads are flat
CAPTURE_PHASE = 0.75 * PERIOD


@dataclass
class Capture:
    time: np.ndarray
    values: dict             # {vector: np.ndarray} at the far-end pads
    start: float             # s, start of the repeated period


def capture_start(stop):
    """Start of the last full DQS period that ends by stop."""
    count = np.floor((stop - FIRST_EDGE - CAPTURE_PHASE) / PERIOD + 1e-9) - 1
    if count < 1:
        raise ValueError(f"a capture up to {stop * 1e9:.3f} ns holds fewer than two DQS periods")
    return FIRST_EDGE + CAPTURE_PHASE + count * PERIOD


def period_change(time, values, end, period=PERIOD):
    """Largest change from the period before the last one that ends at end to the last one."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if end - 2 * period < time[0] or end > time[-1] * (1 + 1e-12):
        raise ValueError("the record does not hold two periods before the repeat's end")
    inside = (time >= end - 2 * period) & (time <= end)
    offsets = np.unique(np.concatenate([time[inside] - end, time[inside] - end + period]))
    offsets = offsets[(offsets >= -period) & (offsets <= 0)]
    return np.abs(np.interp(end + offsets, time, values) - np.interp(end + offsets - period, time, values)).max()


def grid_error(time, values, level):
    """Largest shift of a level crossing between linear and cubic interpolation of the record."""
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(values, dtype=float) - level
    index = np.flatnonzero(np.sign(shifted[:-1]) != np.sign(shifted[1:]))
    index = index[(index >= 1) & (index < len(time) - 2)]
    worst = 0.0
    for at in index:
        near = slice(at - 1, at + 3)
        scale = time[at + 1] - time[at]
        linear = -shifted[at] / (shifted[at + 1] - shifted[at])
        cubic = np.polynomial.Polynomial.fit((time[near] - time[at]) / scale, shifted[near], 3).convert()
        roots = [root.real for root in cubic.roots() if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        if not roots:
            raise ValueError(f"no cubic crossing near {time[at] * 1e9:.4f} ns")
        worst = max(worst, min(abs(root - linear) for root in roots) * scale)
    return worst


def resampled(time, values, step=CAPTURE_STEP):
    """A record on a uniform grid by cubic Hermite interpolation between its own points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    slopes = np.gradient(values, time)
    grid = np.arange(time[0], time[-1] + step / 2, step)
    grid[-1] = min(grid[-1], time[-1])
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    width = time[index + 1] - time[index]
    share = (grid - time[index]) / width
    h00 = 2 * share ** 3 - 3 * share ** 2 + 1
    h10 = share ** 3 - 2 * share ** 2 + share
    h01 = -2 * share ** 3 + 3 * share ** 2
    h11 = share ** 3 - share ** 2
    wave = (h00 * values[index] + h10 * width * slopes[index] + h01 * values[index + 1]
            + h11 * width * slopes[index + 1])
    return grid, wave


def check_settled(capture):
    """Raise unless the capture's pads have settled by its repeat start."""
    if len(capture.time) < 2 or np.any(np.diff(capture.time) <= 0):
        raise ValueError("the capture's time does not increase")
    for name in CAPTURE_VECTORS:
        if name not in capture.values:
            raise ValueError(f"the capture holds no {name}")
        values = capture.values[name]
        if len(values) != len(capture.time) or not np.all(np.isfinite(values)):
            raise ValueError(f"the capture of {name} is ragged or not finite")
        end = capture.start + PERIOD
        change = period_change(capture.time, values, end)
        if change > CAPTURE_SETTLE:
            raise ValueError(f"{name} changes by {change * 1e6:.1f} uV between the capture's last two periods, "
                             f"more than {CAPTURE_SETTLE * 1e6:.0f} uV")
        change = period_change(capture.time, values, end, DIVIDER_CYCLE)
        if change > CAPTURE_CYCLE_SETTLE:
            raise ValueError(f"{name} changes by {change * 1e6:.2f} uV between the capture's last two divider "
                             f"cycles, more than {CAPTURE_CYCLE_SETTLE * 1e6:.0f} uV")
    return capture


def check_grid(capture):
    """Raise unless linear interpolation of the capture holds its pad crossings."""
    last = capture.time >= capture.start
    levels = [(capture.values["v(dqs_t)"] - capture.values["v(dqs_c)"], 0.0)]
    for name in CAPTURE_VECTORS:
        values = capture.values[name][last]
        levels.append((capture.values[name], (values.max() + values.min()) / 2))
    error = max(grid_error(capture.time, values, level) for values, level in levels)
    if error > CAPTURE_GRID:
        raise ValueError(f"linear interpolation moves a pad crossing by {error * 1e12:.4f} ps, "
                         f"more than {CAPTURE_GRID * 1e12:.2f} ps")
    return capture


def check_capture(capture):
    return check_grid(check_settled(capture))


def read_capture(path, stop=CAPTURE_STOP):
    """A capture run's far-end pads on the source grid, checked."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no DQS capture at {path}")
    waves = read_wrdata(path, single_scale=True)
    missing = [name for name in CAPTURE_VECTORS if name not in waves]
    if missing:
        raise ValueError(f"{path}: no {' or '.join(missing)}")
    time = np.asarray(waves[CAPTURE_VECTORS[0]].time, dtype=float)
    if time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"{path}: the capture ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: the capture's time does not increase")
    # the simulator's own points are checked for settling, because resampling adds a few uV
    raw = check_settled(Capture(time, {name: np.asarray(waves[name].values, dtype=float) for name in CAPTURE_VECTORS},
                                capture_start(stop)))
    values = {}
    for name in CAPTURE_VECTORS:
        grid, values[name] = resampled(raw.time, raw.values[name])
    return check_grid(Capture(grid, values, raw.start))


def capture_deck(vdd, load, solver=SOLVER, stop=CAPTURE_STOP):
    """The walk's deck held at code 0 with no writes, recording the far-end pads only."""
    steps = [Step(WALK_START, strobe_controls(0), 0)]
    body, control = walk_deck(steps, vdd, load, solver, stop=stop, vectors=CAPTURE_VECTORS)
    return body, control.replace("walk.txt", CAPTURE_FILE)


def run_capture(setup, folder, load, solver=SOLVER):
    body, control = capture_deck(setup["vdd"], load, solver)
    ngspice.run("strobe path DQS capture", body, folder, "capture", setup, levels=["strobe_rx"], control=control)
    return read_capture(Path(folder) / CAPTURE_FILE)


def repeated_points(time, values, start, period=PERIOD):
    """PWL points of a record up to start, then of its period from start, closed on the value at
    start so that the repeat is continuous."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (time[0] <= 0 < start and start + period <= time[-1] * (1 + 1e-12)):
        raise ValueError("the record does not hold the repeated period")
    at_start = np.interp(start, time, values)
    before = time < start
    inside = (time > start) & (time < start + period)
    points_time = np.concatenate([time[before], [start], time[inside], [start + period]])
    points_value = np.concatenate([values[before], [at_start], values[inside], [at_start]])
    return points_time, points_value


def pwl_source(name, node, time, values, start, period=PERIOD):
    """An ideal source of a PWL record that repeats from start to its end.

    A behavioural source folds time onto the repeated period. A PWL source with r= repeats the
    same way, but it sets a breakpoint at every point, and ngspice cuts the step to a tenth and
    drops to first order after each one, so a 1 ps record would multiply the walk's time points.
    """
    fold = (f"(time < {start:.12e} ? time : time - {period:.12e} * "
            f"floor((time - {start:.12e}) / {period:.12e}))")
    pairs = [f"{when:.12e},{value:.7e}" for when, value in zip(time, values)]
    lines = [f"b{name} {node} 0 v=pwl({fold},"]
    for first in range(0, len(pairs), 8):
        tail = ")" if first + 8 >= len(pairs) else ","
        lines.append("+ " + ",".join(pairs[first:first + 8]) + tail)
    return lines


def captured_sources(capture):
    """The far-end pads from the capture: its record up to the repeat start, then its last
    period repeated."""
    lines = []
    for name, node in zip(CAPTURE_VECTORS, ("dqs_t", "dqs_c")):
        time, values = repeated_points(capture.time, capture.values[name], capture.start)
        lines += pwl_source(node, node, time, values, capture.start)
    return lines
