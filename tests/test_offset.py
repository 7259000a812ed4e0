import math
import pathlib

import numpy as np
import pytest

from murva import offset

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = offset.STROBE_PERIOD
VDD = 1.8
FIRST = 0.5e-9
STEP = 2e-3          # pad step from one decision to the next
SPLIT = 20e-3        # the fall slicer's edges see the pad this much higher than the rise slicer's


# SYNTHETIC RECORD
def trapezoid(time, starts, width, edge, low, high):
    """Pulses that rise at starts with linear edges, high for width."""
    values = np.full_like(time, low)
    for start in starts:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        values = np.maximum(values, low + (high - low) * (rise - fall))
    return values


def record(rise, fall, count=10, low=1.59, invert=False):
    """Time and the seven vectors of a ramp record whose slicers flip at rise and fall.

    The pad is held at a level around each clock edge, rise edges at low + k * STEP and
    fall edges SPLIT above that, so a slicer read on the other's edge is 20 mV off. Each
    output holds its decision for one period from just after the clk_b rise that follows its
    own edge: half a period after a clk rise, and a whole period after a clk_b rise.
    """
    time = np.arange(0, FIRST + (count + 3) * PERIOD, 5e-12)
    clk_edges = FIRST + np.arange(count + 3) * PERIOD
    clk_b_edges = clk_edges + PERIOD / 2
    clk = trapezoid(time, clk_edges, PERIOD / 2 - 60e-12, 60e-12, 0, VDD)
    clk_b = trapezoid(time, clk_b_edges, PERIOD / 2 - 60e-12, 60e-12, 0, VDD)
    rise_levels = low + np.arange(count + 3) * STEP
    fall_levels = rise_levels + SPLIT
    # pad: level k around clk edge k, level k + SPLIT around clk_b edge k, 100 ps moves between
    points = []
    for k in range(count + 3):
        points += [(clk_edges[k] - 0.2e-9, rise_levels[k]), (clk_edges[k] + 0.2e-9, rise_levels[k]),
                   (clk_b_edges[k] - 0.2e-9, fall_levels[k]), (clk_b_edges[k] + 0.2e-9, fall_levels[k])]
    pad = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    outputs = []
    for edges, levels, threshold, delay in ((clk_edges, rise_levels, rise, PERIOD / 2 + 100e-12),
                                            (clk_b_edges, fall_levels, fall, PERIOD + 80e-12)):
        decided = (levels > threshold) != invert
        starts = [edge + delay for edge, bit in zip(edges, decided) if bit]
        outputs.append(trapezoid(time, starts, PERIOD - 50e-12, 50e-12, 0, VDD))
    vref = np.full_like(time, 1.6)
    return time, [pad, clk, clk_b, outputs[0], outputs[1], vref, vref - 0.004]


def write_record(path, time, vectors, names=offset.VECTORS):
    rows = ["time " + " ".join(names)]
    rows += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack([time] + list(vectors))]
    path.write_text("\n".join(rows) + "\n")


def window(count=10):
    return FIRST - 0.1e-9, FIRST + (count - 1) * PERIOD + 0.1e-9


# THRESHOLD FROM A RECORD
def test_record_gives_each_slicer_its_own_threshold(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, *record(rise=1.6031, fall=1.6149))
    (rise, fall), vref = offset.read_record(path, VDD, *window())
    assert offset.flip_level(*rise).level_v == pytest.approx(1.603, abs=0.5e-3)
    assert offset.flip_level(*fall).level_v == pytest.approx(1.615, abs=0.5e-3)
    assert len(rise[0]) == 10
    assert vref == pytest.approx([1.6, 1.596])


def test_record_with_fall_below_rise(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, *record(rise=1.6069, fall=1.6131))
    (rise, fall), _ = offset.read_record(path, VDD, *window())
    assert offset.flip_level(*rise).level_v == pytest.approx(1.607, abs=0.5e-3)
    assert offset.flip_level(*fall).level_v == pytest.approx(1.613, abs=0.5e-3)


def test_decisions_follow_their_own_clock():
    time, vectors = record(rise=1.6031, fall=1.6149)
    pad, clk, clk_b, q_r, q_f = ((time, values) for values in vectors[:5])
    start, stop = window()
    levels, bits = offset.decisions(pad, clk, q_r, VDD, start, stop, offset.RISE_LATENCY)
    assert levels == pytest.approx(1.59 + np.arange(10) * STEP)
    assert list(bits) == [0] * 7 + [1] * 3
    levels, bits = offset.decisions(pad, clk_b, q_f, VDD, start, stop, offset.FALL_LATENCY)
    assert levels == pytest.approx(1.61 + np.arange(9) * STEP)
    assert list(bits) == [0] * 3 + [1] * 6
    # the fall output read on the rise clock puts the fall flip 18 mV low
    levels, bits = offset.decisions(pad, clk, q_f, VDD, start, stop, offset.FALL_LATENCY)
    assert offset.flip_level(levels, bits).level_v == pytest.approx(1.597, abs=0.5e-3)


