import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("compare", ROOT / "benches/crossed/compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)


LOG = """dividers ss_cold: divider_phase_errors=0, clk_to_q_ps=181.72, ck800_duty_error_pct=1.2557
Not a sign-off. Schematic of clock_input; runs in build/signoff/crossed.sim.dividers/spec
"""


def test_parse_log_reads_every_figure():
    bench, corner, figures = compare.parse_log(LOG)
    assert (bench, corner) == ("dividers", "ss_cold")
    assert figures == {"divider_phase_errors": 0, "clk_to_q_ps": 181.72, "ck800_duty_error_pct": 1.2557}


def test_parse_log_fails_on_empty_and_garbled_input():
    with pytest.raises(ValueError):
        compare.parse_log("")
    with pytest.raises(ValueError):
        compare.parse_log("dividers ss_cold: clk_to_q_ps=nonsense ps, x")


def test_judge_both_bounds_and_nan():
    assert compare.judge(1.9, None, 2) == "met"
    assert compare.judge(4.0, None, 2) == "missed"
    assert compare.judge(0.5, 1, None) == "missed"
    assert compare.judge(151, 80, 150) == "missed"
    assert compare.judge(79, 80, 150) == "missed"
    assert compare.judge(float("nan"), None, 2) == "missed"


def test_compare_marks_missed_missing_and_crashed_runs():
    limits = {"bench.a": (None, 2, "row_a"), "bench.b": (10, None, "row_b")}
    runs = [
        ("bench", "ss_cold", {"a": 1.0, "b": 5.0, "c": 3.0}, "cmd1"),
        ("bench", "ff_hot_low", {"b": 20.0, "a": 3.0}, "cmd2"),
        ("bench", "ss_rc_low", {"a": 1.0}, "cmd3"),
        ("bench", "ff_rc_high", None, "cmd4"),
    ]
    rows = compare.compare(runs, limits)
    results = {(row[1], row[2]): row[7] for row in rows}
    assert results[("ss_cold", "a")] == "met"
    assert results[("ss_cold", "b")] == "missed"
    assert results[("ss_cold", "c")] == "printed"
    assert results[("ff_hot_low", "a")] == "missed"
    assert results[("ff_hot_low", "b")] == "met"
    assert results[("ss_rc_low", "b")] == "missing"
    assert results[("ff_rc_high", "")] == "failed to run"


def test_limits_come_from_every_corner_rows_only():
    limits = compare.every_corner_limits()
    assert limits["swing.swing_error_pct"][1] == 8
    assert "serializer_timing.ui_error_pct" in limits
    assert "pad_cap.pad_cap_ff" not in limits


def test_kept_rows_drop_the_benches_run_again(tmp_path):
    results = tmp_path / "results.csv"
    results.write_text("bench,corner,figure,value,min,max,limit,result,run\n"
                       "dividers,ss_cold,clk_to_q_ps,181.72,,,,printed,cmd\n"
                       "swing,ss_cold,swing_error_pct,3.68,,8,swing,met,cmd\n")
    rows = compare.kept_rows(results, {"dividers"})
    assert [row[0] for row in rows] == ["swing"]
    assert compare.kept_rows(results, {"swing"})[0][3] == "181.72"


def test_kept_rows_refuse_a_file_that_is_not_results(tmp_path):
    other = tmp_path / "other.csv"
    other.write_text("name,value\na,1\n")
    with pytest.raises(ValueError):
        compare.kept_rows(other, set())
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(ValueError):
        compare.kept_rows(empty, set())
