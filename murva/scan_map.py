import csv
import json
import math
from pathlib import Path

import numpy as np
from scipy import ndimage

CSV_NAME = "margin_scan.csv"
JSON_NAME = "margin_scan.json"
COLUMNS = ["delay_code", "vref_code", "bits", "errors"]
KEYS = ["corner", "dq", "edge", "polarity", "trained_delay_code", "trained_vref_code", "bits_per_point",
        "delay_codes", "vref_codes", "sim_time_us"]
EDGES = ("rise", "fall")
PASS_RATE = 1e-12
FAIL_RATE = 0.2         # 128 bits pass at this rate with probability 4e-13
EIGHT_NEIGHBOURS = np.ones((3, 3), dtype=int)


class ScanMapError(RuntimeError):
    pass


class ScanMap:
    """Errors and bits counted at each (delay code, Vref code) of one slicer's scan."""

    def __init__(self, meta, errors, bits):
        self.meta = meta
        self.errors = errors
        self.bits = bits
        self.delay_codes = np.asarray(meta["delay_codes"])
        self.vref_codes = np.asarray(meta["vref_codes"])

    def index(self, delay_code, vref_code):
        rows = np.flatnonzero(self.delay_codes == delay_code)
        columns = np.flatnonzero(self.vref_codes == vref_code)
        if rows.size != 1 or columns.size != 1:
            raise ScanMapError(f"point ({delay_code}, {vref_code}) is outside the scan")
        return int(rows[0]), int(columns[0])

    @property
    def trained_index(self):
        return self.index(self.meta["trained_delay_code"], self.meta["trained_vref_code"])

    @property
    def passing(self):
        return self.errors == 0

    def log_rate(self):
        """log10 of errors over bits; a point with no error is shown at half an error."""
        return np.log10(np.maximum(self.errors, 0.5) / self.bits)


