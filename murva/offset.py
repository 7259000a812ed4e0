import contextlib
import math
import os
import re
import resource
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from murva import cores, model, ngspice, waveform
from murva.bench import CK800_PERIOD, CLOCK_EDGE, bus, bus_lines, supply

STROBE_PERIOD = CK800_PERIOD
CENTRE_CODE = 45            # VDDQ - 200 mV, the middle of the expected eye at tt
LEAD = 50e-12               # the pad is read this long before a clock edge

# Each slicer's decision is read at its own SR latch, which settles within 200 ps of the
# clock edge and holds for a period. The retimed outputs would keep every ramp running up to
# one and a half periods longer.
READ_DELAY = 0.6 * STROBE_PERIOD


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


def read_record(path, vdd, count):
    """Decisions of both slicers from one ramp's record, each with the pad level and its Vref."""
    waves = waveform.read_wrdata(path, single_scale=True)
    missing = [name for name in VECTORS if name not in waves]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} in the record")
    found = []
    for clock, output, vref, shift in (("v(clk)", RISE_OUTPUT, "v(xrx.vref_r)", 0.0),
                                       ("v(clk_b)", FALL_OUTPUT, "v(xrx.vref_f)", STROBE_PERIOD / 2)):
        start = FIRST_EDGE + shift - 0.1e-9
        stop = FIRST_EDGE + shift + (count - 1) * STROBE_PERIOD + 0.1e-9
        found.append(decisions(waves["v(dq)"], waves[vref], waves[clock], waves[output], vdd, start, stop,
                               READ_DELAY))
        if len(found[-1].bits) != count:
            raise ValueError(f"{path}: {len(found[-1].bits)} {clock} edges, not {count}")
    return found


# BENCH
RISE_OUTPUT = "v(xrx.xslicer.rise_q)"
FALL_OUTPUT = "v(xrx.xslicer.fall_q)"
VECTORS = ["v(dq)", "v(clk)", "v(clk_b)", RISE_OUTPUT, FALL_OUTPUT, "v(xrx.vref_r)", "v(xrx.vref_f)"]
FIRST_EDGE = 0.5e-9
SWITCH = 250e-12            # the pad moves this long after each clock edge
PAD_EDGE = 50e-12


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
    """The receive slice with its pad driven through 50 ohm against its own termination.

    The strobe clocks come from bench sources through 50 ohm with 60 ps edges, and strobe/2
    and strobe/4 from two clock_divider cells released from reset, so the first rank of
    deserializers loads the slicers as in the lane. Codes and the pad's levels are set by
    alter before each run.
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
    release = FIRST_EDGE + STROBE_PERIOD - 0.3e-9
    lines += ["* STROBE/2 AND STROBE/4",
              f"vrst rst_drive 0 pwl(0 0 {release} 0 {release + 60e-12} {{vdd}})", "rrst rst_drive rst_n 50",
              "xdivide_s2 clk clk_b rst_n s2 s2_b vdd_rx 0 clock_divider",
              "xdivide_s4 s2_b s2 rst_n s4 s4_b vdd_rx 0 clock_divider"]
    lines += ["* VREF CODES"]
    lines += bus_lines("vcode_r", 7, CENTRE_CODE, ramp=False) + bus_lines("vcode_f", 7, CENTRE_CODE, ramp=False)
    lines += ["* PAD", "vpad pad_drive 0 pwl(0 {vddq-0.4} 1 {vddq-0.4})",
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
    codes and the pad's levels change by alter. The ramps before and after training then also
    share one mismatch draw by construction.
    """

    def __init__(self, title, body, folder, name, setup, levels=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n{ngspice.preamble(setup, levels)}\n{body}\n"
                        ".options klu\n.control\nset num_threads=1\n.endc\n.end\n")
        self.log = (self.folder / f"{name}.log").open("w")
        self.core = contextlib.ExitStack()
        hold = self.core.enter_context(cores.held())
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=os.environ | hold)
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
        self.core.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


class Tolerance(NamedTuple):
    reltol: float
    max_step: float         # s
    bypass: int = 0


