import os
import sys
from pathlib import Path

import numpy as np

from murva.strobe import crossings
from murva.waveform import read_wrdata

SERIAL_ORDER = [0, 4, 2, 6, 1, 5, 3, 7]   # txd line of each serial bit of a word, in time order
WAVES = "serializer.txt"
LINES = [f"v(txd{line})" for line in range(8)]
NAMES = ["v(ck800)", "v(ck200)", *LINES, "v(serial)"]

# The logic launches txd on the ck200 fall.
LAUNCH_EDGE = "fall"

# The first bit of a ck200 high phase leaves on the third ck800 edge after the ck800 rise that
# started that phase, through the ck400 latches and serializer_final's retiming.
FIRST_BIT_EDGE = 3


def _checked(waves):
    missing = [name for name in NAMES if name not in waves]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the serializer record")
    return waves


def _crossings(wave, level, rising):
    return crossings(wave.time, wave.values, level, rising)


def _edges(wave, level, name):
    found = _crossings(wave, level, True), _crossings(wave, level, False)
    if len(found[0]) < 2 or len(found[1]) < 2:
        raise ValueError(f"{name} does not toggle in the record")
    return found


def serial_delay(waves, level):
    """Median delay of the serial output's crossings after the ck800 edge before each."""
    rising, falling = _edges(waves["v(ck800)"], level, "ck800")
    edges = np.sort(np.concatenate([rising, falling]))
    serial = np.sort(np.concatenate([_crossings(waves["v(serial)"], level, True),
                                     _crossings(waves["v(serial)"], level, False)]))
    serial = serial[serial > edges[0]]
    if not len(serial):
        raise ValueError("the serial output does not toggle after ck800 starts")
    before = edges[np.searchsorted(edges, serial, side="right") - 1]
    return float(np.median(serial - before))


def slots(waves, vdd):
    """Every whole ck200 high phase of the record as (rise, fall, sent, expected).

    sent is the eight serial bits that the phase puts out and expected the txd word at the ck200
    fall that ends the phase, in serial order.
    """
    waves = _checked(waves)
    level = vdd / 2
    ck800_rise, ck800_fall = _edges(waves["v(ck800)"], level, "ck800")
    ck800 = np.sort(np.concatenate([ck800_rise, ck800_fall]))
    ck200_rise, ck200_fall = _edges(waves["v(ck200)"], level, "ck200")
    delay = serial_delay(waves, level)
    serial = waves["v(serial)"]
    end = serial.time[-1]

    found = []
    for rise in ck200_rise:
        later = ck200_fall[ck200_fall > rise]
        started = ck800_rise[ck800_rise <= rise]
        if not len(later) or not len(started):
            continue
        first = np.searchsorted(ck800, started[-1]) + FIRST_BIT_EDGE
        bounds = ck800[first:first + 9]
        if len(bounds) < 9 or bounds[-1] + delay > end:
            break
        times = (bounds[:-1] + bounds[1:]) / 2 + delay
        sent = [int(value > level) for value in serial.at(times)]
        expected = [int(waves[LINES[line]].at(later[0]) > level) for line in SERIAL_ORDER]
        found.append((float(rise), float(later[0]), sent, expected))
    if not found:
        raise ValueError("the record holds no whole ck200 high phase with its serial bits")
    return found


def launch_delays(ck200, lines, vdd, edge=LAUNCH_EDGE):
    """Every crossing of the txd lines as (time, delay after the latest ck200 edge of the launching kind)."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"a launch edge is 'rise' or 'fall', not {edge!r}")
    level = vdd / 2
    launches = _crossings(ck200, level, edge == "rise")
    if not len(launches):
        raise ValueError("ck200 has no launching edge in the record")
    found = []
    for line in lines:
        for rising in (True, False):
            for when in _crossings(line, level, rising):
                index = np.searchsorted(launches, when, side="right") - 1
                if index >= 0:
                    found.append((float(when), float(when - launches[index])))
    if not found:
        raise ValueError("no txd line changes after the first launching edge")
    return sorted(found)


def report(waves, vdd, edge=LAUNCH_EDGE):
    """Figures of the launch sweep and a line for each ck200 high phase with a wrong bit."""
    waves = _checked(waves)
    changes = launch_delays(waves["v(ck200)"], [waves[name] for name in LINES], vdd, edge)
    lines = []
    errors = bits = 0
    for rise, fall, sent, expected in slots(waves, vdd):
        wrong = sum(a != b for a, b in zip(sent, expected))
        errors += wrong
        bits += len(sent)
        if wrong:
            before = [delay for when, delay in changes if when <= fall]
            after = [delay for when, delay in changes if when > fall]
            around = ", ".join(f"{delays[index] * 1e9:.2f} ns" for delays, index in ((before, -1), (after, 0))
                               if delays)
            lines.append(f"wrong bits: {wrong} of {len(sent)} in the ck200 high phase from {rise * 1e9:.3f} ns; "
                         f"txd changed {around} after the {edge} on each side of its fall")
    delays = [delay for _, delay in changes]
    lines += [f"launch_bits = {bits}", f"launch_errors = {errors}",
              f"launch_delay_min_ps = {min(delays) * 1e12:.1f}", f"launch_delay_max_ps = {max(delays) * 1e12:.1f}"]
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(folder / WAVES, single_scale=True)
    for line in report(waves, vdd):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"serializer launch sweep: {error}", file=sys.stderr)
        sys.exit(1)
