import math
from typing import NamedTuple

import numpy as np

from murva.waveform import as_waveform

MIN_COMPARED = 16           # bits, fewer cannot tell one PRBS7 alignment from another
EYE_STEPS = 256             # sampling phases in a UI


# BIT COMPARISON

def _bit_list(sequence, name):
    if isinstance(sequence, (str, bytes)):
        raise ValueError(f"{name} is text, not a bit sequence")
    try:
        items = list(sequence)
    except TypeError:
        raise ValueError(f"{name} is not a sequence") from None
    if not items:
        raise ValueError(f"{name} is empty")
    for position, bit in enumerate(items):
        if isinstance(bit, (str, bytes)) or bit is None:
            raise ValueError(f"{name}[{position}] = {bit!r} is not a bit")
        try:
            ok = bit == 0 or bit == 1
        except Exception:
            ok = False
        if not ok:
            raise ValueError(f"{name}[{position}] = {bit!r} is not a bit")
    return np.array([int(bit) for bit in items], dtype=np.int8)


def compare_bits(received, sent, max_shift, min_compared=MIN_COMPARED, min_shift=0):
    """Best alignment of received against sent, as (errors, bits_compared, shift).

    received[i] is compared with sent[i - shift] for every shift from min_shift to
    max_shift (the latency in bits; a negative shift means that the received
    record starts after the first bit sent). The shift with the lowest error
    fraction wins, then the one comparing more bits, then the smaller shift. A
    shift that overlaps fewer than min_compared bits is not considered.
    """
    received = _bit_list(received, "received")
    sent = _bit_list(sent, "sent")
    for name, value in (("max_shift", max_shift), ("min_shift", min_shift)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"{name} must be an integer, not {value!r}")
    if max_shift < 0 and min_shift == 0:
        raise ValueError(f"max_shift must be a non-negative integer, not {max_shift!r}")
    if min_shift > max_shift:
        raise ValueError("min_shift must not exceed max_shift")
    if min_compared < 1:
        raise ValueError("min_compared must be at least 1")

    best = None
    for shift in range(int(min_shift), int(max_shift) + 1):
        start = max(0, shift)
        stop = min(len(received), len(sent) + shift)
        count = stop - start
        if count < min_compared:
            continue
        errors = int(np.count_nonzero(received[start:stop] != sent[start - shift:stop - shift]))
        key = (errors / count, -count, abs(shift))
        if best is None or key < best[0]:
            best = (key, errors, count, shift)
    if best is None:
        raise ValueError(f"no shift from {min_shift} to {max_shift} overlaps {min_compared} bits "
                         f"({len(received)} received, {len(sent)} sent)")
    return best[1], best[2], best[3]


# EYE

class Eye(NamedTuple):
    height_mv: float        # negative when closed
    width_ui: float
    best_phase_s: float     # phase of the largest height, from the bit start
    centre_phase_s: float   # middle of the open window (best phase when closed)
    threshold_v: float      # midway between lowest 1 and highest 0 at the best phase


def eye(time_s, volts, ui_s, first_bit_time_s, bits, steps=EYE_STEPS):
    """Eye at a pad from its waveform and the bits it carries.

    Bit k occupies first_bit_time_s + k * ui_s to the next bit, so the caller
    puts the channel latency into first_bit_time_s. The record must cover
    every bit. The width is the open window around the best phase at the
    threshold; it is followed past either end of the bit, so the centre may
    fall a little outside 0 to ui_s when the eye straddles a bit boundary.
    """
    wave = as_waveform((time_s, volts), "eye waveform")
    labels = _bit_list(bits, "bits").astype(bool)
    if not (np.any(labels) and not np.all(labels)):
        raise ValueError("an eye needs both 1 and 0 bits")
    if not (math.isfinite(ui_s) and ui_s > 0):
        raise ValueError(f"ui_s must be a positive time, not {ui_s!r}")
    if not math.isfinite(first_bit_time_s):
        raise ValueError("first_bit_time_s is not finite")
    if np.iscomplexobj(wave.values):
        raise ValueError("eye waveform is complex")
    last = first_bit_time_s + len(labels) * ui_s
    slack = 1e-9 * ui_s
    if first_bit_time_s < wave.time[0] - slack or last > wave.time[-1] + slack:
        raise ValueError(f"bits span {first_bit_time_s:.4g} to {last:.4g} s, "
                         f"the record {wave.time[0]:.4g} to {wave.time[-1]:.4g} s")

    # Phases run from half a UI before the bit to half a UI after it
    step = ui_s / steps
    index = np.arange(-steps // 2, steps + steps // 2)
    phase = index * step
    when = first_bit_time_s + np.arange(len(labels))[None, :] * ui_s + phase[:, None]
    covered = (when >= wave.time[0]) & (when <= wave.time[-1])
    sample = np.interp(when, wave.time, wave.values)
    lowest_one = np.where(covered & labels, sample, np.inf).min(axis=1)
    highest_zero = np.where(covered & ~labels, sample, -np.inf).max(axis=1)

    inside = (index >= 0) & (index < steps)
    opening = lowest_one - highest_zero
    best = int(np.flatnonzero(inside)[np.argmax(opening[inside])])
    height = float(opening[best])
    threshold = float((lowest_one[best] + highest_zero[best]) / 2)
    if height <= 0:
        return Eye(height * 1e3, 0.0, float(phase[best]), float(phase[best]), threshold)

    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)
    margin[~np.isfinite(margin)] = -np.inf
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < len(phase) - 1 and margin[right + 1] > 0:
        right += 1
    start = phase[left] - _crossing(margin, left, left - 1, step)
    stop = phase[right] + _crossing(margin, right, right + 1, step)
    width = min((stop - start) / ui_s, 1.0)
    return Eye(height * 1e3, float(width), float(phase[best]), float((start + stop) / 2), threshold)


