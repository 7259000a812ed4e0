import json

import numpy as np
import pytest

from murva import plot_scan, scan_map

DELAYS = [10, 11, 12, 13, 14]
LEVELS = [20, 21, 22, 23]
TRAINED = (12, 21)


def meta(**change):
    described = scan_map.describe("slow", 3, "fall", 1, TRAINED[0], TRAINED[1], 16, DELAYS, LEVELS, 12.5)
    described.update(change)
    return described


def known_errors():
    """Errors growing away from the trained point; (12, 21) and its neighbours pass."""
    errors = np.zeros((len(DELAYS), len(LEVELS)), dtype=int)
    for row, delay in enumerate(DELAYS):
        for column, level in enumerate(LEVELS):
            errors[row, column] = 4 * max(0, abs(delay - TRAINED[0]) + abs(level - TRAINED[1]) - 1)
    return errors


def points(errors, bits=128):
    return [[delay, level, bits, int(errors[row, column])] for row, delay in enumerate(DELAYS)
            for column, level in enumerate(LEVELS)]


def model_rates(errors):
    """The model's view of the known map: clean where it passes, hopeless where it fails."""
    return np.where(errors == 0, 1e-20, 0.5)


# FILES
def test_known_map_reads_back(tmp_path):
    errors = known_errors()
    scan_map.write(tmp_path, meta(), points(errors)[::-1])
    scan = scan_map.read(tmp_path)
    assert scan.errors.tolist() == errors.tolist()
    assert np.all(scan.bits == 128)
    assert scan.trained_index == (2, 1)
    assert scan.errors[scan.index(14, 23)] == 4 * 3
    assert scan.log_rate()[scan.index(10, 20)] == pytest.approx(np.log10(8 / 128))
    assert scan.log_rate()[scan.trained_index] == pytest.approx(np.log10(0.5 / 128))


def test_header_and_keys_are_exact(tmp_path):
    scan_map.write(tmp_path, meta(), points(known_errors()))
    assert (tmp_path / "margin_scan.csv").read_text().splitlines()[0] == "delay_code,vref_code,bits,errors"
    assert list(json.loads((tmp_path / "margin_scan.json").read_text()))[:len(scan_map.KEYS)] == scan_map.KEYS


def test_missing_point_fails(tmp_path):
    scan_map.write(tmp_path, meta(), points(known_errors())[:-1])
    with pytest.raises(scan_map.ScanMapError, match="missing"):
        scan_map.read(tmp_path)


def test_repeated_point_fails(tmp_path):
    listed = points(known_errors())
    scan_map.write(tmp_path, meta(), listed + [listed[3]])
    with pytest.raises(scan_map.ScanMapError, match="repeated"):
        scan_map.read(tmp_path)


@pytest.mark.parametrize("line", ["12,21,128", "12,21,128,x", "12,21,128,200", "99,21,128,0", "12,21,0,0"])
def test_garbled_row_fails(tmp_path, line):
    scan_map.write(tmp_path, meta(), points(known_errors()))
    path = tmp_path / "margin_scan.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(scan_map.ScanMapError):
        scan_map.read(tmp_path)


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"corner": "slow"})])
def test_garbled_description_fails(tmp_path, text):
    scan_map.write(tmp_path, meta(), points(known_errors()))
    (tmp_path / "margin_scan.json").write_text(text)
    with pytest.raises(scan_map.ScanMapError):
        scan_map.read(tmp_path)


@pytest.mark.parametrize("change", [{"edge": "both"}, {"delay_codes": [12, 11]}, {"trained_vref_code": 90},
                                    {"dq": -1}, {"vref_codes": []}])
