import math
import os
import re
import resource
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from murva import model, ngspice, waveform
from murva.bench import CK800_PERIOD, CLOCK_EDGE, bus, bus_lines, supply

STROBE_PERIOD = CK800_PERIOD
CENTRE_CODE = 45            # VDDQ - 200 mV, the middle of the expected eye at tt
LEAD = 50e-12               # the pad is read this long before a clock edge

# Output delays from a slicer's clock edge to the middle of its retimed output's valid time.
# q_r passes one latch that opens on clk_b and holds from half a period to one and a half
# periods after the clk edge. q_f passes two latches, on clk and then on clk_b, and holds from
# one to two periods after the clk_b edge.
RISE_LATENCY = STROBE_PERIOD
FALL_LATENCY = 1.5 * STROBE_PERIOD


# SLICER THRESHOLD
class OutsideRamp(ValueError):
    """Every decision of a ramp was the same, so the flip lies above or below it."""

    def __init__(self, message, above):
        super().__init__(message)
        self.above = above


class Threshold(NamedTuple):
    level_v: float          # pad level at which the decision flips from 0 to 1
    band_v: float           # width of the band of mixed decisions around it, 0 for a clean flip
    decisions: int


class Decisions(NamedTuple):
    levels: np.ndarray      # pad level at each decision
    bits: np.ndarray
    vref: np.ndarray        # the slicer's Vref at the same instants


def edges(wave, level):
    """Rising crossings of level, interpolated."""
    values = wave.values - level
    index = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    fraction = -values[index] / (values[index + 1] - values[index])
    return wave.time[index] + fraction * (wave.time[index + 1] - wave.time[index])


def decisions(pad, vref, clock, output, vdd, start, stop, latency, lead=LEAD):
    """Pad level, decision and Vref at every rising clock edge from start to stop.

    The output is read latency after each edge, and the pad and Vref lead before it, ahead of
    the slicer's own kickback. The record must reach latency past stop.
    """
    pad = waveform.as_waveform(pad, "pad")
    vref = waveform.as_waveform(vref, "vref")
    clock = waveform.as_waveform(clock, "clock")
    output = waveform.as_waveform(output, "output")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be a positive voltage, not {vdd!r}")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ValueError(f"no decision window from {start!r} to {stop!r}")
    for name, wave in (("pad", pad), ("vref", vref), ("clock", clock), ("output", output)):
        if wave.time[0] > start - lead or wave.time[-1] < stop + latency:
            raise ValueError(f"the {name} record covers {wave.time[0]:.4g} to {wave.time[-1]:.4g} s, "
                             f"not {start - lead:.4g} to {stop + latency:.4g} s")
    times = edges(clock, vdd / 2)
    times = times[(times >= start) & (times <= stop)]
    if len(times) == 0:
        raise ValueError("no clock edge in the decision window")
    levels = pad.at(times - lead)
    bits = (output.at(times + latency) > vdd / 2).astype(int)
    return Decisions(levels, bits, vref.at(times - lead))


def flip_level(levels, bits, max_band=4e-3):
    """Pad level at which a slicer's decisions change from 0 below to 1 above.

    The level is the one that fewest decisions disagree with; where a band of levels ties,
    its middle. The record must hold decisions of both values on both sides of the flip,
    and a band of mixed decisions wider than max_band is refused.
    """
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.ndim != 1 or levels.shape != bits.shape:
        raise ValueError("levels and decisions must be 1-D and of equal length")
    if len(levels) < 4:
        raise ValueError(f"{len(levels)} decisions are too few for a threshold")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a pad level is not finite")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a decision is not 0 or 1")
    if bits.all() or not bits.any():
        raise OutsideRamp(f"every decision is {int(bits[0])}: the flip lies outside "
                          f"{levels.min() * 1e3:.1f} to {levels.max() * 1e3:.1f} mV", above=not bits.any())

    order = np.argsort(levels, kind="stable")
    levels, bits = levels[order], bits[order].astype(int)
    # disagreements with a threshold just above levels[k - 1]: ones below it, zeros above
    ones_below = np.concatenate([[0], np.cumsum(bits)])
    zeros_above = np.concatenate([[0], np.cumsum((1 - bits)[::-1])])[::-1]
    wrong = ones_below + zeros_above
    best = np.flatnonzero(wrong == wrong.min())
    first, last = best[0], best[-1]
    if first == 0 or last == len(levels):
        raise ValueError("no flip from 0 below to 1 above inside the record: "
                         "the output is inverted, or the flip lies at an end of the ramp")
    low = (levels[first - 1] + levels[first]) / 2
    high = (levels[last - 1] + levels[last]) / 2
    lowest_one = levels[bits == 1].min()
    highest_zero = levels[bits == 0].max()
    band = max(0.0, highest_zero - lowest_one)
    if band > max_band:
        raise ValueError(f"decisions are mixed over {band * 1e3:.2f} mV of pad level, "
                         f"more than {max_band * 1e3:.2f} mV")
    return Threshold(float((low + high) / 2), float(band), int(len(levels)))


