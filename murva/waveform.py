import pathlib
from typing import NamedTuple

import numpy as np


class Waveform(NamedTuple):
    time: np.ndarray        # or frequency, for an .ac vector
    values: np.ndarray

    def at(self, when):
        """Linear interpolation; a time outside the record raises."""
        when = np.asarray(when, dtype=float)
        if np.any(when < self.time[0]) or np.any(when > self.time[-1]):
            raise ValueError(f"time outside the record {self.time[0]:.4g} to {self.time[-1]:.4g} s")
        return np.interp(when, self.time, self.values)


def as_waveform(value, name="waveform"):
    """A Waveform from a Waveform or a (time, values) pair, checked."""
    try:
        time, values = value
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a (time, values) pair") from None
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError(f"{name}: time and values must be 1-D and of equal length")
    if len(time) < 2:
        raise ValueError(f"{name} has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name} contains a non-finite number")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError(f"{name}: time must increase")
    return Waveform(time, values)


def _parse_row(tokens, number, path):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        raise ValueError(f"{path}:{number}: not a number in {' '.join(tokens)!r}") from None


def read_wrdata(path, names=None, complex_values=False, single_scale=False):
    """Vectors of an ngspice wrdata file as {name: Waveform}, in file order.

    Each vector is a scale column and its value column (real and imaginary
    columns for .ac data), unless wr_singlescale gave one scale for all. Names
    come from the wr_vecnames header, or from names; without either the keys
    are 0, 1, 2 and so on.
    """
    path = pathlib.Path(path)
    text = path.read_text()
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data")

    header = None
    first_number, first_tokens = rows[0]
    if any(not _is_number(token) for token in first_tokens):
        header = first_tokens
        rows = rows[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data")

    width = len(rows[0][1])
    table = []
    for number, tokens in rows:
        if len(tokens) != width:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, {width} expected")
        table.append(_parse_row(tokens, number, path))
    table = np.array(table)

    value_columns = 2 if complex_values else 1
    if single_scale:
        if (width - 1) % value_columns or width < 1 + value_columns:
            raise ValueError(f"{path}: {width} columns do not fit one scale and "
                             f"{value_columns}-column vectors")
        count = (width - 1) // value_columns
        starts = [1 + k * value_columns for k in range(count)]
        scales = [0] * count
    else:
        group = 1 + value_columns
        if width % group:
            raise ValueError(f"{path}: {width} columns are not whole groups of {group}")
        count = width // group
        starts = [k * group + 1 for k in range(count)]
        scales = [k * group for k in range(count)]

    if header is not None:
        if len(header) != width:
            raise ValueError(f"{path}: header has {len(header)} names for {width} columns")
        found = [header[start] for start in starts]
        if names is not None and list(names) != found:
            raise ValueError(f"{path}: vectors {found} in the file, {list(names)} expected")
        names = found
    elif names is None:
        names = list(range(count))
    elif len(names) != count:
        raise ValueError(f"{path}: {count} vectors in the file, {len(names)} names given")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name")

    result = {}
    for name, start, scale in zip(names, starts, scales):
        if not np.array_equal(table[:, scale], table[:, scales[0]]):
            raise ValueError(f"{path}: vector {name} has its own scale")
        values = table[:, start]
        if complex_values:
            values = values + 1j * table[:, start + 1]
        result[name] = as_waveform((table[:, scale], values), f"{path} {name}")
    return result


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
