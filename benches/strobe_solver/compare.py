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

RESULTS = Path("build") / "strobe_solver"
SOLVERS = ("sparse", "klu")
COLUMNS = ["corner", "segment", "codes", "steps", "step_difference_max_ps", "delay_difference_max_ps",
           "high_difference_max_ps", "runts_sparse", "runts_klu", "first_clk_ns_sparse", "first_clk_ns_klu",
           "sparse_cpu_s", "klu_cpu_s", "result", "run"]


def chosen_segments(segments):
    """The first segment leaves idle at code 0 and crosses four tap boundaries; the last crosses
    two more and holds the polarity write and every polarity-1 code."""
    return {"first": 0, "last": len(segments) - 1}


def simulator_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def simulate(setup, folder, steps, solver):
    # a pool process runs several jobs, and its children's time adds up over them
    before = simulator_seconds()
    waves = strobe.run_walk(setup, folder, steps, solver)
    return waves, simulator_seconds() - before


def first_clk(waves, vdd):
    """The first clk rise, which sets the strobe dividers' phase for the whole run."""
    rises = strobe.crossings(waves["v(clk)"].time, waves["v(clk)"].values, vdd / 2)
    if not len(rises):
        raise ValueError("clk never rises")
    return rises[0]


def measure(segments, chosen, records, solver, vdd):
    """Each chosen segment of one solver; polarity-1 codes take their DQS edge from this
    solver's own polarity-0 codes."""
    walks = {}
    for label, index in chosen.items():
        steps = segments[index]
        walked = [step for step in steps if step.polarity == 0]
        walks[label] = strobe.measure_walk(walked, records[label, solver][0], vdd)
    guide = strobe.interpolated_guide(walks.values())
    return {label: strobe.measure_walk(segments[index], records[label, solver][0], vdd, guide)
            for label, index in chosen.items()}


def compare(setup):
    folder = setup["folder"] / "strobe_solver"
    segments = strobe.split_walk(strobe.walk_steps())
    chosen = chosen_segments(segments)
    jobs = [(label, solver) for label in chosen for solver in SOLVERS]
    # one process a run, so that each run's simulator time is its own
    with ProcessPoolExecutor(max(1, min(strobe.worker_count(), len(jobs)))) as pool:
        futures = {(label, solver): pool.submit(simulate, setup, folder / f"{label}_{solver}", segments[chosen[label]],
                                                solver)
                   for label, solver in jobs}
        records = {job: future.result() for job, future in futures.items()}
    walks = {solver: measure(segments, chosen, records, solver, setup["vdd"]) for solver in SOLVERS}
    rows = []
    for label, index in chosen.items():
        codes = walks["sparse"][label].order
        found = strobe.compare_walks(walks["sparse"][label], walks["klu"][label])
        rows.append({
            "corner": setup["name"], "segment": f"{label} ({index + 1} of {len(segments)})",
            "codes": f"{codes[0]} to {codes[-1]}, polarity 1: {len(walks['sparse'][label].delays[1])}",
            "steps": found["steps"],
            "step_difference_max_ps": round(found["step_difference_max_ps"], 4),
            "delay_difference_max_ps": round(found["delay_difference_max_ps"], 4),
            "high_difference_max_ps": round(found["high_difference_max_ps"], 4),
            "runts_sparse": found["runts_reference"], "runts_klu": found["runts_other"],
            "first_clk_ns_sparse": round(first_clk(records[label, "sparse"][0], setup["vdd"]) * 1e9, 4),
            "first_clk_ns_klu": round(first_clk(records[label, "klu"][0], setup["vdd"]) * 1e9, 4),
            "sparse_cpu_s": round(records[label, "sparse"][1], 1), "klu_cpu_s": round(records[label, "klu"][1], 1),
            "result": "match" if found["match"] else "differs",
        })
    return rows


def bench():
    setup = ngspice.corner()
    try:
        rows = compare(setup)
    except (ngspice.SimulationError, ValueError, KeyError) as failure:
        print(f"strobe solver comparison failed: {failure}", file=sys.stderr)
        return 1
    for row in rows:
        row["run"] = f"signoff sim benches/strobe_solver/solver.toml solver --corner {setup['name']}"
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{setup['name']}.json").write_text(json.dumps(rows, indent=1) + "\n")
    for name in ("step_difference_max_ps", "delay_difference_max_ps", "high_difference_max_ps"):
        print(f"{name} = {max(row[name] for row in rows):.6g}")
    sparse = sum(row["sparse_cpu_s"] for row in rows)
    klu = sum(row["klu_cpu_s"] for row in rows)
    print(f"klu_speedup = {sparse / klu:.4g}")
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
        handle.write(f"# generated by make strobe-solver (benches/strobe_solver/compare.py) on {revision}; do not edit\n")
        writer = csv.DictWriter(handle, COLUMNS, restval="")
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
