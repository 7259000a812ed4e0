import json

import numpy as np
import pytest

from murva import model
from murva.model import UI

SAMPLES = 64
CURRENT = 8e-3
CODES = 16


def rectangular(levels, start_ui=2, length_ui=16):
    """A pulse that holds each level for one whole UI, from start_ui on."""
    pulse = np.zeros(length_ui * SAMPLES)
    for index, level in enumerate(levels):
        first = (start_ui + index) * SAMPLES
        pulse[first:first + SAMPLES] = level
    return pulse


def params(pulse_levels=(40.0,), crosstalk_levels=(), noise=2e-3, jitter=10e-12, kickback=0.0, aperture=0.0,
           offsets=None, skew=None, delays=None, table_error=0.0):
    vddq = 1.8
    if delays is None:
        delays = np.linspace(0, UI, CODES, endpoint=False)
    delay = np.stack([np.stack([delays, delays], axis=1)] * 2)
    return model.Params(
        corner="test", vdd=1.8, vddq=vddq,
        driver_current=np.full(64, CURRENT), replica_current=np.linspace(1e-3, 10e-3, 64), target=vddq - 0.2,
        cal_resistor=25.0, driver_edge=100e-12, termination_ohm=50.0, pad_cap=250e-15,
        pulse=rectangular(pulse_levels), pulse_step=UI / SAMPLES, pulse_code=40,
        crosstalk=rectangular(crosstalk_levels) if crosstalk_levels else np.zeros(16 * SAMPLES),
        tap_voltage=vddq - 0.02 - 0.004 * np.arange(128),
        slicer_offset=np.zeros((8, 2)) if offsets is None else offsets,
        aperture=aperture, aperture_centre=np.array([28e-12, 26e-12]), strobe_delay=delay,
        strobe_duty=np.full((2, CODES), 0.5), strobe_table_error=table_error,
        dq_skew=np.zeros(8) if skew is None else skew, kickback=kickback, noise_rms=noise, jitter_rms=jitter)


# PEAK DISTORTION
def test_peak_distortion_by_hand():
    assert model.peak_distortion(0.32, [0.04]) == pytest.approx(0.28)
    assert model.peak_distortion(0.32, [-0.04, 0.01], [0.005, -0.003]) == pytest.approx(0.262)


def test_eye_of_a_pulse_with_one_post_cursor():
    link = model.Link(params((40.0, 5.0)), 10)
    # main cursor 320 mV, one post cursor of 40 mV
    assert link.eye_height() == pytest.approx(0.280, abs=1e-3)
    eye, heights = link.worst_case_eye()
    assert 0 < eye.phase < UI
    assert eye.width > 0.9


def test_eye_loses_the_crosstalk_at_its_worst():
    link = model.Link(params((40.0, 5.0), crosstalk_levels=(0.005, -0.003)), 10)
    assert link.eye_height() == pytest.approx(0.272, abs=1e-3)


def test_pattern_waveform_by_superposition():
    link = model.Link(params((40.0, 5.0)), 10)
    time, volts, first = link.waveform([1, 0, 0, 1, 1])
    middle = first + (np.arange(5) + 0.5) * UI
    levels = np.interp(middle, time, volts)
    assert levels == pytest.approx(1.8 - np.array([0.0, 0.32, 0.36, 0.04, 0.0]), abs=1e-3)


def test_calibration_pin():
    settings = params()
    link = model.Link(settings, 0)
    code = 40
    assert link.cal_pin_voltage(code) == pytest.approx(1.8 - settings.replica_current[code] * 25.0)


# STATISTICAL EYE
def test_gaussian_tail_at_1e_12():
    assert model.q_factor(1e-12) == pytest.approx(7.034, abs=0.005)


def test_voltage_opening_is_the_eye_less_two_noise_tails():
    link = model.Link(params(jitter=0.0), 10)
    depth = 0.16
    ui, volts = link.margin_at(UI / 2, depth)
    assert volts == pytest.approx(0.32 - 2 * 7.034 * 2e-3, abs=1e-3)


def test_time_opening_is_the_ui_less_two_jitter_tails():
    link = model.Link(params(noise=1e-4), 10)
    ui, volts = link.margin_at(UI / 2, 0.16)
    # only half of the bits next door differ, so the tail is at 2e-12
    tail = model.q_factor(2e-12)
    assert tail == pytest.approx(6.93, abs=0.01)
    assert ui * UI == pytest.approx(UI - 2 * tail * 10e-12, abs=3e-12)


