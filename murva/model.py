import json
import math
from dataclasses import dataclass, field, fields
from functools import cached_property
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.special import ndtri

from murva import measure

UI = 625e-12
DQ = 8
EDGES = 2
DRIVE_CODES = 64
VREF_CODES = 128
TARGET_RATE = 1e-12
NOISE_RMS = 2e-3          # V at the slicer input
JITTER_RMS = 10e-12       # s on the sampling instant
PASS_RATE = 1e-3          # a point passes 256 bits with no error well below this
PHASES = 256              # sampling phases a UI in the statistical eye
VOLT_STEP = 0.25e-3       # V, voltage grid of the statistical eye
FLOOR = 1e-300
STATED = Path(__file__).resolve().parent / "stated"
STATED_CORNERS = ("tt", "slow", "fast")


def q_factor(rate):
    """Gaussian tail in standard deviations for a one-sided rate (7.03 at 1e-12)."""
    return float(-ndtri(rate))


# PARAMETERS
@dataclass
class Params:
    corner: str
    vdd: float
    vddq: float
    driver_current: np.ndarray        # A [64], data driver, pad at VDDQ - 400 mV
    replica_current: np.ndarray       # A [64], replica into CAL at VDDQ - 200 mV
    target: float                     # V, VTGT
    cal_resistor: float               # ohm
    driver_edge: float                # s, 20-80% at a pad loaded by 50 ohm, slower edge
    termination_ohm: float
    pad_cap: float                    # F
    pulse: np.ndarray                 # V/A below VDDQ at the far pad for one UI of driver current
    pulse_step: float                 # s between pulse and crosstalk samples, from the data edge
    pulse_code: int                   # drive code the pulse was simulated at, the calibration's result
    crosstalk: np.ndarray             # V below VDDQ at the victim far pad, one UI of aggressor current
    tap_voltage: np.ndarray           # V [128]
    slicer_offset: np.ndarray         # V [8][2], decision threshold less vref
    aperture: float                   # s, uniform-window width
    aperture_centre: np.ndarray       # s [2], rise and fall slicers' window centre after the clock's mid-point
    strobe_delay: np.ndarray          # s [2][codes][2], DQS pad crossing to slicer clock, less DQ pad to slicer
    strobe_duty: np.ndarray           # [2][codes]
    strobe_table_error: float         # s, largest difference of the short strobe table from the whole walk
    dq_skew: np.ndarray               # s [8], DQ arrival after its strobe edge
    kickback: float                   # V, peak-to-peak vref excursion from the slicer's decisions
    noise_rms: float = NOISE_RMS
    jitter_rms: float = JITTER_RMS
    source: dict = field(default_factory=dict)

    def __post_init__(self):
        if not isinstance(self.corner, str):
            raise ValueError("corner must be a name")
        scalars = ["vdd", "vddq", "target", "cal_resistor", "driver_edge", "termination_ohm", "pad_cap",
                   "pulse_step", "aperture", "kickback", "noise_rms", "jitter_rms", "strobe_table_error"]
        for name in scalars:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"{name} must be a number, not {value!r}")
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be finite and not negative, not {value!r}")
            setattr(self, name, float(value))
        for name in ("vdd", "vddq", "cal_resistor", "termination_ohm", "pulse_step"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if isinstance(self.pulse_code, bool) or not isinstance(self.pulse_code, (int, np.integer)) \
                or not 0 <= self.pulse_code < DRIVE_CODES:
            raise ValueError(f"pulse_code must be a drive code, not {self.pulse_code!r}")
        self.pulse_code = int(self.pulse_code)

        samples = UI / self.pulse_step
        if abs(samples - round(samples)) > 1e-6 * samples:
            raise ValueError("pulse_step must divide the UI")
        codes = np.shape(self.strobe_delay)[1] if np.ndim(self.strobe_delay) == 3 else -1
        shapes = {
            "driver_current": (DRIVE_CODES,), "replica_current": (DRIVE_CODES,), "tap_voltage": (VREF_CODES,),
            "slicer_offset": (DQ, EDGES), "strobe_delay": (2, codes, 2), "strobe_duty": (2, codes),
            "dq_skew": (DQ,), "aperture_centre": (EDGES,), "pulse": (len(self.pulse),) if np.ndim(self.pulse) == 1 else None,
            "crosstalk": (len(self.pulse),) if np.ndim(self.pulse) == 1 else None,
        }
        for name, shape in shapes.items():
            try:
                array = np.array(getattr(self, name), dtype=float)
            except (TypeError, ValueError):
                raise ValueError(f"{name} is not an array of numbers") from None
            if shape is None or codes < 1 or array.shape != shape:
                raise ValueError(f"{name} has shape {array.shape}, {shape} expected")
            if not np.all(np.isfinite(array)):
                raise ValueError(f"{name} has a number that is not finite")
            setattr(self, name, array)
        if len(self.pulse) < 8 * round(samples):
            raise ValueError("pulse is shorter than 8 UI")
        if np.any(self.driver_current <= 0) or np.any(self.replica_current <= 0):
            raise ValueError("a driver current is not positive")
        if not isinstance(self.source, dict):
            raise ValueError("source must be a mapping of figure to run")

    def to_json(self, path):
        """Every field, arrays to seven significant digits."""
        data = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray):
                value = np.vectorize(lambda number: float(f"{number:.7g}"))(value).tolist()
            data[item.name] = value
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        names = {item.name for item in fields(cls)}
        missing, unknown = sorted(names - set(data)), sorted(set(data) - names)
        if missing or unknown:
            raise ValueError(f"{path}: missing {missing}, unknown {unknown}")
        return cls(**data)


