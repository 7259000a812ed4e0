#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from murva import ngspice, strobe, usage  # noqa: E402


def main():
    setup = ngspice.corner()
    folder = setup["folder"] / "strobe"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        load = strobe.clock_charge(setup, folder)
        parts = strobe.walk(setup, folder, load)
        figures = strobe.walk_figures(parts)
        figures.update(strobe.table_error(*strobe.walk_table(parts)))
    except (ngspice.SimulationError, ValueError, KeyError) as failure:
        print(f"strobe bench failed: {failure}", file=sys.stderr)
        return 1
    figures["slicer_clock_load_ff"], figures["slicer_clock_b_load_ff"] = load
    rows = strobe.walk_rows(parts)
    with open(folder / "walk.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {usage.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
