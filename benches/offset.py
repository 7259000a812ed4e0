#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from murva import ngspice, offset, usage  # noqa: E402


def main():
    setup = ngspice.corner()
    try:
        figures, complaint = offset.run(setup, setup["folder"])
    except (ngspice.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {usage.cpu_minutes():.2f}")
    if complaint:
        print(f"offset bench failed: {complaint}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
