import csv
import math
from pathlib import Path

import numpy as np

from murva import strobe
from murva.bench import UI
from murva.lane import RECEIVE_ORDER
from murva.serializer import SERIAL_ORDER

VREF_CODES = 128
LINK_LATENCY = 3        # ck200 cycles from txd to the slicers' decisions
COMPARATOR_OFFSET = 0.004   # V, at the comparator's own inputs, so the swap inverts its sign
PASS_RATE = 1e-12



class PlantError(RuntimeError):
    pass


# CONTROL LINES
def code_table(codes=None):
    """(sel_even, sel_odd, wb) of every delay code -> code."""
    codes = strobe.CODES if codes is None else codes
    table = {}
    for code in range(codes):
        lines = strobe.strobe_controls(code)
        table[(lines["sel_even"], lines["sel_odd"], lines["wb"])] = code
    return table


def decode_controls(value, selectors=None):
    """The testbench's plant_controls vector, as named fields."""
    selectors = strobe.SELECTORS if selectors is None else selectors
    if not isinstance(value, int) or value < 0 or value >> (130 + 2 * selectors):
        raise PlantError(f"control vector {value!r} does not fit {130 + 2 * selectors} bits")
    fields = {}
    position = 0
    for name, width in (("vref_rise", 56), ("vref_fall", 56), ("sel_even", selectors),
                        ("sel_odd", selectors), ("wb", 16), ("pol", 1), ("strobe_rst_n", 1)):
        fields[name] = (value >> position) & ((1 << width) - 1)
        position += width
    for name in ("vref_rise", "vref_fall"):
        fields[name] = [(fields[name] >> (7 * dq)) & 0x7F for dq in range(8)]
    return fields


def txd_bits(value):
    """txd of the eight DQ (64 bits, DQ 0 lowest) as serial bits in time order, [dq, bit]."""
    lines = np.unpackbits(np.frombuffer(int(value).to_bytes(8, "little"), dtype=np.uint8),
                          bitorder="little").reshape(8, 8)
    return lines[:, SERIAL_ORDER]


# CALIBRATION COMPARATOR
class Comparator:
    """CAL against the target with an offset at the comparator's inputs; the swap exchanges them."""

    def __init__(self, link, target, idle_voltage, offset=COMPARATOR_OFFSET):
        self.link = link
        self.target = target
        self.idle_voltage = idle_voltage
        self.offset = offset

    def pin(self, code, enabled):
        return self.link.cal_pin_voltage(code) if enabled else self.idle_voltage

    def decide(self, code, enabled, swapped):
        """cal_high: the first input above the second, offset included."""
        cal = self.pin(code, enabled)
        plus, minus = (self.target, cal) if swapped else (cal, self.target)
        return int(plus - minus + self.offset > 0)


