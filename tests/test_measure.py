import math
import pathlib

import numpy as np
import pytest

from murva.measure import bit_grid, compare_bits, energy_pj_per_bit, eye
from murva.prbs import prbs7
from murva.waveform import read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
UI = 625e-12


# BIT COMPARISON

def test_compare_finds_latency_and_counts_errors():
    sent = prbs7(160)
    received = [1, 0, 1, 1, 0] + sent[:140]
    for position in (20, 77, 141):
        received[position] ^= 1
    assert compare_bits(received, sent, max_shift=12) == (3, 140, 5)


def test_compare_zero_latency_and_no_errors():
    sent = prbs7(127)
    assert compare_bits(sent, sent, max_shift=0) == (0, 127, 0)


def _two_alignments(switch, length=160):
    """Received bits that follow sent with latency 3 before switch and 9 after it."""
    sent = prbs7(200, seed=0x5A)
    received = [sent[i - 3] if i < switch else sent[i - 9] for i in range(length)]
    return received, sent


def _count(received, sent, shift):
    count = min(len(received) - shift, len(sent))
    return sum(received[shift + i] != sent[i] for i in range(count)), count


def test_compare_prefers_the_cleaner_alignment_when_it_comes_later():
    received, sent = _two_alignments(switch=60)
    errors, count = _count(received, sent, 9)
    assert compare_bits(received, sent, max_shift=12) == (errors, count, 9)
    assert errors < _count(received, sent, 3)[0]


def test_compare_prefers_the_cleaner_alignment_when_it_comes_first():
    received, sent = _two_alignments(switch=110)
    errors, count = _count(received, sent, 3)
    assert compare_bits(received, sent, max_shift=12) == (errors, count, 3)
    assert errors < _count(received, sent, 9)[0]


def test_compare_weighs_error_fraction_not_count():
    # Period-4 pattern: shifts 0 and 4 see the same bits over different spans
    pattern = [0, 0, 1, 1] * 10
    early = list(pattern)
    early[1] ^= 1
    early[2] ^= 1
    early[39] ^= 1
    assert compare_bits(early, pattern, max_shift=4, min_compared=8) == (1, 36, 4)
    middle = list(pattern)
    middle[10] ^= 1
    assert compare_bits(middle, pattern, max_shift=4, min_compared=8) == (1, 40, 0)


def test_compare_does_not_favour_a_short_overlap_with_fewer_errors():
    # Sent repeats every 36 bits, so a 36-bit latency overlaps four bits with
    # one error, against three errors in forty bits at no latency
    base = prbs7(36, seed=0x33)
    sent = base * 2
    received = sent[:40]
    for position in (5, 20, 38):
        received[position] ^= 1
    assert compare_bits(received, sent, max_shift=36, min_compared=4) == (3, 40, 0)


def test_compare_counts_every_error_of_an_inverted_stream():
    sent = prbs7(127)
    errors, count, shift = compare_bits([1 - b for b in sent], sent, max_shift=0)
    assert (errors, count, shift) == (127, 127, 0)


@pytest.mark.parametrize("received, sent, max_shift", [
    ([], [0, 1] * 20, 2),
    ([0, 1] * 20, [], 2),
    ([0, 1, 2] * 10, [0, 1] * 20, 2),
    ([0, 1, None] * 10, [0, 1] * 20, 2),
    ([0, 1, "x"] * 10, [0, 1] * 20, 2),
    ([0, 1, 0.5] * 10, [0, 1] * 20, 2),
    ([0, 1, float("nan")] * 10, [0, 1] * 20, 2),
    ("0101010101010101010101", [0, 1] * 20, 2),
    (None, [0, 1] * 20, 2),
    ([0, 1] * 20, [0, 1] * 20, -1),
    ([0, 1] * 20, [0, 1] * 20, 1.5),
])
def test_compare_rejects_garbled_input(received, sent, max_shift):
    with pytest.raises(ValueError):
        compare_bits(received, sent, max_shift)


def test_compare_never_passes_on_a_short_overlap():
    sent = prbs7(127)
    assert compare_bits(sent[:20], sent, max_shift=10) == (0, 20, 0)
    with pytest.raises(ValueError):
        compare_bits(sent[:15], sent, max_shift=0)
    with pytest.raises(ValueError):
        compare_bits(sent[:40], sent[:10], max_shift=3)


