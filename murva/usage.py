import os
import re
import resource
import sys
from pathlib import Path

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


def main():
    # A deck's post step: ngspice is one process on one core, so its elapsed time is its CPU time
    # whenever no more simulators than cores run.
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        seconds = deck_seconds(Path(folder, "run.log").read_text(errors="replace"))
    except (OSError, ValueError) as failure:
        print(f"run time: {failure}", file=sys.stderr)
        return 1
    print(f"run_minutes = {seconds / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
