#!/usr/bin/env python3
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from murva import lane, ngspice  # noqa: E402

POINTS = ROOT / "build" / "spot" / "points.json"
LANES = ROOT / "build" / "spot" / "lanes.json"
WORKERS = 4


def main():
    setup = ngspice.corner()
    try:
        record = json.loads(POINTS.read_text())
        if record["corner"] != setup["name"]:
            raise ValueError(f"the scan is at {record['corner']}, this run at {setup['name']}")
        found = lane.run_points(setup, setup["folder"], record["points"], record["edge"], record["polarity"],
                                workers=WORKERS)
    except (ngspice.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"spot lanes failed: {failure}", file=sys.stderr)
        return 1
    LANES.write_text(json.dumps(found, indent=1) + "\n")

    failed = 0
    for name, result in found["points"].items():
        if "error" in result:
            print(f"{name}: lane failed: {result['error']}", file=sys.stderr)
            failed += 1
            continue
        for key in ("rise_errors", "rise_bits", "fall_errors", "fall_bits"):
            print(f"{name}_{key} = {result[key]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