def test_compare_record_that_starts_after_the_first_bit_sent():
    sent = prbs7(160, seed=0x5A)
    received = sent[7:140]
    received[30] ^= 1
    received[90] ^= 1
    assert compare_bits(received, sent, max_shift=10, min_shift=-20) == (2, 133, -7)


def test_compare_without_negative_shifts_cannot_align_a_late_record():
    sent = prbs7(160, seed=0x5A)
    errors, compared, shift = compare_bits(sent[7:140], sent, max_shift=10)
    assert errors > compared // 4 and shift >= 0


def test_compare_rejects_a_shift_range_upside_down():
    with pytest.raises(ValueError):
        compare_bits(prbs7(40), prbs7(40), max_shift=-3, min_shift=2)


# EYE

def _staircase(levels, ui=UI, edge=50e-12, start=1e-9, shifts=None, tail=1e-9):
    """Flat level in each bit, linear edges of the given length centred on the
    bit boundary plus its shift (shifts[k] moves the edge into bit k)."""
    shifts = shifts or {}
    time, volts = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        centre = start + k * ui + shifts.get(k, 0.0)
        time += [centre - edge / 2, centre + edge / 2]
        volts += [levels[k - 1], levels[k]]
    time.append(start + len(levels) * ui + tail)
    volts.append(levels[-1])
    return np.array(time), np.array(volts)


# Every weak 1 below sits between two 0s and every weak 0 between two 1s, so
# the edges only make them worse and the flat part of the bit sets the height.
BITS = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0]


def _levels(bits, weak=None):
    weak = weak or {}
    return [weak.get(k, 1.0 if b else 0.0) for k, b in enumerate(bits)]


def test_eye_full_swing_and_factor_of_two():
    bits = prbs7(127)
    time, volts = _staircase(_levels(bits))
    result = eye(time, volts, UI, 1e-9, bits)
    assert result.height_mv == pytest.approx(1000, abs=0.01)
    assert result.threshold_v == pytest.approx(0.5)
    # Half the swing gives half the height
    half = eye(time, volts / 2, UI, 1e-9, bits)
    assert half.height_mv == pytest.approx(500, abs=0.01)


def test_eye_known_height_width_and_centre():
    # Weak 1 at 0.7 V and weak 0 at 0.2 V give 500 mV and a 0.45 V threshold.
    # Away from the weak bits, one 0-to-1 edge is 40 ps early and one 1-to-0
    # edge 30 ps late; with 50 ps edges they cross 0.45 V at -42.5 ps and
    # +32.5 ps, so the window is 625 - 75 = 550 ps, centred at 307.5 ps.
    bits = BITS
    assert bits[8:10] == [0, 1] and bits[15:17] == [1, 0]
    time, volts = _staircase(_levels(bits, {7: 0.7, 13: 0.2}), shifts={9: -40e-12, 16: 30e-12})
    result = eye(time, volts, UI, 1e-9, bits)
    assert result.height_mv == pytest.approx(500, abs=0.01)
    assert result.threshold_v == pytest.approx(0.45, abs=1e-6)
    assert result.width_ui == pytest.approx(550 / 625, abs=1e-3)
    assert result.centre_phase_s == pytest.approx(307.5e-12, abs=0.5e-12)


def test_eye_width_tracks_which_edge_moved():
    bits = BITS
    late = eye(*_staircase(_levels(bits), shifts={4: 60e-12}), UI, 1e-9, bits)
    early = eye(*_staircase(_levels(bits), shifts={4: -60e-12}), UI, 1e-9, bits)
    assert late.width_ui == pytest.approx((625 - 60) / 625, abs=1e-3)
    assert early.width_ui == pytest.approx((625 - 60) / 625, abs=1e-3)
    # A late edge closes the start of the window, an early one its end
    assert late.centre_phase_s == pytest.approx(30e-12 + 312.5e-12, abs=0.5e-12)
    assert early.centre_phase_s == pytest.approx(312.5e-12 - 30e-12, abs=0.5e-12)


