import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from murva import strobe

PERIOD = strobe.PERIOD
ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("strobe_source_capture", ROOT / "benches" / "strobe_source" / "capture.py")
capture = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(capture)


# CAPTURED DQS
CASES = Path(__file__).resolve().parent / "cases"


def pad_wave(time, decay=0.0):
    """A settled DQS_T-like clock with smooth edges, plus a slow tail of the given amplitude."""
    phase = 2 * np.pi * (np.asarray(time) - strobe.FIRST_EDGE) / PERIOD
    return 0.2 + 0.2 * np.tanh(4 * np.sin(phase)) + 0.01 * np.exp(-np.asarray(time) / 1e-9) + decay * np.asarray(time) / 1e-9


def synthetic_capture(stop=20e-9, step=0.5e-12, decay=0.0):
    time = np.arange(0, stop + step / 2, step)
    wave = pad_wave(time, decay)
    return capture.Capture(time, {"v(dqs_t)": wave, "v(dqs_c)": 0.4 - wave}, capture.capture_start(stop))


def repeated(points_time, points_value, start, when):
    """The source's record with time folded onto its last period."""
    span = points_time[-1] - start
    folded = np.where(when > points_time[-1], start + np.mod(when - start, span), when)
    return np.interp(folded, points_time, points_value)


def test_repeated_period_reproduces_the_pad_crossings():
    record = synthetic_capture()
    points_time, points_value = capture.repeated_points(record.time, record.values["v(dqs_t)"], record.start)
    assert points_time[-1] == pytest.approx(record.start + PERIOD)
    assert points_value[-1] == points_value[np.searchsorted(points_time, record.start)]
    when = np.arange(0, 60e-9, 0.5e-12)
    expected = strobe.crossings(when, pad_wave(when) - 0.2, 0.0)
    found = strobe.crossings(when, repeated(points_time, points_value, record.start, when) - 0.2, 0.0)
    assert len(found) == len(expected) > 40
    assert np.abs(found - expected).max() < 0.01e-12


def test_repeat_starts_on_a_flat_part_of_the_last_full_period():
    start = capture.capture_start(capture.CAPTURE_STOP)
    assert start + PERIOD <= capture.CAPTURE_STOP
    assert start + 2 * PERIOD > capture.CAPTURE_STOP
    assert np.mod(start - strobe.FIRST_EDGE, PERIOD) == pytest.approx(capture.CAPTURE_PHASE)
    with pytest.raises(ValueError, match="fewer than two"):
        capture.capture_start(3e-9)


def test_settled_capture_passes_its_checks():
    record = capture.check_capture(synthetic_capture())
    assert capture.period_change(record.time, record.values["v(dqs_t)"], record.start + PERIOD) < 1e-6


def test_capture_whose_last_two_periods_differ_fails():
    with pytest.raises(ValueError, match="last two periods"):
        capture.check_capture(synthetic_capture(decay=40e-6))
    with pytest.raises(ValueError, match="last two divider cycles"):
        capture.check_capture(synthetic_capture(decay=1e-6))


def test_resampled_capture_follows_a_smooth_record():
    time = np.arange(0, 20e-9 + 5e-12, 10e-12)
    grid, values = capture.resampled(time, pad_wave(time))
    assert np.diff(grid).max() == pytest.approx(capture.CAPTURE_STEP)
    assert grid[-1] == time[-1]
    expected = strobe.crossings(grid, pad_wave(grid) - 0.2, 0.0)
    found = strobe.crossings(grid, values - 0.2, 0.0)
    assert np.abs(found - expected).max() < 0.05e-12


def test_coarse_capture_grid_fails():
    with pytest.raises(ValueError, match="linear interpolation moves a pad crossing"):
        capture.check_capture(synthetic_capture(step=10e-12))


def test_missing_or_garbled_capture_fails(tmp_path):
    with pytest.raises(ValueError, match="no DQS capture"):
        capture.read_capture(tmp_path / "capture.txt")
    with pytest.raises(ValueError, match="not a number"):
        capture.read_capture(CASES / "capture_garbled.txt")
    with pytest.raises(ValueError, match="no v\\(dqs_c\\)"):
        capture.read_capture(CASES / "capture_one_pad.txt")


def test_short_capture_fails(tmp_path):
    record = synthetic_capture(stop=20e-9, step=1e-12)
    path = tmp_path / "capture.txt"
    rows = np.column_stack([record.time, record.values["v(dqs_t)"], record.values["v(dqs_c)"]])
    path.write_text(" time v(dqs_t) v(dqs_c)\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))
    with pytest.raises(ValueError, match="before"):
        capture.read_capture(path)
    assert capture.read_capture(path, stop=20e-9).start == record.start


def test_capture_deck_holds_the_walk_deck_with_no_writes():
    body, control = capture.capture_deck(1.8, (28.0, 27.5))
    walk_body, walk_control = strobe.walk_deck(strobe.split_walk(strobe.walk_steps())[0], 1.8, (28.0, 27.5))
    assert "idqs_t" in body and "xchannel_c" in body and ".options klu" in body
    assert "pwl(0 0 9.5e-09 0" in body
    lines = [line for line in body.splitlines() if re.match(r"vsrx_(sel|wb|pol)", line)]
    assert len(lines) == 2 * strobe.SELECTORS + strobe.WEIGHTS + 1
    assert all(re.search(r"pwl\(\S+ \S+\)$", line) for line in lines)
    assert f"tran 1p {capture.CAPTURE_STOP:.5e} 0 10p" in control
    assert "wrdata capture.txt v(dqs_t) v(dqs_c)" in control
    assert walk_control.splitlines()[0].endswith(" 0 10p")


def test_captured_walk_deck_drives_the_far_end_pads():
    record = synthetic_capture()
    steps = strobe.split_walk(strobe.walk_steps())[0]
    body, control = strobe.walk_deck(steps, 1.8, (28.0, 27.5), dqs=capture.captured_sources(record))
    channel_body, channel_control = strobe.walk_deck(steps, 1.8, (28.0, 27.5))
    assert control == channel_control
    assert "idqs_t" not in body and "cdqs_t_near" not in body and "channel_line" not in body
    assert body.count(f"floor((time - {record.start:.12e}) / {PERIOD:.12e}))") == 2
    assert "bdqs_t dqs_t 0 v=pwl(" in body and "bdqs_c dqs_c 0 v=pwl(" in body
    pads = [line for line in body.splitlines() if line.startswith("+ ")]
    assert len(pads) > 1000 and sum(line.endswith(")") for line in pads) == 2
    kept = [line for line in channel_body.splitlines() if "dqs" not in line and "channel" not in line]
    assert all(line in body.splitlines() for line in kept)
