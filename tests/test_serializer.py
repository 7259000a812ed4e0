import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from murva import serializer
from murva.serializer import SERIAL_ORDER
from murva.waveform import Waveform

VDD = 1.8
UI = 625e-12
CK200 = 8 * UI
STEP = 2e-12
RISE_DELAY = 300e-12      # ck800 rise to ck200 rise
SERIAL_DELAY = 150e-12    # ck800 edge to serial change


def square(time, period, first_rise, high=0.5):
    phase = ((time - first_rise) % period) / period
    return np.where((time >= first_rise) & (phase < high), VDD, 0.0)


def steps(time, changes, levels, initial):
    """Levels switched at the given times."""
    values = np.full(time.shape, VDD * initial)
    for when, level in zip(changes, levels):
        values[time >= when] = VDD * level
    return values


def record(words, launch_delays, edge="fall", flip=None, shift_ui=0, start=2e-9):
    """A serializer record with an ideal tree: each high phase sends the txd word at its closing fall.

    Word w changes launch_delays[w] after the ck200 edge of kind edge that comes one period before
    the rise of high phase w; flip = (phase, serial position) inverts one sent bit.
    """
    count = len(words)
    stop = start + (count + 3) * CK200
    time = np.arange(0.0, stop, STEP)
    ck800 = square(time, 2 * UI, start)
    ck200 = square(time, CK200, start + RISE_DELAY)
    rises = start + RISE_DELAY + CK200 * np.arange(count + 2)
    falls = rises + CK200 / 2
    launch = (rises if edge == "rise" else falls) - CK200
    changes = launch[:count] + np.asarray(launch_delays)
    waves = {"v(ck800)": Waveform(time, ck800), "v(ck200)": Waveform(time, ck200)}
    for line in range(8):
        waves[f"v(txd{line})"] = Waveform(time, steps(time, changes, [word[line] for word in words], words[0][line]))

    sent_times, sent_levels = [], []
    for phase, rise in enumerate(rises):
        current = [word for when, word in zip(changes, words) if when <= falls[phase]]
        word = current[-1] if current else words[0]
        bits = [word[line] for line in SERIAL_ORDER]
        if flip is not None and flip[0] == phase:
            bits[flip[1]] ^= 1
        ck800_rise = start + 2 * UI * np.floor((rise - start) / (2 * UI))
        for position, bit in enumerate(bits):
            sent_times.append(ck800_rise + (serializer.FIRST_BIT_EDGE + position + shift_ui) * UI + SERIAL_DELAY)
            sent_levels.append(bit)
    waves["v(serial)"] = Waveform(time, steps(time, sent_times, sent_levels, 0))
    return waves


def words(count, seed=3):
    generator = np.random.default_rng(seed)
    return [list(generator.integers(0, 2, 8)) for _ in range(count)]


def figures(lines):
    found = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_an_ideal_tree_sends_every_word_right():
    sent = words(6)
    found = serializer.slots(record(sent, [1.0e-9] * 6), VDD)
    assert len(found) >= 6
    assert all(bits == expected for _, _, bits, expected in found)
    assert [expected for _, _, _, expected in found][:6] == [[word[line] for line in SERIAL_ORDER] for word in sent]


def test_one_wrong_serial_bit_counts_one():
    waves = record(words(6), [1.0e-9] * 6, flip=(3, 5))
    found = figures(serializer.report(waves, VDD, "fall"))
    assert found["launch_errors"] == 1
    assert found["launch_bits"] == 8 * len(serializer.slots(waves, VDD))


def test_a_serial_stream_one_ui_late_is_wrong():
    found = figures(serializer.report(record(words(6), [1.0e-9] * 6, shift_ui=1), VDD, "fall"))
    assert found["launch_errors"] >= 10


@pytest.mark.parametrize("offset, taken", [(-0.1e-9, 2), (0.1e-9, 1)])
def test_the_expected_word_is_the_one_on_the_lines_at_the_fall(offset, taken):
    sent = words(6)
    # word 2 changes just before or just after the fall that closes high phase 2
    waves = record(sent, [1.0e-9, 1.0e-9, CK200 + offset, 1.0e-9, 1.0e-9, 1.0e-9])
    expected = [expected for _, _, _, expected in serializer.slots(waves, VDD)]
    assert expected[2] == [sent[taken][line] for line in SERIAL_ORDER]


def test_launch_delays_count_from_the_named_edge():
    waves = record(words(6), [1.0e-9] * 6)
    lines = [waves[name] for name in serializer.LINES]
    after_fall = [delay for _, delay in serializer.launch_delays(waves["v(ck200)"], lines, VDD, "fall")]
    after_rise = [delay for _, delay in serializer.launch_delays(waves["v(ck200)"], lines, VDD, "rise")]
    assert after_fall == pytest.approx([1.0e-9] * len(after_fall), abs=2 * STEP)
    assert after_rise == pytest.approx([3.5e-9] * len(after_rise), abs=2 * STEP)


@pytest.mark.parametrize("delays", [[0.8e-9, 1.6e-9] * 3, [1.6e-9, 0.8e-9] * 3])
def test_the_delay_range_in_either_order(delays):
    found = figures(serializer.report(record(words(6), delays), VDD, "fall"))
    assert found["launch_delay_min_ps"] == pytest.approx(800, abs=3)
    assert found["launch_delay_max_ps"] == pytest.approx(1600, abs=3)


def test_a_missing_line_fails():
    waves = record(words(4), [1.0e-9] * 4)
    del waves["v(txd5)"]
    with pytest.raises(ValueError, match="txd5"):
        serializer.slots(waves, VDD)


@pytest.mark.parametrize("name", ["serial", "ck200"])
def test_a_still_serial_output_or_clock_fails(name):
    waves = record(words(4), [1.0e-9] * 4)
    time = waves[f"v({name})"].time
    waves[f"v({name})"] = Waveform(time, np.zeros_like(time))
    with pytest.raises(ValueError, match=name):
        serializer.slots(waves, VDD)


def test_an_unknown_launch_edge_fails():
    waves = record(words(4), [1.0e-9] * 4)
    with pytest.raises(ValueError):
        serializer.launch_delays(waves["v(ck200)"], [waves[name] for name in serializer.LINES], VDD, "both")


def test_post_step_fails_on_a_garbled_record(tmp_path):
    (tmp_path / serializer.WAVES).write_text("time v(ck800)\n0 0\n1e-9 fast\n")
    result = subprocess.run([sys.executable, "-m", "murva.serializer"], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": ""})
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_post_step_fails_without_its_record(tmp_path):
    result = subprocess.run([sys.executable, "-m", "murva.serializer"], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": ""})
    assert result.returncode != 0


def test_the_bench_sweeps_the_window_that_the_flow_signs_off():
    root = Path(__file__).resolve().parents[1]
    sdc = (root / "flow" / "constraint.sdc").read_text()
    deck = (root / "benches" / "serializer_timing.sp").read_text()
    window = [float(re.search(rf"(?m)^set txd_{end} (\S+)$", sdc).group(1)) for end in ("earliest", "latest")]
    sweep = [float(re.search(rf"(?m)^\.param tsweep_{end} = (\S+)n$", deck).group(1)) for end in ("first", "last")]
    assert sweep == window
    assert serializer.LAUNCH_EDGE == "fall"
    assert re.search(r"(?m)^set_output_delay -clock ck200 -clock_fall -max .*\$ck200_outputs$", sdc)
