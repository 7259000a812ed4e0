from pathlib import Path

import pytest

from murva.flow_report import (ReportError, clock_arrivals, derates, design_size, route_violations,
                               size_report, step_times, worst_slacks)

CASES = Path(__file__).parent / "cases" / "flow"
CORNERS = ("slow", "fast")


# WORST SLACK

@pytest.mark.parametrize("name", ["setup_slow_first.rpt", "setup_fast_first.rpt"])
def test_setup_worst_at_each_corner(name):
    worst = worst_slacks(CASES / name, "max", CORNERS)
    assert worst == {"slow": pytest.approx(-0.1180), "fast": pytest.approx(0.8030)}


def test_hold_negative_slack_keeps_its_sign():
    worst = worst_slacks(CASES / "hold_negative_fast.rpt", "min", CORNERS)
    assert worst["fast"] == pytest.approx(-0.0213)
    assert worst["slow"] == pytest.approx(0.1250)


def test_setup_report_is_not_a_hold_report():
    with pytest.raises(ReportError, match="max path in a min report"):
        worst_slacks(CASES / "setup_slow_first.rpt", "min", CORNERS)


@pytest.mark.parametrize("name, message", [
    ("setup_slow_only.rpt", "no path at corner fast"),
    ("setup_garbled_slack.rpt", "6 paths but 5 slack lines"),
    ("setup_no_corner.rpt", "lacks its corner"),
    ("setup_sign_mismatch.rpt", "marked VIOLATED"),
    ("absent.rpt", "no such report"),
])
def test_bad_timing_report_raises(name, message):
    with pytest.raises(ReportError, match=message):
        worst_slacks(CASES / name, "max", CORNERS)


def test_empty_timing_report_raises(tmp_path):
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(ReportError, match="empty"):
        worst_slacks(tmp_path / "empty.rpt", "max", CORNERS)


# DERATE

@pytest.mark.parametrize("name", ["derate_slow_first.rpt", "derate_fast_first.rpt"])
def test_derate_from_launch_arc(name):
    result = derates(CASES / name)
    assert result["late_pct"] == pytest.approx(5.0, abs=1e-6)
    assert result["early_pct"] == pytest.approx(5.0, abs=1e-6)
    assert result["derate_pct"] == pytest.approx(5.0, abs=1e-6)


def test_derate_of_ten_percent():
    assert derates(CASES / "derate_ten_pct.rpt")["derate_pct"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("name", ["derate_two_groups.rpt", "derate_two_groups_swapped.rpt"])
def test_smallest_derate_of_several_paths(name):
    result = derates(CASES / name)
    assert result["late_pct"] == pytest.approx(4.0, abs=1e-6)
    assert result["early_pct"] == pytest.approx(4.0, abs=1e-6)


def test_no_derate_reads_zero():
    assert derates(CASES / "derate_none.rpt")["derate_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("derate_max_only.rpt", "one max and one min"),
    ("derate_no_launch_arc.rpt", "launch arc"),
    ("setup_slow_first.rpt", "no scene section"),
    ("absent.rpt", "no such report"),
])
def test_bad_derate_report_raises(name, message):
    with pytest.raises(ReportError, match=message):
        derates(CASES / name)


# ROUTING

def test_route_violations_take_last_pass_and_antenna_nets():
    result = route_violations(CASES / "route.log", CASES / "final.log")
    assert result == {"drc": 3, "antenna_nets": 2, "antenna_pins": 5, "total": 5}


def test_clean_antenna_check():
    assert route_violations(CASES / "route.log", CASES / "final_clean.log")["total"] == 3


@pytest.mark.parametrize("route, final, message", [
    ("route_no_count.log", "final.log", "no violation count"),
    ("route.log", "route.log", "no antenna check"),
    ("absent.log", "final.log", "no such report"),
])
def test_bad_route_logs_raise(route, final, message):
    with pytest.raises(ReportError, match=message):
        route_violations(CASES / route, CASES / final)


# SIZE

def test_design_size():
    assert design_size(CASES / "metrics.json") == {"cells": 31254, "area_um2": 301234.5}


def test_cut_metrics_raise():
    with pytest.raises(ReportError):
        design_size(CASES / "metrics_cut.json")


def test_size_report():
    size = size_report(CASES / "size.rpt")
    assert size["cells"] == 24012 and size["fill_cells"] == 14250 and size["tap_cells"] == 6120
    assert size["cells_with_fill"] == 38262
    assert size["cell_area_um2"] == pytest.approx(262345.5)
    assert size["core_area_um2"] == pytest.approx(640000.0)


def test_full_core_size_report():
    size = size_report(CASES / "size_full.rpt")
    assert size["cell_area_um2"] + size["fill_area_um2"] > size["core_area_um2"]


@pytest.mark.parametrize("name, message", [
    ("size_no_core.rpt", "no core_area_um2"),
    ("size_garbled.rpt", "unread line"),
    ("size_overfull.rpt", "exceed the core area"),
    ("size_over_rounding.rpt", "exceed the core area"),
    ("metrics.json", "unread line"),
    ("absent.rpt", "no such report"),
])
def test_bad_size_report_raises(name, message):
    with pytest.raises(ReportError, match=message):
        size_report(CASES / name)


# CLOCK ARRIVAL

def test_clock_arrivals():
    arrivals = clock_arrivals(CASES / "clock_arrival.rpt", CORNERS)
    assert arrivals["ck100"] == {"slow": pytest.approx(3.0125), "fast": pytest.approx(1.1042)}
    assert arrivals["s4_clk"] == {"slow": pytest.approx(1.9530), "fast": pytest.approx(0.7316)}
    assert set(arrivals) == {"ck100", "ck200", "s4_clk"}


def test_clock_arrivals_in_either_order():
    arrivals = clock_arrivals(CASES / "clock_arrival_fast_first.rpt", CORNERS)
    assert arrivals == {"ck100": {"slow": pytest.approx(3.0125), "fast": pytest.approx(1.1042)}}


@pytest.mark.parametrize("name, message", [
    ("clock_arrival_no_fast.rpt", "no arrival of ck200 at corner fast"),
    ("clock_arrival_twice.rpt", "ck100 twice at corner slow"),
    ("clock_arrival_garbled.rpt", "unread line"),
    ("clock_arrival_ideal.rpt", "before its edge"),
    ("absent.rpt", "no such report"),
])
def test_bad_clock_arrival_report_raises(name, message):
    with pytest.raises(ReportError, match=message):
        clock_arrivals(CASES / name, CORNERS)


# RUN TIME

def test_step_times():
    steps = step_times(CASES / "steps")
    assert set(steps) == {"1_2_yosys", "3_3_place_gp", "5_2_route"}
    assert steps["1_2_yosys"] == {"wall_s": pytest.approx(4.58), "cpu_s": pytest.approx(4.48)}
    assert steps["3_3_place_gp"] == {"wall_s": pytest.approx(750.0), "cpu_s": pytest.approx(1320.0)}
    assert steps["5_2_route"] == {"wall_s": pytest.approx(3723.5), "cpu_s": pytest.approx(7013.0)}


@pytest.mark.parametrize("name, message", [
    ("steps_twice", "2 time lines"),
    ("steps_none", "no step log"),
    ("absent", "no log folder"),
])
def test_bad_step_logs_raise(name, message):
    with pytest.raises(ReportError, match=message):
        step_times(CASES / name)
