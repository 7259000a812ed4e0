#!/usr/bin/env python3

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = [ROOT / "signoff/murva.limits.toml", ROOT / "signoff/murva.toml"]

# Leaf-cell design targets of the architecture, for benches that carry no row
CELL_TARGETS = {
    "predriver_edge.pad_rise_ps": (80, 150),
    "predriver_edge.pad_fall_ps": (80, 150),
    "termination_ohm.termination_ohm": (41, 62),
    "termination_ohm.termination_off_ua": (None, 1),
    "termination_ohm.termination_off_split_ua": (None, 1),
    "driver_current.code_8ma": (40, 56),
    "driver_current.replica_mismatch_pct": (None, 0.5),
    "vref_taps.vref_select_error_mv": (None, 2),
    "strobe_delay.tap_delay_ps": (60, 140),
    "strobe_receiver.rx_duty_error_pct": (None, 2),
}

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


def parse_log(text):
    """Return (bench, corner, {name: value}) from a signoff sim log, or raise ValueError."""
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or "=" not in match.group(3):
            continue
        figures = {}
        for item in match.group(3).split(", "):
            pair = PAIR.match(item.strip())
            if not pair:
                raise ValueError(f"unparsed figure {item!r}")
            figures[pair.group(1)] = float(pair.group(2))
        return match.group(1), match.group(2), figures
    raise ValueError("no figure line")


def every_corner_limits(paths=CONFIGS):
    """Rows that hold at every corner, as {bench.figure: (min, max, row)}."""
    limits = {}
    for path in paths:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if "corners" in row or row.get("stretch"):
                continue
            limits[row["figure"]] = (row.get("min"), row.get("max"), row["name"])
    return limits


def judge(value, low, high):
    if value != value:
        return "missed"
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def compare(runs, limits):
    """runs: list of (bench, corner, figures or None, command). Returns CSV rows."""
    rows = []
    for bench, corner, figures, command in runs:
        expected = {key: value for key, value in limits.items() if key.startswith(bench + ".")}
        if figures is None:
            rows.append([bench, corner, "", "", "", "", "", "failed to run", command])
            continue
        for name, value in figures.items():
            key = f"{bench}.{name}"
            if key in expected:
                low, high, source = expected.pop(key)
                rows.append([bench, corner, name, f"{value:.6g}", low, high, source, judge(value, low, high), command])
            else:
                rows.append([bench, corner, name, f"{value:.6g}", "", "", "", "printed", command])
        for key, (low, high, source) in expected.items():
            rows.append([bench, corner, key.split(".", 1)[1], "", low, high, source, "missing", command])
    return rows


def kept_rows(path, benches_run):
    """Rows of an earlier results file for benches that were not run again."""
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["bench", "corner", "figure"]:
            raise ValueError(f"{path} is not a results file")
        return [row for row in reader if row[0] not in benches_run]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", type=Path, help="folder of BENCH.CORNER.log files")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--keep", action="store_true",
                        help="keep the rows of --out for benches with no log here")
    args = parser.parse_args()

    limits = every_corner_limits()
    for key, (low, high) in CELL_TARGETS.items():
        limits[key] = (low, high, "cell target")

    runs = []
    logs = sorted(args.logs.glob("*.log"))
    if not logs:
        sys.exit(f"no logs in {args.logs}")
    for log in logs:
        bench, corner = log.stem.split(".")
        command = f"signoff sim benches/crossed/crossed.toml {bench} --corner {corner}"
        try:
            _, _, figures = parse_log(log.read_text())
        except ValueError:
            figures = None
        runs.append((bench, corner, figures, command))

    rows = compare(runs, limits)
    if args.keep:
        earlier = kept_rows(args.out, {bench for bench, _, _, _ in runs})
        rows = sorted(earlier + rows, key=lambda row: (row[0], row[1]))
    with args.out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "value", "min", "max", "limit", "result", "run"])
        writer.writerows(rows)

    failures = [row for row in rows if row[7] in ("missed", "missing", "failed to run")]
    for row in failures:
        print(f"{row[0]} {row[1]}: {row[2] or 'run'} {row[3]} {row[7]} ({row[6] or 'no figures'})")
    print(f"{len(runs)} runs, {len(failures)} failures")


if __name__ == "__main__":
    main()
