#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from murva import ngspice, strobe  # noqa: E402


def main():
    setup = ngspice.corner()
    folder = setup["folder"] / "strobe"
    try:
        steps, waves = strobe.run_walk(setup, folder)
        delays, duty, runt_count = strobe.measure_walk(steps, waves, setup["vdd"])
        figures = strobe.walk_figures(delays, duty, runt_count)
    except (ngspice.SimulationError, ValueError, KeyError) as failure:
        print(f"strobe bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
