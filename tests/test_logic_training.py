import numpy as np
import pytest

import link_double
from murva import strobe, training

GOOD = {"step": 5, "flags": {"cal_fail": 0, "coarse_fail": 0}, "dq_trained_mask": 0xFF, "drive_code": 45,
        "delay_code": 105, "polarity": 0, "vref_rise": [40] * 8, "vref_fall": [44] * 8}


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    return training.build(folder), folder


# ARGUMENTS
@pytest.mark.parametrize("params", [None, {"corner": "tt"}, "tt"])
def test_train_needs_params(tmp_path, params):
    with pytest.raises(TypeError):
        training.train(params, tmp_path)


@pytest.mark.parametrize("seed", [-1, 1.5, True, "1"])
def test_train_needs_an_integer_seed(tmp_path, seed):
    with pytest.raises(ValueError):
        training.train(link_double.stated("tt"), tmp_path, seed=seed)


@pytest.mark.parametrize("folder", [None, ""])
def test_train_needs_a_folder(folder):
    with pytest.raises(ValueError):
        training.train(link_double.stated("tt"), folder)


# OUTCOMES
@pytest.mark.parametrize("change", [{"flags": {"cal_fail": 1, "coarse_fail": 0}}, {"step": 6},
                                    {"dq_trained_mask": 0x7F}, {"flags": {"cal_fail": 0, "coarse_fail": 1}}])
def test_train_raises_on_a_flag_or_a_stop(tmp_path, monkeypatch, change):
    monkeypatch.setattr(training, "build", lambda folder: None)
    monkeypatch.setattr(training, "run_case", lambda runner, folder, case: dict(GOOD, **change))
    with pytest.raises(training.TrainingError):
        training.train(link_double.stated("tt"), tmp_path)


def test_train_returns_the_codes(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "build", lambda folder: None)
    monkeypatch.setattr(training, "run_case", lambda runner, folder, case: dict(GOOD))
    result = training.train(link_double.stated("tt"), tmp_path)
    assert result["drive_code"] == 45 and result["delay_code"] == 105 and result["cal_fail"] == 0
    assert result["vref_rise"] == [40] * 8 and result["trace"].endswith("trace.csv")


def test_run_case_without_a_result_raises(icarus):
    runner, folder = icarus
    with pytest.raises(training.TrainingError):
        training.run_case(runner, folder, {"name": "no_such", "corner": "tt"}, testcase="no_such_case")


# RTL ON ICARUS
def test_decoder_gives_strobe_controls_for_every_code(icarus):
    runner, folder = icarus
    result = training.run_case(runner, folder, {"name": "decoder"}, "decoder_case")
    assert result["codes"] >= strobe.CODES
    assert result["mismatch_count"] == 0
    assert result["rules"]["s2"] == 0 and result["rules"]["r8"] == 0 and result["rules"]["writes"] > strobe.CODES


def test_reset_leaves_no_unknown_output(icarus):
    runner, folder = icarus
    result = training.run_case(runner, folder, {"name": "reset"}, "reset_case")
    assert result["unknown_outputs"] == [] and result["outputs"] == 18


def test_training_finds_the_known_centre(icarus):
    """A rectangular eye from codes 60 to 150 and Vref centres known per slicer."""
    runner, folder = icarus
    result = training.run_case(runner, folder, {"name": "double", "corner": "tt", "model": "tests.link_double"})
    assert not any(result["flags"].values())
    assert result["drive_code"] == 44 and result["flips"] == [45, 43]      # mean threshold 44.5, to the lower
    assert result["window"] == list(link_double.DELAY_WINDOW)
    assert result["delay_code"] == sum(link_double.DELAY_WINDOW) // 2
    assert result["vref_rise"] == [centre[0] for centre in link_double.VREF_CENTRES]
    assert result["vref_fall"] == [centre[1] for centre in link_double.VREF_CENTRES]
    assert result["loopback_latency"] is not None