# FILES
def write(folder, meta, points):
    """margin_scan.csv and margin_scan.json from points [delay, vref, bits, errors]."""
    missing = [key for key in KEYS if key not in meta]
    if missing:
        raise ScanMapError(f"scan description lacks {missing}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / CSV_NAME, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for point in sorted(points):
            writer.writerow([int(value) for value in point])
    (folder / JSON_NAME).write_text(json.dumps(meta) + "\n")


def read(folder):
    """The scan of a run folder; a missing, garbled, partial or repeated point raises."""
    folder = Path(folder)
    try:
        meta = json.loads((folder / JSON_NAME).read_text())
    except (OSError, ValueError) as failure:
        raise ScanMapError(f"{folder / JSON_NAME}: {failure}") from None
    if not isinstance(meta, dict):
        raise ScanMapError(f"{folder / JSON_NAME}: not an object")
    missing = [key for key in KEYS if key not in meta]
    if missing:
        raise ScanMapError(f"{folder / JSON_NAME}: no {missing}")
    if meta["edge"] not in EDGES:
        raise ScanMapError(f"{folder / JSON_NAME}: edge {meta['edge']!r}")
    for key in ("delay_codes", "vref_codes"):
        codes = meta[key]
        if (not isinstance(codes, list) or not codes or not all(isinstance(code, int) for code in codes)
                or len(set(codes)) != len(codes) or codes != sorted(codes)):
            raise ScanMapError(f"{folder / JSON_NAME}: {key} is not a rising list of codes")
    for key in ("dq", "polarity", "trained_delay_code", "trained_vref_code", "bits_per_point"):
        if isinstance(meta[key], bool) or not isinstance(meta[key], int) or meta[key] < 0:
            raise ScanMapError(f"{folder / JSON_NAME}: {key} is {meta[key]!r}")

    shape = (len(meta["delay_codes"]), len(meta["vref_codes"]))
    errors = np.full(shape, -1, dtype=int)
    bits = np.zeros(shape, dtype=int)
    rows = {code: index for index, code in enumerate(meta["delay_codes"])}
    columns = {code: index for index, code in enumerate(meta["vref_codes"])}
    path = folder / CSV_NAME
    try:
        handle = open(path, newline="")
    except OSError as failure:
        raise ScanMapError(f"{path}: {failure}") from None
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ScanMapError(f"{path}: header {header} is not {COLUMNS}")
        for number, row in enumerate(reader, start=2):
            try:
                delay, vref, counted, wrong = (int(value) for value in row)
            except ValueError:
                raise ScanMapError(f"{path}:{number}: {row} is not four integers") from None
            if delay not in rows or vref not in columns:
                raise ScanMapError(f"{path}:{number}: point ({delay}, {vref}) is outside the scan")
            row_index, column = rows[delay], columns[vref]
            if errors[row_index, column] >= 0:
                raise ScanMapError(f"{path}:{number}: point ({delay}, {vref}) is repeated")
            if counted <= 0 or not 0 <= wrong <= counted:
                raise ScanMapError(f"{path}:{number}: {wrong} errors in {counted} bits")
            errors[row_index, column], bits[row_index, column] = wrong, counted
    absent = int(np.count_nonzero(errors < 0))
    if absent:
        first = np.argwhere(errors < 0)[0]
        raise ScanMapError(f"{path}: {absent} points missing, the first ({meta['delay_codes'][first[0]]}, "
                           f"{meta['vref_codes'][first[1]]})")
    scan = ScanMap(meta, errors, bits)
    scan.trained_index
    return scan


# JUDGEMENT
def run_through(flags, index):
    """First and last index of the run of true flags that holds index, or None."""
    if not flags[index]:
        return None
    low = index
    while low > 0 and flags[low - 1]:
        low -= 1
    high = index
    while high < len(flags) - 1 and flags[high + 1]:
        high += 1
    return low, high


def model_window(rates, index, rate=PASS_RATE):
    """Cells of the model's region below rate that holds index, eight-connected."""
    labels, _ = ndimage.label(rates < rate, structure=EIGHT_NEIGHBOURS)
    label = labels[index]
    return labels == label if label else np.zeros(rates.shape, dtype=bool)


def judge(scan, rates):
    """Misses and figures of a scan against the model's error map of the same slicer and polarity.

    rates holds the model's error probability at every scanned point, in the scan's order.
    """
    rates = np.asarray(rates, dtype=float)
    if rates.shape != scan.errors.shape or not np.all(np.isfinite(rates)):
        raise ScanMapError(f"model rates of shape {rates.shape} do not match the scan's {scan.errors.shape}")
    misses = []
    trained = scan.trained_index
    passing = scan.passing
    if not passing[trained]:
        misses.append(f"the trained point has {scan.errors[trained]} errors")

    labels, pieces = ndimage.label(passing, structure=EIGHT_NEIGHBOURS)
    piece = labels == labels[trained] if passing[trained] else np.zeros(passing.shape, dtype=bool)
    window = model_window(rates, trained)
    if not window.any():
        misses.append("the trained point is outside the model's 1e-12 region")
    uncovered = int(np.count_nonzero(window & ~piece))
    if uncovered:
        misses.append(f"{uncovered} points of the model's 1e-12 region through the trained point are not in "
                      "the passing piece that holds it")
    wrong_passes = int(np.count_nonzero(passing & (rates >= FAIL_RATE)))
    if wrong_passes:
        misses.append(f"{wrong_passes} points pass where the model's error rate is {FAIL_RATE} or more")
    failing_inside = int(np.count_nonzero(~passing & (rates < PASS_RATE)))
    if failing_inside:
        misses.append(f"{failing_inside} points fail where the model's error rate is below {PASS_RATE}")

    delay_run = run_through(passing[:, trained[1]], trained[0])
    vref_run = run_through(passing[trained[0], :], trained[1])
    figures = {
        "points": int(passing.size),
        "pass_points": int(np.count_nonzero(passing)),
        "trained_piece_points": int(np.count_nonzero(piece)),
        "pass_pieces": int(pieces),
        "model_window_points": int(np.count_nonzero(window)),
        "pass_delay_codes": 0 if delay_run is None else delay_run[1] - delay_run[0] + 1,
        "pass_vref_codes": 0 if vref_run is None else vref_run[1] - vref_run[0] + 1,
    }
    return misses, figures


def grid_rates(maps_polarity, delay_codes, vref_codes):
    """The model's [code, vref] map at the scanned codes."""
    table = np.asarray(maps_polarity, dtype=float)
    return table[np.ix_(np.asarray(delay_codes), np.asarray(vref_codes))]


def describe(corner, dq, edge, polarity, trained_delay_code, trained_vref_code, words, delay_codes, vref_codes,
             sim_time_us):
    if edge not in EDGES:
        raise ScanMapError(f"edge must be rise or fall, not {edge!r}")
    if not math.isfinite(sim_time_us):
        raise ScanMapError("the scan's simulated time is not a number")
    return {"corner": corner, "dq": int(dq), "edge": edge, "polarity": int(polarity),
            "trained_delay_code": int(trained_delay_code), "trained_vref_code": int(trained_vref_code),
            "bits_per_point": 8 * int(words), "delay_codes": [int(code) for code in delay_codes],
            "vref_codes": [int(code) for code in vref_codes], "sim_time_us": float(sim_time_us)}