def test_bad_description_fails(tmp_path, change):
    scan_map.write(tmp_path, meta(**change), points(known_errors()))
    with pytest.raises(scan_map.ScanMapError):
        scan_map.read(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(scan_map.ScanMapError):
        scan_map.read(tmp_path)
    scan_map.write(tmp_path, meta(), points(known_errors()))
    (tmp_path / "margin_scan.csv").unlink()
    with pytest.raises(scan_map.ScanMapError):
        scan_map.read(tmp_path)


def test_wrong_header_fails(tmp_path):
    scan_map.write(tmp_path, meta(), points(known_errors()))
    path = tmp_path / "margin_scan.csv"
    path.write_text(path.read_text().replace("delay_code,vref_code", "vref_code,delay_code", 1))
    with pytest.raises(scan_map.ScanMapError, match="header"):
        scan_map.read(tmp_path)


# JUDGEMENT
def judged(tmp_path, errors, rates=None):
    scan_map.write(tmp_path, meta(), points(errors))
    scan = scan_map.read(tmp_path)
    return scan_map.judge(scan, model_rates(errors) if rates is None else rates)


def test_known_map_is_judged_clean(tmp_path):
    misses, figures = judged(tmp_path, known_errors())
    assert misses == []
    # passing: (11,21) (12,20) (12,21) (12,22) (13,21)
    assert figures["pass_points"] == 5 and figures["trained_piece_points"] == 5 and figures["pass_pieces"] == 1
    assert figures["pass_delay_codes"] == 3 and figures["pass_vref_codes"] == 3
    assert figures["points"] == 20 and figures["model_window_points"] == 5


def test_failing_trained_point_is_a_miss(tmp_path):
    errors = known_errors()
    errors[2, 1] = 3
    misses, figures = judged(tmp_path, errors, model_rates(known_errors()))
    assert any("trained point" in miss for miss in misses)
    assert figures["pass_delay_codes"] == 0


def test_pass_where_the_model_fails_is_a_miss(tmp_path):
    errors = known_errors()
    rates = model_rates(errors)
    errors[4, 3] = 0
    misses, _ = judged(tmp_path, errors, rates)
    assert any("pass where" in miss for miss in misses)


def test_split_window_is_a_miss(tmp_path):
    """The model's window is wider than the piece through the trained point."""
    errors = known_errors()
    rates = model_rates(errors)
    rates[3, 3] = rates[4, 3] = 1e-20
    rates[3, 2] = 1e-20
    errors[4, 3] = 0
    misses, figures = judged(tmp_path, errors, rates)
    assert any("not in the passing piece" in miss for miss in misses)
    assert figures["pass_pieces"] == 2


def test_model_rates_must_match_the_scan(tmp_path):
    scan_map.write(tmp_path, meta(), points(known_errors()))
    scan = scan_map.read(tmp_path)
    with pytest.raises(scan_map.ScanMapError):
        scan_map.judge(scan, np.zeros((4, 5)))
    with pytest.raises(scan_map.ScanMapError):
        scan_map.judge(scan, np.full((5, 4), np.nan))


@pytest.mark.parametrize("flags, index, run", [([0, 1, 1, 1, 0], 2, (1, 3)), ([1, 1, 0, 1], 0, (0, 1)),
                                               ([1, 1, 0, 1], 3, (3, 3)), ([1, 0, 1], 1, None)])
def test_run_through(flags, index, run):
    assert scan_map.run_through(np.array(flags, dtype=bool), index) == run


def test_grid_rates_picks_codes_in_order():
    table = np.arange(40 * 128, dtype=float).reshape(40, 128)
    grid = scan_map.grid_rates(table, [3, 5], [7, 2])
    assert grid.tolist() == [[3 * 128 + 7, 3 * 128 + 2], [5 * 128 + 7, 5 * 128 + 2]]


def test_plot_needs_the_drive_code(tmp_path):
    scan_map.write(tmp_path, meta(), points(known_errors()))
    with pytest.raises(scan_map.ScanMapError):
        plot_scan.model_grid(scan_map.read(tmp_path))


def test_plot_is_small(tmp_path):
    errors = known_errors()
    scan_map.write(tmp_path, meta(), points(errors))
    scan = scan_map.read(tmp_path)
    output = tmp_path / "map.png"
    plot_scan.plot(scan, np.log10(model_rates(errors) + 1e-30), output)
    assert 0 < output.stat().st_size < 100_000


# BENCH PARTS
def load_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "logic" / "run.py"
    spec = importlib.util.spec_from_file_location("logic_run", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def part(delays, slicer=7, delay_code=12, trained_vref=21):
    """A scan part's result as the cocotb case saves it, every point passing."""
    scan = {"slicer": slicer, "dq": slicer // 2, "edge": slicer % 2, "words": 16, "delay_codes": delays,
            "vref_codes": [LEVELS[0], LEVELS[-1]], "trained_vref_code": trained_vref, "start_us": 400.0,
            "end_us": 410.0, "status": {"busy": 0, "done": 1, "refused": 0, "stalled": 0},
            "points": [[delay, level, 0] for delay in range(delays[0], delays[1] + 1) for level in LEVELS],
            "before_vref_lines": [1, 2],
            "after": {"step": 5, "polarity": 1, "delay_code": delay_code, "vref_lines": [1, 2], "flags": [],
                      "loopback_latency": 10}}
    return {"step": 5, "drive_code": 45, "delay_code": delay_code, "polarity": 1, "loopback_latency": 10,
            "scan": scan, "rules": {"writes": 10, "s2": 0, "r8": 0, "early_count": 0, "train_points": 929,
                                    "train_miscounts": 0, "scan_points": 100, "scan_miscounts": 0},
            "transmit": {"errors": 0, "dqs_errors": 0, "checked": {"7": 64, "15": 64}}}


def test_parts_merge_into_one_map(tmp_path):
    bench = load_bench()
    meta, merged = bench.merge_scan("slow", [part([10, 11]), part([12, 14])])
    assert meta["delay_codes"] == DELAYS and meta["vref_codes"] == LEVELS
    assert (meta["dq"], meta["edge"], meta["polarity"]) == (3, "fall", 1)
    assert meta["sim_time_us"] == pytest.approx(20.0) and meta["bits_per_point"] == 128
    assert len(merged) == 20 and merged[0] == [10, 20, 128, 0]
    scan_map.write(tmp_path, meta, merged)
    assert scan_map.read(tmp_path).trained_index == (2, 1)


def test_parts_that_trained_apart_raise():
    bench = load_bench()
    with pytest.raises(bench.training.TrainingError):
        bench.merge_scan("slow", [part([10, 11]), part([12, 14], delay_code=13)])
    with pytest.raises(bench.training.TrainingError):
        bench.merge_scan("slow", [part([10, 11]), part([12, 14], slicer=6)])


@pytest.mark.parametrize("path, value, words", [
    (("scan", "after", "delay_code"), 13, "delay code"), (("scan", "after", "step"), 6, "step 6"),
    (("scan", "after", "vref_lines"), [1, 3], "Vref lines"), (("scan", "after", "loopback_latency"), None, "latency"),
    (("scan", "status", "done"), 0, "status"), (("rules", "r8"), 1, "R8"), (("rules", "early_count"), 2, "early"),
    (("scan", "after", "flags"), ["align_timeout"], "flags"), (("rules", "scan_miscounts"), 1, "words"),
    (("rules", "train_miscounts"), 3, "words"), (("rules", "train_points"), 0, "words")])
def test_a_scan_part_that_breaks_a_rule_is_a_miss(path, value, words):
    bench = load_bench()
    result = part([10, 14])
    assert bench.judge_scan_part(result) == []
    target = result
    for key in path[:-1]:
        target = target[key]
    target[path[-1]] = value
    misses = bench.judge_scan_part(result)
    assert len(misses) == 1 and words in misses[0]