def stated(corner):
    """Fixed figures of one corner for benches that have no corner of their own.

    Each file is Params.to_json of the model bench's block runs at that corner, and its source
    field names the deck that made every figure (`signoff sim signoff/murva.toml model --corner
    CORNER`, block runs under build/signoff/murva.sim.model/spec/model/CORNER/blocks).
    """
    if corner not in STATED_CORNERS:
        raise ValueError(f"no stated figures for corner {corner!r}")
    return Params.from_json(STATED / f"{corner}.json")


def byte_offsets(systematic, sigma, seed=1):
    """Slicer offsets of the byte: the block run's pair plus seeded mismatch draws of sigma."""
    rng = np.random.default_rng(seed)
    return np.asarray(systematic, dtype=float)[None, :] + rng.normal(0.0, sigma, (DQ, EDGES))


def byte_skew(spread, seed=1):
    """DQ arrival spread evenly over spread, in a seeded order."""
    rng = np.random.default_rng(seed)
    return rng.permutation(spread * (np.arange(DQ) / (DQ - 1) - 0.5))


# PEAK DISTORTION
def cursors(pulse, samples_per_ui, start):
    """Pulse samples one UI apart through index start, and the index of the main cursor."""
    first = start % samples_per_ui
    taken = np.asarray(pulse)[first::samples_per_ui]
    return taken, (start - first) // samples_per_ui


def peak_distortion(main, isi, crosstalk=()):
    """Worst-case eye height of a pulse: main cursor less every ISI and crosstalk term at its worst."""
    return float(main - np.sum(np.abs(isi)) - np.sum(np.abs(crosstalk)))


class Eye(NamedTuple):
    height: float      # V, worst-case
    width: float       # UI where the worst-case height is open
    phase: float       # s after the bit boundary, best height


class Budget(NamedTuple):
    terms: dict        # name: value, the eye first and what is left last
    unit: str


