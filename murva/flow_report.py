import json
import re
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack\s+\((MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner:\s*(\S+)\s*$")
PATH_TYPE_LINE = re.compile(r"^Path Type:\s*(max|min)\s*$")
STARTPOINT_LINE = re.compile(r"^Startpoint:\s*(\S+)")
ARC_LINE = re.compile(r"^(\S+)\s+([\^v])\s+->\s+(\S+)\s+([\^v])\s*$")
DELAY_LINE = re.compile(rf"^Delay\s*=\s*({NUMBER})\s*$")
POINT_LINE = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)")
SCENE_LINE = re.compile(r"^scene\s+(\S+)\s+(max|min)\s*$")
ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\d+)")
ANTENNA_NET_LINE = re.compile(r"\[INFO ANT-0002\]\s+Found\s+(\d+)\s+net violations")
ANTENNA_PIN_LINE = re.compile(r"\[INFO ANT-0001\]\s+Found\s+(\d+)\s+pin violations")
ARRIVAL_LINE = re.compile(rf"^(\S+)\s+(\S+)\s+({NUMBER})$")
SIZE_LINE = re.compile(rf"^(\w+)\s+({NUMBER})$")
SIZE_KEYS = ("cells", "tap_cells", "fill_cells", "cell_area_um2", "fill_area_um2", "core_area_um2")
STEP_TIME_LINE = re.compile(rf"Elapsed time:\s*(?:(\d+):)?(\d+):({NUMBER})\[h:\]min:sec\.\s*"
                            rf"CPU time:\s*user\s+({NUMBER})\s+sys\s+({NUMBER})")


class ReportError(ValueError):
    pass


def _text(source):
    path = Path(source)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path}: empty report")
    return text


def _paths(lines):
    """Split report_checks output into path blocks, each starting at a Startpoint line."""
    blocks, block = [], None
    for line in lines:
        if line.startswith("Startpoint:"):
            block = [line]
            blocks.append(block)
        elif block is not None:
            block.append(line)
    return blocks


def _path_fields(block, where):
    corner = path_type = slack = None
    for line in block:
        if match := CORNER_LINE.match(line):
            corner = match.group(1)
        elif match := PATH_TYPE_LINE.match(line):
            path_type = match.group(1)
        elif match := SLACK_LINE.match(line):
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"{where}: slack {slack} marked {match.group(2)}")
    if corner is None or path_type is None or slack is None:
        raise ReportError(f"{where}: path from {block[0].split(':', 1)[1].strip()} lacks its "
                          f"corner, type or slack")
    return corner, path_type, slack


# WORST SLACK

def worst_slacks(source, path_type, corners):
    """Worst slack at each corner over every path in a report_checks file, in ns."""
    lines = _text(source).splitlines()
    blocks = _paths(lines)
    if not blocks:
        raise ReportError(f"{source}: no timing path")
    slack_lines = sum(1 for line in lines if SLACK_LINE.match(line))
    if slack_lines != len(blocks):
        raise ReportError(f"{source}: {len(blocks)} paths but {slack_lines} slack lines")
    worst = {}
    for block in blocks:
        corner, kind, slack = _path_fields(block, source)
        if kind != path_type:
            raise ReportError(f"{source}: a {kind} path in a {path_type} report")
        if corner not in corners:
            raise ReportError(f"{source}: path at unknown corner {corner}")
        worst[corner] = min(worst.get(corner, slack), slack)
    missing = [corner for corner in corners if corner not in worst]
    if missing:
        raise ReportError(f"{source}: no path at corner {', '.join(missing)}")
    return worst


# DERATE

def _arc_delays(lines, where):
    delays, arc = {}, None
    for line in lines:
        if match := ARC_LINE.match(line):
            arc = (match.group(1), match.group(2), match.group(3), match.group(4))
        elif (match := DELAY_LINE.match(line)) and arc is not None:
            delays[arc] = float(match.group(1))
            arc = None
    if not delays:
        raise ReportError(f"{where}: no arc delay")
    return delays


def _launch_ratio(block, arcs, corner, delay, where):
    path_corner, path_type, _ = _path_fields(block, where)
    if (path_corner, path_type) != (corner, delay):
        raise ReportError(f"{where}: path at {path_corner} {path_type}")
    launch = STARTPOINT_LINE.match(block[0]).group(1)

    for (from_pin, from_edge, to_pin, to_edge), raw in arcs.items():
        clock_point = output_point = None
        for line in block:
            if match := POINT_LINE.match(line):
                if match.group(4) == f"{launch}/{from_pin}" and match.group(3) == from_edge:
                    clock_point = match
                elif match.group(4) == f"{launch}/{to_pin}" and clock_point is not None:
                    output_point = match
                    break
        if output_point is None or output_point.group(3) != to_edge:
            continue
        if raw <= 0:
            raise ReportError(f"{where}: arc delay {raw} is not positive")
        return float(output_point.group(1)) / raw
    raise ReportError(f"{where}: the launch arc of {launch} is not in the path")


def _derate_section(lines, corner, delay, where):
    """Ratio of the launch arc's timed delay to its bare delay, for every path of a section."""
    start = next((index for index, line in enumerate(lines) if line.startswith("Startpoint:")), None)
    if start is None:
        raise ReportError(f"{where}: no path")
    arcs = _arc_delays(lines[:start], where)
    return [_launch_ratio(block, arcs, corner, delay, where) for block in _paths(lines[start:])]


