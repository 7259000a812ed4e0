from pathlib import Path

import numpy as np
import pytest

from murva import strobe
from murva.bench import UI
from murva.waveform import Waveform

PERIOD = strobe.PERIOD


def test_strobe_code_mapping_moves_one_selector_at_a_boundary():
    end_even = strobe.strobe_controls(6 * strobe.WEIGHTS + 15)
    start_odd = strobe.strobe_controls(7 * strobe.WEIGHTS)
    assert end_even["sel_odd"] == start_odd["sel_odd"]
    assert end_even["sel_even"] != start_odd["sel_even"]
    assert bin(start_odd["wb"]).count("1") == 16
    assert bin(end_even["wb"]).count("1") == 15
    assert strobe.strobe_controls(0) == strobe.tap_controls(0)


def test_last_code_reaches_the_last_tap_pair():
    last = strobe.strobe_controls(strobe.CODES - 1)
    assert last["sel_even"] == 1 << (strobe.SELECTORS - 1)
    assert last["sel_odd"] == 1 << (strobe.SELECTORS - 1)
    assert strobe.INTERVALS * 60e-12 >= UI + 600e-12


# CODE WALK
def test_walk_moves_a_selector_only_while_it_carries_no_weight():
    steps = strobe.walk_steps(polarity_codes=())
    assert [step.code for step in steps if step.code >= 0] == list(range(strobe.CODES)) + [strobe.END]
    assert sum(step.code < 0 for step in steps) == strobe.INTERVALS - 1
    assert steps[-1].controls == strobe.tap_controls(strobe.TAPS - 1)
    full = (1 << strobe.WEIGHTS) - 1
    for before, after in zip(steps, steps[1:]):
        changed = [name for name in ("sel_even", "sel_odd", "wb") if before.controls[name] != after.controls[name]]
        assert len(changed) == 1
        if changed == ["sel_even"]:
            assert after.controls["wb"] == full        # every slice on the odd tap
        if changed == ["sel_odd"]:
            assert after.controls["wb"] == 0           # every slice on the even tap
    for before, after in zip(steps, steps[1:]):
        hold = strobe.WEIGHT_HOLD if before.code < 0 else strobe.HOLD
        assert before.hold == hold and after.time - before.time == pytest.approx(hold)


def test_scaled_walk_doubles_every_hold():
    steps = strobe.walk_steps(range(40), (0, 16), scale=2.0)
    assert [step.hold for step in steps] == [2 * step.hold for step in strobe.walk_steps(range(40), (0, 16))]
    assert all(b.time - a.time == pytest.approx(a.hold) for a, b in zip(steps, steps[1:]))


def test_walk_ends_with_polarity_one():
    steps = strobe.walk_steps(range(40), (0, 16, 39))
    assert [step.code for step in steps if step.polarity == 1 and step.code >= 0] == [0, 16, 39]
    assert all(step.polarity == 0 for step in steps[:-6])
    assert steps[-7].code == -1 and steps[-7].controls == steps[-8].controls
    assert [step.code for step in steps[-6:]] == [-1, 0, -1, 16, -1, 39]


def test_jump_is_held_a_step_before_it_is_measured():
    steps = strobe.walk_steps((0, 17, 48), ())
    assert [(step.code, step.controls, step.hold) for step in steps] == [
        (0, strobe.strobe_controls(0), strobe.HOLD),
        (-1, strobe.strobe_controls(17), strobe.HOLD), (17, strobe.strobe_controls(17), strobe.HOLD),
        (-1, strobe.strobe_controls(48), strobe.HOLD), (48, strobe.strobe_controls(48), strobe.HOLD)]


@pytest.mark.parametrize("interval", [6, 7, strobe.INTERVALS - 1])
def test_move_to_the_next_tap_puts_the_weight_there_first(interval):
    low = interval * strobe.WEIGHTS
    high = strobe.END if interval == strobe.INTERVALS - 1 else low + strobe.WEIGHTS
    steps = strobe.walk_steps((low, high), ())
    full = (1 << strobe.WEIGHTS) - 1
    if high == strobe.END:
        # the last tap takes only the weight, with both selectors where they were
        assert [step.code for step in steps] == [low, high]
        assert steps[1].controls == {**steps[0].controls, "wb": full}
        return
    assert [step.code for step in steps] == [low, -1, high]
    assert steps[1].hold == strobe.WEIGHT_HOLD
    assert steps[1].controls == {**strobe.strobe_controls(low), "wb": strobe.strobe_controls(high)["wb"]}
    moved = [name for name in ("sel_even", "sel_odd") if steps[1].controls[name] != steps[2].controls[name]]
    assert len(moved) == 1
    # the selector that moves carries no weight while it moves
    assert steps[1].controls["wb"] == (full if moved == ["sel_even"] else 0)


def test_control_lines_change_only_at_writes():
    steps = strobe.walk_steps(range(3), ())
    lines = strobe.line_sources("srx", steps, 1.8)
    weight0 = next(line for line in lines if line.startswith("vsrx_wb_0 "))
    assert f"{steps[1].time:.5e} 0 {steps[1].time + strobe.WRITE_EDGE:.5e} 1.8" in weight0
    even0 = next(line for line in lines if line.startswith("vsrx_sel_even_0 "))
    assert even0.endswith("pwl(0.00000e+00 1.8)")


# SEGMENTS
def test_segments_overlap_by_one_measured_code():
    steps = strobe.walk_steps()
    segments = strobe.split_walk(steps, 6)
    assert len(segments) == 6
    for before, after in zip(segments, segments[1:]):
        assert after[0].code >= 0 and after[0].polarity == 0
        assert before[-1].code == after[0].code and before[-1].controls == after[0].controls
    assert sum(len(segment) for segment in segments) == len(steps) + 5
    for segment in segments:
        assert segment[0].time == pytest.approx(strobe.WALK_START)
        assert all(b.time - a.time == pytest.approx(a.hold) for a, b in zip(segment, segment[1:]))
    lengths = [len(segment) for segment in segments]
    assert max(lengths) - min(lengths) <= 2


