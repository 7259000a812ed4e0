#!/usr/bin/env python3
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from murva import strobe, walk_compare  # noqa: E402
from murva.walk_compare import chosen_segments, measure, simulator_seconds, timed_walk  # noqa: E402

import capture  # noqa: E402

RESULTS = Path("build") / "strobe_source"
SOURCES = ("channel", "captured")
COLUMNS = ["corner", "segment", "codes", "steps", "step_difference_max_ps", "delay_difference_max_ps",
           "high_difference_max_ps", "runts_channel", "runts_captured", "capture_grid_ps",
           "capture_cpu_s", "channel_cpu_s", "captured_cpu_s", "result", "run"]


def capture_run(setup, folder, load):
    before = simulator_seconds()
    found = capture.run_capture(setup, folder, load)
    return found, simulator_seconds() - before


def capture_grid(found):
    return capture.grid_error(found.time, found.values["v(dqs_t)"] - found.values["v(dqs_c)"], 0.0) * 1e12


def compare(setup):
    folder = setup["folder"] / "strobe_source"
    segments = strobe.split_walk(strobe.walk_steps(), walk_compare.SEGMENTS)
    chosen = chosen_segments(segments)
    load = strobe.clock_charge(setup, folder)
    # one process a run, so that each run's simulator time is its own
    with ProcessPoolExecutor(max(1, min(strobe.worker_count(), 2 * len(chosen) + 1))) as pool:
        captured_run = pool.submit(capture_run, setup, folder / "capture", load)
        futures = {(label, "channel"): pool.submit(timed_walk, setup, folder / f"{label}_channel", segments[index], load)
                   for label, index in chosen.items()}
        found, capture_seconds = captured_run.result()
        sources = capture.captured_sources(found)
        futures.update({(label, "captured"): pool.submit(timed_walk, setup, folder / f"{label}_captured",
                                                         segments[index], load, dqs=sources)
                        for label, index in chosen.items()})
        records = {job: future.result() for job, future in futures.items()}
    walks = {source: measure(segments, chosen, records, source, setup["vdd"]) for source in SOURCES}
    grid_ps = capture_grid(found)
    rows = []
    for label, index in chosen.items():
        compared = strobe.compare_walks(walks["channel"][label], walks["captured"][label])
        row = walk_compare.compared_row(setup["name"], label, index, len(segments), walks["channel"][label], compared,
                                        SOURCES)
        row.update({
            "capture_grid_ps": round(grid_ps, 5),
            "capture_cpu_s": round(capture_seconds, 1),
            "channel_cpu_s": round(records[label, "channel"][1], 1),
            "captured_cpu_s": round(records[label, "captured"][1], 1),
        })
        rows.append(row)
    return rows


def summary(rows):
    channel = sum(row["channel_cpu_s"] for row in rows)
    captured = sum(row["captured_cpu_s"] for row in rows)
    return {"capture_cpu_s": rows[0]["capture_cpu_s"], "captured_speedup": channel / captured}


def bench():
    return walk_compare.bench(compare, "strobe source comparison", RESULTS, "benches/strobe_source/source.toml source",
                              summary)


def collect(folder, corners, out, revision):
    return walk_compare.collect(folder, corners, out, revision, COLUMNS,
                                "make strobe-source (benches/strobe_source/compare.py)")


if __name__ == "__main__":
    sys.exit(walk_compare.main(bench, collect))