def test_scan_maps_the_known_corner_of_the_eye(icarus):
    """DQ 2's fall slicer passes at codes up to 150 and Vref codes 30 to 66 of the stand-in."""
    runner, folder = icarus
    case = {"name": "scan_double", "corner": "tt", "model": "tests.link_double", "slicer": 5, "words": 4,
            "delay_codes": [148, 152], "vref_codes": [64, 69], "early_start": True, "backward_start": True}
    result = training.run_case(runner, folder, case, "scan_case")
    assert result["early_status"] & 0x7 == 0x4
    scan = result["scan"]
    assert scan["status"] == {"busy": 0, "done": 1, "refused": 0, "stalled": 0}
    assert [point[:2] for point in scan["points"]] == [[delay, level] for delay in range(148, 153)
                                                       for level in range(64, 70)]
    failing = [point for point in scan["points"] if point[0] > 150 or point[1] > 66]
    assert [point for point in scan["points"] if point[2] == 0] == [
        [delay, level, 0] for delay in range(148, 151) for level in range(64, 67)]
    # half the 32 bits of a point are wrong outside the eye
    assert 12 * len(failing) < sum(point[2] for point in failing) < 20 * len(failing)
    assert scan["after"]["delay_code"] == result["delay_code"] and scan["after"]["step"] == 5
    assert scan["after"]["vref_lines"] == scan["before_vref_lines"]
    assert scan["after"]["loopback_latency"] == result["loopback_latency"]
    assert result["rules"]["s2"] == 0 and result["rules"]["r8"] == 0 and result["rules"]["early_count"] == 0
    assert scan["backward_status"] & 0x7 == 0x6


# TESTBENCH LINK
def link_run(icarus, name, **case):
    runner, folder = icarus
    result = training.run_case(runner, folder, dict(case, name=name, words=30), "link_case")
    sent = np.array(result["sent"])
    words = [(np.array(bits), count) for bits, count in result["received"]]
    return sent, words


def test_link_passes_the_delayed_stream(icarus):
    """After two stale words each word is the transmitted word of five ck200 edges earlier."""
    sent, words = link_run(icarus, "link_plain")
    assert all(np.array_equal(bits, sent[count - 5]) for bits, count in words[2:])
    assert sum(np.array_equal(bits, sent[count - 5]) for bits, count in words[:2]) == 0


def test_link_polarity_moves_one_bit(icarus):
    """At polarity 1 a word starts one bit later: seven bits of that word and one of the next."""
    sent, words = link_run(icarus, "link_polarity", polarity=1)
    for bits, count in words[2:]:
        assert np.array_equal(bits, np.concatenate([sent[count - 5], sent[count - 4]], axis=1)[:, 1:9])


def test_link_errors_stuck_and_late_lanes(icarus):
    """DQ 2's fall slicer always wrong (even positions), DQ 4's rise slicer wrong at 1/2, DQ 3 stuck
    low, DQ 5 a word late."""
    rates = np.zeros((8, 2))
    rates[2, 1] = 1.0
    rates[4, 0] = 0.5
    sent, words = link_run(icarus, "link_faults", rates=rates.tolist(), stuck_low=[3], late={"5": 2})
    flips = np.zeros(8)
    for bits, count in words[2:]:
        expected = sent[count - 5]
        assert np.array_equal(bits[2, 0::2], 1 - expected[2, 0::2]) and np.array_equal(bits[2, 1::2], expected[2, 1::2])
        assert not bits[3].any()
        assert np.array_equal(bits[5], sent[count - 7][5])
        assert np.array_equal(bits[4, 0::2], expected[4, 0::2])
        flips += bits[4] != expected[4]
        assert np.array_equal(bits[[0, 1, 6, 7]], expected[[0, 1, 6, 7]])
    assert 0.3 < flips[1::2].sum() / (4 * len(words[2:])) < 0.7


def test_rule_monitors_count_forced_violations(icarus):
    runner, folder = icarus
    counts = training.run_case(runner, folder, {"name": "rules"}, "rules_case")["counts"]
    assert counts == {"released": 1, "s2_after_weights": 1, "r8_after_even": 1, "r8_after_odd_at_zero": 1,
                      "r8_after_odd_loaded": 2}


def test_decoder_with_a_shorter_delay_line(tmp_path):
    """TAPS stays a parameter: a 14-tap build must decode every one of its 208 codes."""
    runner = training.build(tmp_path, taps=14)
    result = training.run_case(runner, tmp_path, {"name": "decoder"}, "decoder_case")
    assert result["taps"] == 14 and result["codes"] >= 13 * 16
    assert result["mismatch_count"] == 0 and result["rules"]["r8"] == 0


@pytest.mark.parametrize("taps", [2, 40, 14.0, True])
def test_build_needs_a_tap_count(tmp_path, taps):
    with pytest.raises(ValueError):
        training.build(tmp_path, taps=taps)