@pytest.mark.parametrize("weak", [
    {4: 0.7, 8: 0.2, 12: 0.8, 13: 0.1},     # worse 1 first, worse 0 after it
    {3: 0.2, 7: 0.7, 11: 0.1, 18: 0.8},     # worse 0 first
    {4: 0.8, 8: 0.1, 12: 0.7, 13: 0.2},     # worse of each second
])
def test_eye_takes_the_worst_level_in_any_order(weak):
    bits = BITS
    assert all(bits[k] == (level > 0.5) for k, level in weak.items())
    result = eye(*_staircase(_levels(bits, weak)), UI, 1e-9, bits)
    assert result.height_mv == pytest.approx(500, abs=0.01)
    assert result.threshold_v == pytest.approx(0.45, abs=1e-6)


def test_eye_closed_is_negative():
    bits = BITS
    result = eye(*_staircase(_levels(bits, {4: 0.3, 13: 0.45})), UI, 1e-9, bits)
    assert result.height_mv == pytest.approx(-150, abs=0.01)
    assert result.width_ui == 0.0


def test_eye_inverted_labels_close_it():
    bits = prbs7(40)
    time, volts = _staircase(_levels(bits))
    result = eye(time, volts, UI, 1e-9, [1 - b for b in bits])
    assert result.height_mv == pytest.approx(-1000, abs=0.01)


def test_eye_follows_the_latency():
    bits = prbs7(60)
    time, volts = _staircase(_levels(bits), start=1.3e-9)
    aligned = eye(time, volts, UI, 1.3e-9, bits)
    off_by_one = eye(time, volts, UI, 1.3e-9 + UI, bits[:-1])
    assert aligned.height_mv == pytest.approx(1000, abs=0.01)
    assert off_by_one.height_mv < 0


def test_eye_straddling_a_bit_boundary():
    # A first bit time 300 ps late puts the eye centre near the start of the slot
    bits = BITS
    time, volts = _staircase(_levels(bits), shifts={4: 60e-12}, start=1e-9, tail=2e-9)
    result = eye(time, volts, UI, 1e-9 + 300e-12, bits[:-1])
    assert result.width_ui == pytest.approx((625 - 60) / 625, abs=2e-3)
    assert result.centre_phase_s == pytest.approx(342.5e-12 - 300e-12, abs=1e-12)


@pytest.mark.parametrize("change", [
    "empty_bits", "one_value", "bad_bit", "short_record", "early_start", "nan", "backwards", "lengths",
])
def test_eye_rejects_garbled_input(change):
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    time, volts = _staircase(_levels(bits))
    first = 1e-9
    if change == "empty_bits":
        bits = []
    elif change == "one_value":
        bits = [1] * 8
    elif change == "bad_bit":
        bits = [0, 1, 2, 0, 1, 0, 0, 1]
    elif change == "short_record":
        bits = bits * 3
    elif change == "early_start":
        first = 0.5e-9 - 1e-9
    elif change == "nan":
        volts[4] = np.nan
    elif change == "backwards":
        time[3], time[4] = time[4], time[3]
    elif change == "lengths":
        volts = volts[:-1]
    with pytest.raises(ValueError):
        eye(time, volts, UI, first, bits)


# ENERGY

