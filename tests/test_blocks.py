import numpy as np
import pytest

from murva import blocks, ngspice, strobe
from murva.bench import UI


# APERTURE
def test_flip_time_between_last_zero_and_first_one():
    steps = np.linspace(60e-12, -60e-12, 13)
    ones = [0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1]
    assert blocks.flip_time(steps, ones) == pytest.approx(25e-12)


def test_flip_time_tolerates_an_undecided_point():
    steps = np.linspace(60e-12, -60e-12, 13)
    ones = [0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1]
    assert blocks.flip_time(steps, ones) == pytest.approx(25e-12)


@pytest.mark.parametrize("ones", [[0] * 13, [1] * 13, [1, 0] * 6 + [1]])
def test_flip_time_without_one_flip_fails(ones):
    with pytest.raises(ngspice.SimulationError):
        blocks.flip_time(np.linspace(60e-12, -60e-12, 13), ones)


def test_aperture_of_a_uniform_window():
    # a 40 ps window has its 90% point 16 ps after its centre and its 10% point 16 ps before
    assert blocks.aperture_width(16e-12 + 3e-12, -16e-12 + 3e-12) == pytest.approx(40e-12)
    with pytest.raises(ngspice.SimulationError):
        blocks.aperture_width(-16e-12, 16e-12)


# PAD EDGES
def test_crossing_in_each_direction():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert blocks.crossing(times, values, 0.25, rising=True) == pytest.approx(0.25)
    assert blocks.crossing(times, values, 0.25, rising=False) == pytest.approx(2.75)
    with pytest.raises(ngspice.SimulationError):
        blocks.crossing(times, values, 2.0, rising=True)


# MODEL PARAMETERS
def found(**changes):
    delay = np.zeros((2, strobe.CODES, 2))
    delay[:, :, 0] = np.linspace(0.3e-9, 1.5e-9, strobe.CODES)
    delay[:, :, 1] = delay[:, :, 0] + UI
    table = strobe.StrobeTable(delay, np.full((2, strobe.CODES), 0.5), "test table")
    pulse = np.zeros(16 * 64)
    pulse[128:192] = 40.0
    settings = dict(corner="tt", vdd=1.8, vddq=1.8, driver_current=list(np.linspace(1e-3, 10e-3, 64)),
                    replica_current=list(np.linspace(1e-3, 10e-3, 64)), target=1.6, drive_code=45,
                    tap_voltage=list(1.78 - 0.004 * np.arange(128)), termination_ohm=50.0, pad_cap=250e-15,
                    driver_fall=120e-12, driver_rise=110e-12, pulse=list(pulse), pulse_code=45,
                    crosstalk=list(np.zeros(16 * 64)), slicer_offset=(2e-3, -1e-3), aperture=(30e-12, 40e-12),
                    kickback=(4e-3, 3e-3), strobe_table=table, aperture_centre=(28e-12, 26e-12),
                    clock_load=(28.0, 27.5))
    settings.update(changes)
    return blocks.Blocks(**settings)


@pytest.mark.parametrize("aperture, kickback", [((30e-12, 40e-12), (4e-3, 3e-3)), ((40e-12, 30e-12), (3e-3, 4e-3))])
def test_params_take_the_wider_aperture_larger_kickback_and_slower_edge(aperture, kickback):
    params = blocks.to_params(found(aperture=aperture, kickback=kickback, driver_fall=120e-12, driver_rise=110e-12))
    assert params.aperture == pytest.approx(40e-12)
    assert params.kickback == pytest.approx(4e-3)
    assert params.driver_edge == pytest.approx(120e-12)
    params = blocks.to_params(found(driver_fall=110e-12, driver_rise=120e-12))
    assert params.driver_edge == pytest.approx(120e-12)


def test_params_draw_the_byte_around_the_block_offsets():
    params = blocks.to_params(found())
    assert params.slicer_offset.shape == (8, 2)
    assert np.all(np.abs(params.slicer_offset - np.array([2e-3, -1e-3])) < 4 * blocks.TRAINED_OFFSET_SIGMA)
    assert np.ptp(params.dq_skew) == pytest.approx(blocks.BYTE_SKEW)
    assert np.array_equal(params.slicer_offset, blocks.to_params(found()).slicer_offset)


