import re

import pytest

from murva import lane, prbs


@pytest.fixture(scope="module")
def deck():
    stimulus = lane.Stimulus(words=2)
    serial = prbs.prbs7(8 * stimulus.words, seed=stimulus.seed)
    aggressor = prbs.prbs15(64, seed=stimulus.aggressor_seed)
    return lane.lane_deck(lane.Codes(45, 40, 41, 100), stimulus, serial, aggressor, 1.8, "tt")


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


# SHARED BLOCK RUNS
def test_prepare_writes_its_model_where_another_bench_made_the_block_runs(monkeypatch, tmp_path):
    class Params:
        def __init__(self):
            self.slicer_offset = [None, (1e-3, -1e-3)]
            self.source = {"slicer_offset": "seeded draws"}

        def to_json(self, path):
            path.write_text("{}\n")

    class Found:
        slicer_offset = (2e-3, -2e-3)

    monkeypatch.setattr(lane.block_runs, "shared_characterise", lambda setup, folder: Found())
    monkeypatch.setattr(lane.block_runs, "to_params", lambda found: Params())
    monkeypatch.setattr(lane, "trained_codes", lambda params, folder: "codes")
    folder = tmp_path / "lane" / "slow" / "lane"
    found, params, codes = lane.prepare({"name": "slow"}, folder)
    assert (folder / "params.json").exists()
    assert params.slicer_offset[0] == (2e-3, -2e-3) and codes == "codes"
