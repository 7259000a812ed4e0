#!/usr/bin/env python3
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from murva import strobe, walk_compare  # noqa: E402
from murva.walk_compare import chosen_segments, measure, timed_walk  # noqa: E402

RESULTS = Path("build") / "strobe_solver"
SOLVERS = ("sparse", "klu")
COLUMNS = ["corner", "segment", "codes", "steps", "step_difference_max_ps", "delay_difference_max_ps",
           "high_difference_max_ps", "runts_sparse", "runts_klu", "first_clk_ns_sparse", "first_clk_ns_klu",
           "sparse_cpu_s", "klu_cpu_s", "result", "run"]


def first_clk(waves, vdd):
    """The first clk rise, which sets the strobe dividers' phase for the whole run."""
    rises = strobe.crossings(waves["v(clk)"].time, waves["v(clk)"].values, vdd / 2)
    if not len(rises):
        raise ValueError("clk never rises")
    return rises[0]


def compare(setup):
    folder = setup["folder"] / "strobe_solver"
    segments = strobe.split_walk(strobe.walk_steps(), walk_compare.SEGMENTS)
    chosen = chosen_segments(segments)
    load = strobe.clock_charge(setup, folder)
    jobs = [(label, solver) for label in chosen for solver in SOLVERS]
    # one process a run, so that each run's simulator time is its own
    with ProcessPoolExecutor(max(1, min(strobe.worker_count(), len(jobs)))) as pool:
        futures = {(label, solver): pool.submit(timed_walk, setup, folder / f"{label}_{solver}", segments[chosen[label]],
                                                load, solver)
                   for label, solver in jobs}
        records = {job: future.result() for job, future in futures.items()}
    walks = {solver: measure(segments, chosen, records, solver, setup["vdd"]) for solver in SOLVERS}
    rows = []
    for label, index in chosen.items():
        found = strobe.compare_walks(walks["sparse"][label], walks["klu"][label])
        row = walk_compare.compared_row(setup["name"], label, index, len(segments), walks["sparse"][label], found,
                                        SOLVERS)
        row.update({
            "first_clk_ns_sparse": round(first_clk(records[label, "sparse"][0], setup["vdd"]) * 1e9, 4),
            "first_clk_ns_klu": round(first_clk(records[label, "klu"][0], setup["vdd"]) * 1e9, 4),
            "sparse_cpu_s": round(records[label, "sparse"][1], 1), "klu_cpu_s": round(records[label, "klu"][1], 1),
        })
        rows.append(row)
    return rows


def summary(rows):
    sparse = sum(row["sparse_cpu_s"] for row in rows)
    klu = sum(row["klu_cpu_s"] for row in rows)
    return {"klu_speedup": sparse / klu}


def bench():
    return walk_compare.bench(compare, "strobe solver comparison", RESULTS, "benches/strobe_solver/solver.toml solver",
                              summary)


def collect(folder, corners, out, revision):
    return walk_compare.collect(folder, corners, out, revision, COLUMNS,
                                "make strobe-solver (benches/strobe_solver/compare.py)")


if __name__ == "__main__":
    sys.exit(walk_compare.main(bench, collect))
