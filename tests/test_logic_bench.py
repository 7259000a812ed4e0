import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import area  # noqa: E402
import run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic"

IDLE = {"cal_en": 0, "cal_clk": 0, "cal_idle": 1, "train_idle": 1, "align_idle": 1, "scan_idle": 1, "strobe_idle": 1,
        "counting": 0, "scan_counting": 0, "scan_override": 0, "abort": 0, "scan_active": 0}
FLAGS = dict.fromkeys(["reset_timeout", "cal_timeout", "train_timeout", "align_timeout", "cal_fail", "coarse_fail",
                       "delay_window_end", "vref_window_end", "final_fail", "align_fail", "align_skew",
                       "fifo_fault"], 0)
GOOD = {"flags": FLAGS, "step": 5, "expected_calibration": {"drive_code": 44, "cal_fail": 0}, "drive_code": 44,
        "dq_trained_mask": 0xFF, "trained_rates": [1e-300] * 16, "loopback_latency": 9, "fifo_status": 0,
        "word_delay": [6] * 8}


def stopped(name, **change):
    view = dict(IDLE, step=6, flags=[run.TIMEOUT_FLAGS[name]], error=1, trained=0)
    view.update(change)
    return view


# RESTARTS
@pytest.mark.parametrize("name", ["reset", "cal", "train", "align"])
def test_clean_time_out_and_restart_pass(name):
    assert run.judge_restart(name, {"stopped": stopped(name), "restarted": GOOD}) == []


@pytest.mark.parametrize("change", [{"cal_en": 1}, {"train_idle": 0}, {"abort": 1}, {"counting": 1},
                                    {"flags": ["cal_timeout", "cal_fail"]}, {"flags": []}, {"step": 5},
                                    {"error": 0}, {"trained": 1}])
def test_a_step_left_running_or_a_wrong_flag_is_a_miss(change):
    assert run.judge_restart("cal", {"stopped": stopped("cal", **change), "restarted": GOOD})


def test_a_restart_that_takes_an_old_result_is_a_miss():
    for change in ({"drive_code": 45}, {"step": 6}, {"dq_trained_mask": 0x7F}, {"loopback_latency": None}):
        assert run.judge_restart("train", {"stopped": stopped("train"), "restarted": dict(GOOD, **change)})


def test_scan_link_needs_the_scan_released():
    view = dict(IDLE, step=1)
    assert run.judge_restart("scan", {"stopped": view, "restarted": GOOD}) == []
    assert run.judge_restart("scan", {"stopped": dict(view, scan_active=1), "restarted": GOOD})
    assert run.judge_restart("scan", {"stopped": dict(view, scan_override=1), "restarted": GOOD})


# STROBE/4 PHASE
def phases(**change):
    restarts = []
    for phase in run.PHASES_PS:
        for slip in (0, 1):
            outcome = {"phase_ps": phase, "slip": slip, "step": 5, "flags": [], "fifo_status": 0,
                       "word_delay": [6 + slip] * 8, "loopback_latency": 9 + slip}
            restarts.append(outcome)
    restarts[3].update(change)
    return dict(GOOD, restarts=restarts)


def test_phase_sweep_known_answer():
    assert run.judge_phases(phases()) == []


@pytest.mark.parametrize("change", [{"step": 6}, {"flags": ["align_skew"]}, {"fifo_status": 2},
                                    {"loopback_latency": None}, {"loopback_latency": 11},
                                    {"word_delay": [7] * 7 + [8]}])
def test_phase_sweep_misses(change):
    assert len(run.judge_phases(phases(**change))) == 1


def test_phase_sweep_needs_every_restart():
    result = phases()
    result["restarts"] = result["restarts"][:-1]
    assert run.judge_phases(result)


# STROBE STOP
def stop(valid=None, **change):
    view = {"step": 6, "error": 1, "trained": 0, "rx_valid": 0, "flags": ["fifo_fault"], "fifo_status": 1}
    view.update(change)
    return {"stopped": view, "valid_after_stop": valid if valid is not None else [1] * 5 + [0] * 35}


def test_strobe_stop_known_answer():
    assert run.judge_stop(stop()) == []
    assert run.judge_stop(stop(fifo_status=3)) == []


@pytest.mark.parametrize("change", [{"flags": []}, {"error": 0}, {"rx_valid": 1}, {"step": 5}, {"fifo_status": 2}])
def test_strobe_stop_misses(change):
    assert run.judge_stop(stop(**change))


def test_strobe_stop_needs_rx_valid_low_in_time():
    late = [1] * (run.STOP_FLAG_CYCLES + 1) + [0] * 30
    assert run.judge_stop(stop(valid=late))
    assert run.judge_stop({"valid_after_stop": []}) == ["the byte did not reach mission before the stop"]


# LISTED MISSES
def test_listed_miss_is_printed_and_not_counted(monkeypatch, capsys):
    monkeypatch.setattr(run, "LISTED_MISSES", {"strobe_stop": "cause"})
    assert run.report("strobe_stop", ["late"], 2) == 2
    assert run.report("strobe_phase", ["late"], 2) == 3
    assert run.report("strobe_phase", [], 3) == 3
    out = capsys.readouterr().out
    assert "listed miss: strobe_stop: cause" in out and out.count("miss: strobe_phase: late") == 1


# AREA REPORT
def test_area_report_known_answer():
    summary = area.summarise(json.loads((CASES / "area_stat.json").read_text()))
    rows = {kind: row for kind, *row in summary["blocks"]}
    # two checkers of 10 cells each; the FIFO block holds a synchroniser of 2 cells
    assert rows["prbs_checker"][:2] == [2, 20] and rows["prbs_checker"][2] == pytest.approx(200.0)
    assert rows["deserializer"][:2] == [1, 32] and rows["deserializer"][2] == pytest.approx(400.0)
    assert rows["(top)"][:2] == [1, 8] and rows["(top)"][2] == pytest.approx(100.0)
    assert summary["cells"] == 60 and summary["area_um2"] == pytest.approx(700.0)
    assert [row[0] for row in summary["blocks"]] == ["deserializer", "prbs_checker", "(top)"]


@pytest.mark.parametrize("change", ["no_top", "no_area", "cells_text", "loop", "too_big"])
def test_area_report_garbled(change):
    stat = json.loads((CASES / "area_stat.json").read_text())
    broken = copy.deepcopy(stat)
    if change == "no_top":
        broken["modules"].pop("\\murva_byte")
    elif change == "no_area":
        broken["design"].pop("area")
    elif change == "cells_text":
        broken["modules"]["\\murva_byte"]["num_cells"] = "many"
    elif change == "loop":
        broken["modules"]["\\synchronizer$murva_byte.receive_words.start_sync"]["num_cells_by_type"] = {
            "deserializer$murva_byte.receive_words": 1}
    else:
        broken["design"]["area"] = 500.0
    with pytest.raises(area.AreaError):
        area.summarise(broken)