# A slow ramp at the default reltol and a 50 ps step limit gave bands of mixed decisions up
# to 5.5 mV wide at the trained codes, spaced by the strobe/4 period. At reltol 1e-4 and a
# 5 ps limit the flips were clean but still moved by up to 0.5 mV at reltol 1e-5, which costs
# no more at the same step. The untrained ramps only choose the codes, so they stay at the
# default. Device bypass saves about a sixth of each time point at reltol 1e-5 and is left
# out of the tighter run, which therefore vouches for it along with the step.
DEFAULT = Tolerance(1e-3, 50e-12)
TIGHT = Tolerance(1e-5, 5e-12, 1)
TIGHTER = Tolerance(1e-5, 2.5e-12, 0)
MOVE_LIMIT = 0.5e-3         # largest move of a trained threshold from TIGHT to TIGHTER
MOVE_MARGIN = 0.5e-3        # the TIGHTER run ends at the first decision this far above each flip it repeats

# Every ramp starts with SETTLING decisions BELOW under its first level, left out of its
# threshold, because a ramp that began at a flip did not converge while Vref and the
# dividers left the operating point. The fine ramp steps by FINE_STEP on the pad less Vref,
# over FINE_HALF steps either side of the located flip. Vref creeps between decisions, so one
# step reads 0.32 to 0.44 mV on the pad. A flip read one decision away in the tighter run
# passes MOVE_LIMIT and one read two away fails, so a passing check holds the true move under
# two decisions (0.64 to 0.88 mV), not under MOVE_LIMIT.
SETTLING = 1
BELOW = 1.5e-3
FINE_STEP = 0.25e-3
FINE_HALF = 3


class Schedule(NamedTuple):
    """Pad level at each decision of the rise slicer and of the fall slicer."""
    rise: tuple
    fall: tuple

    @property
    def count(self):
        return len(self.rise)

    def edge(self, edge):
        return (self.rise, self.fall)[edge]

    def cut(self, count):
        """The first count decisions, which drive the pad exactly as the whole schedule does."""
        count = min(max(count, SETTLING + 2), self.count)
        return Schedule(self.rise[:count], self.fall[:count])

    def end(self, edge, level):
        """Decisions up to and including the first at or above level on one slicer."""
        levels = self.edge(edge)
        return next((k + 1 for k in range(SETTLING, self.count) if levels[k] >= level - 1e-9), self.count)


def schedule(rise, fall):
    rise, fall = tuple(float(level) for level in rise), tuple(float(level) for level in fall)
    if len(rise) != len(fall) or len(rise) < SETTLING + 2:
        raise ValueError("both slicers need the same number of decisions, and a few more than the settling ones")
    if not all(math.isfinite(level) for level in rise + fall):
        raise ValueError("a pad level is not finite")
    return Schedule(rise, fall)


def plain_ramp(centre, half_span, count):
    """Settling decisions, then count decisions evenly from centre - half_span to centre + half_span."""
    levels = list(np.linspace(centre - half_span, centre + half_span, count))
    return [levels[0] - BELOW] * SETTLING + levels


def fine_ramp(offset_v, vref_path, step=FINE_STEP, half=FINE_HALF):
    """Settling decisions, then 2 * half + 1 decisions at step around a located flip.

    The flip was located as an offset on Vref, and Vref creeps over every ramp along the same
    path whatever the pad does, so each decision is placed on the Vref that the locating ramp
    saw at the same decision.
    """
    count = SETTLING + 2 * half + 1
    vref_path = np.asarray(vref_path, dtype=float)
    if len(vref_path) < count or not np.all(np.isfinite(vref_path[:count])) or not math.isfinite(offset_v):
        raise ValueError(f"a fine ramp needs an offset and a finite Vref at each of {count} decisions")
    levels = [offset_v + vref_path[k] - half * step - BELOW for k in range(SETTLING)]
    levels += [offset_v + vref_path[k] + (k - SETTLING - half) * step for k in range(SETTLING, count)]
    return levels


def pad_source(plan, vddq):
    """PWL points of the pad source: each slicer's level held across its own clock edge."""
    def drive(pad):
        # the termination makes the pad the mean of VDDQ and the source
        return 2 * pad - vddq
    points = [(0.0, drive(plan.rise[0]))]
    for k in range(plan.count):
        rise_edge = FIRST_EDGE + k * STROBE_PERIOD
        fall_edge = rise_edge + STROBE_PERIOD / 2
        points += [(rise_edge + SWITCH, drive(plan.rise[k])), (rise_edge + SWITCH + PAD_EDGE, drive(plan.fall[k]))]
        if k + 1 < plan.count:
            points += [(fall_edge + SWITCH, drive(plan.fall[k])),
                       (fall_edge + SWITCH + PAD_EDGE, drive(plan.rise[k + 1]))]
    return points


