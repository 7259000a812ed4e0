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
    latch output changes 150 ps after its own clock edge and holds for a period. Vref starts
    at 1.6 V (rise) and 1.596 V (fall), falls by creep over the record, and jumps by kick for
    300 ps from 10 ps after every clock edge of either phase.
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
    for edges, levels, threshold in ((clk_edges, rise_levels, rise), (clk_b_edges, fall_levels, fall)):
        decided = (levels > threshold) != invert
        starts = [edge + 150e-12 for edge, bit in zip(edges, decided) if bit]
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


def window(count=10, shift=0.0):
    return FIRST + shift - 0.1e-9, FIRST + shift + (count - 1) * PERIOD + 0.1e-9


# THRESHOLD FROM A RECORD
def test_record_gives_each_slicer_its_own_threshold(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, *record(rise=1.6031, fall=1.6149))
    rise, fall = offset.read_record(path, VDD, 10)
    assert offset.flip_level(rise.levels, rise.bits).level_v == pytest.approx(1.603, abs=0.5e-3)
    assert offset.flip_level(fall.levels, fall.bits).level_v == pytest.approx(1.615, abs=0.5e-3)
    assert len(rise.levels) == len(fall.levels) == 10
    assert rise.vref == pytest.approx(np.full(10, 1.6))
    assert fall.vref == pytest.approx(np.full(10, 1.596))


def test_record_with_fall_below_rise(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, *record(rise=1.6069, fall=1.6131))
    rise, fall = offset.read_record(path, VDD, 10)
    assert offset.flip_level(rise.levels, rise.bits).level_v == pytest.approx(1.607, abs=0.5e-3)
    assert offset.flip_level(fall.levels, fall.bits).level_v == pytest.approx(1.613, abs=0.5e-3)


def test_decisions_follow_their_own_clock():
    time, vectors = record(rise=1.6031, fall=1.6149)
    pad, clk, clk_b, q_r, q_f, vref_r, vref_f = ((time, values) for values in vectors)
    levels, bits, _ = offset.decisions(pad, vref_r, clk, q_r, VDD, *window(), offset.READ_DELAY)
    assert levels == pytest.approx(1.59 + np.arange(10) * STEP)
    assert list(bits) == [0] * 7 + [1] * 3
    levels, bits, _ = offset.decisions(pad, vref_f, clk_b, q_f, VDD, *window(shift=PERIOD / 2), offset.READ_DELAY)
    assert levels == pytest.approx(1.61 + np.arange(10) * STEP)
    assert list(bits) == [0] * 3 + [1] * 7
    # the fall output read after the rise clock puts the fall flip 20 mV low
    levels, bits, _ = offset.decisions(pad, vref_f, clk, q_f, VDD, *window(), offset.READ_DELAY + PERIOD / 2)
    assert offset.flip_level(levels, bits).level_v == pytest.approx(1.595, abs=0.5e-3)


@pytest.mark.parametrize("edge", [0, 1])
def test_output_read_a_period_late_is_a_step_low(edge):
    time, vectors = record(rise=1.6031, fall=1.6149)
    waves = [(time, values) for values in vectors]
    clock, output, vref = ((1, 3, 5), (2, 4, 6))[edge]
    levels, bits, _ = offset.decisions(waves[0], waves[vref], waves[clock], waves[output], VDD,
                                       *window(shift=edge * PERIOD / 2), latency=offset.READ_DELAY + PERIOD)
    assert offset.flip_level(levels, bits).level_v == pytest.approx((1.601, 1.613)[edge], abs=0.5e-3)


@pytest.mark.parametrize("edge", [0, 1])
def test_output_read_before_the_latch_settles_is_a_step_high(edge):
    time, vectors = record(rise=1.6031, fall=1.6149)
    waves = [(time, values) for values in vectors]
    clock, output, vref = ((1, 3, 5), (2, 4, 6))[edge]
    levels, bits, _ = offset.decisions(waves[0], waves[vref], waves[clock], waves[output], VDD,
                                       *window(shift=edge * PERIOD / 2), latency=0.05e-9)
    assert offset.flip_level(levels, bits).level_v == pytest.approx((1.605, 1.617)[edge], abs=0.5e-3)


def test_inverted_output_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, *record(rise=1.6031, fall=1.6149, invert=True))
    rise, _ = offset.read_record(path, VDD, 10)
    with pytest.raises(ValueError, match="inverted"):
        offset.flip_level(rise.levels, rise.bits)


