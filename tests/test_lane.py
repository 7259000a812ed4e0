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