def test_energy_known_answer():
    # VDD: 1.8 V, 10 mA for half of every 2 ns, so 9 mW and 5.625 pJ at 1.6 Gb/s
    time = np.arange(0, 20.001e-9, 1e-9)
    current = np.where((np.arange(len(time)) // 1) % 2 == 0, 10e-3, 0.0)
    step_time = np.repeat(time, 2)[1:]
    step_current = np.repeat(current, 2)[:-1]
    # VDDQ: a ramp from 1.7 to 1.9 V on its own grid, 2 mA, so 3.6 mW and 2.25 pJ
    ramp = (np.linspace(0, 20e-9, 7), np.linspace(1.7, 1.9, 7))
    flat = (np.array([0, 20e-9]), np.array([2e-3, 2e-3]))
    result = energy_pj_per_bit([("vdd", 1.8, (step_time, step_current)), ("vddq", ramp, flat)],
                               0.0, 20e-9, 1.6e9)
    assert result.per_supply_pj["vdd"] == pytest.approx(5.625, rel=1e-9)
    assert result.per_supply_pj["vddq"] == pytest.approx(2.25, rel=1e-9)
    assert result.total_pj == pytest.approx(7.875, rel=1e-9)


def test_energy_uses_only_the_window():
    # 1 mA until 5 ns, 4 mA after, at 1 V: a 4 to 8 ns window averages 3.25 mA
    current = (np.array([0, 5e-9, 5e-9, 10e-9]), np.array([1e-3, 1e-3, 4e-3, 4e-3]))
    result = energy_pj_per_bit([("vdd", 1.0, current)], 4e-9, 8e-9, 1e9)
    assert result.total_pj == pytest.approx(3.25, rel=1e-9)
    early = energy_pj_per_bit([("vdd", 1.0, current)], 1e-9, 5e-9, 1e9)
    assert early.total_pj == pytest.approx(1.0, rel=1e-9)


def test_energy_scales_with_bit_rate():
    current = (np.array([0, 1e-8]), np.array([5e-3, 5e-3]))
    slow = energy_pj_per_bit([("vdd", 1.8, current)], 0, 1e-8, 0.8e9).total_pj
    fast = energy_pj_per_bit([("vdd", 1.8, current)], 0, 1e-8, 1.6e9).total_pj
    assert slow == pytest.approx(2 * fast)
    assert fast == pytest.approx(5.625)


def test_energy_rejects_a_current_of_the_wrong_sign():
    # As ngspice reports it, a source's current is negative while it delivers
    spice_current = (np.array([0, 1e-8]), np.array([-5e-3, -5e-3]))
    with pytest.raises(ValueError, match="delivers"):
        energy_pj_per_bit([("vdd", 1.8, spice_current)], 0, 1e-8, 1.6e9)


@pytest.mark.parametrize("supplies, t_start, t_stop, bit_rate", [
    ([], 0, 1e-8, 1.6e9),
    ([("vdd", 1.8, (np.array([0, 1e-8]), np.array([1e-3, 1e-3])))], 0, 2e-8, 1.6e9),
    ([("vdd", 1.8, (np.array([0, 1e-8]), np.array([1e-3, 1e-3])))], 5e-9, 5e-9, 1.6e9),
    ([("vdd", 1.8, (np.array([0, 1e-8]), np.array([1e-3, 1e-3])))], 0, 1e-8, 0),
    ([("vdd", 1.8, (np.array([0, 1e-8]), np.array([1e-3, np.nan])))], 0, 1e-8, 1.6e9),
    ([("vdd", 1.8, (np.array([0, 1e-8]), np.array([1e-3])))], 0, 1e-8, 1.6e9),
    ([("vdd", float("nan"), (np.array([0, 1e-8]), np.array([1e-3, 1e-3])))], 0, 1e-8, 1.6e9),
    ([("vdd", 1.8, None)], 0, 1e-8, 1.6e9),
    ([("vdd", 1.8)], 0, 1e-8, 1.6e9),
    ([("vdd", 1.8, (np.array([0, 1e-8]), np.array([1e-3, 1e-3]))),
      ("vdd", 1.8, (np.array([0, 1e-8]), np.array([1e-3, 1e-3])))], 0, 1e-8, 1.6e9),
])
def test_energy_rejects_garbled_input(supplies, t_start, t_stop, bit_rate):
    with pytest.raises(ValueError):
        energy_pj_per_bit(supplies, t_start, t_stop, bit_rate)


# WRDATA READER

def test_reader_pairs_with_header():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    assert list(data) == ["v(pad)", "i(vddq)"]
    pad = data["v(pad)"]
    assert pad.time[2] == pytest.approx(2.5e-10)
    assert pad.values[2] == pytest.approx(1.4)
    assert data["i(vddq)"].values[1] == pytest.approx(-3e-3)
    assert pad.at(1.75e-10) == pytest.approx(1.55)


def test_reader_feeds_energy():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    current = data["i(vddq)"]
    # Product of the two linear pieces, by hand: 5.1575 pJ over 600 ps is 8.5958 mW
    result = energy_pj_per_bit([("vddq", data["v(pad)"], (current.time, -current.values))],
                               0.0, 6e-10, 1e9)
    assert result.total_pj == pytest.approx(8.595833, rel=1e-6)


def test_reader_names_without_header():
    data = read_wrdata(CASES / "wrdata_plain.txt", names=["v(pad)", "i(vddq)"])
    assert data["i(vddq)"].values[2] == pytest.approx(-9e-3)
    assert list(read_wrdata(CASES / "wrdata_plain.txt")) == [0, 1]


def test_reader_complex_and_single_scale():
    data = read_wrdata(CASES / "wrdata_ac.txt", complex_values=True)
    assert data["v(fext)"].values[1] == pytest.approx(0.01 + 0.02j)
    assert data["v(far)"].values[2] == pytest.approx(-0.2 - 0.25j)
    single = read_wrdata(CASES / "wrdata_single.txt", single_scale=True)
    assert single["v(b)"].values[0] == pytest.approx(1.8)
    assert single["v(a)"].values[2] == pytest.approx(1.8)


@pytest.mark.parametrize("name, options", [
    ("wrdata_ragged.txt", {}),
    ("wrdata_text.txt", {}),
    ("wrdata_odd.txt", {}),
    ("wrdata_scales.txt", {}),
    ("wrdata_backwards.txt", {}),
    ("wrdata_nan.txt", {}),
    ("wrdata_empty.txt", {}),
    ("wrdata_header_only.txt", {}),
    ("wrdata_tran.txt", {"names": ["v(pad)", "v(out)"]}),
    ("wrdata_plain.txt", {"names": ["v(pad)"]}),
    ("wrdata_tran.txt", {"complex_values": True}),
])
def test_reader_rejects_garbled_files(name, options):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, **options)


def test_reader_missing_file():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such_file.txt")


def test_reader_time_outside_record():
    pad = read_wrdata(CASES / "wrdata_tran.txt")["v(pad)"]
    with pytest.raises(ValueError):
        pad.at(7e-10)
    assert math.isclose(pad.at(6e-10), 1.8)


# BIT GRID

def _line_record(bits, first, edge=60e-12, low=1.4, high=1.8, before=2e-9):
    """A waveform with idle-high bits ahead of the sequence, bit 0 starting at first."""
    time = [0.0]
    value = [high]
    level = high
    for index, bit in enumerate(bits):
        start = first + index * UI
        target = high if bit else low
        if target != level:
            time += [start, start + edge]
            value += [level, target]
            level = target
    time.append(first + len(bits) * UI + before)
    value.append(level)
    return np.array(time), np.array(value)


@pytest.mark.parametrize("first", [3.1e-9, 3.1e-9 + 200e-12, 7.77e-9])
def test_bit_grid_finds_the_first_bit(first):
    bits = prbs7(150, seed=0x33)
    time, volts = _line_record(bits, first)
    found = bit_grid(time, volts, UI, bits, max_shift=40)
    assert abs(found - (first + 30e-12)) < 15e-12


def test_bit_grid_tells_one_bit_of_latency():
    bits = prbs7(150, seed=0x33)
    time, volts = _line_record(bits, 3.1e-9)
    later = bit_grid(*_line_record(bits, 3.1e-9 + UI), UI, bits, max_shift=40)
    assert abs(later - bit_grid(time, volts, UI, bits, max_shift=40) - UI) < 5e-12


def test_bit_grid_rejects_an_inverted_record():
    bits = prbs7(150, seed=0x33)
    time, volts = _line_record(bits, 3.1e-9)
    with pytest.raises(ValueError):
        bit_grid(time, 3.2 - volts, UI, bits, max_shift=40)


def test_bit_grid_rejects_a_flat_or_garbled_record():
    bits = prbs7(150, seed=0x33)
    with pytest.raises(ValueError):
        bit_grid([0.0, 1e-7], [1.8, 1.8], UI, bits, max_shift=40)
    with pytest.raises(ValueError):
        bit_grid([0.0, 1e-7], [1.8], UI, bits, max_shift=40)
    time, volts = _line_record(bits, 3.1e-9)
    with pytest.raises(ValueError):
        bit_grid(time, volts, -UI, bits, max_shift=40)