def ramp_run(session, setup, codes, plan, name, tolerance=DEFAULT):
    """One run at a pair of Vref codes: each slicer's pad levels, decisions and Vref."""
    vdd, vddq = setup["vdd"], setup["vddq"]
    lines = []
    for prefix, code in zip(("vcode_r", "vcode_f"), codes):
        lines += [f"alter v{prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(7)]
    points = " ".join(f"{time:.6e} {value:.7f}" for time, value in pad_source(plan, vddq))
    stop = FIRST_EDGE + (plan.count - 0.5) * STROBE_PERIOD + 0.1e-9 + READ_DELAY + LEAD
    lines += [f"alter @vpad[pwl] = [ {points} ]",
              f"option reltol={tolerance.reltol:g}", f"option bypass={tolerance.bypass}",
              f"tran 5p {stop:.6e} 0 {tolerance.max_step:.4g}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {name}.txt {' '.join(VECTORS)}", "destroy all"]
    session.command(lines)
    return read_record(session.folder / f"{name}.txt", vdd, plan.count)


class Reading(NamedTuple):
    threshold: Threshold
    vref_v: float           # Vref at the flip
    plan: Schedule          # the run that held the flip
    record: Decisions       # that run's decisions of this slicer

    @property
    def offset_v(self):
        return self.threshold.level_v - self.vref_v


def ramp_part(record):
    """A run's decisions after its settling ones."""
    return Decisions(*(np.asarray(values)[SETTLING:] for values in record))


def flip_on_ramp(record):
    part = ramp_part(record)
    return flip_level(part.levels, part.bits)


def reading(record, threshold, plan):
    return Reading(threshold, vref_at(ramp_part(record), threshold.level_v), plan, record)


def find_thresholds(session, setup, codes, centres, half_span, count, name, tolerance=DEFAULT, max_runs=6):
    """Pad thresholds of both slicers at a pair of codes, each with its Vref and its run.

    Each slicer ramps around its own centre. A slicer whose decisions were all alike ramps one
    span further up or down on the next run, until every flip lies inside a ramp. A slicer
    that reads all ones on one ramp and all zeros on the next flips where the two meet, a
    little differently on each approach, so its next ramp is centred there.
    """
    window = [float(centre) for centre in centres]
    if len(window) != 2:
        raise ValueError("one ramp centre for each of the two slicers")
    step = [0, 0]
    found = [None, None]
    runs = 0
    while None in found:
        if runs == max_runs:
            raise ngspice.SimulationError(f"{name}: no flip within {max_runs} ramps of "
                                          f"{centres[0] * 1e3:.1f} and {centres[1] * 1e3:.1f} mV")
        plan = schedule(*(plain_ramp(middle, half_span, count) for middle in window))
        records = ramp_run(session, setup, codes, plan, f"{name}_{runs}", tolerance)
        runs += 1
        for edge in (0, 1):
            if found[edge] is not None:
                continue
            try:
                threshold = flip_on_ramp(records[edge])
            except OutsideRamp as outside:
                direction = 1 if outside.above else -1
                size = 1 if step[edge] == -direction else 2
                window[edge] += direction * size * half_span
                step[edge] = direction
                continue
            found[edge] = reading(records[edge], threshold, plan)
    return found, runs


def pad_error(reading, edge):
    """Mean of the pad less the level asked of it, over the ramp that held a reading.

    The source is set for a termination of exactly 50 ohm, and the drawn one put the pad about
    0.55 mV above the asked level near the flips, more than half a fine ramp's reach below its
    middle.
    """
    asked = np.asarray(reading.plan.edge(edge), dtype=float)[SETTLING:]
    read = ramp_part(reading.record).levels
    if asked.shape != read.shape or not np.all(np.isfinite(read - asked)):
        raise ValueError(f"the {('rise', 'fall')[edge]} slicer's record does not match its ramp")
    return float(np.mean(read - asked))


def measure(session, setup, codes, located, name, tolerance=TIGHT, attempts=4):
    """Thresholds of both slicers on fine ramps around their located flips, in one run.

    A slicer whose decisions on its fine ramp were all alike is placed a whole ramp further
    up or down, and both are measured again, so that one tighter run repeats both.
    """
    offsets = [reading.offset_v for reading in located]
    paths = [reading.record.vref for reading in located]
    errors = [pad_error(reading, edge) for edge, reading in enumerate(located)]
    span = 2 * FINE_HALF * FINE_STEP
    for attempt in range(attempts):
        plan = schedule(*(np.asarray(fine_ramp(offsets[edge], paths[edge])) - errors[edge] for edge in (0, 1)))
        records = ramp_run(session, setup, codes, plan, f"{name}_{attempt}", tolerance)
        found = [None, None]
        for edge in (0, 1):
            try:
                found[edge] = reading(records[edge], flip_on_ramp(records[edge]), plan)
            except OutsideRamp as outside:
                offsets[edge] += span if outside.above else -span
        if None not in found:
            return found, attempt + 1
    raise ngspice.SimulationError(f"{name}: no fine ramp held both flips in {attempts} attempts")


def tighter_moves(session, setup, codes, readings, name, tolerance=TIGHTER, margin=MOVE_MARGIN):
    """Signed move of each threshold when its run is repeated at a tighter tolerance.

    Each run that held a flip is repeated only up to the first decision margin above every
    flip it held, which drives the pad exactly as before until then. A flip that leaves that
    part of the run has moved by more than any limit the check is meant for, and fails.
    """
    moves = [None, None]
    runs = 0
    for plan in dict.fromkeys(reading.plan for reading in readings):
        edges = [edge for edge in (0, 1) if readings[edge].plan == plan]
        cut = plan.cut(max(plan.end(edge, readings[edge].threshold.level_v + margin) for edge in edges))
        records = ramp_run(session, setup, codes, cut, f"{name}_{runs}", tolerance)
        runs += 1
        for edge in edges:
            try:
                level = flip_on_ramp(records[edge]).level_v
            except OutsideRamp as outside:
                raise ValueError(f"{name}: at reltol {tolerance.reltol:g} and a {tolerance.max_step * 1e12:g} ps step "
                                 f"the {('rise', 'fall')[edge]} slicer reads all {0 if outside.above else 1}s "
                                 f"up to {max(cut.edge(edge)) * 1e3:.2f} mV") from None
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


def settled_vref(record, reference):
    """Vref of a short run carried on to the end of a longer one, along the longer one's creep.

    Vref creeps by about a millivolt over the first 40 ns of every run, with the same path at
    either code to within 0.1 mV, and a fine ramp ends long before it has settled.
    """
    short = np.asarray(record.vref, dtype=float)
    long = np.asarray(reference.vref, dtype=float)
    if len(short) < 1 or len(long) < len(short):
        raise ValueError(f"a reference run of {len(long)} decisions can't carry on one of {len(short)}")
    if not (np.all(np.isfinite(short)) and np.all(np.isfinite(long))):
        raise ValueError("a Vref is not finite")
    return float(short[-1] + long[-1] - long[len(short) - 1])


def creep_after_flips(readings, references):
    """Rise of each slicer's Vref from its flip to the end of its longer reference run, and the
    larger of the two in size.

    A threshold at the pad follows Vref, so it would stand this much higher had its run gone on
    as long as the reference.
    """
    if len(readings) != 2 or len(references) != 2:
        raise ValueError("one reading and one reference run for each of the two slicers")
    creep = [settled_vref(reading.record, reference.record) - reading.vref_v
             for reading, reference in zip(readings, references)]
    if not all(math.isfinite(value) for value in creep):
        raise ValueError("a Vref at a flip is not finite")
    return max(abs(value) for value in creep), creep


def steps_at_flips(readings):
    """Pad step between the two decisions on either side of each slicer's flip, and the larger.

    A threshold is known to one such step, so a move of one decision in the tighter run reads
    as this much.
    """
    if len(readings) != 2:
        raise ValueError("one reading for each of the two slicers")
    steps = []
    for edge, reading in enumerate(readings):
        levels = np.asarray(ramp_part(reading.record).levels, dtype=float)
        level = reading.threshold.level_v
        below, above = levels[levels < level], levels[levels > level]
        if not (math.isfinite(level) and np.all(np.isfinite(levels)) and len(below) and len(above)):
            raise ValueError(f"the {('rise', 'fall')[edge]} slicer's flip has no finite decision on either side")
        steps.append(float(above.min() - below.max()))
    return max(steps), steps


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
UNTRAINED_RAMP = (0.048, 33)    # half span and decisions: 3 mV a decision
LOCATE_RAMP = (0.006, 13)       # 1 mV a decision


def run(setup, folder):
    """Offsets at the middle code, training on the model, thresholds at the trained codes.

    offset_mv is the larger distance of a trained threshold at the pad from its eye centre,
    from the fine runs at the tight tolerance. Returns the figures and a complaint when the
    tighter run moved a trained threshold too far.
    """
    folder = Path(folder) / "offset"
    vddq = setup["vddq"]
    cpu = {}
    with Session("MURVA slicer offset", offset_deck(), folder, "offset", setup) as session:
        untrained, runs = find_thresholds(session, setup, (CENTRE_CODE, CENTRE_CODE), (vddq - 0.2,) * 2,
                                          *UNTRAINED_RAMP, "untrained", DEFAULT)
        offsets = [reading.offset_v for reading in untrained]
        cpu["untrained"] = session.cpu_seconds()

        training = train(setup["name"], offsets)

        located, more = find_thresholds(session, setup, training.codes, training.centres,
                                        *LOCATE_RAMP, "locate", TIGHT)
        runs += more
        cpu["locate"] = session.cpu_seconds() - sum(cpu.values())
        trained, more = measure(session, setup, training.codes, located, "trained")
        runs += more
        cpu["trained"] = session.cpu_seconds() - sum(cpu.values())
        moves, tighter = tighter_moves(session, setup, training.codes, trained, "tighter")
        cpu["tighter"] = session.cpu_seconds() - sum(cpu.values())
    # The figure comes from the fine runs at the tight tolerance alone: each trained threshold
    # at the pad against the model's eye centre.
    worst, signed = worst_distance([reading.threshold.level_v for reading in trained], training.centres)
    # Vref is still creeping when a fine run ends, about 10 ns in. Its rise after each flip is
    # the fine run's own up to its last decision, then the untrained run's, at the default
    # tolerance, from the same decision to that run's end. It is printed on its own.
    creep, creeps = creep_after_flips(trained, untrained)
    step, _ = steps_at_flips(trained)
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
        "vref_creep_after_flip_mv": creep * 1e3,
        "vref_creep_after_flip_rise_mv": creeps[0] * 1e3,
        "vref_creep_after_flip_fall_mv": creeps[1] * 1e3,
        "threshold_rise_mv": (vddq - trained[0].threshold.level_v) * 1e3,
        "threshold_fall_mv": (vddq - trained[1].threshold.level_v) * 1e3,
        # offsets move with the input level, so they are read again at the trained codes
        "offset_trained_rise_mv": trained[0].offset_v * 1e3,
        "offset_trained_fall_mv": trained[1].offset_v * 1e3,
        "offset_located_rise_mv": located[0].offset_v * 1e3,
        "offset_located_fall_mv": located[1].offset_v * 1e3,
        "trained_delay_code": training.delay_code,
        "trained_polarity": training.polarity,
        "drive_code": training.drive_code,
        "decision_band_mv": max(reading.threshold.band_v for reading in untrained + located + trained) * 1e3,
        "tighter_move_mv": max(abs(move) for move in moves) * 1e3,
        "tighter_move_rise_mv": moves[0] * 1e3,
        "tighter_move_fall_mv": moves[1] * 1e3,
        "fine_step_at_flip_mv": step * 1e3,
        "ramps": runs,
        "tighter_ramps": tighter,
        "cpu_untrained_s": cpu["untrained"],
        "cpu_locate_s": cpu["locate"],
        "cpu_trained_s": cpu["trained"],
        "cpu_tighter_s": cpu["tighter"],
        "cpu_s": sum(cpu.values()) + sum(resource.getrusage(resource.RUSAGE_SELF)[:2]),
    }
    return figures, unconverged(moves)