# VREF DURING THE RAMP
def test_vref_is_read_at_the_flip_not_at_the_start(tmp_path):
    time, vectors = record(rise=1.6031, fall=1.6229, creep=2e-3, kick=3e-3)
    path = tmp_path / "record.txt"
    write_record(path, time, vectors)
    rise, fall = offset.read_record(path, VDD, 10)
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
        offset.read_record(tmp_path / "none.txt", VDD, 10)


def test_record_without_the_fall_output_fails(tmp_path):
    time, vectors = record(rise=1.6031, fall=1.6149)
    names = list(offset.VECTORS)
    del names[4], vectors[4]
    path = tmp_path / "record.txt"
    write_record(path, time, vectors, names)
    with pytest.raises(ValueError, match="fall_q"):
        offset.read_record(path, VDD, 10)


def test_record_cut_short_fails(tmp_path):
    time, vectors = record(rise=1.6031, fall=1.6149)
    keep = time < FIRST + 9.9 * PERIOD
    path = tmp_path / "record.txt"
    write_record(path, time[keep], [values[keep] for values in vectors])
    with pytest.raises(ValueError, match="covers"):
        offset.read_record(path, VDD, 10)


def test_record_without_a_vref_fails(tmp_path):
    time, vectors = record(rise=1.6031, fall=1.6149)
    names = list(offset.VECTORS)
    del names[6], vectors[6]
    path = tmp_path / "record.txt"
    write_record(path, time, vectors, names)
    with pytest.raises(ValueError, match="vref_f"):
        offset.read_record(path, VDD, 10)