def test_output_read_a_period_late_is_a_step_low():
    time, vectors = record(rise=1.6031, fall=1.6149)
    pad, clk, _, q_r, _ = ((time, values) for values in vectors[:5])
    levels, bits = offset.decisions(pad, clk, q_r, VDD, *window(), latency=2 * PERIOD)
    assert offset.flip_level(levels, bits).level_v == pytest.approx(1.601, abs=0.5e-3)


def test_fall_output_read_after_one_latch_is_a_step_high():
    time, vectors = record(rise=1.6031, fall=1.6149)
    pad, _, clk_b, _, q_f = ((time, values) for values in vectors[:5])
    levels, bits = offset.decisions(pad, clk_b, q_f, VDD, *window(), latency=PERIOD)
    assert offset.flip_level(levels, bits).level_v == pytest.approx(1.617, abs=0.5e-3)


def test_inverted_output_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, *record(rise=1.6031, fall=1.6149, invert=True))
    (rise, _), _ = offset.read_record(path, VDD, *window())
    with pytest.raises(ValueError, match="inverted"):
        offset.flip_level(*rise)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        offset.read_record(tmp_path / "none.txt", VDD, *window())


def test_record_without_the_fall_output_fails(tmp_path):
    time, vectors = record(rise=1.6031, fall=1.6149)
    names = list(offset.VECTORS)
    del names[4], vectors[4]
    path = tmp_path / "record.txt"
    write_record(path, time, vectors, names)
    with pytest.raises(ValueError, match="q_f"):
        offset.read_record(path, VDD, *window())


def test_record_cut_short_fails(tmp_path):
    time, vectors = record(rise=1.6031, fall=1.6149)
    keep = time < FIRST + 9.2 * PERIOD
    path = tmp_path / "record.txt"
    write_record(path, time[keep], [values[keep] for values in vectors])
    with pytest.raises(ValueError, match="covers"):
        offset.read_record(path, VDD, *window())