def derates(source):
    """Late and early derates in percent, each from a path arc against its bare delay.

    A section may hold one path for each path group that the launch register starts. The
    smallest derate of a section is taken.
    """
    lines = _text(source).splitlines()
    starts = [index for index, line in enumerate(lines) if SCENE_LINE.match(line)]
    if not starts:
        raise ReportError(f"{source}: no scene section")
    ratios = {}
    for number, start in enumerate(starts):
        stop = starts[number + 1] if number + 1 < len(starts) else len(lines)
        corner, delay = SCENE_LINE.match(lines[start]).groups()
        where = f"{source} ({corner} {delay})"
        ratios[delay] = _derate_section(lines[start + 1:stop], corner, delay, where)
    if set(ratios) != {"max", "min"}:
        raise ReportError(f"{source}: needs one max and one min section, has {sorted(ratios)}")
    late = (min(ratios["max"]) - 1.0) * 100.0
    early = (1.0 - max(ratios["min"])) * 100.0
    return {"late_pct": late, "early_pct": early, "derate_pct": min(late, early)}


# ROUTING

def route_violations(route_log, final_log):
    """Detailed-routing DRC count at the router's last pass, and antenna nets of the final design."""
    drc = [int(value) for value in ROUTE_LINE.findall(_text(route_log))]
    if not drc:
        raise ReportError(f"{route_log}: no violation count from the detailed router")
    final = _text(final_log)
    nets = [int(value) for value in ANTENNA_NET_LINE.findall(final)]
    pins = [int(value) for value in ANTENNA_PIN_LINE.findall(final)]
    if not nets or not pins:
        raise ReportError(f"{final_log}: no antenna check")
    return {"drc": drc[-1], "antenna_nets": nets[-1], "antenna_pins": pins[-1],
            "total": drc[-1] + nets[-1]}


# SIZE

def design_size(metrics_file):
    """Cell count and standard-cell area (um2) from the flow's final metrics."""
    try:
        metrics = json.loads(_text(metrics_file))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_file}: {error}") from None
    try:
        count = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__instance__area__stdcell"]
    except (KeyError, TypeError):
        raise ReportError(f"{metrics_file}: no final cell count or area") from None
    if not isinstance(count, (int, float)) or not isinstance(area, (int, float)):
        raise ReportError(f"{metrics_file}: cell count {count!r}, area {area!r}")
    return {"cells": int(count), "area_um2": float(area)}


def size_report(source):
    """Cells with and without fill, their areas and the core area, from the final report step."""
    values = {}
    for line in _text(source).splitlines():
        if not line.strip():
            continue
        match = SIZE_LINE.match(line.strip())
        if match is None or match.group(1) not in SIZE_KEYS:
            raise ReportError(f"{source}: unread line {line.strip()!r}")
        if match.group(1) in values:
            raise ReportError(f"{source}: {match.group(1)} twice")
        values[match.group(1)] = float(match.group(2))
    missing = [key for key in SIZE_KEYS if key not in values]
    if missing:
        raise ReportError(f"{source}: no {', '.join(missing)}")
    if values["cells"] <= 0 or values["cell_area_um2"] <= 0:
        raise ReportError(f"{source}: no cells")
    # Fill takes every free site, so a full core sums to the core area up to the 0.1 um2 rounding
    # of each of the three figures.
    if values["cell_area_um2"] + values["fill_area_um2"] > values["core_area_um2"] + 0.15:
        raise ReportError(f"{source}: cells and fill exceed the core area")
    for key in ("cells", "tap_cells", "fill_cells"):
        values[key] = int(values[key])
    values["cells_with_fill"] = values["cells"] + values["fill_cells"]
    return values


# CLOCK ARRIVAL

def clock_arrivals(source, corners):
    """Mean clock arrival at the registers (ns) of each clock at each corner."""
    arrivals = {}
    for line in _text(source).splitlines():
        if not line.strip():
            continue
        match = ARRIVAL_LINE.match(line.strip())
        if match is None:
            raise ReportError(f"{source}: unread line {line.strip()!r}")
        clock, corner, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in corners:
            raise ReportError(f"{source}: {clock} at unknown corner {corner}")
        if corner in arrivals.get(clock, {}):
            raise ReportError(f"{source}: {clock} twice at corner {corner}")
        if value <= 0:
            raise ReportError(f"{source}: {clock} arrives at {value} ns at {corner}, before its edge")
        arrivals.setdefault(clock, {})[corner] = value
    for clock, times in arrivals.items():
        missing = [corner for corner in corners if corner not in times]
        if missing:
            raise ReportError(f"{source}: no arrival of {clock} at corner {', '.join(missing)}")
    return arrivals


# RUN TIME

def step_times(log_folder):
    """Wall and CPU seconds of each flow step, from the time line that closes the step's log."""
    folder = Path(log_folder)
    if not folder.is_dir():
        raise ReportError(f"{folder}: no log folder")
    steps = {}
    for log in sorted(folder.glob("*.log")):
        lines = STEP_TIME_LINE.findall(log.read_text(errors="replace"))
        if not lines:
            continue
        if len(lines) > 1:
            raise ReportError(f"{log}: {len(lines)} time lines")
        hours, minutes, seconds, user, system = lines[0]
        wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        steps[log.stem] = {"wall_s": wall, "cpu_s": float(user) + float(system)}
    if not steps:
        raise ReportError(f"{folder}: no step log with a time line")
    return steps