def vref_at(record, level):
    """Vref where the ramp passes a pad level, interpolated between the decisions on either side.

    Vref creeps over a ramp as the slicers' kickback settles on it, so the reading at the
    operating point, with the strobe idle, does not hold at the flip.
    """
    levels = np.asarray(record.levels, dtype=float)
    vref = np.asarray(record.vref, dtype=float)
    if levels.ndim != 1 or levels.shape != vref.shape or len(levels) < 2:
        raise ValueError("pad levels and Vref must be 1-D, of equal length and at least two")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(vref)) and math.isfinite(level)):
        raise ValueError("a pad level or a Vref is not finite")
    order = np.argsort(levels, kind="stable")
    levels, vref = levels[order], vref[order]
    if not levels[0] <= level <= levels[-1]:
        raise ValueError(f"{level * 1e3:.2f} mV lies outside the ramp, "
                         f"{levels[0] * 1e3:.2f} to {levels[-1] * 1e3:.2f} mV")
    return float(np.interp(level, levels, vref))


def read_record(path, vdd, start, stop):
    """Decisions of both slicers from one ramp's record, each with the pad level and its Vref."""
    waves = waveform.read_wrdata(path, single_scale=True)
    missing = [name for name in VECTORS if name not in waves]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} in the record")
    found = []
    for clock, output, vref, latency in (("v(clk)", "v(xrx.q_r)", "v(xrx.vref_r)", RISE_LATENCY),
                                         ("v(clk_b)", "v(xrx.q_f)", "v(xrx.vref_f)", FALL_LATENCY)):
        found.append(decisions(waves["v(dq)"], waves[vref], waves[clock], waves[output], vdd, start, stop, latency))
    return found


# BENCH
VECTORS = ["v(dq)", "v(clk)", "v(clk_b)", "v(xrx.q_r)", "v(xrx.q_f)", "v(xrx.vref_r)", "v(xrx.vref_f)"]
FIRST_EDGE = 0.5e-9
SETTLE = FIRST_EDGE + 4 * STROBE_PERIOD     # dividers out of reset before the ramp starts


def first_rank_slice():
    """rx_slice without its second rank of deserializers, as subcircuit rx_first_rank.

    The second rank loads only the first rank's outputs, and it took 13% of each time point.
    Devices after the slicers are the only ones removed, so the rest draw the same mismatch as
    in the whole slice.
    """
    text = (ngspice.LEVELS / "rx_slice.spice").read_text()
    lines = text.splitlines()
    kept = [line for line in lines if not re.match(r"xdes_(re|rl|fe|fl)\s", line, re.I)]
    if len(lines) - len(kept) != 4:
        raise ValueError(f"rx_slice.spice: {len(lines) - len(kept)} second-rank deserializers, not 4")
    text = "\n".join(kept)
    for old, new in ((".subckt rx_slice ", ".subckt rx_first_rank "), (".ends rx_slice", ".ends rx_first_rank")):
        if text.count(old) != 1:
            raise ValueError(f"rx_slice.spice: no single '{old.strip()}'")
        text = text.replace(old, new)
    return text