def test_segments_keep_every_write_of_the_walk():
    steps = strobe.walk_steps()
    segments = strobe.split_walk(steps, 6)
    joined = segments[0] + [step for segment in segments[1:] for step in segment[1:]]
    assert [(step.controls, step.polarity, step.code) for step in joined] == \
           [(step.controls, step.polarity, step.code) for step in steps]
    # the polarity write and every polarity-1 code stay in the last segment
    assert all(step.polarity == 0 for segment in segments[:-1] for step in segment)
    # each tap is two writes but the first, held a step, and the last, which moves only the weight
    assert sum(step.polarity == 1 for step in segments[-1]) == 2 * len(strobe.POLARITY_CODES) - 1


def test_a_boundary_and_its_two_writes_stay_in_one_segment():
    steps = strobe.walk_steps()
    for segment in strobe.split_walk(steps, 6):
        for index, step in enumerate(segment):
            if step.code < 0 and index + 1 < len(segment) and segment[index + 1].polarity == 0:
                assert index > 0 and segment[index + 1].code == segment[index - 1].code + 1


def test_walk_cannot_be_split_finer_than_its_codes():
    steps = strobe.walk_steps(range(3), ())
    assert len(strobe.split_walk(steps, 2)) == 2
    with pytest.raises(ValueError):
        strobe.split_walk(steps, 3)


def test_hold_leaves_a_full_period_from_2_1_ns_after_the_write():
    assert strobe.HOLD == pytest.approx(3.375e-9)
    assert strobe.HOLD - PERIOD >= 2.1e-9


def test_short_walk_measures_every_tap_at_both_polarities_and_the_profile_weights():
    steps = strobe.table_steps()
    measured = {polarity: [step.code for step in steps if step.code >= 0 and step.polarity == polarity]
                for polarity in (0, 1)}
    assert measured[1] == list(strobe.TAP_CODES)
    first = strobe.PROFILE_INTERVALS[0] * strobe.WEIGHTS
    assert set(range(first, first + 2 * strobe.WEIGHTS + 1)) <= set(measured[0])
    assert set(strobe.TAP_CODES) <= set(measured[0])
    assert len(measured[0]) == len(strobe.TAP_CODES) + 2 * strobe.WEIGHTS - 2
    assert sorted({interval % 2 for interval in strobe.PROFILE_INTERVALS}) == [0, 1]
    # a selector moves only while it carries no weight, but at the jump to polarity 1
    full = (1 << strobe.WEIGHTS) - 1
    for before, after in zip(steps, steps[1:]):
        if before.polarity != after.polarity or before.controls == after.controls:
            continue
        changed = [name for name in ("sel_even", "sel_odd", "wb") if before.controls[name] != after.controls[name]]
        if after.polarity == 1 and after.code < 0 and before.code < 0:
            continue
        assert len(changed) == 1
        if changed == ["sel_even"]:
            assert after.controls["wb"] == full
        if changed == ["sel_odd"]:
            assert after.controls["wb"] == 0


# MEASUREMENT
def test_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert strobe.crossings(time, values, 0.25) == pytest.approx([0.25, 2.25])
    assert strobe.crossings(time, values, 0.25, rising=False) == pytest.approx([1.75])


def _clock(period, stop, vdd=1.8, edge=50e-12, step=5e-12):
    time = np.arange(0.0, stop, step)
    phase = (time % period) / period
    values = np.clip((np.minimum(phase, 1 - phase) * period - period / 4) / edge + 0.5, 0, 1) * vdd
    return time, values


def test_runts_none_on_a_clean_clock():
    time, values = _clock(PERIOD, 20e-9)
    assert strobe.runts(time, values, 1.8, PERIOD / 2, 1e-9, 19e-9) == 0


def test_runts_counts_a_partial_swing_and_a_narrow_pulse():
    time, values = _clock(PERIOD, 20e-9)
    low = np.flatnonzero((time > 5.0e-9) & (time < 5.1e-9) & (values < 0.1))
    assert len(low)
    partial = values.copy()
    partial[low] = 1.2          # crosses the middle, never reaches 80%
    assert strobe.runts(time, partial, 1.8, PERIOD / 2, 1e-9, 19e-9) == 1
    narrow = values.copy()
    narrow[low] = 1.8           # full swing, 100 ps wide
    assert strobe.runts(time, narrow, 1.8, PERIOD / 2, 1e-9, 19e-9) == 1
    # the same clock is clean outside the disturbed part
    assert strobe.runts(time, narrow, 1.8, PERIOD / 2, 8e-9, 19e-9) == 0


def test_runts_refuses_a_bad_record():
    time, values = _clock(PERIOD, 5e-9)
    with pytest.raises(ValueError):
        strobe.runts(time, values, 1.8, PERIOD / 2, 1e-9, 6e-9)
    with pytest.raises(ValueError):
        strobe.runts(time[:1], values[:1], 1.8, PERIOD / 2, 0, 1e-9)
    broken = values.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        strobe.runts(time, broken, 1.8, PERIOD / 2, 1e-9, 4e-9)


def _edges(time, rises, falls, vdd=1.8, edge=20e-12):
    """A clock that starts low and crosses vdd / 2 at the given rising and falling times."""
    points = sorted([(when, 1) for when in rises] + [(when, 0) for when in falls])
    knots, levels = [time[0]], [0.0]
    for when, level in points:
        knots += [when - edge / 2, when + edge / 2]
        levels += [levels[-1], level * vdd]
    return np.interp(time, knots + [time[-1]], levels + [levels[-1]])


