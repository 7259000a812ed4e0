#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from murva import lane, ngspice, usage  # noqa: E402


def main():
    setup = ngspice.corner()
    try:
        figures = lane.run(setup, setup["folder"])
    except (ngspice.SimulationError, ValueError, KeyError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {usage.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