@pytest.mark.parametrize("name", ["offset_record_text.txt", "offset_record_nan.txt", "offset_record_ragged.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(ValueError):
        offset.read_record(CASES / name, VDD, 0.0, 1e-9)


# FLIP LEVEL
def test_flip_level_between_last_zero_and_first_one():
    levels = 1.59 + np.arange(20) * 1e-3
    bits = (levels > 1.6004).astype(int)
    result = offset.flip_level(levels, bits)
    assert result.level_v == pytest.approx(1.6005, abs=1e-9)
    assert result.band_v == 0.0
    assert result.decisions == 20


def test_flip_level_does_not_depend_on_order():
    levels = 1.59 + np.arange(20) * 1e-3
    bits = (levels > 1.6004).astype(int)
    order = np.random.default_rng(3).permutation(20)
    assert offset.flip_level(levels[order], bits[order]).level_v == pytest.approx(1.6005, abs=1e-9)


def test_flip_level_takes_the_middle_of_a_mixed_band():
    levels = 1.59 + np.arange(20) * 1e-3
    bits = (levels > 1.6004).astype(int)
    bits[9] = 1        # a stray 1 at 1.599 V
    result = offset.flip_level(levels, bits)
    assert result.level_v == pytest.approx(1.6, abs=0.51e-3)
    assert result.band_v == pytest.approx(1e-3)


def test_flip_level_refuses_a_wide_band():
    levels = 1.59 + np.arange(20) * 1e-3
    bits = (levels > 1.6004).astype(int)
    bits[4] = 1
    with pytest.raises(ValueError, match="mixed"):
        offset.flip_level(levels, bits)


@pytest.mark.parametrize("value, above", [(0, True), (1, False)])
def test_flip_outside_the_ramp_says_which_side(value, above):
    levels = 1.59 + np.arange(20) * 1e-3
    with pytest.raises(offset.OutsideRamp) as outside:
        offset.flip_level(levels, np.full(20, value))
    assert outside.value.above is above


@pytest.mark.parametrize("levels, bits", [
    ([1.6, 1.601, 1.602], [0, 1, 1]),
    ([1.6, 1.601, math.nan, 1.603], [0, 0, 1, 1]),
    ([1.6, 1.601, 1.602, 1.603], [0, 0, 2, 1]),
    ([1.6, 1.601, 1.602, 1.603], [0, 1]),
])
def test_flip_level_refuses_bad_input(levels, bits):
    with pytest.raises(ValueError):
        offset.flip_level(levels, bits)


# WORST SLICER
def test_worst_distance_rise_worse():
    worst, signed = offset.worst_distance([1.6070, 1.5980], [1.6000, 1.6010])
    assert worst == pytest.approx(7.0e-3)
    assert signed == pytest.approx([7.0e-3, -3.0e-3])


def test_worst_distance_fall_worse_and_below():
    worst, signed = offset.worst_distance([1.6020, 1.5890], [1.6000, 1.6010])
    assert worst == pytest.approx(12.0e-3)
    assert signed == pytest.approx([2.0e-3, -12.0e-3])


def test_worst_distance_refuses_a_missing_slicer():
    with pytest.raises(ValueError):
        offset.worst_distance([1.6], [1.6, 1.6])
    with pytest.raises(ValueError):
        offset.worst_distance([1.6, math.nan], [1.6, 1.6])


# MODEL EYE CENTRE
TAPS = 1.78 - 0.004 * np.arange(128)


def well(centre, half_width):
    """Error rates that pass (below 1e-3) exactly within half_width of centre, log-linear at the ends."""
    distance = np.abs(TAPS - centre) - half_width
    return 10.0 ** np.clip(-3 + distance / 1e-3, -30, 0)


def test_window_centre_between_taps():
    centre = offset.window_centre(TAPS, well(1.6113, 0.0405), 0.0, 1e-3)
    assert centre == pytest.approx(1.6113, abs=0.1e-3)


def test_window_centre_adds_the_offset():
    # a slicer 15 mV high sees the window 15 mV lower in tap voltage, and the pad centre stays
    centre = offset.window_centre(TAPS, well(1.6113 - 0.015, 0.0405), 0.015, 1e-3)
    assert centre == pytest.approx(1.6113, abs=0.1e-3)


def test_window_centre_refuses_a_closed_eye_and_a_range_end():
    with pytest.raises(ValueError, match="closed"):
        offset.window_centre(TAPS, np.full(128, 0.5), 0.0, 1e-3)
    with pytest.raises(ValueError, match="end"):
        offset.window_centre(TAPS, well(1.77, 0.02), 0.0, 1e-3)
    with pytest.raises(ValueError):
        offset.window_centre(TAPS, well(1.6, 0.04)[:-1], 0.0, 1e-3)


# RAMP SEARCH
def test_search_moves_each_slicer_to_its_own_ramp(monkeypatch):
    flips = (1.6155, 1.5905)     # rise above the first ramp, fall below it
    runs = []

    def fake_ramp(session, setup, codes, ramp, name):
        runs.append((ramp.low_v, ramp.high_v))
        levels = np.linspace(ramp.low_v, ramp.high_v, ramp.count)
        return [(levels, (levels > flip).astype(int)) for flip in flips], [1.6, 1.6]

    monkeypatch.setattr(offset, "ramp_run", fake_ramp)
    found, vref, ramps = offset.find_thresholds(None, {}, (45, 45), 1.6, 0.006, 25, "search")
    assert ramps == 3
    assert runs == [pytest.approx(pair) for pair in ((1.594, 1.606), (1.606, 1.618), (1.582, 1.594))]
    assert [result.level_v for result in found] == pytest.approx(flips, abs=0.26e-3)


def test_search_centres_on_the_meeting_edge_after_a_reversal(monkeypatch):
    # The fall slicer flips at 1.5998 V on a centred ramp, but reads all ones on a ramp that
    # starts 0.8 mV below that and all zeros on one that ends 0.8 mV above it.
    runs = []

    def fake_ramp(session, setup, codes, ramp, name):
        runs.append((ramp.low_v, ramp.high_v))
        levels = np.linspace(ramp.low_v, ramp.high_v, ramp.count)
        if ramp.low_v > 1.599:
            fall = 1.598
        elif ramp.high_v < 1.601:
            fall = 1.6015
        else:
            fall = 1.5998
        return [(levels, (levels > 1.6025).astype(int)), (levels, (levels > fall).astype(int))], [1.6, 1.6]

    monkeypatch.setattr(offset, "ramp_run", fake_ramp)
    found, vref, ramps = offset.find_thresholds(None, {}, (45, 45), 1.6052, 0.006, 25, "search")
    assert ramps == 3
    assert runs == [pytest.approx(pair) for pair in ((1.5992, 1.6112), (1.5872, 1.5992), (1.5932, 1.6052))]
    assert [result.level_v for result in found] == pytest.approx((1.6025, 1.5998), abs=0.26e-3)


def test_search_gives_up_when_no_ramp_flips(monkeypatch):
    def fake_ramp(session, setup, codes, ramp, name):
        levels = np.linspace(ramp.low_v, ramp.high_v, ramp.count)
        return [(levels, np.zeros(ramp.count, dtype=int))] * 2, [1.6, 1.6]

    monkeypatch.setattr(offset, "ramp_run", fake_ramp)
    with pytest.raises(Exception, match="no flip"):
        offset.find_thresholds(None, {}, (45, 45), 1.6, 0.006, 25, "search")


# TRAINING ON THE MODEL
def test_training_lowers_vref_for_a_slicer_that_reads_high():
    level = offset.train("tt", [0.0, 0.0])
    skewed = offset.train("tt", [0.016, -0.008])
    # codes count down from VDDQ - 20 mV in 4 mV steps
    assert skewed.codes[0] - level.codes[0] == pytest.approx(4, abs=1)
    assert skewed.codes[1] - level.codes[1] == pytest.approx(-2, abs=1)
    # the eye centre at the pad belongs to the channel, not to the slicer
    assert skewed.centres == pytest.approx(level.centres, abs=0.5e-3)