def offset_deck():
    """The receive slice with its pad ramped through 50 ohm against its own termination.

    The strobe clocks come from bench sources through 50 ohm with 60 ps edges, and strobe/2
    and strobe/4 from two clock_divider cells released from reset, so the first rank of
    deserializers loads the slicers as in the lane. Codes and the ramp are set by alter
    before each run.
    """
    half = STROBE_PERIOD / 2
    high = half - CLOCK_EDGE
    lines = ["* SUPPLIES", supply("vdd_rx", "{vdd}"), supply("vddq_rx", "{vddq}")]
    lines += ["* STROBE CLOCKS",
              f"vclk clk_drive 0 pulse(0 {{vdd}} {FIRST_EDGE} {CLOCK_EDGE} {CLOCK_EDGE} {high} {STROBE_PERIOD})",
              f"vclk_b clk_b_drive 0 pulse(0 {{vdd}} {FIRST_EDGE + half} {CLOCK_EDGE} {CLOCK_EDGE} {high} "
              f"{STROBE_PERIOD})",
              "rclk clk_drive clk 50", "rclk_b clk_b_drive clk_b 50"]
    # reset leaves while clk is low, so the clk rise after it sets s2
    release = FIRST_EDGE + 2 * STROBE_PERIOD - 0.3e-9
    lines += ["* STROBE/2 AND STROBE/4",
              f"vrst rst_drive 0 pwl(0 0 {release} 0 {release + 60e-12} {{vdd}})", "rrst rst_drive rst_n 50",
              "xdivide_s2 clk clk_b rst_n s2 s2_b vdd_rx 0 clock_divider",
              "xdivide_s4 s2_b s2 rst_n s4 s4_b vdd_rx 0 clock_divider"]
    lines += ["* VREF CODES"]
    lines += bus_lines("vcode_r", 7, CENTRE_CODE, ramp=False) + bus_lines("vcode_f", 7, CENTRE_CODE, ramp=False)
    lines += ["* PAD", "vpad_base pad_base 0 {vddq-0.4}",
              f"vpad_ramp pad_ramp pad_base pulse(0 0 {SETTLE} {STROBE_PERIOD} 1p 1 2)",
              f"vpad_jump pad_drive pad_ramp pulse(0 0 {SETTLE} {STROBE_PERIOD} 1p 1 2)",
              "rpad pad_drive dq 50", "vodt odt_en_b 0 0"]
    # strobe/4 drives nothing here. Its divider stays ahead of the slice because removing it
    # would change the mismatch that every device of the slice draws.
    lines += ["* RECEIVER",
              f"xrx dq odt_en_b {bus('vcode_r', 7)} {bus('vcode_f', 7)} clk clk_b s2 s2_b s4 s4_b "
              f"{bus('rxd', 8)} vdd_rx vddq_rx 0 rx_first_rank",
              ".nodeset v(xrx.xslicer.rise_q)=0 v(xrx.xslicer.fall_q)=0",
              first_rank_slice()]
    return "\n".join(lines)


