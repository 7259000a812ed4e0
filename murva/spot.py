import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STEPS = 64                      # box scale k runs over 1/64 to 1
CORNER_NAMES = ["low_delay_low_vref", "low_delay_high_vref", "high_delay_low_vref", "high_delay_high_vref"]
RESULT_COLUMNS = ["point", "delay_code", "vref_code", "model_error_probability", "lane_model_error_probability",
                  "scan_errors", "scan_bits", "lane_errors_scanned", "lane_bits_scanned", "lane_errors_other",
                  "lane_bits_other", "passed", "note"]


class SpotError(ValueError):
    pass


# SCAN MAP
@dataclass
class ScanMap:
    corner: str
    dq: int
    edge: str
    polarity: int
    trained_delay: int
    trained_vref: int
    delay_codes: np.ndarray     # rising codes of the first axis
    vref_codes: np.ndarray      # rising codes of the second axis
    errors: np.ndarray          # [delay, vref]
    bits: np.ndarray            # [delay, vref]
    drive_code: int = None      # the drive code that the scan trained to, when the scan names it

    @property
    def passing(self):
        return self.errors == 0

    def index(self, delay_code, vref_code):
        rows = np.flatnonzero(self.delay_codes == delay_code)
        columns = np.flatnonzero(self.vref_codes == vref_code)
        if rows.size != 1 or columns.size != 1:
            raise SpotError(f"point ({delay_code}, {vref_code}) is not in the scan")
        return int(rows[0]), int(columns[0])


def read_scan(folder):
    """margin_scan.csv and margin_scan.json of one scan; a missing, garbled or repeated point raises."""
    from murva import scan_map

    try:
        found = scan_map.read(folder)
    except scan_map.ScanMapError as failure:
        raise SpotError(str(failure)) from None
    meta = found.meta
    drive_code = meta.get("drive_code")
    if drive_code is not None and (isinstance(drive_code, bool) or not isinstance(drive_code, int)):
        raise SpotError(f"{folder}: drive_code {drive_code!r} is not a code")
    return ScanMap(str(meta["corner"]), meta["dq"], meta["edge"], meta["polarity"], meta["trained_delay_code"],
                   meta["trained_vref_code"], np.asarray(meta["delay_codes"]), np.asarray(meta["vref_codes"]),
                   found.errors, found.bits, drive_code)


# SPOT POINTS
def reach(passing, start, step):
    """Codes from start to the last passing code before the first failing one, in one direction."""
    distance = 0
    while 0 <= start + (distance + 1) * step < len(passing) and passing[start + (distance + 1) * step]:
        distance += 1
    return distance


@dataclass
class Box:
    scale: float                # k
    extents: dict               # distance to the last passing code: delay_low, delay_high, vref_low, vref_high
    delay: tuple                # lowest and highest delay code in the box
    vref: tuple                 # lowest and highest Vref code in the box

    def corners(self):
        """The box's four corners as (delay code, Vref code), in CORNER_NAMES order."""
        return [(delay, vref) for delay in self.delay for vref in self.vref]


def spot_box(scan):
    """The largest box of passing points about the trained point, scaled from its row and column reach.

    Distances are counted in scan points, so a scan with a step between codes scales alike. The
    scale stops at 1, where the box reaches the last passing code of the trained row and column.
    """
    passing = scan.passing
    row, column = scan.index(scan.trained_delay, scan.trained_vref)
    if not passing[row, column]:
        raise SpotError(f"the trained point ({scan.trained_delay}, {scan.trained_vref}) has "
                        f"{scan.errors[row, column]} errors")
    extents = {"delay_low": reach(passing[:, column], row, -1), "delay_high": reach(passing[:, column], row, 1),
               "vref_low": reach(passing[row], column, -1), "vref_high": reach(passing[row], column, 1)}

    best = None
    for step in range(1, STEPS + 1):
        low_row = row - extents["delay_low"] * step // STEPS
        high_row = row + extents["delay_high"] * step // STEPS
        low_column = column - extents["vref_low"] * step // STEPS
        high_column = column + extents["vref_high"] * step // STEPS
        if not np.all(passing[low_row:high_row + 1, low_column:high_column + 1]):
            break
        best = (step, low_row, high_row, low_column, high_column)
    if best is None:
        raise SpotError("no box about the trained point passes, even at k = 1/64")
    step, low_row, high_row, low_column, high_column = best
    extents = {name: int(value) for name, value in extents.items()}
    return Box(step / STEPS, extents, (int(scan.delay_codes[low_row]), int(scan.delay_codes[high_row])),
               (int(scan.vref_codes[low_column]), int(scan.vref_codes[high_column])))


def spot_points(scan):
    """Points as dicts: name, codes, and the scan's own errors and bits there."""
    box = spot_box(scan)
    points = []
    for name, (delay, vref) in zip(CORNER_NAMES, box.corners()):
        place = scan.index(delay, vref)
        points.append({"point": name, "delay_code": delay, "vref_code": vref,
                       "scan_errors": int(scan.errors[place]), "scan_bits": int(scan.bits[place])})
    return box, points


