import pytest

from murva.prbs import prbs, prbs7, prbs15, pwl


def _runs(bits):
    longest = {0: 0, 1: 0}
    run = 1
    for previous, bit in zip(bits, bits[1:]):
        run = run + 1 if bit == previous else 1
        longest[bit] = max(longest[bit], run)
    return longest


@pytest.mark.parametrize("order, tap", [(7, 6), (15, 14)])
def test_recurrence_of_the_polynomial(order, tap):
    bits = prbs(order, 3 * order + 200, seed=0x2B)
    for n in range(order, len(bits)):
        assert bits[n] == bits[n - order] ^ bits[n - tap]


def test_prbs7_period_balance_and_runs():
    bits = prbs7(254, seed=0x11)
    assert bits[:127] == bits[127:]
    assert all(bits[:p] != bits[p:p + p] for p in (1, 7, 63))
    assert sum(bits[:127]) == 64
    # Every 7-bit window but all zeros occurs once in a period
    windows = {tuple((bits + bits)[k:k + 7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows
    assert _runs(bits[:127] + bits[:7]) == {0: 6, 1: 7}


def test_prbs15_period_and_balance():
    bits = prbs15(2 * 32767, seed=0x4ACE)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert bits[:32767] != bits[1:32768]
    assert _runs(bits[:32767] + bits[:15]) == {0: 14, 1: 15}


def test_known_first_bits():
    # All-ones register: the first fourteen outputs are 0000001 0000011
    assert prbs7(14, seed=0x7F) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    # A one in the oldest place alone: out comes 1, then six zeros and a one
    assert prbs7(8, seed=0x40) == [1, 0, 0, 0, 0, 0, 1, 1]


def test_seed_moves_the_phase():
    reference = prbs7(127, seed=1)
    other = prbs7(127, seed=0x55)
    assert other != reference
    assert any(other == reference[k:] + reference[:k] for k in range(127))


@pytest.mark.parametrize("order, count, seed", [
    (7, 10, 0), (7, 10, 128), (15, 10, 0), (15, 10, 1 << 15), (9, 10, 1), (7, -1, 1), (7, 10, 1.0), (7, 10, True),
])
def test_bad_arguments_raise(order, count, seed):
    with pytest.raises((ValueError, TypeError)):
        prbs(order, count, seed)


def _points(text):
    assert text.startswith("pwl(") and text.endswith(")")
    numbers = [float(x) for x in text[4:-1].replace("\n+", " ").split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_pwl_known_points():
    text = pwl([0, 1, 1, 0], ui=625e-12, delay=1e-9, low=0.0, high=1.8, edge=50e-12)
    assert _points(text) == [
        (0.0, 0.0),
        (1.625e-9, 0.0), (1.675e-9, 1.8),
        (2.875e-9, 1.8), (2.925e-9, 0.0),
    ]


def test_pwl_levels_and_current_source():
    # Aggressor current: 8 mA for a 0, nothing for a 1, so low is the 1 level here
    points = _points(pwl([1, 0, 1], ui=625e-12, delay=0.0, low=0.0, high=8e-3, edge=50e-12))
    assert points == [(0.0, 8e-3), (625e-12, 8e-3), (675e-12, 0.0), (1.25e-9, 0.0), (1.3e-9, 8e-3)]
    swapped = _points(pwl([1, 0, 1], ui=625e-12, delay=0.0, low=8e-3, high=0.0, edge=50e-12))
    assert [v for _, v in swapped] == [0.0, 0.0, 8e-3, 8e-3, 0.0]


def test_pwl_times_increase_on_a_long_stream():
    bits = prbs15(400)
    points = _points(pwl(bits, ui=625e-12, delay=2e-9, low=0, high=1.8, edge=50e-12))
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    changes = sum(1 for a, b in zip(bits, bits[1:]) if a != b)
    assert len(points) == 1 + 2 * changes
    # Every edge starts on a bit boundary
    for t, _ in points[1::2]:
        assert ((t - 2e-9) / 625e-12) == pytest.approx(round((t - 2e-9) / 625e-12), abs=1e-6)


@pytest.mark.parametrize("bits, ui, delay, edge", [
    ([], 625e-12, 0, 50e-12),
    ([0, 2, 1], 625e-12, 0, 50e-12),
    ([0, "1"], 625e-12, 0, 50e-12),
    ([0, 1], 625e-12, 0, 625e-12),
    ([0, 1], 0, 0, 50e-12),
    ([0, 1], 625e-12, -1e-9, 50e-12),
    ([0, 1], 625e-12, 0, -5e-12),
])
def test_pwl_rejects_bad_input(bits, ui, delay, edge):
    with pytest.raises(ValueError):
        pwl(bits, ui=ui, delay=delay, low=0, high=1.8, edge=edge)