def expected_calibration(comparator):
    """The drive code that the two-pass search must reach, and whether it must fail."""
    flips = []
    for swapped in (False, True):
        code = 0
        while True:
            too_low = comparator.decide(code, True, swapped) ^ swapped
            if not too_low:
                if code == 0:
                    return {"drive_code": None, "cal_fail": 1, "flips": flips}
                flips.append(code - 1)
                break
            if code == 63:
                return {"drive_code": None, "cal_fail": 1, "flips": flips}
            code += 1
    # thresholds flips + 1/2, their mean rounded to the nearer code and a tie to the lower
    return {"drive_code": (flips[0] + flips[1] + 1) // 2, "cal_fail": 0, "flips": flips}


# SLICERS
def error_maps(link, dq_count=8):
    """[dq, edge, polarity, code, vref] estimated bit error probability from the link model."""
    maps = np.array([[np.asarray(link.error_map(dq, edge), dtype=float) for edge in (0, 1)]
                     for dq in range(dq_count)])
    expected = (dq_count, 2, 2, strobe.CODES, VREF_CODES)
    if maps.shape != expected:
        raise PlantError(f"error maps have shape {maps.shape}, the RTL needs {expected}")
    if not np.all(np.isfinite(maps)) or np.any(maps < 0) or np.any(maps > 1):
        raise PlantError("error maps hold values outside 0 to 1")
    return maps


class Receiver:
    """Each slicer's error probability at the setting on the control lines, from the model's maps.

    The testbench's link flips each received bit with its slicer's probability. code_map maps the
    RTL's delay codes onto the model's, for a stand-in delay line.
    """

    def __init__(self, maps, code_map=None):
        self.maps = maps
        self.table = code_table()
        self.code_map = np.arange(strobe.CODES) if code_map is None else np.asarray(code_map)
        self.point = None

    def settle(self, controls):
        """[dq, edge] error probabilities for these control lines; None when no code is set."""
        key = (controls["sel_even"], controls["sel_odd"], controls["wb"])
        if key not in self.table:
            self.point = None
            return None
        code = int(self.code_map[self.table[key]])
        pol = controls["pol"]
        dq = np.arange(8)
        rates = np.stack([self.maps[dq, edge, pol, code, np.asarray(controls[name])]
                          for edge, name in ((0, "vref_rise"), (1, "vref_fall"))], axis=1)
        self.point = (pol, self.table[key])
        return rates


# LINK SETTINGS
THRESHOLD_BITS = 33     # a probability as a fraction of 2^32, so that 1 fits


def link_thresholds(rates):
    """The testbench's link_threshold vector: slicer 2 x DQ + edge, each round(p x 2^32)."""
    rates = np.asarray(rates, dtype=float)
    if rates.shape != (8, 2) or not np.all(np.isfinite(rates)) or np.any(rates < 0) or np.any(rates > 1):
        raise PlantError(f"slicer error rates must be 8 x 2 probabilities, not {rates.shape}")
    value = 0
    for slicer, rate in enumerate(rates.reshape(16)):
        value |= int(round(float(rate) * 2 ** 32)) << (THRESHOLD_BITS * slicer)
    return value


def link_delays(late=None):
    """The testbench's link_delay vector: ck200 cycles from txd to the slicers, three bits a DQ."""
    late = dict(late or {})
    value = 0
    for dq in range(8):
        delay = LINK_LATENCY + int(late.get(dq, 0))
        if not 0 <= delay <= 6:
            raise PlantError(f"DQ {dq} delay of {delay} cycles is outside the link's ring")
        value |= delay << (3 * dq)
    return value


def lane_mask(lanes):
    """DQ numbers as an eight-bit mask."""
    mask = 0
    for dq in lanes:
        if isinstance(dq, bool) or not isinstance(dq, int) or not 0 <= dq < 8:
            raise PlantError(f"{dq!r} is not a DQ")
        mask |= 1 << dq
    return mask


def rxd_bits(value):
    """The 64-bit rxd vector as received bits in time order, [dq, bit]."""
    if not isinstance(value, int) or value < 0 or value >> 64:
        raise PlantError(f"rxd value {value!r} does not fit 64 bits")
    lines = np.unpackbits(np.frombuffer(value.to_bytes(8, "little"), dtype=np.uint8), bitorder="little").reshape(8, 8)
    return lines[:, RECEIVE_ORDER]


# TRAINING SETTINGS
def quarter_ui_codes(strobe_delay):
    """Delay codes in a quarter UI, from the mean step of the rise slicer's delay at polarity 0."""
    delay = np.asarray(strobe_delay, dtype=float)
    if delay.ndim != 3 or delay.shape[0] != 2 or delay.shape[2] != 2 or delay.shape[1] < 2:
        raise PlantError(f"strobe delay table has shape {delay.shape}, not [2, codes, 2]")
    span = delay[0, -1, 0] - delay[0, 0, 0]
    if not np.isfinite(span) or span <= 0:
        raise PlantError(f"strobe delay does not grow over the codes (span {span} s)")
    step = span / (delay.shape[1] - 1)
    return max(1, int(round(UI / 4 / step)))


def passing_codes(maps, polarity=0, rate=PASS_RATE):
    """Delay codes where every slicer passes at some Vref code."""
    return np.all(maps[:, :, polarity].min(axis=-1) < rate, axis=(0, 1))


def window_end_map(maps, codes_per_ui, rate=PASS_RATE):
    """A delay line half a UI long, laid across an edge of the byte's passing delay window.

    Its codes map onto the model's codes, so every passing run in it must touch a range end.
    """
    passing = passing_codes(maps, 0, rate)
    edges = np.flatnonzero(passing[1:] != passing[:-1])
    if edges.size == 0:
        raise PlantError("the model has no edge of a passing window to place the short line on")
    span = max(2, codes_per_ui // 2)
    first = int(edges[0]) + 1 - span // 2
    first = min(max(first, 0), strobe.CODES - 1 - span)
    return np.round(first + np.arange(strobe.CODES) * span / (strobe.CODES - 1)).astype(int)


# TRACE
class TraceWriter:
    """CSV of the codes against time, one row whenever a code changes."""

    COLUMNS = (["time_ns", "drive_code", "polarity", "delay_code", "strobe_released"]
               + [f"vref_rise_{dq}" for dq in range(8)] + [f"vref_fall_{dq}" for dq in range(8)])

    def __init__(self, path):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.file = open(self.path, "w", newline="")
        self.writer = csv.writer(self.file)
        self.writer.writerow(self.COLUMNS)
        self.last = None
        self.table = code_table()
        self.rows = 0

    def record(self, time_ns, drive_code, controls):
        if not (isinstance(time_ns, (int, float)) and math.isfinite(time_ns) and time_ns >= 0):
            raise PlantError(f"trace time {time_ns!r} is not a time")
        key = (controls["sel_even"], controls["sel_odd"], controls["wb"])
        # between the two writes of a boundary crossing the lines hold no code; keep the last one
        code = self.table.get(key, None)
        if code is None:
            return
        row = ([drive_code, controls["pol"], code, controls["strobe_rst_n"]]
               + list(controls["vref_rise"]) + list(controls["vref_fall"]))
        if row == self.last:
            return
        self.last = row
        self.writer.writerow([f"{time_ns:.1f}"] + row)
        self.rows += 1

    def close(self):
        self.file.close()


def read_trace(path):
    """Rows of a trace as dicts of numbers; a missing, empty or garbled file raises."""
    path = Path(path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != TraceWriter.COLUMNS:
            raise PlantError(f"{path}: columns {reader.fieldnames} are not the trace's")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append({name: float(row[name]) if name == "time_ns" else int(row[name])
                             for name in TraceWriter.COLUMNS})
            except (TypeError, ValueError) as failure:
                raise PlantError(f"{path}:{number}: {failure}") from None
    if not rows:
        raise PlantError(f"{path}: no rows")
    times = [row["time_ns"] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise PlantError(f"{path}: time goes backwards")
    return rows
