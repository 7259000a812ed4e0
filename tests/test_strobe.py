import numpy as np
import pytest

from murva import strobe
from murva.bench import UI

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
    assert [step.code for step in steps if step.code >= 0] == list(range(strobe.CODES))
    assert sum(step.code < 0 for step in steps) == strobe.INTERVALS - 1
    full = (1 << strobe.WEIGHTS) - 1
    for before, after in zip(steps, steps[1:]):
        changed = [name for name in ("sel_even", "sel_odd", "wb") if before.controls[name] != after.controls[name]]
        assert len(changed) == 1
        if changed == ["sel_even"]:
            assert after.controls["wb"] == full        # every slice on the odd tap
        if changed == ["sel_odd"]:
            assert after.controls["wb"] == 0           # every slice on the even tap
    assert all(b.time - a.time == pytest.approx(strobe.HOLD) for a, b in zip(steps, steps[1:]))


def test_walk_ends_with_polarity_one():
    steps = strobe.walk_steps(range(40), (0, 16, 39))
    assert [step.code for step in steps if step.polarity == 1 and step.code >= 0] == [0, 16, 39]
    assert all(step.polarity == 0 for step in steps[:-6])
    assert steps[-7].code == -1 and steps[-7].controls == steps[-8].controls
    assert [step.code for step in steps[-6:]] == [-1, 0, -1, 16, -1, 39]


def test_control_lines_change_only_at_writes():
    steps = strobe.walk_steps(range(3), ())
    lines = strobe.line_sources("srx", steps, 1.8)
    weight0 = next(line for line in lines if line.startswith("vsrx_wb_0 "))
    assert f"{steps[1].time:.5e} 0 {steps[1].time + strobe.WRITE_EDGE:.5e} 1.8" in weight0
    even0 = next(line for line in lines if line.startswith("vsrx_sel_even_0 "))
    assert even0.endswith("pwl(0.00000e+00 1.8)")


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


def test_figures_of_a_linear_walk():
    delays, duty = _walk()
    figures = strobe.walk_figures(delays, duty, {"clk": 0, "s2": 2})
    assert figures["step_max_ps"] == pytest.approx(5.0)
    assert figures["step_min_ps"] == pytest.approx(5.0)
    assert figures["range_ps"] == pytest.approx(5.0 * (strobe.CODES - 1))
    assert figures["tap_min_ps"] == pytest.approx(80.0)
    assert figures["duty_min_pct"] == pytest.approx(51.0)
    assert figures["duty_max_pct"] == pytest.approx(52.0)
    assert figures["runts"] == 2
    assert figures["polarity_skew_max_ps"] == pytest.approx(3.0)


@pytest.mark.parametrize("edge", [0, 1])
def test_figures_take_the_worst_step_of_either_edge(edge):
    delays, duty = _walk()
    first, second = delays[0][100]
    delays[0][100] = (first - 9e-12, second) if edge == 0 else (first, second - 9e-12)
    figures = strobe.walk_figures(delays, duty, {})
    assert figures["step_min_ps"] == pytest.approx(-4.0)
    assert figures["step_max_ps"] == pytest.approx(14.0)


@pytest.mark.parametrize("polarity", [0, 1])
def test_figures_take_the_duty_of_either_polarity(polarity):
    delays, duty = _walk()
    duty[polarity][0] = 0.30
    duty[polarity][strobe.CODES - 1] = 0.70
    figures = strobe.walk_figures(delays, duty, {})
    assert (figures["duty_min_pct"], figures["duty_max_pct"]) == pytest.approx((30.0, 70.0))


def test_figures_refuse_a_walk_with_a_code_missing():
    delays, duty = _walk()
    del delays[0][17]
    with pytest.raises(ValueError):
        strobe.walk_figures(delays, duty, {})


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


def _characterised(step=5e-12, bow=2e-12):
    """A walk measured only where characterise() measures, with a bowed weight profile."""
    def delay(code):
        interval, field = divmod(code, strobe.WEIGHTS)
        rise = 1.0e-9 + code * step + bow * np.sin(np.pi * field / strobe.WEIGHTS)
        return rise, rise + UI
    delays = {0: {}, 1: {}}
    duty = {0: {}, 1: {}}
    first = strobe.PROFILE_INTERVALS[0] * strobe.WEIGHTS
    for code in list(strobe.TAP_CODES) + list(range(first, first + 2 * strobe.WEIGHTS)):
        delays[0][code] = delay(code)
        duty[0][code] = 0.50 + code * 1e-5
    for code in strobe.TAP_CODES:
        delays[1][code] = (delay(code)[1], delay(code)[0])
        duty[1][code] = 0.51
    return delays, duty, delay


def test_fill_codes_reproduces_a_walk_from_taps_and_profiles():
    delays, duty, delay = _characterised()
    filled, filled_duty = strobe.fill_codes(delays, duty)
    for code in (1, 37, 100, 250, strobe.CODES - 2):
        assert filled[0][code][0] == pytest.approx(delay(code)[0], abs=0.05e-12)
        assert filled[0][code][1] == pytest.approx(delay(code)[1], abs=0.05e-12)
    assert filled_duty[0][100] == pytest.approx(0.50 + 100e-5)
    delay_table, _ = strobe.strobe_table(filled, filled_duty)
    assert delay_table[1, 100, 1] == pytest.approx(delay(100)[0], abs=0.05e-12)


def test_fill_codes_needs_both_profiles():
    delays, duty, _ = _characterised()
    del delays[0][strobe.PROFILE_INTERVALS[1] * strobe.WEIGHTS + 3]
    with pytest.raises(KeyError):
        strobe.fill_codes(delays, duty)