def _crossing(margin, inside, outside, step):
    """Distance from the last open phase to where the margin reaches zero."""
    if outside < 0 or outside >= len(margin) or not np.isfinite(margin[outside]):
        return 0.0
    return step * margin[inside] / (margin[inside] - margin[outside])


# BIT GRID

def bit_grid(time_s, volts, ui_s, bits, max_shift):
    """Time at which bits[0] starts on a waveform that carries the bits.

    The bit boundaries' phase is the circular mean of the crossings of the
    level midway between the record's extremes. Samples half a UI after each
    boundary are aligned with the bits by compare_bits, and a record that
    does not carry them (more than a quarter of the bits wrong) raises.
    """
    wave = as_waveform((time_s, volts), "bit grid waveform")
    _bit_list(bits, "bits")
    if not (math.isfinite(ui_s) and ui_s > 0):
        raise ValueError(f"ui_s must be a positive time, not {ui_s!r}")
    threshold = (wave.values.max() + wave.values.min()) / 2
    above = wave.values > threshold
    edges = np.flatnonzero(above[1:] != above[:-1])
    if len(edges) < 8:
        raise ValueError(f"only {len(edges)} crossings in the record")
    fraction = (threshold - wave.values[edges]) / (wave.values[edges + 1] - wave.values[edges])
    crossings = wave.time[edges] + fraction * (wave.time[edges + 1] - wave.time[edges])
    angle = np.angle(np.mean(np.exp(2j * np.pi * crossings / ui_s)))
    boundary = (angle / (2 * np.pi)) % 1.0 * ui_s
    boundary += math.ceil((wave.time[0] - boundary) / ui_s) * ui_s

    count = int((wave.time[-1] - boundary) / ui_s)
    samples = np.interp(boundary + (np.arange(count) + 0.5) * ui_s, wave.time, wave.values)
    decided = [int(value > threshold) for value in samples]
    errors, compared, shift = compare_bits(decided, bits, max_shift)
    if errors * 4 > compared:
        raise ValueError(f"the record does not carry the bits: {errors} of {compared} wrong")
    return boundary + shift * ui_s


# ENERGY

class Energy(NamedTuple):
    total_pj: float
    per_supply_pj: dict


def energy_pj_per_bit(supplies, t_start, t_stop, bit_rate):
    """Average power over the window over the bit rate, per supply and in total.

    Each supply is (name, voltage, current): the voltage a (time, values)
    waveform or a number, the current a waveform of what the supply delivers
    into the circuit (-i(vname) for an ngspice source on its + node). A supply
    that takes in power on average is taken for a sign error and raises.
    """
    supplies = list(supplies)
    if not supplies:
        raise ValueError("no supplies")
    for name, value in (("t_start", t_start), ("t_stop", t_stop), ("bit_rate", bit_rate)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if t_stop <= t_start:
        raise ValueError("t_stop must be after t_start")
    if bit_rate <= 0:
        raise ValueError("bit_rate must be positive")

    per_supply = {}
    for entry in supplies:
        try:
            name, voltage, current = entry
        except (TypeError, ValueError):
            raise ValueError(f"supply entry {entry!r} is not (name, voltage, current)") from None
        if not isinstance(name, str) or not name:
            raise ValueError(f"supply name {name!r} is not a name")
        if name in per_supply:
            raise ValueError(f"supply {name} is listed twice")
        current = as_waveform(current, f"{name} current")
        _check_window(current, t_start, t_stop, f"{name} current")

        if isinstance(voltage, (int, float, np.floating)) and not isinstance(voltage, bool):
            if not math.isfinite(voltage):
                raise ValueError(f"{name} voltage is not finite")
            voltage = as_waveform(([t_start, t_stop], [float(voltage)] * 2), f"{name} voltage")
        else:
            voltage = as_waveform(voltage, f"{name} voltage")
            _check_window(voltage, t_start, t_stop, f"{name} voltage")

        # Two-point Gauss on every piece is exact for a product of two
        # piecewise-linear records, and never samples a step's own time.
        edges = np.unique(np.concatenate([[t_start, t_stop], current.time, voltage.time]))
        edges = edges[(edges >= t_start) & (edges <= t_stop)]
        middle = (edges[1:] + edges[:-1]) / 2
        half = np.diff(edges) / 2
        energy = 0.0
        for node in (-1 / math.sqrt(3), 1 / math.sqrt(3)):
            when = middle + node * half
            energy += np.sum(half * np.interp(when, voltage.time, voltage.values)
                             * np.interp(when, current.time, current.values))
        average = energy / (t_stop - t_start)
        if average < 0:
            raise ValueError(f"supply {name} takes in {-average * 1e3:.3g} mW on average; "
                             "its current must be what it delivers")
        per_supply[name] = average / bit_rate * 1e12
    return Energy(sum(per_supply.values()), per_supply)


def _check_window(wave, t_start, t_stop, name):
    if np.iscomplexobj(wave.values):
        raise ValueError(f"{name} is complex")
    if t_start < wave.time[0] or t_stop > wave.time[-1]:
        raise ValueError(f"{name} covers {wave.time[0]:.4g} to {wave.time[-1]:.4g} s, "
                         f"not the window {t_start:.4g} to {t_stop:.4g} s")