def _synthetic_walk(steps, mixer_delay, settling=3e-12, settled_after=800e-12, high=0.5, tree=100e-12,
                    missed=0):
    """Waves of a walk whose mixer edges come mixer_delay(code) after each DQS edge, early by
    settling when less than settled_after from the last write. At polarity 1 the tree builds
    clk from the DQS_C half, as the polarity bit does."""
    stop = steps[-1].time + steps[-1].hold + PERIOD
    time = np.arange(0.0, stop, 1e-12)
    dqs = strobe.FIRST_EDGE + PERIOD * np.arange(int(stop / PERIOD) + 1)
    writes = np.array([step.time for step in steps])

    def code_of(index):
        # a write that is not measured holds the code whose lines it sets, or else the one measured before
        for other in list(steps[index:]) + list(reversed(steps[:index])):
            if other.code >= 0 and other.controls == steps[index].controls:
                return other.code
        return next(other.code for other in reversed(steps[:index]) if other.code >= 0)

    def in_force(when):
        index = max(np.searchsorted(writes, when, side="right") - 1, 0)
        return index, steps[index], code_of(index)

    def mixed(launch):
        # the code in force 100 ps before the edge leaves the mixer sets its delay
        edges, polarity = [], []
        for when in launch:
            index, step, code = in_force(when + mixer_delay(0) - 100e-12)
            for _ in range(3):
                index, step, code = in_force(when + mixer_delay(code) - 100e-12)
            edge = when + mixer_delay(code)
            since = edge - writes[index] if index >= 0 else np.inf
            edges.append(edge - (settling if 0 <= since < settled_after else 0.0))
            polarity.append(step.polarity)
        return np.array(edges), np.array(polarity)

    (mixed_t, polarity_t), (mixed_c, polarity_c) = mixed(dqs), mixed(dqs + UI)
    rise = np.concatenate([mixed_t[polarity_t == 0], mixed_c[polarity_c == 1]]) + tree
    other = np.concatenate([mixed_c[polarity_c == 0], mixed_t[polarity_t == 1]]) + tree
    # an edge latch that starts in the wrong state misses its first edges
    rise, other = np.sort(rise)[missed:], np.sort(other)[missed:]
    waves = {
        "v(dqs_t)": _edges(time, dqs, dqs + UI),
        "v(dqs_c)": _edges(time, np.concatenate([[20e-12], dqs + UI]), dqs),     # high before DQS starts
        "v(xsrx.mixed_t)": _edges(time, mixed_t, mixed_t + 200e-12),
        "v(xsrx.mixed_c)": _edges(time, mixed_c, mixed_c + 200e-12),
        "v(clk)": _edges(time, rise, other - (0.5 - high) * PERIOD),
        "v(clk_b)": _edges(time, other, rise),
    }
    for name, width in (("s2", PERIOD), ("s4", 2 * PERIOD)):
        starts = np.arange(strobe.FIRST_EDGE, stop, 2 * width)
        waves[f"v({name})"] = _edges(time, starts, starts + width)
        waves[f"v({name}_b)"] = _edges(time, starts + width, starts + 2 * width)
    return {name: Waveform(time, values) for name, values in waves.items()}


def _delay(code):
    return 1.2e-9 + 5e-12 * code


def test_measure_takes_the_last_full_period_of_each_hold():
    steps = strobe.walk_steps(range(12), ())
    walk = strobe.measure_walk(steps, _synthetic_walk(steps, _delay), 1.8)
    assert walk.order == list(range(12))
    for code in range(12):
        rise, rise_b = walk.delays[0][code]
        assert rise == pytest.approx(_delay(code) + 100e-12, abs=0.05e-12)
        assert rise_b == pytest.approx(_delay(code) + 100e-12 + UI, abs=0.05e-12)
        assert walk.duty[0][code] == pytest.approx(0.5, abs=1e-4)
    assert walk.runts == {name: 0 for name in strobe.CLOCKS}


def test_measure_survives_a_clock_that_misses_its_first_edge():
    steps = strobe.walk_steps(range(3), ())
    walk = strobe.measure_walk(steps, _synthetic_walk(steps, _delay, missed=1), 1.8)
    for code in range(3):
        assert walk.delays[0][code][0] == pytest.approx(_delay(code) + 100e-12, abs=0.05e-12)


def test_measure_refuses_a_walk_that_starts_at_polarity_one():
    steps = [step for step in strobe.walk_steps(range(2), (0,)) if step.polarity == 1]
    with pytest.raises(ValueError):
        strobe.measure_walk(steps, _synthetic_walk(strobe.walk_steps(range(2), (0,)), _delay), 1.8)


def test_settle_shows_an_early_period_that_the_delay_does_not():
    # edges less than 1.5 ns after a write read 3 ps early; the measured period starts 2.1 ns
    # or more after it
    steps = strobe.walk_steps(range(12), ())
    walk = strobe.measure_walk(steps, _synthetic_walk(steps, _delay, settled_after=1.5e-9), 1.8)
    assert walk.delays[0][5][0] == pytest.approx(_delay(5) + 100e-12, abs=0.05e-12)
    early = 0
    for code, found in walk.settle[0].items():
        assert walk.after[0][code] >= 2.1e-9
        for change, since in zip(found[:2], found[2:]):
            assert change == pytest.approx(3e-12 if since < 1.5e-9 else 0.0, abs=0.05e-12)
            early += since < 1.5e-9
    assert early


def test_measure_reads_a_short_high_time_as_low_duty():
    steps = strobe.walk_steps(range(4), ())
    walk = strobe.measure_walk(steps, _synthetic_walk(steps, _delay, high=0.45), 1.8)
    assert all(value == pytest.approx(0.45, abs=1e-4) for value in walk.duty[0].values())


def test_measure_swaps_the_edges_at_polarity_one():
    steps = strobe.walk_steps(range(4), (0, 3))
    walk = strobe.measure_walk(steps, _synthetic_walk(steps, _delay), 1.8)
    for code in (0, 3):
        assert walk.delays[1][code][0] == pytest.approx(walk.delays[0][code][1], abs=0.05e-12)
        assert walk.delays[1][code][1] == pytest.approx(walk.delays[0][code][0], abs=0.05e-12)
        assert walk.duty[1][code] == pytest.approx(0.5, abs=1e-4)


def test_measure_takes_a_polarity_one_code_from_the_guide():
    # code 200 lies a period and more from the walk's own codes, so only the guide finds its DQS edge
    steps = strobe.walk_steps(range(4), (200,))
    waves = _synthetic_walk(steps, _delay)
    guide = {200: (_delay(200) + 100e-12, _delay(200) + 100e-12 + UI)}
    walk = strobe.measure_walk(steps, waves, 1.8, guide)
    assert walk.delays[1][200] == pytest.approx((guide[200][1], guide[200][0]), abs=0.05e-12)
    unguided = strobe.measure_walk(steps, waves, 1.8)
    assert unguided.delays[1][200][0] == pytest.approx(guide[200][1] - PERIOD, abs=0.05e-12)


