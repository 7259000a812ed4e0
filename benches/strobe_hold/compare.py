#!/usr/bin/env python3
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from murva import strobe, walk_compare  # noqa: E402
from murva.walk_compare import timed_walk  # noqa: E402

RESULTS = Path("build") / "strobe_hold"
CODES = tuple(range(10, 41))         # crosses the taps at codes 16 and 32
POLARITY_CODES = (16, 32)
SCALES = {"walk": 1.0, "double": 2.0}
TOLERANCE = 0.3e-12         # largest move of a step when every hold doubles
COLUMNS = ["corner", "codes", "holds_ns", "steps", "step_difference_max_ps", "delay_difference_max_ps",
           "high_difference_max_ps", "tolerance_ps", "settle_max_ps_walk", "settle_max_ps_double", "runts_walk",
           "runts_double", "walk_cpu_s", "double_cpu_s", "result", "run"]


def settle_max(walk):
    """Largest change of either edge from the period before the measured one, at either polarity."""
    changes = [abs(change) for polarity in (0, 1) for found in walk.settle[polarity].values() for change in found[:2]]
    if not changes:
        raise ValueError("the walk holds no settling figures")
    return max(changes) * 1e12


def hold_row(corner, walks, seconds):
    """The scaled walk against the walk's own hold; walks and seconds are keyed as SCALES."""
    compared = strobe.compare_walks(walks["walk"], walks["double"], TOLERANCE)
    row = {"corner": corner,
           "holds_ns": " and ".join(f"{strobe.HOLD * scale * 1e9:g}" for scale in SCALES.values()),
           "tolerance_ps": round(TOLERANCE * 1e12, 4)}
    row.update(walk_compare.difference_columns(walks["walk"], compared, tuple(SCALES)))
    # at the doubled hold this is the change from period to period that remains once a code has settled
    row.update({f"settle_max_ps_{name}": round(settle_max(walks[name]), 4) for name in SCALES})
    row.update({f"{name}_cpu_s": round(seconds[name], 1) for name in SCALES})
    return row


def compare(setup):
    folder = setup["folder"] / "strobe_hold"
    steps = {name: strobe.walk_steps(CODES, POLARITY_CODES, scale) for name, scale in SCALES.items()}
    load = strobe.clock_charge(setup, folder)
    # one process a run, so that each run's simulator time is its own
    with ProcessPoolExecutor(max(1, min(strobe.worker_count(), len(steps)))) as pool:
        futures = {name: pool.submit(timed_walk, setup, folder / name, steps[name], load) for name in steps}
        records = {name: future.result() for name, future in futures.items()}
    walks = {name: strobe.measure_walk(steps[name], records[name][0], setup["vdd"]) for name in steps}
    return [hold_row(setup["name"], walks, {name: records[name][1] for name in records})]


def summary(rows):
    return {f"{name}_cpu_s": rows[0][f"{name}_cpu_s"] for name in SCALES}


def bench():
    return walk_compare.bench(compare, "strobe hold comparison", RESULTS, "benches/strobe_hold/hold.toml hold", summary)


def collect(folder, corners, out, revision):
    return walk_compare.collect(folder, corners, out, revision, COLUMNS,
                                "make strobe-hold (benches/strobe_hold/compare.py)")


if __name__ == "__main__":
    sys.exit(walk_compare.main(bench, collect))