@pytest.mark.parametrize("name", ["offset_record_text.txt", "offset_record_nan.txt", "offset_record_ragged.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(ValueError):
        offset.read_record(CASES / name, VDD, 4)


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
def test_plain_ramp_settles_below_its_first_level():
    levels = offset.plain_ramp(1.6, 0.006, 13)
    assert len(levels) == offset.SETTLING + 13
    assert levels[:offset.SETTLING] == pytest.approx([1.594 - offset.BELOW] * offset.SETTLING)
    assert levels[offset.SETTLING:] == pytest.approx(1.594 + np.arange(13) * 1e-3)


def search_ramps(flips, runs, creep=(1e-3, -1e-3)):
    """A ramp_run stand-in whose slicers flip at flips(edge, levels), logging each plan.

    Vref creeps by creep over each run, up on the rise slicer and down on the fall one.
    """
    def fake_ramp(session, setup, codes, plan, name, tolerance):
        runs.append(plan)
        found = []
        for edge, start in ((0, 1.6), (1, 1.59)):
            levels = np.array(plan.edge(edge))
            vref = start + np.linspace(0, creep[edge], plan.count)
            found.append(offset.Decisions(levels, (levels > flips(edge, levels)).astype(int), vref))
        return found
    return fake_ramp


def test_search_moves_each_slicer_to_its_own_ramp(monkeypatch):
    flips = (1.6155, 1.5905)     # rise above the first ramp, fall below it
    runs = []
    monkeypatch.setattr(offset, "ramp_run", search_ramps(lambda edge, levels: flips[edge], runs))
    found, count = offset.find_thresholds(None, {}, (45, 45), (1.6, 1.6), 0.006, 25, "search")
    assert count == 2
    fine = slice(offset.SETTLING, None)
    assert [(min(plan.rise[fine]), max(plan.rise[fine])) for plan in runs] == [
        pytest.approx(pair) for pair in ((1.594, 1.606), (1.606, 1.618))]
    assert [(min(plan.fall[fine]), max(plan.fall[fine])) for plan in runs] == [
        pytest.approx(pair) for pair in ((1.594, 1.606), (1.582, 1.594))]
    assert [reading.threshold.level_v for reading in found] == pytest.approx(flips, abs=0.26e-3)
    assert found[0].plan == found[1].plan == runs[1]
    # each Vref is read where its own ramp passes the flip
    rise_at = offset.SETTLING + (1.6155 - 1.606) / 0.5e-3
    fall_at = offset.SETTLING + (1.5905 - 1.582) / 0.5e-3
    span = runs[1].count - 1
    assert found[0].vref_v == pytest.approx(1.6 + rise_at / span * 1e-3, abs=0.03e-3)
    assert found[1].vref_v == pytest.approx(1.59 - fall_at / span * 1e-3, abs=0.03e-3)
    assert found[0].offset_v == pytest.approx(found[0].threshold.level_v - found[0].vref_v)


def test_search_centres_on_the_meeting_edge_after_a_reversal(monkeypatch):
    # The fall slicer flips at 1.5998 V on a centred ramp, but reads all ones on a ramp that
    # starts 0.8 mV below that and all zeros on one that ends 0.8 mV above it.
    def flips(edge, levels):
        if edge == 0:
            return 1.6025
        fine = levels[offset.SETTLING:]
        if fine.min() > 1.599:
            return 1.598
        if fine.max() < 1.601:
            return 1.6015
        return 1.5998

    runs = []
    monkeypatch.setattr(offset, "ramp_run", search_ramps(flips, runs, creep=(0.0, 0.0)))
    found, count = offset.find_thresholds(None, {}, (45, 45), (1.6052, 1.6052), 0.006, 25, "search")
    assert count == 3
    assert [min(plan.fall[offset.SETTLING:]) for plan in runs] == pytest.approx([1.5992, 1.5872, 1.5932])
    # the rise slicer, found on the first ramp, keeps its ramp
    assert all(plan.rise == runs[0].rise for plan in runs)
    assert [reading.threshold.level_v for reading in found] == pytest.approx((1.6025, 1.5998), abs=0.26e-3)


def test_search_gives_up_when_no_ramp_flips(monkeypatch):
    monkeypatch.setattr(offset, "ramp_run", search_ramps(lambda edge, levels: 2.0, []))
    with pytest.raises(offset.ngspice.SimulationError, match="no flip"):
        offset.find_thresholds(None, {}, (45, 45), (1.6, 1.6), 0.006, 25, "search")


# PAD SOURCE
def test_schedule_refuses_unequal_or_missing_levels():
    with pytest.raises(ValueError):
        offset.schedule([1.6] * 6, [1.6] * 5)
    with pytest.raises(ValueError):
        offset.schedule([1.6] * 5 + [math.nan], [1.6] * 6)
    with pytest.raises(ValueError):
        offset.schedule([1.6] * (offset.SETTLING + 1), [1.6] * (offset.SETTLING + 1))


def test_pad_source_holds_each_slicer_level_across_its_own_edge():
    rise = [1.59, 1.59, 1.600, 1.601, 1.602]
    fall = [1.58, 1.58, 1.610, 1.611, 1.612]
    points = np.array(offset.pad_source(offset.schedule(rise, fall), 1.8))
    assert np.all(np.diff(points[:, 0]) > 0)
    for k in range(5):
        for edge, levels in ((0, rise), (1, fall)):
            at = FIRST + k * PERIOD + edge * PERIOD / 2
            # the source drives twice the pad's move through the termination
            for when in (at - offset.LEAD, at, at + 0.2e-9):
                assert np.interp(when, points[:, 0], points[:, 1]) == pytest.approx(2 * levels[k] - 1.8)


# FINE RAMP
PATH = 1.596 + np.arange(15) * 0.1e-3      # Vref creeping 0.1 mV a decision


def test_fine_ramp_is_centred_on_the_located_offset_along_vref():
    levels = offset.fine_ramp(0.0105, PATH)
    middle = offset.SETTLING + offset.FINE_HALF
    count = middle + offset.FINE_HALF + 1
    assert len(levels) == count and offset.FINE_HALF >= 3
    assert levels[middle] == pytest.approx(0.0105 + PATH[middle], abs=1e-9)
    # each decision steps 0.25 mV on the pad less Vref
    fine = np.array(levels[offset.SETTLING:]) - PATH[offset.SETTLING:count]
    assert np.diff(fine) == pytest.approx(np.full(2 * offset.FINE_HALF, 0.25e-3), abs=1e-9)
    half_span = offset.FINE_HALF * 0.25e-3
    assert fine[0] == pytest.approx(0.0105 - half_span, abs=1e-9)
    assert fine[-1] == pytest.approx(0.0105 + half_span, abs=1e-9)
    # the settling decisions stay 1.5 mV under the first fine one
    settling = np.array(levels[:offset.SETTLING]) - PATH[:offset.SETTLING]
    assert settling == pytest.approx(np.full(offset.SETTLING, 0.0105 - half_span - 1.5e-3), abs=1e-9)


def test_fine_ramp_follows_a_negative_offset_and_a_falling_vref():
    path = PATH[::-1]
    levels = offset.fine_ramp(-0.0402, path)
    middle = offset.SETTLING + offset.FINE_HALF
    assert levels[middle] == pytest.approx(path[middle] - 0.0402, abs=1e-9)
    assert levels[middle + 1] - levels[middle] == pytest.approx(0.25e-3 - 0.1e-3, abs=1e-9)


@pytest.mark.parametrize("offset_v, path", [
    (0.01, PATH[:offset.SETTLING + 2 * offset.FINE_HALF]), (0.01, np.concatenate([PATH[:5], [math.nan], PATH[6:]])), (math.nan, PATH)])
def test_fine_ramp_refuses_a_short_or_broken_path(offset_v, path):
    with pytest.raises(ValueError):
        offset.fine_ramp(offset_v, path)


def decisions_at(levels, flip, vref=1.6):
    levels = np.asarray(levels)
    return offset.Decisions(levels, (levels > flip).astype(int), np.full(len(levels), vref))


def located(offsets, path=PATH, error=0.0):
    """Readings of a locating run that put each slicer at an offset on Vref path, with the pad
    error above each asked level."""
    found = []
    asked = [offset.plain_ramp(offset_v + 1.597, 0.006, 13) for offset_v in offsets]
    plan = offset.schedule(*asked)
    for offset_v, levels in zip(offsets, asked):
        levels = np.array(levels) + error
        record_ = offset.Decisions(levels, (levels > offset_v + 1.597).astype(int), np.asarray(path))
        threshold = offset.Threshold(offset_v + 1.597, 0.0, 15)
        found.append(offset.Reading(threshold, 1.597, plan, record_))
    return found


def measuring_ramps(flips, runs):
    """A ramp_run stand-in whose slicers flip where flips(attempt) puts their offsets on Vref."""
    def fake_ramp(session, setup, codes, plan, name, tolerance):
        runs.append((plan, tolerance))
        result = []
        for edge in (0, 1):
            levels = np.array(plan.edge(edge))
            vref = PATH[:plan.count]
            result.append(offset.Decisions(levels, (levels - vref > flips(len(runs) - 1)[edge]).astype(int), vref))
        return result
    return fake_ramp


def test_measure_takes_both_flips_from_one_run(monkeypatch):
    runs = []
    monkeypatch.setattr(offset, "ramp_run", measuring_ramps(lambda attempt: (0.0106, -0.0401), runs))
    found, attempts = offset.measure(None, {}, (40, 41), located([0.0105, -0.0402]), "trained")
    assert attempts == 1 and runs[0][1] == offset.TIGHT
    assert [reading.offset_v for reading in found] == pytest.approx([0.0106, -0.0401], abs=0.13e-3)
    assert found[0].plan == found[1].plan == runs[0][0]


def test_measure_moves_down_a_ramp_that_read_all_ones(monkeypatch):
    runs = []
    # the rise slicer flips 1.1 mV below where it was located, under its first fine decision
    monkeypatch.setattr(offset, "ramp_run", measuring_ramps(lambda attempt: (0.0094, -0.0401), runs))
    found, attempts = offset.measure(None, {}, (40, 41), located([0.0105, -0.0402]), "trained")
    assert attempts == 2
    middle = offset.SETTLING + offset.FINE_HALF
    span = 2 * offset.FINE_HALF * 0.25e-3
    assert runs[1][0].rise[middle] - runs[0][0].rise[middle] == pytest.approx(-span, abs=1e-9)
    # the fall slicer keeps its ramp, and both are taken from the second run
    assert runs[1][0].fall == runs[0][0].fall
    assert found[0].plan == found[1].plan == runs[1][0]
    assert [reading.offset_v for reading in found] == pytest.approx([0.0094, -0.0401], abs=0.13e-3)


def test_measure_moves_a_ramp_that_held_no_flip(monkeypatch):
    runs = []
    # all zeros on the fall slicer's first fine ramp: its next one is a whole ramp higher
    monkeypatch.setattr(offset, "ramp_run", measuring_ramps(lambda attempt: (0.0106, -0.0383), runs))
    found, attempts = offset.measure(None, {}, (40, 41), located([0.0105, -0.0402]), "trained")
    middle = offset.SETTLING + offset.FINE_HALF
    assert attempts == 2
    assert runs[1][0].fall[middle] - runs[0][0].fall[middle] == pytest.approx(2 * offset.FINE_HALF * 0.25e-3, abs=1e-9)
    assert [reading.offset_v for reading in found] == pytest.approx([0.0106, -0.0383], abs=0.13e-3)


@pytest.mark.parametrize("error", [0.55e-3, -0.4e-3])
def test_measure_asks_the_pad_less_its_error_on_the_locating_run(monkeypatch, error):
    runs = []
    monkeypatch.setattr(offset, "ramp_run", measuring_ramps(lambda attempt: (0.0106, -0.0401), runs))
    offset.measure(None, {}, (40, 41), located([0.0105, -0.0402], error=error), "trained")
    for edge, offset_v in enumerate((0.0105, -0.0402)):
        asked = np.array(runs[0][0].edge(edge))
        assert asked == pytest.approx(np.array(offset.fine_ramp(offset_v, PATH)) - error, abs=1e-9)


def test_pad_error_refuses_a_record_of_another_ramp():
    reading = located([0.0105, -0.0402])[0]
    short = reading._replace(record=offset.Decisions(*(values[:-1] for values in reading.record)))
    with pytest.raises(ValueError, match="does not match"):
        offset.pad_error(short, 0)


def test_measure_gives_up(monkeypatch):
    monkeypatch.setattr(offset, "ramp_run", measuring_ramps(lambda attempt: (0.0106, 0.5), []))
    with pytest.raises(offset.ngspice.SimulationError, match="held both"):
        offset.measure(None, {}, (40, 41), located([0.0105, -0.0402]), "trained")


# SETTLED VREF
def test_settled_vref_carries_on_along_the_reference_creep():
    short = offset.Decisions(np.zeros(11), np.zeros(11, dtype=int), 1.596 + np.arange(11) * 0.1e-3)
    reference = offset.Decisions(np.zeros(35), np.zeros(35, dtype=int), 1.59 + 0.8e-3 * (1 - np.exp(-np.arange(35) / 12)))
    expected = short.vref[-1] + reference.vref[-1] - reference.vref[10]
    assert offset.settled_vref(short, reference) == pytest.approx(expected, abs=1e-12)
    assert offset.settled_vref(short, reference) - short.vref[-1] == pytest.approx(
        0.8e-3 * (np.exp(-10 / 12) - np.exp(-34 / 12)), abs=1e-12)
    # a reference that creeps down carries the short run down
    falling = reference._replace(vref=2 * 1.59 - reference.vref)
    assert offset.settled_vref(short, falling) < short.vref[-1]


def test_settled_vref_refuses_a_shorter_reference_or_a_gap():
    short = offset.Decisions(np.zeros(11), np.zeros(11, dtype=int), np.full(11, 1.6))
    with pytest.raises(ValueError):
        offset.settled_vref(short, short._replace(vref=np.full(10, 1.6)))
    with pytest.raises(ValueError):
        offset.settled_vref(short, short._replace(vref=np.concatenate([np.full(30, 1.6), [math.nan]])))


# VREF CREEP AFTER THE FLIPS
def creep_reading(vref, vref_v, threshold=1.61):
    """A reading whose run saw Vref path vref and whose flip met Vref at vref_v."""
    count = len(vref)
    record_ = offset.Decisions(np.full(count, threshold), np.zeros(count, dtype=int), np.asarray(vref, dtype=float))
    return offset.Reading(offset.Threshold(threshold, 0.0, count), vref_v, None, record_)


RISE_FINE = 1.6 + np.arange(8) * 0.1e-3          # Vref over a fine run, flip at 1.6003 V
FALL_FINE = 1.596 + np.arange(8) * 0.05e-3       # flip at 1.5961 V
RISING = 1.59 + np.arange(34) * 0.03e-3          # Vref over a reference run
FALLING = 1.59 - np.arange(34) * 0.02e-3


def test_creep_runs_on_the_fine_run_then_along_the_reference():
    readings = [creep_reading(RISE_FINE, 1.6003), creep_reading(FALL_FINE, 1.5961)]
    references = [creep_reading(RISING, 1.59), creep_reading(FALLING, 1.59)]
    larger, creep = offset.creep_after_flips(readings, references)
    # rise: 0.4 mV to the fine run's last decision, then 26 decisions of 0.03 mV
    # fall: 0.25 mV, then 26 decisions of -0.02 mV
    assert creep == pytest.approx([0.4e-3 + 0.78e-3, 0.25e-3 - 0.52e-3], abs=1e-9)
    assert larger == pytest.approx(1.18e-3, abs=1e-9)


def test_creep_takes_the_larger_in_size_whichever_slicer_it_is():
    flat = np.full(34, 1.59)
    small = creep_reading(np.full(8, 1.6), 1.5998)      # 0.2 mV
    large = creep_reading(np.full(8, 1.6), 1.6009)      # -0.9 mV
    for readings, expected in (([small, large], [0.2e-3, -0.9e-3]), ([large, small], [-0.9e-3, 0.2e-3])):
        larger, creep = offset.creep_after_flips(readings, [creep_reading(flat, 1.59)] * 2)
        assert creep == pytest.approx(expected, abs=1e-9)
        assert larger == pytest.approx(0.9e-3, abs=1e-9)


@pytest.mark.parametrize("readings, references", [
    ([creep_reading(RISE_FINE, 1.6003)], [creep_reading(RISING, 1.59)] * 2),
    ([creep_reading(RISE_FINE, 1.6003)] * 2, [creep_reading(RISING, 1.59)]),
    ([creep_reading(RISE_FINE, 1.6003), creep_reading(FALL_FINE, math.nan)], [creep_reading(RISING, 1.59)] * 2),
    ([creep_reading(RISE_FINE, 1.6003)] * 2, [creep_reading(RISING[:7], 1.59)] * 2),
    ([creep_reading(RISE_FINE, 1.6003)] * 2, [creep_reading(np.append(RISING[:-1], math.nan), 1.59)] * 2),
])
def test_creep_refuses_a_missing_or_broken_run(readings, references):
    with pytest.raises(ValueError):
        offset.creep_after_flips(readings, references)


# TIGHTER RUN
def test_cut_keeps_the_first_decisions_and_end_finds_the_level():
    plan = offset.schedule(offset.fine_ramp(0.0, np.full(15, 1.6)), offset.fine_ramp(0.003, np.full(15, 1.6)))
    # the rise ramp's fine decisions start FINE_HALF steps below 1.6 V
    assert plan.end(0, 1.6005) == offset.SETTLING + offset.FINE_HALF + 3
    assert plan.end(1, 1.6005) == offset.SETTLING + 1
    assert plan.end(0, 1.7) == plan.count
    cut = plan.cut(5)
    assert cut.rise == plan.rise[:5] and cut.fall == plan.fall[:5]
    assert plan.cut(1).count == offset.SETTLING + 2 and plan.cut(40) == plan


def tolerance_ramps(flips, runs):
    """A ramp_run stand-in whose slicers flip at flips[tolerance], logging each run."""
    def fake_ramp(session, setup, codes, plan, name, tolerance):
        runs.append((plan, tolerance))
        return [decisions_at(plan.edge(edge), flip) for edge, flip in enumerate(flips[tolerance])]
    return fake_ramp


def fine_readings(flips):
    plan = offset.schedule(*(offset.fine_ramp(flip - 1.6, np.full(15, 1.6)) for flip in flips))
    found = []
    for edge, flip in enumerate(flips):
        record_ = decisions_at(plan.edge(edge), flip)
        found.append(offset.reading(record_, offset.flip_level(record_.levels, record_.bits), plan))
    return found


def test_tighter_run_gives_each_move_with_its_sign(monkeypatch):
    runs = []
    flips = {offset.TIGHTER: (1.60042, 1.5962)}
    monkeypatch.setattr(offset, "ramp_run", tolerance_ramps(flips, runs))
    readings = fine_readings((1.6001, 1.5969))
    moves, count = offset.tighter_moves(None, {}, (40, 41), readings, "tighter")
    assert moves == pytest.approx([0.25e-3, -0.75e-3], abs=1e-9)
    assert count == 1 and [tolerance for _, tolerance in runs] == [offset.TIGHTER]
    # repeated up to the first decision 0.5 mV above the higher flip, on the rise slicer
    assert runs[0][0] == readings[0].plan.cut(readings[0].plan.end(0, readings[0].threshold.level_v + 0.5e-3))
    assert max(runs[0][0].rise) >= 1.600225 + 0.5e-3 > runs[0][0].rise[-2]


def test_tighter_run_repeats_each_slicer_on_its_own_run(monkeypatch):
    runs = []
    flips = {offset.TIGHTER: (1.6001, 1.5969)}
    monkeypatch.setattr(offset, "ramp_run", tolerance_ramps(flips, runs))
    first, second = fine_readings((1.6001, 1.5969)), fine_readings((1.6011, 1.5969))
    moves, count = offset.tighter_moves(None, {}, (40, 41), [first[0], second[1]], "tighter")
    assert count == 2 and [plan.rise == first[0].plan.rise[:plan.count] for plan, _ in runs] == [True, False]
    assert moves == pytest.approx([0.0, 0.0], abs=1e-9)


def test_tighter_run_that_loses_the_flip_fails(monkeypatch):
    flips = {offset.TIGHTER: (1.6001, 1.5999)}
    monkeypatch.setattr(offset, "ramp_run", tolerance_ramps(flips, []))
    with pytest.raises(ValueError, match="fall slicer reads all 0s"):
        offset.tighter_moves(None, {}, (40, 41), fine_readings((1.6001, 1.5969)), "tighter")


# PAD STEP AT THE FLIPS
def fine_reading(offset_v, path, flip):
    """A fine run's reading along Vref path, flipping at a pad level."""
    plan = offset.schedule(offset.fine_ramp(offset_v, path), offset.fine_ramp(offset_v, path))
    levels = np.array(plan.rise)
    record_ = offset.Decisions(levels, (levels > flip).astype(int), np.asarray(path[:plan.count]))
    return offset.reading(record_, offset.flip_level(*offset.ramp_part(record_)[:2]), plan)


def test_pad_step_at_the_flip_adds_vref_creep_to_the_fine_step():
    rising = fine_reading(0.0195, PATH, 1.616)            # Vref up 0.1 mV a decision: 0.35 mV steps
    falling = fine_reading(0.0125, PATH[::-1], 1.6096)    # down 0.1 mV a decision: 0.15 mV steps
    for readings, expected in (([rising, falling], [0.35e-3, 0.15e-3]), ([falling, rising], [0.15e-3, 0.35e-3])):
        larger, steps = offset.steps_at_flips(readings)
        assert steps == pytest.approx(expected, abs=1e-9)
        assert larger == pytest.approx(0.35e-3, abs=1e-9)


def test_pad_step_refuses_a_flip_at_a_ramp_end_or_a_missing_slicer():
    reading = fine_reading(0.0195, PATH, 1.616)
    below = reading._replace(threshold=reading.threshold._replace(level_v=1.6))
    broken = reading._replace(threshold=reading.threshold._replace(level_v=math.nan))
    for readings in ([reading, below], [broken, reading], [reading]):
        with pytest.raises(ValueError):
            offset.steps_at_flips(readings)


class RecordingSession:
    """Takes the control lines of one run and answers with a synthetic record."""

    def __init__(self, folder):
        self.folder = folder
        self.lines = []

    def command(self, lines):
        self.lines += lines
        time, vectors = record(rise=1.6031, fall=1.6149, count=16)
        write_record(self.folder / "ramp.txt", time, vectors)


@pytest.mark.parametrize("tolerance, reltol, bypass, step", [
    (offset.DEFAULT, "reltol=0.001", "bypass=0", "5e-11"), (offset.TIGHT, "reltol=1e-05", "bypass=1", "5e-12"),
    (offset.TIGHTER, "reltol=1e-05", "bypass=0", "2.5e-12")])
def test_ramp_runs_at_its_tolerance(tmp_path, tolerance, reltol, bypass, step):
    session = RecordingSession(tmp_path)
    plan = offset.schedule(offset.plain_ramp(1.6, 0.003, 7), offset.plain_ramp(1.61, 0.003, 7))
    rise, fall = offset.ramp_run(session, {"vdd": VDD, "vddq": VDD}, (45, 45), plan, "ramp", tolerance)
    assert len(rise.bits) == len(fall.bits) == offset.SETTLING + 7
    options = [line for line in session.lines if line.startswith("option ") and "numdgt" not in line]
    tran = [line.split() for line in session.lines if line.startswith("tran ")]
    assert options == [f"option {reltol}", f"option {bypass}"]
    assert len(tran) == 1 and tran[0][-1] == step
    assert session.lines.index(options[-1]) < session.lines.index(" ".join(tran[0]))
    # the run ends after the last fall decision has been read
    last_read = FIRST + (offset.SETTLING + 6.5) * PERIOD + offset.READ_DELAY
    assert last_read < float(tran[0][2]) < last_read + 0.3e-9
    assert sum(line.startswith("alter @vpad[pwl]") for line in session.lines) == 1


def test_trained_and_tighter_tolerances():
    assert offset.TIGHT.reltol <= 1e-4 and offset.TIGHT.max_step <= 5e-12
    assert offset.TIGHTER.reltol <= offset.TIGHT.reltol and offset.TIGHTER.max_step <= offset.TIGHT.max_step
    assert offset.TIGHTER.reltol < offset.TIGHT.reltol or offset.TIGHTER.max_step < offset.TIGHT.max_step
    # the tighter run vouches for device bypass only if it runs without it
    assert offset.TIGHTER.bypass == 0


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


# FIGURE FROM THE RUNS
class IdleSession:
    def __init__(self, *args):
        self.cpu = 0.0

    def cpu_seconds(self):
        self.cpu += 100.0
        return self.cpu

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


def fake_bench(monkeypatch, untrained_creep):
    """run() on stand-ins: fine runs along PATH that flip at 1.616 and 1.609 V against eye
    centres of 1.6122 and 1.6145 V, and untrained runs whose Vref rises by untrained_creep a
    decision."""
    trained = [fine_reading(0.0195, PATH, 1.616), fine_reading(0.0125, PATH, 1.609)]
    untrained = [creep_reading(1.59 + np.arange(34) * untrained_creep, 1.59, 1.6)] * 2

    def find(session, setup, codes, centres, half_span, count, name, tolerance):
        if name == "untrained":
            assert tolerance == offset.DEFAULT
            return untrained, 1
        assert tolerance == offset.TIGHT
        return located([0.0195, 0.0125]), 1
    monkeypatch.setattr(offset, "Session", IdleSession)
    monkeypatch.setattr(offset, "find_thresholds", find)
    monkeypatch.setattr(offset, "train", lambda corner, offsets: offset.Training((42, 43), (1.6122, 1.6145), 5, 0, 3))
    monkeypatch.setattr(offset, "measure", lambda session, setup, codes, found, name: (trained, 1))
    monkeypatch.setattr(offset, "tighter_moves", lambda session, setup, codes, readings, name: ([0.0, 0.35e-3], 1))
    return offset.run({"vddq": 1.8, "name": "tt"}, pathlib.Path("."))


def test_offset_comes_from_the_fine_runs_alone(monkeypatch):
    figures, complaint = fake_bench(monkeypatch, 0.03e-3)
    assert complaint is None
    # flips midway between the fine decisions at 1.6159 and 1.61625 V, and 1.6089 and 1.60925 V
    assert figures["trained_rise_mv"] == pytest.approx(1.616075e3 - 1.6122e3, abs=1e-6)
    assert figures["trained_fall_mv"] == pytest.approx(1.609075e3 - 1.6145e3, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(5.425, abs=1e-6)
    # Vref rose 0.25 mV from each flip to the fine run's end, then 26 decisions of 0.03 mV
    assert figures["vref_creep_after_flip_rise_mv"] == pytest.approx(1.03, abs=1e-6)
    assert figures["vref_creep_after_flip_fall_mv"] == pytest.approx(1.03, abs=1e-6)
    assert figures["vref_creep_after_flip_mv"] == pytest.approx(1.03, abs=1e-6)
    assert figures["fine_step_at_flip_mv"] == pytest.approx(0.35, abs=1e-6)
    assert figures["tighter_move_mv"] == pytest.approx(0.35, abs=1e-6)


def test_untrained_creep_moves_its_own_figure_and_not_the_offset(monkeypatch):
    still, _ = fake_bench(monkeypatch, 0.0)
    creeping, _ = fake_bench(monkeypatch, 0.06e-3)
    assert creeping["offset_mv"] == still["offset_mv"] == pytest.approx(5.425, abs=1e-6)
    assert creeping["vref_creep_after_flip_mv"] - still["vref_creep_after_flip_mv"] == pytest.approx(1.56, abs=1e-6)


# TRAINING ON THE MODEL
def test_training_lowers_vref_for_a_slicer_that_reads_high():
    level = offset.train("tt", [0.0, 0.0])
    skewed = offset.train("tt", [0.016, -0.008])
    # codes count down from VDDQ - 20 mV in 4 mV steps
    assert skewed.codes[0] - level.codes[0] == pytest.approx(4, abs=1)
    assert skewed.codes[1] - level.codes[1] == pytest.approx(-2, abs=1)
    # the eye centre at the pad belongs to the channel, not to the slicer
    assert skewed.centres == pytest.approx(level.centres, abs=0.5e-3)
