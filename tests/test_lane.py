import re

import pytest

from murva import lane, prbs
from murva.bench import UI


@pytest.fixture(scope="module")
def deck():
    stimulus = lane.Stimulus(words=2)
    serial = prbs.prbs7(8 * stimulus.words, seed=stimulus.seed)
    aggressor = prbs.prbs15(64, seed=stimulus.aggressor_seed)
    return lane.lane_deck(lane.Codes(45, 40, 41, 100), stimulus, serial, aggressor, 1.8, (28.0, 27.5))


def instances(deck, subckt):
    return [line.split()[0] for line in deck.splitlines() if re.match(r"(?i)x\S*\s", line) and line.split()[-1] == subckt]


def test_lane_instantiates_every_level_once(deck):
    for level in ("clocking", "tx_slice", "strobe_tx", "rx_slice", "strobe_rx", "channel_pair"):
        assert len(instances(deck, level)) == 1, level
    assert len(instances(deck, "channel_line")) == 2


def test_lane_includes_the_channel_and_every_bias(deck):
    assert f".include {lane.CHANNEL}" in deck
    assert len(instances(deck, "iref_source")) == 3


def test_vref_codes_are_static_from_the_operating_point(deck):
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vvcode_")}
    assert len(sources) == 14
    assert all("pwl" not in line for line in sources.values())
    # code 40 on the rise slicer: bits 3 and 5 set
    levels = {name: line.split()[-1] for name, line in sources.items() if name.startswith("vvcode_r")}
    assert [levels[f"vvcode_r{bit}"] != "0" for bit in range(7)] == [False, False, False, True, False, True, False]


def test_drive_code_lines_ramp_from_reset(deck):
    line = next(line for line in deck.splitlines() if line.startswith("vcode0 "))
    assert "pwl(0 0" in line


# STATED MODEL AGAINST THE BUILT ONE
def _model(corner="slow"):
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).parent))
    from test_model import params
    settings = params()
    settings.corner = corner
    return settings


def test_a_stated_model_equal_to_the_built_one_differs_nowhere():
    differences = lane.stated_differences(_model(), _model())
    assert set(differences) >= {"stated_strobe_ps", "stated_taps_mv", "stated_aperture_centre_ps", "stated_pulse_mv",
                                "stated_crosstalk_mv"}
    assert all(value == 0 for value in differences.values())


@pytest.mark.parametrize("sign", [1, -1])
def test_stated_differences_find_each_figure_moved_either_way(sign):
    built, stated = _model(), _model()
    stated.strobe_delay[1, 7, 0] += sign * 0.3e-12
    stated.tap_voltage[100] += sign * 0.2e-3
    stated.aperture_centre[1] += sign * 2e-12
    stated.pulse[200] += sign * 1.0            # V/A, 8 mV at 8 mA
    stated.crosstalk[50] += sign * 0.5e-3
    differences = lane.stated_differences(built, stated)
    assert differences["stated_strobe_ps"] == pytest.approx(0.3)
    assert differences["stated_taps_mv"] == pytest.approx(0.2)
    assert differences["stated_aperture_centre_ps"] == pytest.approx(2.0)
    assert differences["stated_pulse_mv"] == pytest.approx(8.0)
    assert differences["stated_crosstalk_mv"] == pytest.approx(0.5)
    assert differences == pytest.approx(lane.stated_differences(stated, built))


def test_stated_differences_refuse_another_corner_or_table():
    with pytest.raises(ValueError):
        lane.stated_differences(_model("slow"), _model("fast"))
    other = _model()
    other.pulse = other.pulse[:-64]
    other.crosstalk = other.crosstalk[:-64]
    with pytest.raises(ValueError):
        lane.stated_differences(_model(), other)


def _trained(delay_code=5, polarity=0, rise=40, fall=41, drive=44):
    return {"delay_code": delay_code, "polarity": polarity, "vref_rise": [rise] + [30] * 7,
            "vref_fall": [fall] + [31] * 7, "drive_code": drive}


def test_training_differences_in_the_built_models_delay_and_taps():
    built = _model()
    same = lane.training_differences(built, _trained(), _trained())
    assert same == {"stated_trained_delay_ps": 0.0, "stated_trained_vref_mv": 0.0, "stated_trained_drive_codes": 0}
    # codes 5 and 7 of the test table lie 2 / 16 UI apart, and Vref codes 41 and 44 12 mV
    for first, second in ((_trained(), _trained(delay_code=7, fall=44)), (_trained(delay_code=7, fall=44), _trained())):
        moved = lane.training_differences(built, first, second)
        assert moved["stated_trained_delay_ps"] == pytest.approx(2 / 16 * UI * 1e12)
        assert moved["stated_trained_vref_mv"] == pytest.approx(12.0)
    with pytest.raises(ValueError):
        lane.training_differences(built, _trained(), {**_trained(), "vref_rise": [40]})


def test_lane_model_takes_dq0_from_the_simulated_pair_and_leaves_the_built_model():
    class Found:
        slicer_offset = (2e-3, -2e-3)

    built = _model()
    built.slicer_offset[:] = 5e-3
    built.source["slicer_offset"] = "draws"
    own = lane.lane_model(built, Found())
    assert own.slicer_offset[0] == pytest.approx([2e-3, -2e-3])
    assert own.slicer_offset[1] == pytest.approx([5e-3, 5e-3])
    assert built.slicer_offset[0] == pytest.approx([5e-3, 5e-3])
    assert "as simulated" in own.source["slicer_offset"] and built.source["slicer_offset"] == "draws"


def test_prepare_trains_the_stated_model_with_the_lanes_own_pair(monkeypatch, tmp_path):
    class Found:
        slicer_offset = (2e-3, -2e-3)

    built = _model()
    built.source["slicer_offset"] = "draws"
    stated = _model()
    stated.source["slicer_offset"] = "draws"
    stated.tap_voltage[3] += 1e-3
    trained = []

    def train(params, folder):
        trained.append((folder.name, float(params.slicer_offset[0, 0]), float(params.tap_voltage[3])))
        return lane.Codes(44, 40, 41, 5), _trained(fall=41 if folder.name == "training" else 43)

    monkeypatch.setattr(lane.block_runs, "characterise", lambda setup, folder: Found())
    monkeypatch.setattr(lane.block_runs, "to_params", lambda found: built)
    monkeypatch.setattr(lane.model, "stated", lambda corner: stated)
    monkeypatch.setattr(lane, "trained_codes", train)
    folder = tmp_path / "lane" / "slow" / "lane"
    found, params, codes, differences = lane.prepare({"name": "slow"}, folder, compare=True)
    assert (folder / "params.json").exists()
    assert codes == lane.Codes(44, 40, 41, 5) and params.slicer_offset[0, 0] == pytest.approx(2e-3)
    assert sorted(trained) == sorted([("training", 2e-3, pytest.approx(built.tap_voltage[3])),
                                      ("training_stated", 2e-3, pytest.approx(stated.tap_voltage[3]))])
    assert differences["stated_taps_mv"] == pytest.approx(1.0)
    assert differences["stated_trained_vref_mv"] == pytest.approx(8.0)
    _, _, _, none = lane.prepare({"name": "slow"}, tmp_path / "other", compare=False)
    assert none == {}
