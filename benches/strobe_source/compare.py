#!/usr/bin/env python3
import argparse
import csv
import json
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from murva import ngspice, strobe  # noqa: E402

RESULTS = Path("build") / "strobe_source"
SOURCES = ("channel", "captured")
COLUMNS = ["corner", "segment", "codes", "steps", "step_difference_max_ps", "delay_difference_max_ps",
           "high_difference_max_ps", "runts_channel", "runts_captured", "capture_grid_ps",
           "capture_cpu_s", "channel_cpu_s", "captured_cpu_s", "result", "run"]


def chosen_segments(segments):
    """The first segment leaves idle at code 0 and crosses four tap boundaries; the last crosses
    two more and holds the polarity write and every polarity-1 code."""
    return {"first": 0, "last": len(segments) - 1}


def simulator_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def capture(setup, folder):
    before = simulator_seconds()
    found = strobe.run_capture(setup, folder)
    return found, simulator_seconds() - before


def simulate(setup, folder, steps, captured):
    # a pool process runs several jobs, and its children's time adds up over them
    before = simulator_seconds()
    waves = strobe.run_walk(setup, folder, steps, capture=captured)
    return waves, simulator_seconds() - before


def measure(segments, chosen, records, source, vdd):
    """Each chosen segment from one source; polarity-1 codes take their DQS edge from this
    source's own polarity-0 codes."""
    walks = {}
    for label, index in chosen.items():
        walked = [step for step in segments[index] if step.polarity == 0]
        walks[label] = strobe.measure_walk(walked, records[label, source][0], vdd)
    guide = strobe.interpolated_guide(walks.values())
    return {label: strobe.measure_walk(segments[index], records[label, source][0], vdd, guide)
            for label, index in chosen.items()}


def capture_grid(found):
    return strobe.grid_error(found.time, found.values["v(dqs_t)"] - found.values["v(dqs_c)"], 0.0) * 1e12


def compare(setup):
    folder = setup["folder"] / "strobe_source"
    segments = strobe.split_walk(strobe.walk_steps())
    chosen = chosen_segments(segments)
    # one process a run, so that each run's simulator time is its own
    with ProcessPoolExecutor(max(1, min(strobe.worker_count(), 2 * len(chosen) + 1))) as pool:
        captured_run = pool.submit(capture, setup, folder / "capture")
        futures = {(label, "channel"): pool.submit(simulate, setup, folder / f"{label}_channel", segments[index], None)
                   for label, index in chosen.items()}
        found, capture_seconds = captured_run.result()
        futures.update({(label, "captured"): pool.submit(simulate, setup, folder / f"{label}_captured",
                                                         segments[index], found)
                        for label, index in chosen.items()})
        records = {job: future.result() for job, future in futures.items()}
    walks = {source: measure(segments, chosen, records, source, setup["vdd"]) for source in SOURCES}
    grid_ps = capture_grid(found)
    rows = []
    for label, index in chosen.items():
        codes = walks["channel"][label].order
        compared = strobe.compare_walks(walks["channel"][label], walks["captured"][label])
        rows.append({
            "corner": setup["name"], "segment": f"{label} ({index + 1} of {len(segments)})",
            "codes": f"{codes[0]} to {codes[-1]}, polarity 1: {len(walks['channel'][label].delays[1])}",
            "steps": compared["steps"],
            "step_difference_max_ps": round(compared["step_difference_max_ps"], 4),
            "delay_difference_max_ps": round(compared["delay_difference_max_ps"], 4),
            "high_difference_max_ps": round(compared["high_difference_max_ps"], 4),
            "runts_channel": compared["runts_reference"], "runts_captured": compared["runts_other"],
            "capture_grid_ps": round(grid_ps, 5),
            "capture_cpu_s": round(capture_seconds, 1),
            "channel_cpu_s": round(records[label, "channel"][1], 1),
            "captured_cpu_s": round(records[label, "captured"][1], 1),
            "result": "match" if compared["match"] else "differs",
        })
    return rows


def bench():
    setup = ngspice.corner()
    try:
        rows = compare(setup)
    except (ngspice.SimulationError, ValueError, KeyError) as failure:
        print(f"strobe source comparison failed: {failure}", file=sys.stderr)
        return 1
    for row in rows:
        row["run"] = f"signoff sim benches/strobe_source/source.toml source --corner {setup['name']}"
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{setup['name']}.json").write_text(json.dumps(rows, indent=1) + "\n")
    for name in ("step_difference_max_ps", "delay_difference_max_ps", "high_difference_max_ps"):
        print(f"{name} = {max(row[name] for row in rows):.6g}")
    channel = sum(row["channel_cpu_s"] for row in rows)
    captured = sum(row["captured_cpu_s"] for row in rows)
    print(f"capture_cpu_s = {rows[0]['capture_cpu_s']:.6g}")
    print(f"captured_speedup = {channel / captured:.4g}")
    print(f"match = {int(all(row['result'] == 'match' for row in rows))}")
    return 0


def collect(folder, corners, out, revision):
    """One row a corner and segment; a corner without a result gets a failed row."""
    rows = []
    for corner in corners:
        path = Path(folder) / f"{corner}.json"
        if path.exists():
            rows += json.loads(path.read_text())
        else:
            rows.append({"corner": corner, "result": "failed",
                         "run": f"no result; see {Path(folder) / (corner + '.log')}"})
    with open(out, "w", newline="") as handle:
        handle.write(f"# generated by make strobe-source (benches/strobe_source/compare.py) on {revision}; do not edit\n")
        writer = csv.DictWriter(handle, COLUMNS, restval="", extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return 0 if all(row["result"] == "match" for row in rows) else 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--collect", type=Path)
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    parser.add_argument("--revision", default="")
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args()
    if arguments.collect is None:
        return bench()
    return collect(arguments.collect, arguments.corners, arguments.out, arguments.revision)


if __name__ == "__main__":
    sys.exit(main())
