import importlib.util
import math
import pathlib

import numpy as np
import pytest

from murva import offset

CASES = pathlib.Path(__file__).parent / "cases"
BENCH = pathlib.Path(__file__).parent.parent / "benches" / "offset.py"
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


def record(rise, fall, count=10, low=1.59, invert=False, creep=0.0, kick=0.0):
    """Time and the seven vectors of a ramp record whose slicers flip at rise and fall.

    The pad is held at a level around each clock edge, rise edges at low + k * STEP and
    fall edges SPLIT above that, so a slicer read on the other's edge is 20 mV off. Each
    output holds its decision for one period from just after the clk_b rise that follows its
    own edge: half a period after a clk rise, and a whole period after a clk_b rise. Vref
    starts at 1.6 V (rise) and 1.596 V (fall), falls by creep over the record, and jumps
    by kick for 300 ps from 10 ps after every clock edge of either phase.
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
    vref = 1.6 - creep * time / time[-1]
    vref += kick * trapezoid(time, np.sort(np.concatenate([clk_edges, clk_b_edges])) + 10e-12, 300e-12, 1e-12, 0, 1)
    return time, [pad, clk, clk_b, outputs[0], outputs[1], vref, vref - 0.004]


def vref_when(time, when, creep):
    """Vref of the rise slicer at a time, for a record of record(..., creep=creep)."""
    return 1.6 - creep * when / time[-1]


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
    rise, fall = offset.read_record(path, VDD, *window())
    assert offset.flip_level(rise.levels, rise.bits).level_v == pytest.approx(1.603, abs=0.5e-3)
    assert offset.flip_level(fall.levels, fall.bits).level_v == pytest.approx(1.615, abs=0.5e-3)
    assert len(rise.levels) == 10
    assert rise.vref == pytest.approx(np.full(10, 1.6))
    assert fall.vref == pytest.approx(np.full(9, 1.596))


def test_record_with_fall_below_rise(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, *record(rise=1.6069, fall=1.6131))
    rise, fall = offset.read_record(path, VDD, *window())
    assert offset.flip_level(rise.levels, rise.bits).level_v == pytest.approx(1.607, abs=0.5e-3)
    assert offset.flip_level(fall.levels, fall.bits).level_v == pytest.approx(1.613, abs=0.5e-3)


def test_decisions_follow_their_own_clock():
    time, vectors = record(rise=1.6031, fall=1.6149)
    pad, clk, clk_b, q_r, q_f, vref_r, vref_f = ((time, values) for values in vectors)
    start, stop = window()
    levels, bits, _ = offset.decisions(pad, vref_r, clk, q_r, VDD, start, stop, offset.RISE_LATENCY)
    assert levels == pytest.approx(1.59 + np.arange(10) * STEP)
    assert list(bits) == [0] * 7 + [1] * 3
    levels, bits, _ = offset.decisions(pad, vref_f, clk_b, q_f, VDD, start, stop, offset.FALL_LATENCY)
    assert levels == pytest.approx(1.61 + np.arange(9) * STEP)
    assert list(bits) == [0] * 3 + [1] * 6
    # the fall output read on the rise clock puts the fall flip 18 mV low
    levels, bits, _ = offset.decisions(pad, vref_f, clk, q_f, VDD, start, stop, offset.FALL_LATENCY)
    assert offset.flip_level(levels, bits).level_v == pytest.approx(1.597, abs=0.5e-3)


def test_output_read_a_period_late_is_a_step_low():
    time, vectors = record(rise=1.6031, fall=1.6149)
    pad, clk, _, q_r, _, vref_r, _ = ((time, values) for values in vectors)
    levels, bits, _ = offset.decisions(pad, vref_r, clk, q_r, VDD, *window(), latency=2 * PERIOD)
    assert offset.flip_level(levels, bits).level_v == pytest.approx(1.601, abs=0.5e-3)


def test_fall_output_read_after_one_latch_is_a_step_high():
    time, vectors = record(rise=1.6031, fall=1.6149)
    pad, _, clk_b, _, q_f, _, vref_f = ((time, values) for values in vectors)
    levels, bits, _ = offset.decisions(pad, vref_f, clk_b, q_f, VDD, *window(), latency=PERIOD)
    assert offset.flip_level(levels, bits).level_v == pytest.approx(1.617, abs=0.5e-3)


def test_inverted_output_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, *record(rise=1.6031, fall=1.6149, invert=True))
    rise, _ = offset.read_record(path, VDD, *window())
    with pytest.raises(ValueError, match="inverted"):
        offset.flip_level(rise.levels, rise.bits)


# VREF DURING THE RAMP
def test_vref_is_read_at_the_flip_not_at_the_start(tmp_path):
    time, vectors = record(rise=1.6031, fall=1.6229, creep=2e-3, kick=3e-3)
    path = tmp_path / "record.txt"
    write_record(path, time, vectors)
    rise, fall = offset.read_record(path, VDD, *window())
    read_at = FIRST + 30e-12 - offset.LEAD       # clock crossing, less the lead
    for slicer, flip, first, last, start in ((rise, 1.603, 6, 7, 1.6), (fall, 1.623, 6, 7, 1.596)):
        threshold = offset.flip_level(slicer.levels, slicer.bits).level_v
        assert threshold == pytest.approx(flip, abs=1e-6)
        middle = read_at + (first + last) / 2 * PERIOD + (0 if slicer is rise else PERIOD / 2)
        expected = start - 2e-3 * middle / time[-1]
        # about 1.2 mV below the record's first point, and clear of the kickback
        assert start - expected > 1e-3
        assert offset.vref_at(slicer, threshold) == pytest.approx(expected, abs=0.03e-3)


def test_vref_at_interpolates_between_the_decisions_around_the_flip():
    levels = 1.59 + np.arange(20) * 1e-3
    vref = 1.6 - np.arange(20) * 0.1e-3
    record_ = offset.Decisions(levels, (levels > 1.6004).astype(int), vref)
    assert offset.vref_at(record_, 1.6005) == pytest.approx(1.59895, abs=1e-9)
    assert offset.vref_at(record_, 1.59) == pytest.approx(1.6, abs=1e-9)
    order = np.arange(20)[::-1]
    reversed_ = offset.Decisions(levels[order], record_.bits[order], vref[order])
    assert offset.vref_at(reversed_, 1.6005) == pytest.approx(1.59895, abs=1e-9)


@pytest.mark.parametrize("levels, vref, level", [
    ([1.6, 1.601, 1.602], [1.6, 1.6, 1.6], 1.6025),
    ([1.6, 1.601, 1.602], [1.6, 1.6, 1.6], 1.5995),
    ([1.6, 1.601, 1.602], [1.6, 1.6], 1.6005),
    ([1.6, 1.601, 1.602], [1.6, math.nan, 1.6], 1.6005),
    ([1.6, 1.601, 1.602], [1.6, 1.6, 1.6], math.nan),
    ([1.6], [1.6], 1.6),
])
def test_vref_at_refuses_bad_input(levels, vref, level):
    with pytest.raises(ValueError):
        offset.vref_at(offset.Decisions(np.array(levels), np.zeros(len(levels), dtype=int), np.array(vref)), level)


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


def test_record_without_a_vref_fails(tmp_path):
    time, vectors = record(rise=1.6031, fall=1.6149)
    names = list(offset.VECTORS)
    del names[6], vectors[6]
    path = tmp_path / "record.txt"
    write_record(path, time, vectors, names)
    with pytest.raises(ValueError, match="vref_f"):
        offset.read_record(path, VDD, *window())


@pytest.mark.parametrize("name", ["offset_record_text.txt", "offset_record_nan.txt", "offset_record_ragged.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(ValueError):
        offset.read_record(CASES / name, VDD, 0.0, 1e-9)


# BENCH DECK
def test_first_rank_slice_keeps_one_deserializer_a_slicer():
    text = offset.first_rank_slice()
    instances = [line.split()[0] for line in text.splitlines() if line.startswith(("x", "X"))]
    assert [name for name in instances if name.startswith("xdes")] == ["xdes_r", "xdes_f"]
    assert "xslicer" in instances and "xladder" in instances
    assert text.count(".subckt rx_first_rank ") == 1 and text.count(".ends rx_first_rank") == 1
    deck = offset.offset_deck().splitlines()
    assert [line.split()[-1] for line in deck if line.startswith("xrx ")] == ["rx_first_rank"]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("xdes_fl ", "* xdes_fl "),
    lambda text: text.replace(".ends rx_slice", ".ends"),
])
def test_first_rank_slice_refuses_a_changed_level(tmp_path, monkeypatch, edit):
    (tmp_path / "rx_slice.spice").write_text(edit((offset.ngspice.LEVELS / "rx_slice.spice").read_text()))
    monkeypatch.setattr(offset.ngspice, "LEVELS", tmp_path)
    with pytest.raises(ValueError, match="rx_slice.spice"):
        offset.first_rank_slice()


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

    def fake_ramp(session, setup, codes, ramp, name, tolerance):
        runs.append((ramp.low_v, ramp.high_v))
        levels = np.linspace(ramp.low_v, ramp.high_v, ramp.count)
        # Vref creeps 1 mV up over each ramp on the rise slicer and 1 mV down on the fall one
        creep = np.linspace(0, 1e-3, ramp.count)
        return [offset.Decisions(levels, (levels > flip).astype(int), vref)
                for flip, vref in zip(flips, (1.6 + creep, 1.59 - creep))]

    monkeypatch.setattr(offset, "ramp_run", fake_ramp)
    found, ramps = offset.find_thresholds(None, {}, (45, 45), (1.6, 1.6), 0.006, 25, "search")
    assert ramps == 3
    assert runs == [pytest.approx(pair) for pair in ((1.594, 1.606), (1.606, 1.618), (1.582, 1.594))]
    assert [reading.threshold.level_v for reading in found] == pytest.approx(flips, abs=0.26e-3)
    assert [reading.ramp.low_v for reading in found] == pytest.approx([1.606, 1.582])
    # each Vref is read where its own ramp passes the flip
    assert found[0].vref_v == pytest.approx(1.6 + (1.6155 - 1.606) / 0.012 * 1e-3, abs=0.03e-3)
    assert found[1].vref_v == pytest.approx(1.59 - (1.5905 - 1.582) / 0.012 * 1e-3, abs=0.03e-3)


def test_search_centres_on_the_meeting_edge_after_a_reversal(monkeypatch):
    # The fall slicer flips at 1.5998 V on a centred ramp, but reads all ones on a ramp that
    # starts 0.8 mV below that and all zeros on one that ends 0.8 mV above it.
    runs = []

    def fake_ramp(session, setup, codes, ramp, name, tolerance):
        runs.append((ramp.low_v, ramp.high_v))
        levels = np.linspace(ramp.low_v, ramp.high_v, ramp.count)
        if ramp.low_v > 1.599:
            fall = 1.598
        elif ramp.high_v < 1.601:
            fall = 1.6015
        else:
            fall = 1.5998
        vref = np.full(ramp.count, 1.6)
        return [offset.Decisions(levels, (levels > 1.6025).astype(int), vref),
                offset.Decisions(levels, (levels > fall).astype(int), vref)]

    monkeypatch.setattr(offset, "ramp_run", fake_ramp)
    found, ramps = offset.find_thresholds(None, {}, (45, 45), (1.6052, 1.6052), 0.006, 25, "search")
    assert ramps == 3
    assert runs == [pytest.approx(pair) for pair in ((1.5992, 1.6112), (1.5872, 1.5992), (1.5932, 1.6052))]
    assert [reading.threshold.level_v for reading in found] == pytest.approx((1.6025, 1.5998), abs=0.26e-3)


def test_search_gives_up_when_no_ramp_flips(monkeypatch):
    def fake_ramp(session, setup, codes, ramp, name, tolerance):
        levels = np.linspace(ramp.low_v, ramp.high_v, ramp.count)
        return [offset.Decisions(levels, np.zeros(ramp.count, dtype=int), np.full(ramp.count, 1.6))] * 2

    monkeypatch.setattr(offset, "ramp_run", fake_ramp)
    with pytest.raises(Exception, match="no flip"):
        offset.find_thresholds(None, {}, (45, 45), (1.6, 1.6), 0.006, 25, "search")


# TIGHTER RUN
def test_cut_ramp_keeps_the_levels_up_to_the_cut():
    ramp = offset.Ramp(1.594, 1.606, 49)
    cut = ramp.cut(1.6)
    assert cut.count == 25 and cut.high_v == pytest.approx(1.6)
    assert cut.step_v == pytest.approx(ramp.step_v)
    assert ramp.cut(1.60001).count == 26
    assert ramp.cut(1.7) == ramp
    assert ramp.cut(1.5).count == 4


def tolerance_ramps(flips, runs):
    """A ramp_run stand-in whose slicers flip at flips[tolerance], logging each run."""
    def fake_ramp(session, setup, codes, ramp, name, tolerance):
        runs.append((ramp, tolerance))
        levels = ramp.low_v + np.arange(ramp.count) * ramp.step_v
        return [offset.Decisions(levels, (levels > flip).astype(int), np.full(ramp.count, 1.6))
                for flip in flips[tolerance]]
    return fake_ramp


def test_tighter_run_gives_each_move_with_its_sign(monkeypatch):
    runs = []
    flips = {offset.TIGHT: (1.6021, 1.5987), offset.TIGHTER: (1.6024, 1.5979)}
    monkeypatch.setattr(offset, "ramp_run", tolerance_ramps(flips, runs))
    found, _ = offset.find_thresholds(None, {}, (40, 41), (1.6, 1.6), 0.006, 49, "trained", offset.TIGHT)
    moves, count = offset.tighter_moves(None, {}, (40, 41), found, "tighter")
    assert moves == pytest.approx([0.25e-3, -0.75e-3], abs=1e-9)
    assert count == 1 and len(runs) == 2
    assert [tolerance for _, tolerance in runs] == [offset.TIGHT, offset.TIGHTER]
    # the tighter run repeats the ramp up to 0.75 mV above the higher flip
    assert runs[1][0] == offset.Ramp(1.594, pytest.approx(1.603), 37)


def test_tighter_run_repeats_each_slicer_on_its_own_ramp(monkeypatch):
    runs = []
    flips = {offset.TIGHT: (1.6081, 1.5987), offset.TIGHTER: (1.6082, 1.5986)}
    monkeypatch.setattr(offset, "ramp_run", tolerance_ramps(flips, runs))
    found, _ = offset.find_thresholds(None, {}, (40, 41), (1.6, 1.6), 0.006, 49, "trained", offset.TIGHT)
    moves, count = offset.tighter_moves(None, {}, (40, 41), found, "tighter")
    assert count == 2
    assert sorted(ramp.low_v for ramp, tolerance in runs if tolerance == offset.TIGHTER) == pytest.approx([1.594, 1.606])
    assert moves == pytest.approx([0.0, 0.0], abs=1e-9)


def test_tighter_run_that_loses_the_flip_fails(monkeypatch):
    flips = {offset.TIGHT: (1.6021, 1.5987), offset.TIGHTER: (1.6021, 1.6071)}
    monkeypatch.setattr(offset, "ramp_run", tolerance_ramps(flips, []))
    found, _ = offset.find_thresholds(None, {}, (40, 41), (1.6, 1.6), 0.006, 49, "trained", offset.TIGHT)
    with pytest.raises(ValueError, match="fall slicer reads all 0s"):
        offset.tighter_moves(None, {}, (40, 41), found, "tighter")


# MEASURING RAMP
def test_cut_keeps_the_jump_of_a_ramp():
    ramp = offset.Ramp(1.5975, 1.60725, 27, 17, 3.25e-3)
    assert ramp.step_v == pytest.approx(0.25e-3)
    assert [ramp.level(k) for k in (15, 16, 17, 18)] == pytest.approx([1.60125, 1.6015, 1.605, 1.60525])
    cut = ramp.cut(1.606)
    assert cut == offset.Ramp(1.5975, pytest.approx(1.606), 22, 17, pytest.approx(3.25e-3))
    assert [cut.level(k) for k in range(22)] == pytest.approx([ramp.level(k) for k in range(22)])
    # cut before the jump, the ramp is plain
    before = ramp.cut(1.6)
    assert before == offset.Ramp(1.5975, pytest.approx(1.6), 11, 0, 0.0)


def test_close_flips_share_one_plain_measuring_ramp():
    for located in ([1.6, 1.6021], [1.6021, 1.6]):
        ramp = offset.measuring_ramp(located)
        assert ramp.skip_at == 0 and ramp.step_v == pytest.approx(0.25e-3)
        assert ramp.low_v == pytest.approx(1.5975)
        # 1.5 mV past the higher flip, in whole steps
        assert ramp.high_v == pytest.approx(1.60375) and ramp.count == 26


def test_distant_flips_get_a_jump_between_their_windows():
    for located in ([1.6, 1.6063], [1.6063, 1.6]):
        ramp = offset.measuring_ramp(located)
        assert ramp.low_v == pytest.approx(1.5975) and ramp.step_v == pytest.approx(0.25e-3)
        # 16 steps to 1.5015 mV past the lower flip, then 1.25 mV short of the higher one
        assert ramp.skip_at == 17
        assert ramp.level(16) == pytest.approx(1.6015) and ramp.level(17) == pytest.approx(1.6063 - 1.25e-3)
        assert ramp.level(ramp.count - 1) >= 1.6063 + 1.5e-3 - 1e-9 > ramp.level(ramp.count - 2)


def test_measuring_ramp_refuses_a_missing_flip():
    with pytest.raises(ValueError):
        offset.measuring_ramp([1.6, math.nan])


def decisions_at(levels, flip):
    levels = np.asarray(levels)
    return offset.Decisions(levels, (levels > flip).astype(int), np.full(len(levels), 1.6))


def test_resolved_needs_neighbouring_decisions_and_a_foot():
    fine = 1.594 + np.arange(20) * 0.25e-3
    assert offset.resolved(decisions_at(fine, 1.5981), 1.598125)
    # 1 mV above the lowest decision is too near the foot
    assert not offset.resolved(decisions_at(fine, 1.5951), 1.595125)
    jumped = np.concatenate([fine[:10], fine[10:] + 3e-3])
    assert not offset.resolved(decisions_at(jumped, 1.598), 1.5985)
    assert offset.resolved(decisions_at(jumped, 1.6011), 1.601125)


def flipping_ramps(flips, runs):
    """A ramp_run stand-in whose slicers flip at flips(ramp), logging each ramp."""
    def fake_ramp(session, setup, codes, ramp, name, tolerance):
        runs.append(ramp)
        levels = np.array([ramp.level(k) for k in range(ramp.count)])
        return [decisions_at(levels, flip) for flip in flips(ramp)]
    return fake_ramp


def test_measure_takes_both_flips_from_one_ramp(monkeypatch):
    runs = []
    monkeypatch.setattr(offset, "ramp_run", flipping_ramps(lambda ramp: (1.6071, 1.6003), runs))
    found, attempts = offset.measure(None, {}, (40, 41), [1.6068, 1.6], "trained")
    assert attempts == 1 and runs[0].skip_at > 0
    assert [reading.threshold.level_v for reading in found] == pytest.approx([1.6071, 1.6003], abs=0.13e-3)
    assert found[0].ramp == found[1].ramp == runs[0]


def test_measure_locates_again_a_flip_that_missed_its_window(monkeypatch):
    runs = []
    # the fall slicer flips 2.4 mV above where it was located, in the ramp's jump
    monkeypatch.setattr(offset, "ramp_run", flipping_ramps(lambda ramp: (1.6071, 1.6024), runs))
    found, attempts = offset.measure(None, {}, (40, 41), [1.6068, 1.6], "trained")
    assert attempts == 2
    # the second ramp's foot is 2.5 mV below the decision under the first flip, 1.6015 V
    assert runs[1].low_v == pytest.approx(1.599)
    assert [reading.threshold.level_v for reading in found] == pytest.approx([1.6071, 1.6024], abs=0.13e-3)


def test_measure_moves_a_ramp_that_held_no_flip(monkeypatch):
    runs = []
    monkeypatch.setattr(offset, "ramp_run", flipping_ramps(lambda ramp: (1.6031, 1.5951), runs))
    found, attempts = offset.measure(None, {}, (40, 41), [1.6031, 1.6], "trained")
    # all ones on the first ramp: the fall slicer is located 1.5 mV below its foot
    assert attempts == 2 and runs[1].low_v == pytest.approx(1.5975 - 1.5e-3 - 2.5e-3)
    assert [reading.threshold.level_v for reading in found] == pytest.approx([1.6031, 1.5951], abs=0.13e-3)


def test_measure_gives_up(monkeypatch):
    monkeypatch.setattr(offset, "ramp_run", flipping_ramps(lambda ramp: (ramp.high_v + 1e-3, 1.6), []))
    with pytest.raises(offset.ngspice.SimulationError, match="resolved"):
        offset.measure(None, {}, (40, 41), [1.6031, 1.6], "trained")


def test_reading_keeps_vref_at_the_flip_and_at_the_end():
    levels = 1.594 + np.arange(20) * 0.25e-3
    record_ = offset.Decisions(levels, (levels > 1.5981).astype(int), 1.59 + np.arange(20) * 0.1e-3)
    threshold = offset.flip_level(record_.levels, record_.bits)
    result = offset.reading(record_, threshold, offset.Ramp(1.594, 1.59875, 20))
    assert result.vref_v == pytest.approx(1.59 + 16.5 * 0.1e-3)
    assert result.settled_v == pytest.approx(1.59 + 19 * 0.1e-3)


def test_settled_threshold_follows_vref_after_the_flip():
    ramp = offset.Ramp(1.594, 1.606, 49)
    threshold = offset.Threshold(1.6012, 0.0, 49)
    rising = offset.Reading(threshold, 1.5967, ramp, 1.5974)
    falling = offset.Reading(threshold, 1.5974, ramp, 1.5967)
    assert offset.settled_threshold(rising) == pytest.approx(1.6019)
    assert offset.settled_threshold(falling) == pytest.approx(1.6005)


class RecordingSession:
    """Takes the control lines of one ramp and answers with a synthetic record."""

    def __init__(self, folder):
        self.folder = folder
        self.lines = []

    def command(self, lines):
        self.lines += lines
        time, vectors = record(rise=1.6031, fall=1.6149, count=16)
        write_record(self.folder / "ramp.txt", time, vectors)


@pytest.mark.parametrize("tolerance, reltol, step", [
    (offset.DEFAULT, "reltol=0.001", "5e-11"), (offset.TIGHT, "reltol=1e-05", "5e-12"),
    (offset.TIGHTER, "reltol=1e-06", "2.5e-12")])
def test_ramp_runs_at_its_tolerance(tmp_path, tolerance, reltol, step):
    session = RecordingSession(tmp_path)
    offset.ramp_run(session, {"vdd": VDD, "vddq": VDD}, (45, 45), offset.Ramp(1.594, 1.606, 8), "ramp", tolerance)
    option = [line for line in session.lines if line.startswith("option reltol")]
    tran = [line.split() for line in session.lines if line.startswith("tran ")]
    assert option == [f"option {reltol}"]
    assert len(tran) == 1 and tran[0][-1] == step
    assert session.lines.index(option[0]) < session.lines.index(" ".join(tran[0]))


def test_trained_and_tighter_tolerances():
    assert offset.TIGHT.reltol <= 1e-4 and offset.TIGHT.max_step <= 5e-12
    assert offset.TIGHTER.reltol <= offset.TIGHT.reltol / 10
    assert offset.TIGHTER.max_step <= offset.TIGHT.max_step / 2


def test_ramp_run_drives_the_jump_on_its_own_source(tmp_path):
    session = RecordingSession(tmp_path)
    ramp = offset.Ramp(1.594, 1.594 + 7 * 0.25e-3 + 3e-3, 8, 5, 3e-3)
    offset.ramp_run(session, {"vdd": VDD, "vddq": VDD}, (45, 45), ramp, "ramp", offset.TIGHT)
    pulses = {line.split()[1]: [float(value) for value in line.split("[")[-1].split("]")[0].split()]
              for line in session.lines if line.startswith("alter @vpad")}
    first = offset.SETTLE - PERIOD / 2
    # the source drives twice the pad's move through the termination
    assert pulses["@vpad_ramp[pulse]"][1:4] == pytest.approx([2 * 7 * 0.25e-3, first, 7 * PERIOD], rel=1e-5)
    assert pulses["@vpad_jump[pulse]"][1:4] == pytest.approx([6e-3, first + 4 * PERIOD, PERIOD], rel=1e-5)
    session.lines.clear()
    offset.ramp_run(session, {"vdd": VDD, "vddq": VDD}, (45, 45), offset.Ramp(1.594, 1.596, 9), "ramp")
    jump = [line for line in session.lines if line.startswith("alter @vpad_jump")]
    assert len(jump) == 1 and jump[0].split()[5] == "0.000000"


@pytest.mark.parametrize("moves, edge", [
    ((0.3e-3, -0.6e-3), "fall"), ((-0.6e-3, 0.3e-3), "rise"), ((0.5e-3, 0.0), "rise"), ((0.0, -0.5e-3), "fall")])
def test_a_move_of_half_a_millivolt_is_refused(moves, edge):
    complaint = offset.unconverged(moves)
    assert complaint is not None and complaint.startswith(f"the {edge} threshold")


@pytest.mark.parametrize("moves", [(0.0, 0.0), (0.25e-3, -0.25e-3), (-0.49e-3, 0.3e-3)])
def test_a_move_under_half_a_millivolt_passes(moves):
    assert offset.unconverged(moves) is None


@pytest.mark.parametrize("moves", [(0.1e-3,), (0.1e-3, math.nan), (None, 0.0)])
def test_a_missing_move_fails(moves):
    with pytest.raises((ValueError, TypeError)):
        offset.unconverged(moves)


def bench_main(monkeypatch, result):
    spec = importlib.util.spec_from_file_location("offset_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    monkeypatch.setattr(bench.ngspice, "corner", lambda: {"folder": pathlib.Path(".")})
    monkeypatch.setattr(bench.offset, "run", lambda setup, folder: result)
    return bench.main()


def test_bench_prints_the_move_and_fails_on_a_complaint(monkeypatch, capsys):
    figures = {"offset_mv": 4.5, "tighter_move_mv": 0.5}
    assert bench_main(monkeypatch, (figures, "the fall threshold moved by +0.50 mV")) == 1
    printed = capsys.readouterr()
    assert "tighter_move_mv = 0.5" in printed.out and "moved by +0.50 mV" in printed.err
    assert bench_main(monkeypatch, ({"offset_mv": 4.5, "tighter_move_mv": 0.25}, None)) == 0


# TRAINING ON THE MODEL
def test_training_lowers_vref_for_a_slicer_that_reads_high():
    level = offset.train("tt", [0.0, 0.0])
    skewed = offset.train("tt", [0.016, -0.008])
    # codes count down from VDDQ - 20 mV in 4 mV steps
    assert skewed.codes[0] - level.codes[0] == pytest.approx(4, abs=1)
    assert skewed.codes[1] - level.codes[1] == pytest.approx(-2, abs=1)
    # the eye centre at the pad belongs to the channel, not to the slicer
    assert skewed.centres == pytest.approx(level.centres, abs=0.5e-3)
