import os
import re
import resource
import sys
from pathlib import Path

from murva import cores

ELAPSED = re.compile(r"(?m)^Total elapsed time \(seconds\) = (\S+)\s*$")


def cpu_minutes():
    """CPU time of this process and of every child process that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def deck_seconds(text):
    """Seconds from ngspice's start to the deck's `rusage totalcputime` line; the last such line."""
    found = ELAPSED.findall(text)
    if not found:
        raise ValueError("the log holds no 'Total elapsed time' line")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise ValueError(f"'{found[-1]}' is not a number of seconds") from None
    if not seconds > 0:
        raise ValueError(f"{seconds} s is not a run time")
    return seconds


WAIT = re.compile(rf"^{cores.WAIT_FIGURE} = (\S+)\n?$")


def wait_seconds(folder):
    """Seconds that a deck's simulator waited for a core of the pool; 0 where it took none."""
    path = Path(folder) / cores.WAIT_FILE
    if not path.exists():
        return 0.0
    found = WAIT.match(path.read_text())
    if not found:
        raise ValueError(f"{path} does not give {cores.WAIT_FIGURE}")
    try:
        seconds = float(found.group(1))
    except ValueError:
        raise ValueError(f"{path}: '{found.group(1)}' is not a number of seconds") from None
    if seconds < 0:
        raise ValueError(f"{path}: {seconds} s is not a wait")
    return seconds


FIGURE = re.compile(r"(?m)^(cpu_minutes|run_minutes) = (\S+)\s*$")


def run_minutes(folder):
    """Minutes of every bench run under a signoff output folder, as (run folder, minutes) sorted by folder.

    A command bench prints cpu_minutes in command.log and a deck's post step run_minutes in post.log.
    """
    folder = Path(folder)
    runs = []
    for log in sorted([*folder.rglob("command.log"), *folder.rglob("post.log")]):
        found = FIGURE.findall(log.read_text(errors="replace"))
        if not found:
            raise ValueError(f"{log} holds no run time")
        try:
            minutes = float(found[-1][1])
        except ValueError:
            raise ValueError(f"{log}: '{found[-1][1]}' is not a number of minutes") from None
        runs.append((log.parent.relative_to(folder).as_posix(), minutes))
    if not runs:
        raise ValueError(f"{folder} holds no bench runs")
    return sorted(runs)


def report(folder):
    """Lines of a table of minutes by bench run, with totals by bench and for the whole folder."""
    runs = run_minutes(folder)
    lines = [f"{'run':<60} {'minutes':>8}"]
    lines += [f"{name:<60} {minutes:8.2f}" for name, minutes in runs]
    totals = {}
    for name, minutes in runs:
        parts = name.split("/")
        bench = "/".join(parts[:-1])
        totals[bench] = totals.get(bench, 0.0) + minutes
    lines.append("")
    lines += [f"{bench:<60} {minutes:8.2f}" for bench, minutes in sorted(totals.items())]
    lines.append(f"{'all runs':<60} {sum(totals.values()):8.2f}")
    return lines


def main():
    if sys.argv[1:2] == ["report"]:
        if len(sys.argv) != 3:
            print("usage: python3 -m murva.usage report SIGNOFF_FOLDER", file=sys.stderr)
            return 2
        try:
            print("\n".join(report(Path(sys.argv[2]))))
        except (OSError, ValueError) as failure:
            print(f"run time report: {failure}", file=sys.stderr)
            return 1
        return 0

    # A deck's post step: ngspice is one process on one core, so its elapsed time less its wait for
    # a core is its CPU time whenever no more simulators than cores run.
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        seconds = deck_seconds(Path(folder, "run.log").read_text(errors="replace")) - wait_seconds(folder)
        if not seconds > 0:
            raise ValueError("the wait for a core is longer than the run")
    except (OSError, ValueError) as failure:
        print(f"run time: {failure}", file=sys.stderr)
        return 1
    print(f"run_minutes = {seconds / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
