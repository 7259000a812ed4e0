import numpy as np
import pytest

from murva import plant, strobe
from murva.bench import UI
from murva.lane import RECEIVE_ORDER, SERIAL_ORDER


class LinearLink:
    """CAL pin falling 4.5 mV a code from 1.8 V: the target of 1.6 V sits at code 44.44."""

    def cal_pin_voltage(self, code):
        return 1.8 - 0.0045 * code


def controls_value(vref_rise, vref_fall, sel_even, sel_odd, wb, pol, released):
    selectors = strobe.SELECTORS
    value = 0
    for dq in range(8):
        value |= vref_rise[dq] << (7 * dq)
        value |= vref_fall[dq] << (56 + 7 * dq)
    value |= sel_even << 112
    value |= sel_odd << (112 + selectors)
    value |= wb << (112 + 2 * selectors)
    value |= pol << (128 + 2 * selectors)
    value |= released << (129 + 2 * selectors)
    return value


def window_maps(low=60, high=150):
    maps = np.full((8, 2, 2, strobe.CODES, 128), 0.5)
    maps[:, :, :, low:high + 1, 40:80] = 1e-30
    return maps


# CONTROL LINES
def test_decode_controls_known_answer():
    rise = [10 * dq + 1 for dq in range(8)]
    fall = [127 - 5 * dq for dq in range(8)]
    lines = strobe.strobe_controls(37)
    value = controls_value(rise, fall, lines["sel_even"], lines["sel_odd"], lines["wb"], 1, 1)
    fields = plant.decode_controls(value)
    assert fields["vref_rise"] == rise
    assert fields["vref_fall"] == fall
    assert (fields["sel_even"], fields["sel_odd"], fields["wb"]) == (lines["sel_even"], lines["sel_odd"], lines["wb"])
    assert fields["pol"] == 1 and fields["strobe_rst_n"] == 1


@pytest.mark.parametrize("value", [-1, 1 << (130 + 2 * strobe.SELECTORS), "12", None, 1.5])
def test_decode_controls_garbled(value):
    with pytest.raises(plant.PlantError):
        plant.decode_controls(value)


def test_code_table_every_code_once():
    table = plant.code_table()
    assert sorted(table.values()) == list(range(strobe.CODES))
    assert table[(1, 1, 0)] == 0
    assert table[(2, 1, 0xFFFF)] == 16       # interval 1, field 0: all weights still on the odd tap


def test_txd_bits_follow_the_tree_order():
    # DQ 2's txd line 4 is the second bit in time, line 1 the fifth
    bits = plant.txd_bits((1 << (16 + 4)) | (1 << (16 + 1)))
    assert np.flatnonzero(bits[2]).tolist() == [SERIAL_ORDER.index(4), SERIAL_ORDER.index(1)] == [1, 4]
    assert bits.sum() == 2


def test_rxd_bits_known_answer():
    bits = plant.rxd_bits(1 << (8 + RECEIVE_ORDER[0]))       # DQ 1, rxd line 3: the first bit in time
    assert bits[1].tolist() == [1, 0, 0, 0, 0, 0, 0, 0] and bits.sum() == 1
    bits = plant.rxd_bits(1 << (56 + 4))                     # DQ 7, rxd line 4: the last bit in time
    assert bits[7].tolist() == [0, 0, 0, 0, 0, 0, 0, 1] and bits.sum() == 1


# CALIBRATION
def test_comparator_and_its_swap():
    comparator = plant.Comparator(LinearLink(), 1.6, 1.8, offset=0.004)
    assert comparator.decide(40, True, False) == 1      # CAL 1.62 V above the target
    assert comparator.decide(50, True, False) == 0
    assert comparator.decide(50, True, True) == 1       # swapped inputs invert the decision
    assert comparator.decide(45, True, False) == 1      # 1.5975 V, held up by the +4 mV offset
    assert comparator.decide(45, True, True) == 1
    assert comparator.decide(63, False, False) == 1     # replica off: CAL at VDDQ


def test_expected_calibration_known_answer():
    # direct pass flips after 45 (offset +4 mV), swapped after 43: thresholds 45.5 and 43.5
    result = plant.expected_calibration(plant.Comparator(LinearLink(), 1.6, 1.8, offset=0.004))
    assert result == {"drive_code": 44, "cal_fail": 0, "flips": [45, 43]}


@pytest.mark.parametrize("offset, flips", [(0.004, [45, 43]), (-0.004, [43, 45]), (0.0, [44, 44]),
                                           (0.00225, [44, 43]), (-0.00225, [43, 44])])