@pytest.mark.parametrize("shift", [50e-12, -50e-12])
def test_time_margin_takes_the_nearer_side(shift):
    link = model.Link(params(noise=1e-4), 10)
    centred, _ = link.margin_at(UI / 2, 0.16)
    moved, _ = link.margin_at(UI / 2 + shift, 0.16)
    assert moved * UI == pytest.approx(centred * UI - 2 * abs(shift), abs=3e-12)


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_voltage_margin_takes_the_nearer_side(shift):
    link = model.Link(params(jitter=0.0), 10)
    _, centred = link.margin_at(UI / 2, 0.16)
    _, moved = link.margin_at(UI / 2, 0.16 + shift)
    assert moved == pytest.approx(centred - 2 * abs(shift), abs=1e-3)


def test_side_distance_in_both_orders():
    offsets = np.arange(1, 11) * 1.0
    rising = np.linspace(-20, -10, 10)
    assert model.side_distance(offsets, rising, -12) == pytest.approx(8.2)
    assert model.side_distance(offsets, rising[::-1], -12) == 0.0


def test_kickback_narrows_the_voltage_opening():
    plain = model.Link(params(jitter=0.0), 10).margin_at(UI / 2, 0.16)[1]
    kicked = model.Link(params(jitter=0.0, kickback=0.01), 10).margin_at(UI / 2, 0.16)[1]
    assert plain - kicked == pytest.approx(0.01, abs=1e-3)


def test_error_map_follows_the_slicer_offset():
    offsets = np.zeros((8, 2))
    offsets[3, 1] = 0.02
    link = model.Link(params((40.0, 10.0), offsets=offsets), 10)
    plain = link.error_map(0, 1)
    shifted = link.error_map(3, 1)
    assert plain.shape == (2, CODES, 128)
    # the offset raises the threshold by 20 mV, five taps
    code = CODES // 2
    assert link.centre(3, 1, code, 0) == pytest.approx(link.centre(0, 1, code, 0) + 5, abs=1)
    assert np.any(shifted[0, code] != plain[0, code])


def test_training_centres_the_byte():
    link = model.Link(params(), 10)
    trained = model.train(link)
    assert abs(link.sampling_phase(0, 0, trained.code, trained.polarity) - UI / 2) <= UI / CODES
    # eye centre 160 mV below VDDQ is tap 35
    assert np.all(np.abs(trained.vref - 35) <= 1)


# PARAMETERS
def test_params_round_trip(tmp_path):
    settings = params()
    settings.to_json(tmp_path / "params.json")
    again = model.Params.from_json(tmp_path / "params.json")
    assert np.allclose(again.pulse, settings.pulse)
    assert again.strobe_delay.shape == (2, CODES, 2)


def test_params_with_a_missing_field_fail(tmp_path):
    params().to_json(tmp_path / "params.json")
    data = json.loads((tmp_path / "params.json").read_text())
    del data["aperture"]
    (tmp_path / "params.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="aperture"):
        model.Params.from_json(tmp_path / "params.json")


@pytest.mark.parametrize("name, value", [
    ("driver_current", np.full(63, CURRENT)),
    ("tap_voltage", np.zeros(127)),
    ("slicer_offset", np.zeros((8, 3))),
    ("strobe_duty", np.full((2, CODES + 1), 0.5)),
    ("crosstalk", np.zeros(10)),
    ("dq_skew", [0.0] * 7),
    ("pulse_step", UI / 64.5),
    ("aperture", float("nan")),
    ("tap_voltage", ["a"] * 128),
    ("aperture_centre", [28e-12]),
    ("strobe_table_error", -1e-12),
])
def test_garbled_params_fail(name, value):
    settings = params()
    fields = {item: getattr(settings, item) for item in settings.__dataclass_fields__}
    fields[name] = value
    with pytest.raises(ValueError):
        model.Params(**fields)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_stated_corners_load(corner):
    settings = model.stated(corner)
    assert settings.corner == corner
    assert "run" in settings.source
    assert len(settings.source["commit"]) >= 7
    assert "22 taps at both polarities" in settings.source["strobe"]
    with pytest.raises(ValueError):
        model.stated("typical")


def test_bit_boundary_follows_the_pulse_delay():
    early = model.Link(params(), 10)
    late_params = params()
    late_params.pulse = np.roll(late_params.pulse, 19)
    late = model.Link(late_params, 10)
    assert late.boundary - early.boundary == pytest.approx(19 * UI / SAMPLES, abs=UI / 256)


def test_a_failing_point_has_no_margin():
    link = model.Link(params(), 10)
    assert link.margin_at(UI / 2, 0.40) == (0.0, 0.0)
    assert link.margin_at(0.02 * UI, 0.16) == (0.0, 0.0)


def test_timing_budget_carries_the_strobe_table_error():
    plain = model.Link(params(), 10).timing_budget(3, 0).terms
    carried = model.Link(params(table_error=4e-12), 10).timing_budget(3, 0).terms
    assert plain["strobe_table"] == 0.0 and carried["strobe_table"] == pytest.approx(4e-12)
    assert plain["left"] - carried["left"] == pytest.approx(4e-12)