def test_whole_walk_in_segments_gives_the_figures_of_its_delay_table():
    # a bowed table whose steps lie between 6.1 - 0.67 and 6.1 + 0.67 ps, read from synthetic
    # waves of every segment as the bench reads the simulated ones
    def bowed(code):
        return 1.2e-9 + 6.1e-12 * code + 0.7e-12 * np.sin(code)

    parts, guide = [], {}
    for segment in strobe.split_walk(strobe.walk_steps()):
        part = strobe.measure_walk(segment, _synthetic_walk(segment, bowed, settled_after=1.5e-9), 1.8, guide)
        for code, found in part.delays[0].items():
            guide.setdefault(code, found)
        parts.append(part)
    figures = strobe.walk_figures(parts)
    steps = [bowed(code + 1) - bowed(code) for code in range(strobe.CODES - 1)]
    assert figures["segments"] == strobe.SEGMENTS
    assert figures["step_min_ps"] == pytest.approx(min(steps) * 1e12, abs=0.01)
    assert figures["step_max_ps"] == pytest.approx(max(steps) * 1e12, abs=0.01)
    assert figures["step_min_code"] == int(np.argmin(steps))
    assert figures["range_ps"] == pytest.approx((bowed(strobe.CODES - 1) - bowed(0)) * 1e12, abs=0.01)
    assert figures["delay_first_ps"] == pytest.approx(1300.0, abs=0.01)
    assert (figures["duty_min_pct"], figures["duty_max_pct"]) == pytest.approx((50.0, 50.0), abs=0.01)
    assert figures["runts"] == 0
    assert figures["join_max_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["polarity_skew_max_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["settle_max_ps"] == pytest.approx(3.0, abs=0.01)
    assert 2.1 <= figures["after_write_min_ns"] < 2.2
    assert figures["codes"] == strobe.CODES
    error = strobe.table_error(*strobe.walk_table(parts))
    # the bow differs from interval to interval, which the two profiles cannot follow
    assert 0.1 < error["short_table_error_ps"] < 5


def _walk(rise=1.0e-9, step=5e-12, polarity_codes=(0, strobe.CODES - 1)):
    delays = {0: {}, 1: {}}
    duty = {0: {}, 1: {}}
    for code in range(strobe.CODES):
        delays[0][code] = (rise + code * step, rise + UI + code * step)
        duty[0][code] = 0.52
    for code in polarity_codes:
        delays[1][code] = (delays[0][code][1] + 3e-12, delays[0][code][0] - 2e-12)
        duty[1][code] = 0.51
    return delays, duty


def _parts(delays, duty, joins=(100, 250), runts=None):
    """A walk measured in segments that overlap by one code at each join."""
    bounds = [0, *joins, strobe.CODES - 1]
    parts = []
    for index, (first, last) in enumerate(zip(bounds, bounds[1:])):
        part = strobe.Walk(order=list(range(first, last + 1)))
        for code in part.order:
            part.delays[0][code] = delays[0][code]
            part.duty[0][code] = duty[0][code]
        if index == len(bounds) - 2:
            part.delays[1] = dict(delays[1])
            part.duty[1] = dict(duty[1])
        for polarity in (0, 1):
            part.settle[polarity] = {code: (0.0, 0.0, 0.9e-9, 0.9e-9) for code in part.delays[polarity]}
            part.after[polarity] = {code: 2.2e-9 for code in part.delays[polarity]}
        part.runts = dict(runts or {"clk": 0, "s2": 0})
        parts.append(part)
    return parts


def test_figures_of_a_linear_walk_in_segments():
    delays, duty = _walk()
    parts = _parts(delays, duty, runts={"clk": 0, "s2": 1})
    figures = strobe.walk_figures(parts)
    assert figures["segments"] == 3
    assert figures["step_max_ps"] == pytest.approx(5.0)
    assert figures["step_min_ps"] == pytest.approx(5.0)
    assert figures["range_ps"] == pytest.approx(5.0 * (strobe.CODES - 1))
    assert figures["tap_min_ps"] == pytest.approx(80.0)
    assert figures["delay_first_ps"] == pytest.approx(1000.0)
    assert figures["duty_min_pct"] == pytest.approx(51.0)
    assert figures["duty_max_pct"] == pytest.approx(52.0)
    assert figures["runts"] == 3 and figures["runts_s2"] == 3
    assert figures["polarity_skew_max_ps"] == pytest.approx(3.0)
    assert figures["join_max_ps"] == pytest.approx(0.0)
    rows = strobe.walk_rows(parts)
    assert len(rows) == strobe.CODES + 2 + 2
    assert rows[0] == {"segment": 0, "polarity": 0, "code": 0, "clk_ps": "1000.0000", "clk_b_ps": "1625.0000",
                       "duty_pct": "52.0000", "after_write_ps": "2200.0", "settle_clk_ps": "0.0000",
                       "settle_clk_b_ps": "0.0000", "earlier_clk_ps": "900.0000", "earlier_clk_b_ps": "900.0000"}


def test_steps_stay_inside_their_segment():
    # the second segment reads 40 ps late throughout: its steps are right, and only the join shows it
    delays, duty = _walk()
    parts = _parts(delays, duty)
    parts[1].delays[0] = {code: (rise + 40e-12, rise_b + 40e-12) for code, (rise, rise_b) in parts[1].delays[0].items()}
    figures = strobe.walk_figures(parts)
    assert figures["step_min_ps"] == pytest.approx(5.0)
    assert figures["step_max_ps"] == pytest.approx(5.0)
    assert figures["range_ps"] == pytest.approx(5.0 * (strobe.CODES - 1))
    assert figures["join_max_ps"] == pytest.approx(40.0)


@pytest.mark.parametrize("edge", [0, 1])
def test_figures_take_the_worst_step_of_either_edge(edge):
    delays, duty = _walk()
    first, second = delays[0][100]
    delays[0][100] = (first - 9e-12, second) if edge == 0 else (first, second - 9e-12)
    parts = _parts(delays, duty, joins=(50, 250))
    figures = strobe.walk_figures(parts)
    assert figures["step_min_ps"] == pytest.approx(-4.0)
    assert figures["step_max_ps"] == pytest.approx(14.0)
    assert figures["step_min_code"] == 99         # the step from code 99 to 100


def test_a_step_at_a_join_is_taken_from_the_earlier_segment_alone():
    delays, duty = _walk()
    parts = _parts(delays, duty)
    first, second = parts[1].delays[0][100]
    parts[1].delays[0][100] = (first - 9e-12, second)
    figures = strobe.walk_figures(parts)
    assert figures["step_min_ps"] == pytest.approx(5.0)
    assert figures["step_max_ps"] == pytest.approx(14.0)
    assert figures["join_max_ps"] == pytest.approx(9.0)


@pytest.mark.parametrize("polarity", [0, 1])
def test_figures_take_the_duty_of_either_polarity(polarity):
    delays, duty = _walk()
    duty[polarity][0] = 0.30
    duty[polarity][strobe.CODES - 1] = 0.70
    figures = strobe.walk_figures(_parts(delays, duty))
    assert (figures["duty_min_pct"], figures["duty_max_pct"]) == pytest.approx((30.0, 70.0))


@pytest.mark.parametrize("order", [(0.4e-12, -1.5e-12), (-1.5e-12, 0.4e-12)])
def test_settle_takes_the_largest_change_of_either_edge(order):
    delays, duty = _walk()
    parts = _parts(delays, duty)
    parts[0].settle[0][10] = (order[0], 0.1e-12, 800e-12, 800e-12)
    parts[2].settle[1][0] = (0.2e-12, order[1], 900e-12, 900e-12)
    assert strobe.walk_figures(parts)["settle_max_ps"] == pytest.approx(1.5)


def test_settle_covers_every_code_however_soon_after_its_write():
    delays, duty = _walk()
    parts = _parts(delays, duty)
    parts[0].settle[0][10] = (6e-12, 0.3e-12, 300e-12, 925e-12)
    parts[1].settle[0][150] = (0.2e-12, 5e-12, 710e-12, 100e-12)
    parts[1].after[0][150] = 2.15e-9
    figures = strobe.walk_figures(parts)
    assert figures["settle_max_ps"] == pytest.approx(6.0)
    assert figures["after_write_min_ns"] == pytest.approx(2.15)


def test_figures_refuse_a_code_without_its_settling_figures():
    delays, duty = _walk()
    parts = _parts(delays, duty)
    del parts[2].settle[1][0]
    with pytest.raises(ValueError):
        strobe.walk_figures(parts)


def test_figures_refuse_a_walk_with_a_code_missing():
    delays, duty = _walk()
    parts = _parts(delays, duty)
    parts[1].order.remove(170)
    with pytest.raises(ValueError):
        strobe.walk_figures(parts)


def test_figures_refuse_segments_that_do_not_overlap():
    delays, duty = _walk()
    parts = _parts(delays, duty)
    parts[1].order.remove(100)
    with pytest.raises(ValueError):
        strobe.walk_figures(parts)


def test_figures_refuse_a_step_measured_twice():
    delays, duty = _walk()
    parts = _parts(delays, duty)
    parts[1].order.insert(0, 99)
    parts[1].delays[0][99] = delays[0][99]
    with pytest.raises(ValueError):
        strobe.walk_figures(parts)


def test_table_interpolates_polarity_one_from_the_other_edge():
    delays, duty = _walk()
    delay, table_duty = strobe.strobe_table(delays, duty)
    assert delay.shape == (2, strobe.CODES, 2)
    middle = strobe.CODES // 2
    assert delay[0, middle, 0] == pytest.approx(1.0e-9 + middle * 5e-12)
    assert delay[1, middle, 0] == pytest.approx(delay[0, middle, 1] + 3e-12)
    assert delay[1, middle, 1] == pytest.approx(delay[0, middle, 0] - 2e-12)
    assert delay[1, middle, 0] - delay[1, middle, 1] == pytest.approx(UI + 5e-12)
    assert table_duty[0, middle] == pytest.approx(0.52)
    assert table_duty[1, middle] == pytest.approx(0.51)


def test_table_needs_two_polarity_one_codes():
    delays, duty = _walk(polarity_codes=(0,))
    with pytest.raises(ValueError):
        strobe.strobe_table(delays, duty)


def test_table_takes_each_code_from_the_first_segment_that_measured_it():
    delays, duty = _walk()
    parts = _parts(delays, duty)
    # the later segment reads the join code 0.4 ps later
    parts[1].delays[0][100] = (delays[0][100][0] + 0.4e-12, delays[0][100][1])
    found, found_duty = strobe.walk_table(parts)
    assert found[0][100] == delays[0][100]
    assert sorted(found[0]) == list(range(strobe.CODES))
    assert found[1] == delays[1] and found_duty[1] == duty[1]
    table, _ = strobe.strobe_table(found, found_duty)
    assert table[0, 250, 0] == pytest.approx(1.0e-9 + 250 * 5e-12)


def test_table_refuses_a_walk_with_a_code_missing():
    delays, duty = _walk()
    parts = _parts(delays, duty)
    del parts[1].delays[0][180]
    with pytest.raises(ValueError):
        strobe.walk_table(parts)


# SHORT TABLE
def _profiled(code, edge=0, polarity=0, bend=0.0):
    """A walk's delay: taps 112 and 79 ps apart by turns, an even interval's weights bent by a
    parabola of bend ps at its middle and an odd interval's linear, the edges' bends different,
    and polarity 1 the other edge plus a fixed skew."""
    if polarity == 1:
        return _profiled(code, 1 - edge, 0, bend) + (3e-12 if edge == 0 else -2e-12)
    interval, weight = divmod(code, strobe.WEIGHTS)
    taps = np.concatenate([[0.0], np.cumsum([112e-12 if tap % 2 == 0 else 79e-12 for tap in range(strobe.TAPS)])])
    low, high = taps[interval], taps[interval + 1]
    fraction = weight / strobe.WEIGHTS
    curve = (1 if edge == 0 else 0.5) * bend * 4 * fraction * (1 - fraction) if interval % 2 == 0 else 0.0
    return 1.0e-9 + edge * UI + low + fraction * (high - low) + curve


def _profiled_walk(bend=6e-12, polarity_codes=strobe.TAP_CODES):
    codes = list(range(strobe.CODES)) + [strobe.END]
    delays = {0: {code: (_profiled(code, 0, 0, bend), _profiled(code, 1, 0, bend)) for code in codes},
              1: {code: (_profiled(code, 0, 1, bend), _profiled(code, 1, 1, bend)) for code in polarity_codes}}
    duty = {0: {code: 0.5 + 0.0001 * (code // strobe.WEIGHTS) for code in codes},
            1: {code: 0.49 for code in polarity_codes}}
    return delays, duty


def test_short_table_follows_each_kind_of_interval_exactly():
    delays, duty = _profiled_walk()
    delay, table_duty = strobe.short_table(delays, duty)
    for code in (5, 37, 200, 335):
        for edge in (0, 1):
            assert delay[0, code, edge] == pytest.approx(_profiled(code, edge, 0, 6e-12), abs=1e-16)
            assert delay[1, code, edge] == pytest.approx(_profiled(code, edge, 1, 6e-12), abs=1e-16)
    assert table_duty[0, 40] == pytest.approx(0.5002 + 0.5 * 0.0001)
    assert table_duty[1, 40] == pytest.approx(0.49)
    error = strobe.table_error(delays, duty)
    assert error["short_table_error_ps"] == pytest.approx(0.0, abs=1e-6)


def test_short_table_swaps_the_edges_profiles_at_polarity_one():
    # clk_b bends half as much as clk, so a profile left unswapped at polarity 1 would miss by
    # half the bend at the middle of every even interval
    delays, duty = _profiled_walk(bend=8e-12)
    delay, _ = strobe.short_table(delays, duty)
    middle = 4 * strobe.WEIGHTS + strobe.WEIGHTS // 2
    assert delay[1, middle, 0] - delay[1, 4 * strobe.WEIGHTS, 0] == pytest.approx(
        _profiled(middle, 1, 0, 8e-12) - _profiled(4 * strobe.WEIGHTS, 1, 0, 8e-12), abs=1e-16)
    assert delay[1, middle, 0] != pytest.approx(_profiled(middle, 0, 0, 8e-12) + 3e-12 - UI, abs=1e-13)


@pytest.mark.parametrize("first, second", [(3e-12, -1.2e-12), (-1.2e-12, 3e-12)])
def test_table_error_takes_the_larger_miss_in_either_order(first, second):
    delays, duty = _profiled_walk()
    # one even interval off its kind's profile at one weight, at clk and at clk_b
    delays[0][4 * strobe.WEIGHTS + 5] = (delays[0][4 * strobe.WEIGHTS + 5][0] + first, delays[0][4 * strobe.WEIGHTS + 5][1])
    delays[0][6 * strobe.WEIGHTS + 9] = (delays[0][6 * strobe.WEIGHTS + 9][0],
                                         delays[0][6 * strobe.WEIGHTS + 9][1] + second)
    error = strobe.table_error(delays, duty)
    assert error["short_table_error_ps"] == pytest.approx(3.0, abs=1e-6)
    code = 4 * strobe.WEIGHTS + 5 if abs(first) > abs(second) else 6 * strobe.WEIGHTS + 9
    assert error["short_table_error_code"] == code
    assert error["short_table_error_edge"] == (0 if code == 4 * strobe.WEIGHTS + 5 else 1)


def test_short_table_refuses_a_missing_tap_or_a_backward_one():
    delays, duty = _profiled_walk()
    del delays[1][strobe.END]
    with pytest.raises(ValueError):
        strobe.short_table(delays, duty)
    delays, duty = _profiled_walk()
    tap = strobe.PROFILE_INTERVALS[1] * strobe.WEIGHTS
    delays[0][tap + strobe.WEIGHTS] = delays[0][tap]
    with pytest.raises(ValueError):
        strobe.short_table(delays, duty)


def test_characterise_makes_its_own_short_walk(monkeypatch, tmp_path):
    delays, duty = _profiled_walk()
    calls = []

    def segments(setup, folder, parts, load, workers=None):
        calls.append((str(folder), len(parts), load))
        codes = {step.code for part in parts for step in part if step.code >= 0}
        part = strobe.Walk()
        for polarity in (0, 1):
            part.delays[polarity] = {code: found for code, found in delays[polarity].items() if code in codes}
            part.duty[polarity] = {code: value for code, value in duty[polarity].items() if code in codes}
        return [part]

    monkeypatch.setattr(strobe, "run_segments", segments)
    table = strobe.characterise({"name": "tt", "vdd": 1.8}, tmp_path / "blocks", (28.1, 27.9))
    assert calls == [(str(tmp_path / "blocks" / "walk"), strobe.TABLE_SEGMENTS, (28.1, 27.9))]
    assert table.delay[0, 200, 1] == pytest.approx(_profiled(200, 1, 0, 6e-12), abs=1e-16)
    assert "22 taps at both polarities" in table.source and "28.10" in table.source


# LOADS AND DECK
def test_slicer_loads_scale_with_the_pairs():
    lines = strobe.slicer_loads("clk", "clk_b", (28.26, 27.85), 8)
    assert lines == ["cload_pairs_clk clk 0 226.08f", "cload_pairs_clk_b clk_b 0 222.80f"]
    assert strobe.slicer_loads("clk", "clk_b", (27.85, 28.26))[0] == "cload_pairs_clk clk 0 194.95f"


@pytest.mark.parametrize("load", [(), (28.0,), (28.0, float("nan")), (28.0, -1.0), (28.0, 5e4)])
def test_slicer_loads_refuse_a_missing_or_garbled_charge(load):
    with pytest.raises(ValueError):
        strobe.slicer_loads("clk", "clk_b", load)


def test_clock_charge_is_read_from_the_slicer_deck(monkeypatch, tmp_path):
    runs = []

    def run_deck(title, text, folder, name, setup, levels=(), priority=None):
        runs.append((name, "meas tran rising integ" in text, "include ../build/netlist" in text))
        return "decision_ps = 435.86\nclk_load_ff = 27.6116\nclk_b_load_ff = 27.2413\n"

    monkeypatch.setattr(strobe.ngspice, "run_deck", run_deck)
    assert strobe.clock_charge({}, tmp_path) == (pytest.approx(27.6116), pytest.approx(27.2413))
    assert runs == [("clock_charge", True, False)]
    monkeypatch.setattr(strobe.ngspice, "run_deck", lambda *args, **kwargs: "clk_load_ff = 27.6\n")
    with pytest.raises(strobe.ngspice.SimulationError):
        strobe.clock_charge({}, tmp_path)


def test_walk_deck_takes_the_solver():
    steps = strobe.walk_steps(range(2), ())
    body, control = strobe.walk_deck(steps, 1.8, (28.0, 27.5), "klu")
    assert body.splitlines()[0] == ".options klu"
    body, _ = strobe.walk_deck(steps, 1.8, (28.0, 27.5), "sparse")
    assert "klu" not in body
    assert "tran 1p" in control and " 10p" in control
    with pytest.raises(ValueError):
        strobe.walk_deck(steps, 1.8, (28.0, 27.5), "gmres")


# SOLVER COMPARISON
def _segment(step=5e-12, codes=range(10, 20), polarity_codes=(0, 16)):
    part = strobe.Walk(order=list(codes))
    for code in codes:
        part.delays[0][code] = (1e-9 + code * step, 1e-9 + UI + code * step)
        part.duty[0][code] = 0.52
    for code in polarity_codes:
        part.delays[1][code] = (1e-9 + UI + code * step, 1e-9 + code * step)
        part.duty[1][code] = 0.51
    part.runts = {"clk": 0, "clk_b": 0}
    return part


def test_same_runs_match():
    found = strobe.compare_walks(_segment(), _segment())
    assert found["match"] == 1 and found["steps"] == 9
    assert found["step_difference_max_ps"] == 0.0


@pytest.mark.parametrize("shift", [0.15e-12, -0.15e-12])
def test_a_step_off_by_more_than_the_tolerance_differs(shift):
    other = _segment()
    rise, rise_b = other.delays[0][14]
    other.delays[0][14] = (rise, rise_b + shift)
    found = strobe.compare_walks(_segment(), other)
    assert found["step_difference_max_ps"] == pytest.approx(0.15)
    assert found["match"] == 0
    for order in ((_segment(), other), (other, _segment())):
        assert strobe.compare_walks(*order)["step_difference_max_ps"] == pytest.approx(0.15)


def test_a_walk_moved_by_a_period_differs_with_equal_steps():
    other = _segment()
    other.delays[0] = {code: (rise + PERIOD, rise_b + PERIOD) for code, (rise, rise_b) in other.delays[0].items()}
    found = strobe.compare_walks(_segment(), other)
    assert found["step_difference_max_ps"] == pytest.approx(0.0, abs=1e-6)
    assert found["delay_difference_max_ps"] == pytest.approx(1250.0)
    assert found["match"] == 0


def test_duty_and_runts_must_agree():
    other = _segment()
    other.duty[1][16] = 0.52            # 12.5 ps more high time
    found = strobe.compare_walks(_segment(), other)
    assert found["high_difference_max_ps"] == pytest.approx(12.5)
    assert found["match"] == 0
    other = _segment()
    other.runts = {"clk": 0, "clk_b": 1}
    found = strobe.compare_walks(_segment(), other)
    assert (found["runts_reference"], found["runts_other"], found["match"]) == (0, 1, 0)


def test_runs_of_different_codes_are_refused():
    with pytest.raises(ValueError):
        strobe.compare_walks(_segment(), _segment(codes=range(10, 21)))
    with pytest.raises(ValueError):
        strobe.compare_walks(_segment(), _segment(polarity_codes=(0,)))
    with pytest.raises(ValueError):
        strobe.compare_walks(_segment(codes=[10]), _segment(codes=[10]))


def test_guide_interpolates_between_the_measured_codes():
    guide = strobe.interpolated_guide([_segment(codes=range(0, 5)), _segment(codes=range(300, 305))])
    assert len(guide) == strobe.CODES
    assert guide[150][0] == pytest.approx(1e-9 + 150 * 5e-12)
    assert guide[150][1] - guide[150][0] == pytest.approx(UI)
    with pytest.raises(ValueError):
        strobe.interpolated_guide([_segment(codes=[3])])


def _collector(name="solver"):
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / f"strobe_{name}" / "compare.py"
    spec = importlib.util.spec_from_file_location(f"strobe_{name}_compare", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_solver_table_lists_a_corner_without_result_as_failed(tmp_path):
    import csv
    import json
    compare = _collector()
    (tmp_path / "slow.json").write_text(json.dumps([{"corner": "slow", "segment": "first", "result": "match"}]))
    out = tmp_path / "results.csv"
    assert compare.collect(tmp_path, ["slow", "fast"], out, "abc1234") == 1
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by make strobe-solver")
    rows = list(csv.DictReader(lines[1:]))
    assert [(row["corner"], row["result"]) for row in rows] == [("slow", "match"), ("fast", "failed")]


def test_solver_table_passes_only_when_every_segment_matches(tmp_path):
    import json
    compare = _collector()
    for corner, result in (("slow", "match"), ("fast", "differs")):
        (tmp_path / f"{corner}.json").write_text(json.dumps([{"corner": corner, "result": result}]))
    assert compare.collect(tmp_path, ["slow"], tmp_path / "one.csv", "") == 0
    assert compare.collect(tmp_path, ["slow", "fast"], tmp_path / "two.csv", "") == 1


# HOLD COMPARISON
HOLD_TOLERANCE = 0.3e-12


def _moved(polarity, code, edge, shift):
    part = _segment(polarity_codes=(16, 32))
    part.settle = {side: {measured: (0.1e-12, -0.1e-12, 0.0, 0.0) for measured in part.delays[side]} for side in (0, 1)}
    found = list(part.delays[polarity][code])
    found[edge] += shift
    part.delays[polarity][code] = tuple(found)
    return part


@pytest.mark.parametrize("shift", [0.25e-12, -0.25e-12, 0.35e-12, -0.35e-12])
def test_hold_tolerance_holds_in_both_directions_and_orders(shift):
    other = _moved(0, 14, 1, shift)
    for order in ((_segment(polarity_codes=(16, 32)), other), (other, _segment(polarity_codes=(16, 32)))):
        found = strobe.compare_walks(*order, HOLD_TOLERANCE)
        assert found["step_difference_max_ps"] == pytest.approx(abs(shift) * 1e12)
        assert found["match"] == int(abs(shift) < HOLD_TOLERANCE)
        # the solver comparison keeps its own tolerance
        assert strobe.compare_walks(*order)["match"] == 0


@pytest.mark.parametrize("edge", [0, 1])
def test_polarity_one_delays_count_as_steps(edge):
    other = _moved(1, 32, edge, -0.35e-12)
    found = strobe.compare_walks(_segment(polarity_codes=(16, 32)), other, HOLD_TOLERANCE)
    assert found["step_difference_max_ps"] == pytest.approx(0.35)
    assert found["match"] == 0


def test_step_between_polarity_one_codes_is_compared():
    # each delay moves by 0.2 ps, but the step between them by 0.4 ps
    other = _moved(1, 16, 0, 0.2e-12)
    found = list(other.delays[1][32])
    other.delays[1][32] = (found[0] - 0.2e-12, found[1])
    for order in ((_segment(polarity_codes=(16, 32)), other), (other, _segment(polarity_codes=(16, 32)))):
        found = strobe.compare_walks(*order, HOLD_TOLERANCE)
        assert found["delay_difference_max_ps"] == pytest.approx(0.2)
        assert found["step_difference_max_ps"] == pytest.approx(0.4)
        assert found["match"] == 0


def test_hold_walk_crosses_two_taps_and_doubles_every_hold():
    compare = _collector("hold")
    walk = strobe.walk_steps(compare.CODES, compare.POLARITY_CODES, compare.SCALES["walk"])
    double = strobe.walk_steps(compare.CODES, compare.POLARITY_CODES, compare.SCALES["double"])
    assert [step.hold for step in double] == [2 * step.hold for step in walk]
    assert [(step.code, step.polarity) for step in walk] == [(step.code, step.polarity) for step in double]
    measured = [step.code for step in walk if step.code >= 0 and step.polarity == 0]
    assert measured == list(range(measured[0], measured[-1] + 1))
    assert [tap for tap in strobe.TAP_CODES if measured[0] < tap <= measured[-1]] == [16, 32]
    assert sum(step.hold == strobe.WEIGHT_HOLD for step in walk) == 3
    assert [step.code for step in walk if step.code >= 0 and step.polarity == 1] == [16, 32]


def test_hold_row_records_the_differences_and_the_result():
    compare = _collector("hold")
    walks = {"walk": _moved(0, 10, 0, 0.0), "double": _moved(1, 16, 1, 0.35e-12)}
    walks["walk"].settle[0][12] = (0.02e-12, -1.5e-12, 0.0, 0.0)
    row = compare.hold_row("slow", walks, {"walk": 512.34, "double": 1020.0})
    assert (row["settle_max_ps_walk"], row["settle_max_ps_double"]) == (1.5, 0.1)
    assert row["codes"] == "10 to 19, polarity 1: 2"
    assert row["holds_ns"] == "3.375 and 6.75"
    assert (row["steps"], row["step_difference_max_ps"], row["delay_difference_max_ps"]) == (9, 0.35, 0.35)
    assert (row["tolerance_ps"], row["walk_cpu_s"], row["double_cpu_s"]) == (0.3, 512.3, 1020.0)
    assert row["result"] == "differs"
    walks["double"] = _moved(1, 16, 1, 0.25e-12)
    assert compare.hold_row("slow", walks, {"walk": 1.0, "double": 2.0})["result"] == "match"
    walks["double"].settle = {0: {}, 1: {}}
    with pytest.raises(ValueError):
        compare.hold_row("slow", walks, {"walk": 1.0, "double": 2.0})


def test_hold_row_refuses_runs_of_different_codes():
    compare = _collector("hold")
    seconds = {"walk": 1.0, "double": 2.0}
    with pytest.raises(ValueError):
        compare.hold_row("fast", {"walk": _segment(), "double": _segment(codes=range(10, 21))}, seconds)
    with pytest.raises(ValueError):
        compare.hold_row("fast", {"walk": _segment(polarity_codes=(16, 32)),
                                  "double": _segment(polarity_codes=(32, 16))}, seconds)


def test_hold_table_lists_a_corner_without_result_as_failed(tmp_path):
    import csv
    import json
    compare = _collector("hold")
    (tmp_path / "fast.json").write_text(json.dumps([{"corner": "fast", "result": "match"}]))
    out = tmp_path / "results.csv"
    assert compare.collect(tmp_path, ["slow", "fast"], out, "abc1234") == 1
    lines = out.read_text().splitlines()
    assert lines[0] == "# generated by make strobe-hold (benches/strobe_hold/compare.py) on abc1234; do not edit"
    rows = list(csv.DictReader(lines[1:]))
    assert [(row["corner"], row["result"]) for row in rows] == [("slow", "failed"), ("fast", "match")]
    assert rows[0]["run"].startswith("no result")
    assert compare.collect(tmp_path, ["fast"], tmp_path / "one.csv", "abc1234") == 0


def test_walk_releases_the_dividers_through_flops_on_clk():
    steps = strobe.walk_steps(range(2), ())
    body, _ = strobe.walk_deck(steps, 1.8, (28.0, 27.5))
    lines = body.splitlines()
    switches = [line.split() for line in lines if line.startswith("srst_")]
    assert len(switches) == 2 * strobe.RELEASE_STAGES
    assert all("clk" in switch[3:5] for switch in switches)
    assert any(line.startswith("rrst_out ") and line.split()[2] == "rst_n" for line in lines)
    request = next(line for line in lines if line.startswith("vrst "))
    assert f"{strobe.RELEASE} 0" in request
    # clk runs at every code before the request, and the dividers run before the first write
    assert 7.5e-9 < strobe.RELEASE < strobe.WALK_START - strobe.RELEASE_STAGES * PERIOD