def test_expected_calibration_offset_cancels_in_both_orders(offset, flips):
    result = plant.expected_calibration(plant.Comparator(LinearLink(), 1.6, 1.8, offset=offset))
    assert result["flips"] == flips
    # the crossing at 44.44 is nearest 44; a mean of 44.5 goes to the lower code, 44.0 is exact
    assert result["drive_code"] == 44


def test_expected_calibration_rounds_an_odd_sum_up():
    class SteepLink:
        def cal_pin_voltage(self, code):
            return 1.8 - 0.0045 * (code - 0.6)        # crossing at 45.04

    # flips 45 and 44: thresholds 45.5 and 44.5, mean 45.0
    result = plant.expected_calibration(plant.Comparator(SteepLink(), 1.6, 1.8, offset=0.00225))
    assert result["flips"] == [45, 44] and result["drive_code"] == 45


def test_expected_calibration_fails_when_current_is_short():
    class WeakLink:
        def cal_pin_voltage(self, code):
            return 1.8 - 0.002 * code                    # 126 mV at code 63, never the target

    assert plant.expected_calibration(plant.Comparator(WeakLink(), 1.6, 1.8))["cal_fail"] == 1


# RECEIVER
def settle_at(receiver, code, pol=0, vref=60):
    lines = strobe.strobe_controls(code)
    return receiver.settle({"sel_even": lines["sel_even"], "sel_odd": lines["sel_odd"], "wb": lines["wb"], "pol": pol,
                            "vref_rise": [vref] * 8, "vref_fall": [vref] * 8})


def test_receiver_rates_are_per_slicer():
    maps = np.zeros((8, 2, 2, strobe.CODES, 128))
    maps[2, 1, 0, 50, 60] = 1.0                          # DQ 2's fall slicer only
    maps[5, 0, 1, 50, 60] = 0.25                         # DQ 5's rise slicer at polarity 1
    receiver = plant.Receiver(maps)
    rates = settle_at(receiver, 50)
    assert rates.shape == (8, 2) and rates[2].tolist() == [0.0, 1.0] and rates.sum() == 1.0
    assert settle_at(receiver, 50, pol=1)[5].tolist() == [0.25, 0.0]
    assert settle_at(receiver, 51).sum() == 0 and settle_at(receiver, 50, vref=61).sum() == 0


def test_receiver_takes_the_code_map():
    maps = np.zeros((8, 2, 2, strobe.CODES, 128))
    maps[:, :, 0, 200, 60] = 0.5
    receiver = plant.Receiver(maps, code_map=np.arange(strobe.CODES) + 100)
    assert settle_at(receiver, 100).min() == 0.5 and settle_at(receiver, 200).max() == 0


def test_receiver_has_no_rates_between_codes():
    receiver = plant.Receiver(np.zeros((8, 2, 2, strobe.CODES, 128)))
    assert receiver.settle({"sel_even": 3, "sel_odd": 1, "wb": 0, "pol": 0,
                            "vref_rise": [0] * 8, "vref_fall": [0] * 8}) is None


# LINK SETTINGS
def test_link_thresholds_known_answer():
    rates = np.zeros((8, 2))
    rates[0, 0] = 1.0                                    # slicer 0: 2^32, which needs the 33rd bit
    rates[7, 1] = 0.5                                    # slicer 15
    rates[3, 1] = 1e-12                                  # rounds to nothing
    value = plant.link_thresholds(rates)
    assert value & ((1 << 33) - 1) == 1 << 32
    assert value >> (33 * 15) == 1 << 31
    assert (value >> (33 * 7)) & ((1 << 33) - 1) == 0
    assert value == (1 << 32) | (1 << (31 + 33 * 15))


@pytest.mark.parametrize("rates", [np.zeros((8, 3)), np.zeros(16), np.full((8, 2), 1.5), np.full((8, 2), -0.1),
                                   np.full((8, 2), np.nan)])
def test_link_thresholds_garbled(rates):
    with pytest.raises(plant.PlantError):
        plant.link_thresholds(rates)


def test_link_delays_and_lane_mask():
    assert plant.link_delays() == sum(plant.LINK_LATENCY << (3 * dq) for dq in range(8))
    late = plant.link_delays({5: 2})
    assert (late >> 15) & 7 == plant.LINK_LATENCY + 2 and (late >> 12) & 7 == plant.LINK_LATENCY
    assert plant.lane_mask([3]) == 8 and plant.lane_mask([0, 7]) == 0x81 and plant.lane_mask([]) == 0
    with pytest.raises(plant.PlantError):
        plant.link_delays({1: 4})
    for lanes in ([8], [-1], [True], ["3"]):
        with pytest.raises(plant.PlantError):
            plant.lane_mask(lanes)