# LINK
class Link:
    """The link at one drive code: pulse responses, the statistical eye and each slicer's view of it."""

    def __init__(self, params, drive_code):
        if isinstance(drive_code, bool) or not isinstance(drive_code, (int, np.integer)) \
                or not 0 <= drive_code < DRIVE_CODES:
            raise ValueError(f"drive_code must be 0 to {DRIVE_CODES - 1}, not {drive_code!r}")
        self.params = params
        self.drive_code = int(drive_code)
        self.current = float(params.driver_current[self.drive_code])
        self.codes = params.strobe_delay.shape[1]
        self.samples_per_ui = PHASES
        self.step = UI / PHASES
        self._maps = {}

        # pulse and crosstalk on the phase grid, in volts below VDDQ
        coarse = np.arange(len(params.pulse)) * params.pulse_step
        self.time = np.arange(0.0, coarse[-1], self.step)
        self.pulse = self.current * np.interp(self.time, coarse, params.pulse)
        self.crosstalk = np.interp(self.time, coarse, params.crosstalk)
        self.boundary = self.bit_boundary(self.pulse)

    # CALIBRATION PIN
    def cal_pin_voltage(self, code):
        return float(self.params.vddq - self.params.replica_current[code] * self.params.cal_resistor)

    # BIT GRID
    def bit_boundary(self, pulse):
        """Far-pad crossing of a 1010 pattern, the last one before the pulse peak.

        DQ and DQS leave the transmitter edge-aligned over equal channels, so this is also where
        the strobe crosses at its own pads.
        """
        n = self.samples_per_ui
        folded = np.pad(pulse, (0, (-len(pulse)) % (2 * n))).reshape(-1, 2 * n).sum(axis=0)
        wave = folded - np.roll(folded, n)
        rising = np.flatnonzero((wave < 0) & (np.roll(wave, -1) >= 0))
        if not len(rising):
            raise ValueError("the pulse gives no crossing")
        index = rising[0]
        following = wave[(index + 1) % (2 * n)]
        crossing = (index - wave[index] / (following - wave[index])) * self.step
        peak = np.argmax(pulse) * self.step
        return float(crossing + math.floor((peak - crossing) / (2 * UI)) * 2 * UI)

    def worst_case_eye(self, pulse=None):
        """Peak distortion at each phase, with the aggressor at its worst phase and pattern."""
        pulse = self.pulse if pulse is None else pulse
        n = self.samples_per_ui
        start = int(round(self.boundary / self.step))
        worst_crosstalk = max(np.sum(np.abs(cursors(self.crosstalk, n, shift)[0])) for shift in range(n))
        heights = np.empty(n)
        for phase in range(n):
            taken, main = cursors(pulse, n, start + phase)
            isi = np.delete(taken, main)
            heights[phase] = peak_distortion(taken[main], isi) - worst_crosstalk
        best = int(np.argmax(heights))
        return Eye(float(heights[best]), float(np.count_nonzero(heights > 0) / n), best * self.step), heights

    def eye_height(self):
        return self.worst_case_eye()[0].height

    def eye_width(self):
        return self.worst_case_eye()[0].width

    # PATTERN EYE
    def waveform(self, bits, aggressor_bits=None, aggressor_delay=0.0, step=None):
        """Far-pad voltage for a bit stream by superposition, the line idle high before it.

        Bit k's current starts at k UI on the pulse's time axis; returns time, volts and the time
        at which bit 0 starts at the far pad.
        """
        step = self.step if step is None else step
        bits = np.asarray(measure._bit_list(bits, "bits"))
        length = len(bits) * UI + self.time[-1]
        time = np.arange(0.0, length, step)
        volts = np.full(len(time), self.params.vddq)
        for k in np.flatnonzero(bits == 0):
            volts -= np.interp(time - k * UI, self.time, self.pulse, left=0.0, right=0.0)
        if aggressor_bits is not None:
            aggressor = np.asarray(measure._bit_list(aggressor_bits, "aggressor bits"))
            for k in np.flatnonzero(aggressor == 0):
                volts -= np.interp(time - k * UI - aggressor_delay, self.time, self.crosstalk, left=0.0, right=0.0)
        return time, volts, self.boundary

    def pattern_eye(self, bits, aggressor_bits=None, aggressor_delay=0.0, skip=16):
        """Eye of a bit stream at the far pad, measured as the lane measures its own."""
        time, volts, first = self.waveform(bits, aggressor_bits, aggressor_delay)
        bits = list(bits)
        return measure.eye(time, volts, UI, first + skip * UI, bits[skip:])

    # STATISTICAL EYE
    def distribution(self, values, grid):
        """Probability on grid of a sum of terms that each add their value or nothing, equally likely."""
        density = np.zeros(len(grid))
        density[np.argmin(np.abs(grid))] = 1.0
        for value in values:
            shift = value / VOLT_STEP
            whole = int(math.floor(shift))
            part = shift - whole
            moved = np.zeros(len(grid))
            for offset, weight in ((whole, 1.0 - part), (whole + 1, part)):
                if weight == 0.0:
                    continue
                if offset >= 0:
                    moved[offset:] += weight * density[:len(grid) - offset]
                else:
                    moved[:offset] += weight * density[-offset:]
            density = 0.5 * density + 0.5 * moved
        return density

    @cached_property
    def statistical_eye(self):
        """Error rate against sampling phase and threshold depth below VDDQ.

        Returns (depth grid, table[phase, depth]) with noise, jitter, aperture and kickback in.
        """
        params = self.params
        n = self.samples_per_ui
        width = max(1, int(round(params.aperture / self.step)))
        window = np.ones(width) / width
        pulse = np.convolve(self.pulse, window, mode="same")
        crosstalk = np.convolve(self.crosstalk, window, mode="same")
        start = int(round(self.boundary / self.step))

        terms, mains = [], []
        for phase in range(n):
            taken, main = cursors(pulse, n, start + phase)
            aggressor, _ = cursors(crosstalk, n, start + phase)
            mains.append(taken[main])
            terms.append(np.concatenate([np.delete(taken, main), aggressor]))
        low = min(np.sum(np.minimum(t, 0)) for t in terms) - 12 * params.noise_rms
        high = max(np.sum(np.maximum(t, 0)) for t in terms) + 12 * params.noise_rms
        grid = np.arange(math.floor(low / VOLT_STEP), math.ceil(high / VOLT_STEP) + 1) * VOLT_STEP
        depth = np.arange(-0.05, params.vddq / 2, VOLT_STEP)

        sigma = params.noise_rms / VOLT_STEP
        reach = int(math.ceil(10 * sigma))
        kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) / sigma) ** 2)
        kernel /= kernel.sum()

        table = np.empty((n, len(depth)))
        for phase in range(n):
            density = np.convolve(self.distribution(terms[phase], grid), kernel, mode="same")
            below = np.cumsum(density)
            above = np.cumsum(density[::-1])[::-1]
            # a 1 fails when the drop exceeds the depth, a 0 when its drop is short of it
            one_fails = np.interp(depth, grid, above, left=1.0, right=0.0)
            zero_fails = np.interp(depth - mains[phase], grid, below, left=0.0, right=1.0)
            table[phase] = 0.5 * (one_fails + zero_fails)

        # random jitter, circular over the UI
        spread = params.jitter_rms / self.step
        if spread > 0:
            reach = int(math.ceil(8 * spread))
            offsets = np.arange(-reach, reach + 1)
            weights = np.exp(-0.5 * (offsets / spread) ** 2)
            weights /= weights.sum()
            table = sum(weight * np.roll(table, offset, axis=0) for offset, weight in zip(offsets, weights))

        # kickback moves vref either way, so the worse side counts
        shift = int(round(params.kickback / 2 / VOLT_STEP))
        if shift:
            padded = np.pad(table, ((0, 0), (shift, shift)), mode="edge")
            table = np.maximum(padded[:, :-2 * shift], padded[:, 2 * shift:])
        return depth, np.clip(table, FLOOR, 1.0)

    @cached_property
    def _log_eye(self):
        depth, table = self.statistical_eye
        return depth, np.log10(table)

    def log_rate(self, phase, depth):
        """log10 error rate at sampling phases (s after the bit boundary) and threshold depths, bilinear."""
        grid, table = self._log_eye
        position = np.asarray(phase, dtype=float) / self.step
        lower = np.floor(position).astype(int)
        part = position - lower
        row = np.mod(lower, self.samples_per_ui)
        following = np.mod(lower + 1, self.samples_per_ui)
        column = np.clip((np.asarray(depth, dtype=float) - grid[0]) / VOLT_STEP, 0, len(grid) - 1.000001)
        left = np.floor(column).astype(int)
        fraction = column - left

        def at(rows):
            return table[rows, left] * (1 - fraction) + table[rows, left + 1] * fraction
        return at(row) * (1 - part) + at(following) * part

    # SLICER VIEW
    def sampling_phase(self, dq, edge, code, polarity):
        """Sampling instant after the DQ bit boundary at the far pad."""
        return float(self.params.strobe_delay[polarity, code, edge] - self.params.dq_skew[dq])

    def threshold_depth(self, dq, edge, vref_code):
        return self.params.vddq - (self.params.tap_voltage[vref_code] + self.params.slicer_offset[dq, edge])

    def error_map(self, dq, edge):
        """Estimated bit error probability at every (polarity, delay code, Vref code), cached."""
        key = (int(dq), int(edge))
        if key not in self._maps:
            phase = self.params.strobe_delay[:, :, edge] - self.params.dq_skew[dq]
            depth = self.params.vddq - (self.params.tap_voltage + self.params.slicer_offset[dq, edge])
            self._maps[key] = 10.0 ** self.log_rate(phase[:, :, None], depth[None, None, :])
        return self._maps[key]

    def error_rate(self, dq, edge, vref_code, code, polarity):
        return float(self.error_map(dq, edge)[polarity, code, vref_code])

    def centre(self, dq, edge, code, polarity, rate=PASS_RATE):
        """Vref code at the middle of the widest run of passing codes at one delay."""
        passing = self.error_map(dq, edge)[polarity, code] < rate
        run = widest_run(passing)
        if run is None:
            return int(np.argmin(self.error_map(dq, edge)[polarity, code]))
        return (run[0] + run[1]) // 2

    def delay_window(self, dq, edge, vref_code, polarity, rate=PASS_RATE):
        return self.error_map(dq, edge)[polarity, :, vref_code] < rate

    def margin(self, dq, edge, vref_code, code, polarity):
        """Opening of the 1e-12 contour through a point: twice the nearer side, in UI and in volts."""
        phase = self.sampling_phase(dq, edge, code, polarity)
        depth = self.threshold_depth(dq, edge, vref_code)
        return self.margin_at(phase, depth)

    def margin_at(self, phase, depth):
        limit = math.log10(TARGET_RATE)
        if self.log_rate(phase, depth) > limit:
            return 0.0, 0.0
        offsets = np.arange(1, 4 * self.samples_per_ui + 1) * self.step / 4
        late = self.log_rate(phase + offsets, np.full(len(offsets), depth))
        early = self.log_rate(phase - offsets, np.full(len(offsets), depth))
        volts = np.arange(1, 4000) * VOLT_STEP / 2
        deeper = self.log_rate(np.full(len(volts), phase), depth + volts)
        shallower = self.log_rate(np.full(len(volts), phase), depth - volts)
        sides_time = [side_distance(offsets, values, limit) for values in (late, early)]
        sides_volts = [side_distance(volts, values, limit) for values in (deeper, shallower)]
        return 2 * min(sides_time) / UI, 2 * min(sides_volts)

    # BUDGETS
    def voltage_budget(self, trained_offset=12e-3):
        eye = self.eye_height()
        steps = np.abs(np.diff(self.params.tap_voltage))
        terms = {
            "eye": eye,
            "offset": trained_offset,
            "half_vref_step": steps.max() / 2,
            "kickback": self.params.kickback,
            "noise": 2 * q_factor(TARGET_RATE) * self.params.noise_rms,
        }
        terms["left"] = eye - sum(value for name, value in terms.items() if name != "eye")
        return Budget(terms, "V")

    def timing_budget(self, code, polarity):
        width = self.eye_width() * UI
        duty = abs(self.params.strobe_duty[polarity, code] - 0.5) * 2 * UI
        terms = {
            "eye": width,
            "jitter": 2 * q_factor(TARGET_RATE) * self.params.jitter_rms,
            "duty": duty,
            "aperture": self.params.aperture,
            "skew": float(np.ptp(self.params.dq_skew)),
            "strobe_table": self.params.strobe_table_error,
        }
        terms["left"] = width - sum(value for name, value in terms.items() if name != "eye")
        return Budget(terms, "s")