class Session:
    """One ngspice process in pipe mode for every ramp of a sample.

    Expanding the netlist costs about as much as a ramp, so the deck is loaded once and the
    codes and the ramp change by alter. The ramps before and after training then also share
    one mismatch draw by construction.
    """

    def __init__(self, title, body, folder, name, setup, levels=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n{ngspice.preamble(setup, levels)}\n{body}\n"
                        ".options klu\n.control\nset num_threads=1\n.endc\n.end\n")
        self.log = (self.folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.name = name
        self.count = 0
        self.command([])

    def command(self, lines):
        """Run control lines; raise on any error that ngspice reports."""
        self.count += 1
        marker = f"{self.name}_step_{self.count}_done"
        try:
            self.process.stdin.write("\n".join(list(lines) + [f"echo {marker}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise ngspice.SimulationError(f"{self.name}: ngspice has exited (see {self.log.name})") from None
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(text))
                self.log.flush()
                raise ngspice.SimulationError(f"{self.name}: ngspice ended before {marker} (see {self.log.name})")
            if line.strip() == marker:
                break
            text.append(line)
        output = "".join(text)
        self.log.write(output)
        self.log.flush()
        errors = [line for line in ngspice.ERROR.findall(output) if not ngspice.IGNORED_ERROR.search(line)]
        if errors:
            raise ngspice.SimulationError(f"{self.name}: ngspice failed: {errors[0].strip()} (see {self.log.name})")
        return output

    def cpu_seconds(self):
        """CPU time that ngspice has used so far, user and system."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


class Tolerance(NamedTuple):
    reltol: float
    max_step: float         # s


# A slow ramp at the default reltol and a 50 ps step limit gave bands of mixed decisions up
# to 5.5 mV wide at the trained codes, spaced by the strobe/4 period. At reltol 1e-4 and a
# 5 ps limit the flips were clean but still moved by up to 0.5 mV at reltol 1e-5, which costs
# no more at the same step. The untrained ramps only choose the codes, so they stay at the
# default. TIGHTER is a decade of reltol and half the step beyond TIGHT.
DEFAULT = Tolerance(1e-3, 50e-12)
TIGHT = Tolerance(1e-5, 5e-12)
TIGHTER = Tolerance(1e-6, 2.5e-12)
MOVE_LIMIT = 0.5e-3         # largest move of a trained threshold from TIGHT to TIGHTER
MOVE_MARGIN = 0.75e-3       # the TIGHTER run ends this far above the highest flip it repeats

# Measuring ramps. A step of 0.25 mV lets the tighter run show a move under 0.5 mV. A located
# flip can read up to 1.3 mV higher on the measuring ramp, whose flips come later, after
# Vref has risen further.
FINE_STEP = 0.25e-3
FOOT = 2.5e-3               # foot of the ramp below the lower located flip
MIN_FOOT = 1.5e-3           # least distance of a measured flip from the foot
RESUME = 1.25e-3            # below the higher located flip, where the ramp resumes after its jump
ABOVE = 1.5e-3              # above each located flip


class Ramp(NamedTuple):
    low_v: float            # pad level at the first decision
    high_v: float           # pad level at the last decision
    count: int              # decisions of each slicer
    skip_at: int = 0        # first decision after a jump, 0 for none
    skip_v: float = 0.0     # the jump, on top of the ramp's own step

    @property
    def stop(self):
        return SETTLE + (self.count - 0.5) * STROBE_PERIOD

    @property
    def step_v(self):
        return (self.high_v - self.low_v - self.skip_v) / (self.count - 1)

    def level(self, decision):
        jumped = self.skip_at and decision >= self.skip_at
        return self.low_v + decision * self.step_v + (self.skip_v if jumped else 0.0)

    def cut(self, level):
        """The same ramp ended at the first decision at or above level.

        Up to its end it drives the pad exactly as the whole ramp does, so its decisions
        below level are the whole ramp's.
        """
        count = next((k + 1 for k in range(self.count) if self.level(k) >= level - 1e-9), self.count)
        count = max(4, count)
        skip = (self.skip_at, self.skip_v) if 0 < self.skip_at < count else (0, 0.0)
        return Ramp(self.low_v, self.level(count - 1), count, *skip)


class Reading(NamedTuple):
    threshold: Threshold
    vref_v: float           # Vref at the flip
    ramp: Ramp              # the ramp that held the flip
    settled_v: float        # Vref at the last decision of that ramp


def ramp_run(session, setup, codes, ramp, name, tolerance=DEFAULT):
    """One ramp at a pair of Vref codes: each slicer's pad levels, decisions and Vref."""
    vdd, vddq = setup["vdd"], setup["vddq"]
    lines = []
    for prefix, code in zip(("vcode_r", "vcode_f"), codes):
        lines += [f"alter v{prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(7)]
    # the termination makes the pad the mean of VDDQ and the source
    base = 2 * ramp.low_v - vddq
    span = 2 * (ramp.count - 1) * ramp.step_v
    duration = (ramp.count - 1) * STROBE_PERIOD
    first = SETTLE - STROBE_PERIOD / 2
    jump = first + (ramp.skip_at - 1) * STROBE_PERIOD if ramp.skip_at else first
    lines += [f"alter vpad_base dc = {base:.6f}",
              f"alter @vpad_ramp[pulse] = [ 0 {span:.6f} {first:.6e} {duration:.6e} 1e-12 1 2 ]",
              f"alter @vpad_jump[pulse] = [ 0 {2 * ramp.skip_v:.6f} {jump:.6e} {STROBE_PERIOD:.6e} 1e-12 1 2 ]",
              f"option reltol={tolerance.reltol:g}",
              f"tran 5p {ramp.stop + FALL_LATENCY + STROBE_PERIOD / 2:.6e} 0 {tolerance.max_step:.4g}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {name}.txt {' '.join(VECTORS)}", "destroy all"]
    session.command(lines)
    return read_record(session.folder / f"{name}.txt", vdd, SETTLE - STROBE_PERIOD, ramp.stop)


def find_thresholds(session, setup, codes, centres, half_span, count, name, tolerance=DEFAULT, max_ramps=6):
    """Pad thresholds of both slicers at a pair of codes, each with its Vref and its ramp.

    The first ramp is centred on the rise slicer's centre, and takes the fall slicer's flip
    too where it lies inside. A slicer whose decisions were all alike gets a ramp of its own
    one span further up or down, until every flip lies inside a ramp. A slicer that reads all
    ones on one ramp and all zeros on the next flips where the two meet, a little differently
    on each approach, so its next ramp is centred there.
    """
    window = [float(centre) for centre in centres]
    if len(window) != 2:
        raise ValueError("one ramp centre for each of the two slicers")
    step = [0, 0]
    found = [None, None]
    ramps = 0
    while None in found:
        if ramps == max_ramps:
            raise ngspice.SimulationError(f"{name}: no flip within {max_ramps} ramps of "
                                          f"{centres[0] * 1e3:.1f} and {centres[1] * 1e3:.1f} mV")
        middle = window[found.index(None)]
        ramp = Ramp(middle - half_span, middle + half_span, count)
        records = ramp_run(session, setup, codes, ramp, f"{name}_{ramps}", tolerance)
        ramps += 1
        for edge in (0, 1):
            if found[edge] is not None:
                continue
            try:
                threshold = flip_level(records[edge].levels, records[edge].bits)
            except OutsideRamp as outside:
                if window[edge] == middle:
                    direction = 1 if outside.above else -1
                    size = 1 if step[edge] == -direction else 2
                    window[edge] = middle + direction * size * half_span
                    step[edge] = direction
                continue
            found[edge] = reading(records[edge], threshold, ramp)
    return found, ramps


def reading(record, threshold, ramp):
    return Reading(threshold, vref_at(record, threshold.level_v), ramp, float(record.vref[-1]))


def settled_threshold(reading):
    """Pad threshold with Vref at the last decision of its ramp, where it has nearly settled.

    Vref is still settling when a flip comes, and the pad threshold follows it, so a flip read
    at its own instant depends on how far into the ramp it came.
    """
    return reading.threshold.level_v - reading.vref_v + reading.settled_v


def measuring_ramp(located, step=FINE_STEP, foot=FOOT, resume=RESUME, above=ABOVE):
    """A ramp at step a decision from foot below the lower located flip to above past the higher.

    Where the flips are far apart, the ramp jumps from above past the lower one to below
    short of the higher one, so that neither slicer pays for the gap.
    """
    if len(located) != 2 or not all(math.isfinite(level) for level in located):
        raise ValueError("one finite located flip for each of the two slicers")
    lower, upper = sorted(located)
    start = lower - foot
    last = math.ceil((lower + above - start) / step - 1e-9)      # top decision of the lower window
    restart = upper - resume
    if restart <= start + (last + 1) * step:
        count = math.ceil((upper + above - start) / step - 1e-9) + 1
        return Ramp(start, start + (count - 1) * step, count)
    skip_at = last + 1
    skip_v = restart - (start + skip_at * step)
    count = skip_at + math.ceil((upper + above - restart) / step - 1e-9) + 1
    return Ramp(start, start + (count - 1) * step + skip_v, count, skip_at, skip_v)


def resolved(record, level, step=FINE_STEP, foot=MIN_FOOT):
    """Whether a flip lies between two decisions at most one step apart, foot or more above the lowest.

    The pad sits at the foot of the ramp from the operating point on, while Vref is still
    settling, so a flip close to it can follow decisions made at the threshold.
    """
    levels = np.sort(np.asarray(record.levels, dtype=float))
    below, above = levels[levels < level], levels[levels > level]
    if len(below) == 0 or len(above) == 0:
        return False
    return bool(above[0] - below[-1] <= 1.5 * step and level - levels[0] >= foot)


def measure(session, setup, codes, located, name, tolerance=TIGHT, attempts=4):
    """Thresholds of both slicers on a measuring ramp through their located flips.

    A slicer whose flip fell outside the ramp, in its jump or too near its foot is located
    again from what this ramp showed, and the ramp is built and run again.
    """
    located = list(located)
    for attempt in range(attempts):
        ramp = measuring_ramp(located)
        records = ramp_run(session, setup, codes, ramp, f"{name}_{attempt}", tolerance)
        found = [None, None]
        for edge in (0, 1):
            try:
                threshold = flip_level(records[edge].levels, records[edge].bits)
            except OutsideRamp as outside:
                located[edge] = ramp.high_v + ABOVE if outside.above else ramp.low_v - ABOVE
                continue
            if resolved(records[edge], threshold.level_v):
                found[edge] = reading(records[edge], threshold, ramp)
            else:
                # the decision below the flip, which the next foot stays clear of
                levels = np.asarray(records[edge].levels)
                located[edge] = float(levels[levels < threshold.level_v].max())
        if None not in found:
            return found, attempt + 1
    raise ngspice.SimulationError(f"{name}: no measuring ramp resolved both flips in {attempts} attempts")


def tighter_moves(session, setup, codes, readings, name, tolerance=TIGHTER, margin=MOVE_MARGIN):
    """Signed move of each threshold when its ramp is run again at a tighter tolerance.

    Each ramp that held a flip is repeated only up to margin above the highest flip on it, which
    drives the pad exactly as before until then. A flip that leaves that part of the ramp has
    moved by more than any limit the check is meant for, and fails.
    """
    moves = [None, None]
    runs = 0
    for ramp in dict.fromkeys(reading.ramp for reading in readings):
        edges = [edge for edge in (0, 1) if readings[edge].ramp == ramp]
        cut = ramp.cut(max(readings[edge].threshold.level_v for edge in edges) + margin)
        records = ramp_run(session, setup, codes, cut, f"{name}_{runs}", tolerance)
        runs += 1
        for edge in edges:
            try:
                level = flip_level(records[edge].levels, records[edge].bits).level_v
            except OutsideRamp as outside:
                raise ValueError(f"{name}: at reltol {tolerance.reltol:g} and a {tolerance.max_step * 1e12:g} ps step "
                                 f"the {('rise', 'fall')[edge]} slicer reads all {0 if outside.above else 1}s "
                                 f"up to {cut.high_v * 1e3:.2f} mV") from None
            moves[edge] = level - readings[edge].threshold.level_v
    return moves, runs


def unconverged(moves, limit=MOVE_LIMIT):
    """A complaint when a tighter run moved a threshold by limit or more, else None."""
    if len(moves) != 2 or not all(math.isfinite(move) for move in moves):
        raise ValueError("one finite move for each of the two slicers")
    worst = max(range(2), key=lambda edge: abs(moves[edge]))
    if abs(moves[worst]) < limit:
        return None
    return (f"the {('rise', 'fall')[worst]} threshold moved by {moves[worst] * 1e3:+.2f} mV in the tighter run, "
            f"{limit * 1e3:.2f} mV or more: the trained ramps are not converged")


# TRAINING ON THE MODEL
def window_centre(taps, rates, offset, rate):
    """Pad level at the middle of a slicer's passing window, from one row of the model's error map.

    Each end of the window is interpolated in log rate between the last passing and the first
    failing tap, so the centre is not held to the 4 mV tap grid.
    """
    taps = np.asarray(taps, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if taps.ndim != 1 or taps.shape != rates.shape:
        raise ValueError("taps and rates must be 1-D and of equal length")
    if not (np.all(np.isfinite(taps)) and np.all(np.isfinite(rates)) and np.all(rates > 0)):
        raise ValueError("a tap or an error rate is not a positive finite number")
    limit = math.log10(rate)
    log_rate = np.log10(rates)
    run = model.widest_run(log_rate < limit)
    if run is None:
        raise ValueError("no tap passes: the model's eye is closed for this slicer")
    first, last = run
    if first == 0 or last == len(taps) - 1:
        raise ValueError("the passing window reaches an end of the Vref range")

    def end(inside, outside):
        part = (limit - log_rate[inside]) / (log_rate[outside] - log_rate[inside])
        return taps[inside] + part * (taps[outside] - taps[inside])
    return float((end(first, first - 1) + end(last, last + 1)) / 2 + offset)


class Training(NamedTuple):
    codes: tuple            # Vref codes of the rise and fall slicers
    centres: tuple          # V, the model's eye centre at the pad for each slicer
    delay_code: int
    polarity: int
    drive_code: int


def train(corner, offsets):
    """Vref codes of DQ 0's slicers trained on the model, with their measured offsets."""
    params = model.stated(corner)
    params.slicer_offset = np.array(params.slicer_offset, dtype=float)
    params.slicer_offset[0] = offsets
    cal_pin = params.vddq - np.asarray(params.replica_current) * params.cal_resistor
    drive_code = int(np.argmin(np.abs(cal_pin - params.target)))
    link = model.Link(params, drive_code)
    trained = model.train(link)
    codes, centres = [], []
    for edge in (0, 1):
        codes.append(int(link.centre(0, edge, trained.code, trained.polarity)))
        rates = link.error_map(0, edge)[trained.polarity, trained.code]
        centres.append(window_centre(params.tap_voltage, rates, offsets[edge], model.PASS_RATE))
    return Training(tuple(codes), tuple(centres), int(trained.code), int(trained.polarity), drive_code)


def worst_distance(thresholds, centres):
    """Larger distance of the two slicers' thresholds from their centres, and both signed distances."""
    if len(thresholds) != 2 or len(centres) != 2:
        raise ValueError("one threshold and one centre for each of the two slicers")
    signed = [float(threshold - centre) for threshold, centre in zip(thresholds, centres)]
    if not all(math.isfinite(value) for value in signed):
        raise ValueError("a threshold or a centre is not finite")
    return max(abs(value) for value in signed), signed


# RUN
UNTRAINED_RAMP = (0.032, 33)    # half span and decisions: 2 mV a decision
LOCATE_RAMP = (0.006, 13)       # 1 mV a decision


def run(setup, folder):
    """Offsets at the middle code, training on the model, thresholds at the trained codes.

    Returns the figures and a complaint when the tighter run moved a trained threshold too far.
    """
    folder = Path(folder) / "offset"
    vddq = setup["vddq"]
    cpu = {}
    with Session("MURVA slicer offset", offset_deck(), folder, "offset", setup) as session:
        untrained, ramps = find_thresholds(session, setup, (CENTRE_CODE, CENTRE_CODE), (vddq - 0.2,) * 2,
                                           *UNTRAINED_RAMP, "untrained", DEFAULT)
        offsets = [reading.threshold.level_v - reading.vref_v for reading in untrained]
        cpu["untrained"] = session.cpu_seconds()

        training = train(setup["name"], offsets)

        located, more = find_thresholds(session, setup, training.codes, (np.mean(training.centres),) * 2,
                                        *LOCATE_RAMP, "locate", TIGHT)
        ramps += more
        trained, more = measure(session, setup, training.codes,
                                [reading.threshold.level_v for reading in located], "trained")
        ramps += more
        cpu["trained"] = session.cpu_seconds() - cpu["untrained"]
        moves, tighter = tighter_moves(session, setup, training.codes, trained, "tighter")
        cpu["tighter"] = session.cpu_seconds() - cpu["untrained"] - cpu["trained"]
    worst, signed = worst_distance([settled_threshold(reading) for reading in trained], training.centres)
    figures = {
        "offset_mv": worst * 1e3,
        "offset_rise_mv": offsets[0] * 1e3,
        "offset_fall_mv": offsets[1] * 1e3,
        "trained_rise_mv": signed[0] * 1e3,
        "trained_fall_mv": signed[1] * 1e3,
        "vref_code_rise": training.codes[0],
        "vref_code_fall": training.codes[1],
        "eye_centre_rise_mv": (vddq - training.centres[0]) * 1e3,
        "eye_centre_fall_mv": (vddq - training.centres[1]) * 1e3,
        "vref_untrained_rise_mv": (vddq - untrained[0].vref_v) * 1e3,
        "vref_untrained_fall_mv": (vddq - untrained[1].vref_v) * 1e3,
        "vref_rise_mv": (vddq - trained[0].vref_v) * 1e3,
        "vref_fall_mv": (vddq - trained[1].vref_v) * 1e3,
        "vref_settled_rise_mv": (vddq - trained[0].settled_v) * 1e3,
        "vref_settled_fall_mv": (vddq - trained[1].settled_v) * 1e3,
        # offsets move with the input level, so they are read again at the trained codes
        "offset_trained_rise_mv": (trained[0].threshold.level_v - trained[0].vref_v) * 1e3,
        "offset_trained_fall_mv": (trained[1].threshold.level_v - trained[1].vref_v) * 1e3,
        "trained_delay_code": training.delay_code,
        "trained_polarity": training.polarity,
        "drive_code": training.drive_code,
        "decision_band_mv": max(reading.threshold.band_v for reading in untrained + located + trained) * 1e3,
        "tighter_move_mv": max(abs(move) for move in moves) * 1e3,
        "tighter_move_rise_mv": moves[0] * 1e3,
        "tighter_move_fall_mv": moves[1] * 1e3,
        "ramps": ramps,
        "tighter_ramps": tighter,
        "cpu_untrained_s": cpu["untrained"],
        "cpu_trained_s": cpu["trained"],
        "cpu_tighter_s": cpu["tighter"],
        "cpu_s": sum(cpu.values()) + sum(resource.getrusage(resource.RUSAGE_SELF)[:2]),
    }
    return figures, unconverged(moves)