def test_rxd_bits_round_trip_and_garbled():
    bits = np.random.default_rng(4).integers(0, 2, (8, 8), dtype=np.uint8)
    value = sum(int(bits[dq, position]) << (8 * dq + RECEIVE_ORDER[position])
                for dq in range(8) for position in range(8))
    assert np.array_equal(plant.rxd_bits(value), bits)
    for value in (-1, 1 << 64, "1"):
        with pytest.raises(plant.PlantError):
            plant.rxd_bits(value)


def test_error_maps_shape_and_range():
    class Link:
        def __init__(self, value):
            self.value = value

        def error_map(self, dq, edge):
            return np.full((2, strobe.CODES, 128), self.value)

    assert plant.error_maps(Link(1e-20)).shape == (8, 2, 2, strobe.CODES, 128)
    for value in (np.nan, -0.1, 1.5):
        with pytest.raises(plant.PlantError):
            plant.error_maps(Link(value))

    class ShortLink:
        def error_map(self, dq, edge):
            return np.zeros((2, strobe.CODES - 1, 128))

    with pytest.raises(plant.PlantError):
        plant.error_maps(ShortLink())


# TRAINING SETTINGS
def test_quarter_ui_codes_known_answer():
    delay = np.zeros((2, strobe.CODES, 2))
    delay[:, :, :] = (5e-12 * np.arange(strobe.CODES))[None, :, None]
    assert plant.quarter_ui_codes(delay) == round(UI / 4 / 5e-12) == 31
    delay *= 2
    assert plant.quarter_ui_codes(delay) == 16


@pytest.mark.parametrize("delay", [np.zeros((2, strobe.CODES, 2)), np.zeros((2, strobe.CODES)),
                                   -np.arange(2 * strobe.CODES * 2.0).reshape(2, strobe.CODES, 2)])
def test_quarter_ui_codes_garbled(delay):
    with pytest.raises(plant.PlantError):
        plant.quarter_ui_codes(delay)


def test_window_end_map_puts_every_run_at_an_end():
    maps = window_maps(60, 150)
    code_map = plant.window_end_map(maps, 124)
    passing = plant.passing_codes(maps)[code_map]
    assert passing.any() and not passing.all()
    assert passing[0] or passing[-1]
    runs = np.flatnonzero(np.diff(passing.astype(int)))
    assert len(runs) == 1                                # one edge inside, so each run meets an end
    assert code_map[-1] - code_map[0] == 62


def test_window_end_map_needs_an_edge():
    with pytest.raises(plant.PlantError):
        plant.window_end_map(np.full((8, 2, 2, strobe.CODES, 128), 0.5), 124)


# TRACE
def test_trace_known_answer(tmp_path):
    writer = plant.TraceWriter(tmp_path / "trace.csv")
    lines = strobe.strobe_controls(20)
    controls = {"sel_even": lines["sel_even"], "sel_odd": lines["sel_odd"], "wb": lines["wb"], "pol": 1,
                "strobe_rst_n": 1, "vref_rise": list(range(8)), "vref_fall": list(range(8, 16))}
    writer.record(10.0, 45, controls)
    writer.record(20.0, 45, controls)                    # no change, no row
    writer.record(30.0, 45, dict(controls, sel_even=7))  # between codes, no row
    writer.record(40.0, 45, dict(controls, vref_fall=[60] * 8))
    writer.close()
    rows = plant.read_trace(tmp_path / "trace.csv")
    assert [row["time_ns"] for row in rows] == [10.0, 40.0]
    assert rows[0]["delay_code"] == 20 and rows[0]["polarity"] == 1 and rows[0]["drive_code"] == 45
    assert rows[0]["vref_fall_7"] == 15 and rows[1]["vref_fall_7"] == 60


def test_trace_rejects_a_bad_time(tmp_path):
    writer = plant.TraceWriter(tmp_path / "trace.csv")
    with pytest.raises(plant.PlantError):
        writer.record(float("nan"), 0, {})
    writer.close()


@pytest.mark.parametrize("text", ["", "time_ns,drive_code\n1,2\n",
                                  ",".join(plant.TraceWriter.COLUMNS) + "\n",
                                  ",".join(plant.TraceWriter.COLUMNS) + "\n" + ",".join(["1"] * 20) + ",x\n"])
def test_read_trace_garbled(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(plant.PlantError):
        plant.read_trace(path)


def test_read_trace_time_backwards_and_missing(tmp_path):
    header = ",".join(plant.TraceWriter.COLUMNS)
    path = tmp_path / "trace.csv"
    path.write_text(header + "\n" + "5," + ",".join(["1"] * 20) + "\n" + "4," + ",".join(["1"] * 20) + "\n")
    with pytest.raises(plant.PlantError):
        plant.read_trace(path)
    with pytest.raises(FileNotFoundError):
        plant.read_trace(tmp_path / "missing.csv")