# RESULTS
def result_rows(scan, points, lanes, model_maps):
    """One row per spot point; a lane that did not run is kept as a failed row with its reason.

    lanes holds, per point name, the lane's bit counts for the rise and the fall slicer or an
    error text. model_maps gives the stated and the lane's own model error probability at a point.
    """
    scanned = scan.edge
    other = "fall" if scanned == "rise" else "rise"
    rows = []
    for point in points:
        lane = lanes.get(point["point"])
        stated, own = model_maps(point["delay_code"], point["vref_code"])
        row = {"point": point["point"], "delay_code": point["delay_code"], "vref_code": point["vref_code"],
               "model_error_probability": f"{stated:.3g}",
               "lane_model_error_probability": "" if own is None else f"{own:.3g}",
               "scan_errors": point["scan_errors"], "scan_bits": point["scan_bits"]}
        if lane is None or "error" in lane:
            reason = "no lane result" if lane is None else lane["error"]
            row.update({"lane_errors_scanned": "", "lane_bits_scanned": "", "lane_errors_other": "",
                        "lane_bits_other": "", "passed": "no", "note": reason})
        else:
            counts = {name: lane[name] for name in ("rise_errors", "rise_bits", "fall_errors", "fall_bits")}
            if any(isinstance(value, bool) or not isinstance(value, int) or value < 0 for value in counts.values()):
                raise SpotError(f"lane counts {counts} of {point['point']} are not counts")
            if counts[f"{scanned}_bits"] == 0:
                raise SpotError(f"the lane at {point['point']} compared no bits of the {scanned} slicer")
            passed = counts[f"{scanned}_errors"] == 0
            row.update({"lane_errors_scanned": counts[f"{scanned}_errors"], "lane_bits_scanned": counts[f"{scanned}_bits"],
                        "lane_errors_other": counts[f"{other}_errors"], "lane_bits_other": counts[f"{other}_bits"],
                        "passed": "yes" if passed else "no", "note": lane.get("note", "")})
        rows.append(row)
    return rows


def write_results(path, rows, generator, notes=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {generator}; do not edit\n")
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, RESULT_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def model_probabilities(scan, stated, own=None):
    """Error probability of the scanned slicer at a point, on the stated model and on the lane's own.

    stated and own are (Params, drive code) or None for own.
    """
    from murva import model, plant

    edge = 0 if scan.edge == "rise" else 1
    maps = []
    for entry in (stated, own):
        if entry is None:
            maps.append(None)
            continue
        params, drive_code = entry
        maps.append(plant.error_maps(model.Link(params, drive_code))[scan.dq, edge, scan.polarity])

    def at(delay, vref):
        values = [None if table is None else float(table[delay, vref]) for table in maps]
        if not math.isfinite(values[0]):
            raise SpotError(f"the stated model gives no probability at ({delay}, {vref})")
        return values

    return at


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murva.spot")
    commands = parser.add_subparsers(dest="command", required=True)
    points = commands.add_parser("points", help="spot points of a scan folder")
    points.add_argument("scan")
    points.add_argument("--out", required=True)
    results = commands.add_parser("results", help="results table from the scan, the points and the lanes")
    results.add_argument("scan")
    results.add_argument("--points", required=True)
    results.add_argument("--lanes", required=True)
    results.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        scan = read_scan(arguments.scan)
        if arguments.command == "points":
            box, found = spot_points(scan)
            record = {"scan": str(Path(arguments.scan).resolve()), "corner": scan.corner, "dq": scan.dq,
                      "edge": scan.edge, "polarity": scan.polarity, "drive_code": scan.drive_code,
                      "trained_delay_code": scan.trained_delay,
                      "trained_vref_code": scan.trained_vref, "scale": box.scale, "extents": box.extents,
                      "points": found}
            Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.out).write_text(json.dumps(record, indent=1) + "\n")
            print(f"k = {box.scale:.6g} ({round(box.scale * STEPS)}/64), extents {box.extents}")
            for point in found:
                print(f"{point['point']}: delay {point['delay_code']}, vref {point['vref_code']}")
            return 0

        from murva import model

        record = json.loads(Path(arguments.points).read_text())
        lanes = json.loads(Path(arguments.lanes).read_text())
        stated = model.stated(scan.corner)
        if scan.drive_code is None:
            raise SpotError("the scan names no drive code, so the model's probabilities cannot be taken")
        own = None
        if lanes.get("params"):
            own = (model.Params.from_json(lanes["params"]), lanes["trained"]["drive"])
        probabilities = model_probabilities(scan, (stated, scan.drive_code), own)
        rows = result_rows(scan, record["points"], lanes["points"], probabilities)
        trained = lanes["trained"]
        notes = [f"scan: DQ {scan.dq} {scan.edge} slicer at {scan.corner}, polarity {scan.polarity}, trained point "
                 f"delay {scan.trained_delay} Vref {scan.trained_vref}, k = {record['scale'] * STEPS:g}/64",
                 f"lane: codes trained on its own blocks: drive {trained['drive']}, delay {trained['strobe']}, "
                 f"polarity {trained['polarity']}, Vref rise {trained['vref_rise']}, fall {trained['vref_fall']}"]
        write_results(arguments.out, rows, "make spot-check (python3 -m murva.spot results)", notes)
        for row in rows:
            print(", ".join(f"{name}={row[name]}" for name in RESULT_COLUMNS))
        return 0
    except (SpotError, OSError, KeyError, json.JSONDecodeError) as failure:
        print(f"spot check failed: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