def test_params_from_garbled_blocks_fail():
    with pytest.raises(ValueError):
        blocks.to_params(found(driver_current=[8e-3] * 63))
    with pytest.raises(ValueError):
        blocks.to_params(found(pulse=[1.0] * 100))


class _Table:
    source = "fake walks"


TABLE = _Table()


def _fake_blocks(monkeypatch, events):
    import threading
    import time as clock

    def fake_table(setup, folder, load, workers=None):
        events.append(("table start", workers, threading.current_thread().name, load))
        clock.sleep(0.3)
        events.append(("table end",))
        return TABLE

    def block(name, value):
        def run(*args):
            events.append((name,))
            return value
        return run

    monkeypatch.setattr(strobe, "characterise", fake_table)
    monkeypatch.setattr(strobe, "clock_charge", block("charge", (28.0, 27.5)))
    monkeypatch.setattr(blocks, "calibrate", block("calibrate", {"code": 2}))
    monkeypatch.setattr(blocks, "driver_currents", block("driver", [0.0, 1e-3, 2e-3]))
    monkeypatch.setattr(blocks, "replica_currents", block("replica", [0.0]))
    monkeypatch.setattr(blocks, "reference_levels", block("reference", (np.zeros(3), 50.0, 1.5, 2.5e-13)))
    monkeypatch.setattr(blocks, "slicer_offsets", block("offsets", np.zeros(2)))
    monkeypatch.setattr(blocks, "slicer_apertures", block("apertures", ((5e-11, 4e-11), (28e-12, 26e-12))))
    monkeypatch.setattr(blocks, "vref_kickback", block("kickback", 4e-3))
    monkeypatch.setattr(blocks, "crosstalk_response", block("crosstalk", np.zeros(4)))
    monkeypatch.setattr(blocks, "pulse_response", block("pulse", (np.zeros(4), 1e-10, 1e-10)))


def test_strobe_table_runs_beside_the_other_blocks(monkeypatch, tmp_path):
    events = []
    _fake_blocks(monkeypatch, events)
    monkeypatch.setenv("MURVA_WORKERS", "6")
    found = blocks.characterise({"name": "tt", "vdd": 1.8, "vddq": 1.8}, tmp_path)
    assert found.strobe_table is TABLE and found.drive_code == 2
    assert found.clock_load == (28.0, 27.5) and found.aperture_centre == (28e-12, 26e-12)
    names = [event[0] for event in events]
    # the walk needs the slicer pairs' clock charge, and the rest need nothing
    assert names[0] == "charge"
    assert events[1][:2] == ("table start", 6) and events[1][3] == (28.0, 27.5)
    assert names.index("pulse") < names.index("table end")


def test_one_worker_runs_the_strobe_table_after_the_other_blocks(monkeypatch, tmp_path):
    events = []
    _fake_blocks(monkeypatch, events)
    monkeypatch.setenv("MURVA_WORKERS", "1")
    found = blocks.characterise({"name": "tt", "vdd": 1.8, "vddq": 1.8}, tmp_path)
    assert found.strobe_table is TABLE
    names = [event[0] for event in events]
    assert names.index("pulse") < names.index("table start")
    assert events[names.index("table start")][1] == 1



def test_params_carry_the_aperture_centres_and_the_stated_table_error():
    params = blocks.to_params(found(corner="slow"))
    assert params.aperture_centre == pytest.approx([28e-12, 26e-12])
    assert params.strobe_table_error == blocks.STROBE_TABLE_ERROR["slow"]
    assert "stated" in params.source["strobe_table_error"]
    crossed = blocks.to_params(found(corner="ss_cold"))
    assert crossed.strobe_table_error == max(blocks.STROBE_TABLE_ERROR.values())
    assert "none measured at ss_cold" in crossed.source["strobe_table_error"]


def test_apertures_give_width_and_centre_from_the_two_flips(monkeypatch):
    # rise: 90% point 30 ps and 10% point -2 ps after the clock, so 40 ps wide centred at 14 ps
    flips = {blocks.APERTURE_BIAS: [30e-12, 45e-12], -blocks.APERTURE_BIAS: [-2e-12, 5e-12]}
    monkeypatch.setattr(blocks, "aperture_run", lambda setup, folder, bias: flips[bias])
    widths, centres = blocks.slicer_apertures({}, None)
    assert widths == pytest.approx((40e-12, 50e-12))
    assert centres == pytest.approx((14e-12, 25e-12))