def widest_run(flags):
    """(first, last) index of the longest run of True, the earlier one on a tie, or None."""
    best, start = None, None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if best is None or index - 1 - start > best[1] - best[0]:
                best = (start, index - 1)
            start = None
    return best


def side_distance(offsets, log_rates, limit):
    """Distance along offsets to where log_rates first rises through limit, interpolated."""
    above = np.flatnonzero(np.asarray(log_rates) > limit)
    if not len(above):
        return float(offsets[-1])
    index = above[0]
    if index == 0:
        return 0.0
    inside, outside = log_rates[index - 1], log_rates[index]
    return float(offsets[index - 1] + (limit - inside) / (outside - inside) * (offsets[index] - offsets[index - 1]))


# TRAINING
class Trained(NamedTuple):
    code: int
    polarity: int
    vref: np.ndarray          # [8][2]
    flags: list


def train(link, rounds=2, rate=PASS_RATE):
    """The logic's rule: the byte's delay on the middle of all sixteen windows, each Vref centred there.

    Starts from the delay whose sampling phase is nearest the worst-case eye's best phase.
    """
    eye, _ = link.worst_case_eye()
    phases = link.params.strobe_delay[:, :, 0] - np.mean(link.params.dq_skew)
    # rounded to 0.1 ps so that a polarity one UI away never wins on rounding alone
    distance = np.round(np.abs((phases - eye.phase + UI / 2) % UI - UI / 2) * 1e13)
    polarity, code = np.unravel_index(np.argmin(distance), distance.shape)
    polarity, code = int(polarity), int(code)
    vref = np.zeros((DQ, EDGES), dtype=int)
    flags = []
    for _ in range(rounds + 1):
        for dq in range(DQ):
            for edge in range(EDGES):
                vref[dq, edge] = link.centre(dq, edge, code, polarity, rate)
        window = np.ones(link.codes, dtype=bool)
        for dq in range(DQ):
            for edge in range(EDGES):
                window &= link.delay_window(dq, edge, vref[dq, edge], polarity, rate)
        run = widest_run(window)
        if run is None:
            flags.append("no common window")
            break
        if run[0] == 0 or run[1] == link.codes - 1:
            flags.append("window at a range end")
        code = (run[0] + run[1]) // 2
    for dq in range(DQ):
        for edge in range(EDGES):
            vref[dq, edge] = link.centre(dq, edge, code, polarity, rate)
    return Trained(code, polarity, vref, flags)
