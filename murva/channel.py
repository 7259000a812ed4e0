import argparse
import dataclasses
import math
import pathlib
import subprocess
import sys
import tempfile

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

from murva.waveform import read_wrdata

# LINE TARGETS
IMPEDANCE = 50.0                 # ohm, centred over STATED_BAND
DELAY = 500e-12                  # s, centred over STATED_BAND
REFERENCE_FREQUENCY = 800e6      # Hz, the Nyquist frequency at 1.6 Gb/s
LOSS_DB = 5.0                    # |S21| between 50 ohm ports
FEXT_DB = -30.0
SECTIONS = 50                    # 10 ps a section
LOSS_TANGENT = 0.02              # at the reference frequency, an FR-4 class laminate
SKIN_FREQUENCY = 2e9             # Hz, where the skin depth equals the conductor thickness
COUPLING_RATIO = 3.0             # K over the capacitive coupling ratio
STATED_BAND = (10e6, 1.6e9)      # Hz, where Z0 and delay are held

# Most of the loss has to be DC resistance. A skin ladder whose DC internal
# inductance is L0 adds at most omega * L0 / 2 of resistance at omega, about
# 8 ohm at 800 MHz for a physical L0 of 3 nH, and a loss tangent of 0.02 gives
# 0.2 dB. The conductor is therefore thin (its skin depth equals its
# thickness at 2 GHz, about 1.5 um of copper) and carries about 57 ohm at DC.

# Inductive coupling three times the capacitive keeps NEXT no larger than FEXT
# at 800 MHz. In the lane the victim's near end is a current driver, which
# reflects NEXT toward the receiver.

# Pole frequencies of the skin (R-L) and dielectric (R-C) stages. R stays
# within 6% of the thin-conductor law and the loss tangent within 8% of its
# value from 100 MHz to 10 GHz. More stages cost lane run time, and the skin
# poles stay at 8 GHz and under so that no stage is faster than the 16 ps
# dielectric stage the lane already carries.
SKIN_POLES = (2e9, 4e9, 8e9)
DIELECTRIC_POLES = (100e6, 1e9, 10e9)
DIELECTRIC_BAND = (20e6, 50e9)   # flat loss tangent between these
FIT_BAND = (1e6, 30e9)

# CHECK LIMITS
S21_TOLERANCE_DB = 0.25
FEXT_TOLERANCE_DB = 1.0
IMPEDANCE_TOLERANCE = 0.03       # of IMPEDANCE, over STATED_BAND
DELAY_TOLERANCE = 0.03           # of DELAY, over STATED_BAND
STATED_FREQUENCIES = (10e6, 100e6, 800e6, 1.6e9, 3e9)

# The transient pulse response must match the inverse FFT of the .ac S21 to
# 1% of its peak at every point, and the sum of the errors at the UI-spaced
# cursors must stay under 2% of the main cursor. The model reads the channel
# from the pulse response and the lane runs it in transient, so the two views
# must be the same network. A 2% cursor sum bounds the peak-distortion eye
# error to about 5 mV on a 250 mV main cursor, a small part of the 60 mV
# voltage margin and of the 20% model agreement.
PULSE_POINT_LIMIT_PCT = 1.0
PULSE_CURSOR_LIMIT_PCT = 2.0
PULSE_WIDTH = 625e-12
PULSE_EDGE = 25e-12
PULSE_START = 100e-12
PULSE_WINDOW = 12e-9
AC_STEP = 25e6
AC_POINTS = 1025                 # 0 to 25.6 GHz
SWEEP_PER_DECADE = 100           # log sweep for Z0 and delay
SWEEP_BAND = (1e6, 3e9)
STEP_WIDTH = 20e-9               # a pulse this long stands for the step
POST_CURSORS = 3
TAIL_UI = 5                      # UI after the cursor where the tail starts


@dataclasses.dataclass(frozen=True)
class LineDesign:
    """Element values of one whole line, shared equally by its sections."""
    inductance: float                       # H, in series with the skin network
    skin_resistance: float                  # ohm, the resistor the R-L stages shunt
    skin_stages: tuple                      # (R ohm, L H) in parallel with it
    capacitance: float                      # F, to ref
    dielectric_stages: tuple                # (R ohm, C F) shunting the capacitance
    sections: int = SECTIONS


@dataclasses.dataclass(frozen=True)
class ChannelDesign:
    line: LineDesign
    mutual_capacitance: float               # F, whole line, victim to aggressor
    coupling: float                         # K between section inductors


# ELEMENT FITS

def _round(value, digits=6):
    if value == 0:
        return 0.0
    return float(f"{value:.{digits - 1}e}")


def _least_squares(basis, target, extra_rows=None, extra_values=None):
    weight = 1 / np.abs(target)
    weighted = basis * weight[:, None]
    rows = [weighted.real, weighted.imag]
    values = [(target * weight).real, (target * weight).imag]
    if extra_rows is not None:
        rows.append(extra_rows)
        values.append(extra_values)
    solution, _ = nnls(np.vstack(rows), np.concatenate(values))
    return solution


def conductor_impedance(frequency, dc_resistance=1.0):
    """Internal impedance of a flat conductor with its field on one face.

    Rdc * x * coth(x), x = (1 + j) * thickness / skin depth. The DC internal
    inductance is Rdc / (3 pi SKIN_FREQUENCY), and above SKIN_FREQUENCY the
    resistance and the internal reactance both grow as the square root of f.
    """
    frequency = np.asarray(frequency, dtype=float)
    x = (1 + 1j) * np.sqrt(frequency / SKIN_FREQUENCY)
    small = np.abs(x) < 1e-4
    safe = np.where(small, 1.0, x)
    return dc_resistance * np.where(small, 1 + x ** 2 / 3, safe / np.tanh(safe))


def fit_skin(dc_resistance):
    """R0 in parallel with R-L stages, fitted to the conductor's internal impedance."""
    frequency = np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), 300)
    omega = 2 * np.pi * frequency
    target = 1 / conductor_impedance(frequency, dc_resistance)
    poles = 2 * np.pi * np.asarray(SKIN_POLES)
    basis = np.column_stack([np.ones_like(omega)] + [1 / (1 + 1j * omega / p) for p in poles])

    # DC row weighted hard so the line keeps its DC resistance
    dc_row = 1e3 * dc_resistance * np.ones((1, basis.shape[1]))
    conductance = _least_squares(basis, target, dc_row, np.array([1e3]))
    skin_resistance = 1 / conductance[0]
    stages = tuple((1 / g, 1 / (g * p)) for g, p in zip(conductance[1:], poles) if g > 0)
    return skin_resistance, stages


def fit_dielectric(loss_tangent):
    """C in parallel with R-C stages, fitted to a wideband Debye permittivity."""
    low, high = 2 * np.pi * np.asarray(DIELECTRIC_BAND)

    def permittivity(omega, spread):
        return 1 + spread / math.log(high / low) * np.log((high + 1j * omega) / (low + 1j * omega))

    reference = 2 * np.pi * REFERENCE_FREQUENCY
    unit = permittivity(reference, 1.0) - 1
    spread = brentq(lambda s: -(s * unit).imag / (1 + (s * unit).real) - loss_tangent, 0.0, 100.0)

    frequency = np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), 300)
    omega = 2 * np.pi * frequency
    target = 1j * omega * permittivity(omega, spread)
    poles = 2 * np.pi * np.asarray(DIELECTRIC_POLES)
    basis = np.column_stack([1j * omega] + [1j * omega / (1 + 1j * omega / p) for p in poles])
    capacitance = _least_squares(basis, target)
    stages = tuple((1 / (c * p), c) for c, p in zip(capacitance[1:], poles) if c > 0)
    return capacitance[0], stages


def series_impedance(line, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = 1 / line.skin_resistance + sum(1 / (r + 1j * omega * l) for r, l in line.skin_stages)
    return 1j * omega * line.inductance + 1 / admittance


def shunt_admittance(line, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = 1j * omega * line.capacitance
    for r, c in line.dielectric_stages:
        admittance = admittance + 1j * omega * c / (1 + 1j * omega * r * c)
    return admittance


def lossless_figures(series, shunt, frequency):
    """Z0 and delay of the line's own L and C at each frequency (R and G left out)."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    inductance, capacitance = np.imag(series) / omega, np.imag(shunt) / omega
    return np.sqrt(inductance / capacitance), np.sqrt(inductance * capacitance)


def internal_inductance(line):
    """DC inductance of the skin network alone."""
    low = 1e3
    return float(series_impedance(dataclasses.replace(line, inductance=0.0), low).imag / (2 * np.pi * low))


def _stated_grid():
    return np.logspace(math.log10(STATED_BAND[0]), math.log10(STATED_BAND[1]), 200)


def _line_for_resistance(dc_resistance):
    skin_resistance, skin_stages = fit_skin(dc_resistance)
    unit_capacitance, dielectric_units = fit_dielectric(LOSS_TANGENT)
    skin_only = LineDesign(0.0, skin_resistance, skin_stages, 0.0, ())
    unit = LineDesign(0.0, 1.0, (), unit_capacitance, dielectric_units)

    # External L and the C scale that centre Z0 and delay over the band
    frequency = _stated_grid()
    omega = 2 * np.pi * frequency
    internal = series_impedance(skin_only, frequency).imag / omega
    unit_shunt = shunt_admittance(unit, frequency)

    def centring_error(logs):
        inductance, scale = np.exp(logs)
        impedance, delay = lossless_figures(1j * omega * (inductance + internal), scale * unit_shunt, frequency)
        return [math.log(math.sqrt(impedance.max() * impedance.min()) / IMPEDANCE),
                math.log(math.sqrt(delay.max() * delay.min()) / DELAY)]

    start = [math.log(DELAY * IMPEDANCE), math.log(DELAY / IMPEDANCE / unit_capacitance)]
    solution = least_squares(centring_error, start, xtol=1e-12, ftol=1e-12)
    inductance, scale = np.exp(solution.x)
    return LineDesign(
        inductance=inductance,
        skin_resistance=skin_resistance,
        skin_stages=skin_stages,
        capacitance=unit_capacitance * scale,
        dielectric_stages=tuple((r / scale, c * scale) for r, c in dielectric_units),
    )


def _rounded(line):
    return LineDesign(
        inductance=_round(line.inductance),
        skin_resistance=_round(line.skin_resistance),
        skin_stages=tuple((_round(r), _round(l)) for r, l in line.skin_stages),
        capacitance=_round(line.capacitance),
        dielectric_stages=tuple((_round(r), _round(c)) for r, c in line.dielectric_stages),
        sections=line.sections,
    )


def design_channel():
    """Line and coupling values that meet the loss and crosstalk targets."""
    def loss_error(dc_resistance):
        s21 = line_response(_line_for_resistance(dc_resistance), [REFERENCE_FREQUENCY])[0]
        return 20 * math.log10(abs(s21)) + LOSS_DB

    line = _rounded(_line_for_resistance(brentq(loss_error, 1.0, 200.0, xtol=1e-6)))

    def crosstalk_error(capacitive):
        design = _coupled(line, capacitive)
        fext = pair_response(design, [REFERENCE_FREQUENCY])["fext"][0]
        return 20 * math.log10(abs(fext)) - FEXT_DB

    capacitive = brentq(crosstalk_error, 1e-4, 0.2, xtol=1e-7)
    return _coupled(line, capacitive)


def _coupled(line, capacitive):
    """Pair values for a capacitive coupling ratio; K is COUPLING_RATIO times it."""
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    self_capacitance = shunt_admittance(line, REFERENCE_FREQUENCY).imag / omega
    return ChannelDesign(line=line,
                         mutual_capacitance=_round(capacitive * self_capacitance),
                         coupling=_round(COUPLING_RATIO * capacitive))


# ANALYTIC RESPONSE

def _section_weights(sections):
    weights = np.ones(sections + 1)
    weights[0] = weights[-1] = 0.5
    return weights


def line_response(line, frequency, port=IMPEDANCE):
    """S21 of one line between matched ports, from the section ABCD chain."""
    frequency = np.asarray(frequency, dtype=float)
    z = series_impedance(line, frequency) / line.sections
    y = shunt_admittance(line, frequency) / line.sections
    chain = np.broadcast_to(np.eye(2, dtype=complex), (len(frequency), 2, 2)).copy()
    for weight in _section_weights(line.sections)[:-1]:
        chain = chain @ _shunt2(weight * y) @ _series2(z)
    chain = chain @ _shunt2(0.5 * y)
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return 2 / (a + b / port + c * port + d)


def _series2(z):
    m = np.zeros((len(z), 2, 2), dtype=complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 0, 1] = z
    return m


def _shunt2(y):
    m = np.zeros((len(y), 2, 2), dtype=complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 1, 0] = y
    return m


def pair_response(design, frequency, port=IMPEDANCE):
    """Victim S21, FEXT and NEXT of the coupled pair, every other port in 50 ohm."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    line = pair_line(design)
    sections = line.sections
    z_self = series_impedance(line, frequency) / sections
    z_mutual = 1j * omega * design.coupling * line.inductance / sections
    y_self = shunt_admittance(line, frequency) / sections
    y_mutual = 1j * omega * design.mutual_capacitance / sections

    eye = np.eye(2, dtype=complex)
    count = len(frequency)
    series = np.zeros((count, 4, 4), dtype=complex)
    series[:, :2, :2] = series[:, 2:, 2:] = eye
    series[:, 0, 2] = series[:, 1, 3] = z_self
    series[:, 0, 3] = series[:, 1, 2] = z_mutual

    def shunt(weight):
        m = np.zeros((count, 4, 4), dtype=complex)
        m[:, :2, :2] = m[:, 2:, 2:] = eye
        m[:, 2, 0] = m[:, 3, 1] = weight * (y_self + y_mutual)
        m[:, 2, 1] = m[:, 3, 0] = -weight * y_mutual
        return m

    chain = np.broadcast_to(np.eye(4, dtype=complex), (count, 4, 4)).copy()
    for weight in _section_weights(sections)[:-1]:
        chain = chain @ shunt(weight) @ series
    chain = chain @ shunt(0.5)

    # Far-end voltages for a unit source behind 50 ohm on each near end
    a, b = chain[:, :2, :2], chain[:, :2, 2:]
    c, d = chain[:, 2:, :2], chain[:, 2:, 2:]
    near_per_far = a + b / port
    source_per_far = near_per_far + port * (c + d / port)
    far = np.linalg.inv(source_per_far)
    near = near_per_far @ far
    return {"s21": 2 * far[:, 0, 0], "fext": 2 * far[:, 0, 1], "next": 2 * near[:, 0, 1]}


def pair_line(design):
    """One line of the pair: its ground capacitance gives up what goes to the neighbour."""
    return dataclasses.replace(design.line,
                               capacitance=design.line.capacitance - design.mutual_capacitance)


# NETLIST

def _line_elements(prefix, line, start, end, ref):
    sections = line.sections
    weights = _section_weights(sections)
    node = [start] + [f"{prefix}n{i}" for i in range(1, sections)] + [end]
    lines = []
    for i in range(1, sections + 1):
        inner = f"{prefix}a{i}"
        lines.append(f"L{prefix}{i} {node[i - 1]} {inner} {line.inductance / sections:.6e}")
        lines.append(f"R{prefix}{i} {inner} {node[i]} {line.skin_resistance / sections:.6e}")
        for k, (r, l) in enumerate(line.skin_stages):
            tap = f"{prefix}s{i}_{k}"
            lines.append(f"R{prefix}s{i}_{k} {inner} {tap} {r / sections:.6e}")
            lines.append(f"L{prefix}s{i}_{k} {tap} {node[i]} {l / sections:.6e}")
    for i in range(sections + 1):
        share = weights[i] / sections
        lines.append(f"C{prefix}{i} {node[i]} {ref} {line.capacitance * share:.6e}")
        for k, (r, c) in enumerate(line.dielectric_stages):
            tap = f"{prefix}d{i}_{k}"
            lines.append(f"R{prefix}d{i}_{k} {node[i]} {tap} {r / share:.6e}")
            lines.append(f"C{prefix}d{i}_{k} {tap} {ref} {c * share:.6e}")
    return lines, node


def netlist(design):
    line = design.line
    sections = line.sections
    out = ["* MURVA channel, generated by murva/channel.py", ""]

    out.append(".subckt channel_line line_in line_out ref")
    elements, _ = _line_elements("", line, "line_in", "line_out", "ref")
    out += elements
    out.append(".ends channel_line")
    out.append("")

    pair = pair_line(design)
    out.append(".subckt channel_pair victim_in victim_out aggressor_in aggressor_out ref")
    victim, victim_nodes = _line_elements("v", pair, "victim_in", "victim_out", "ref")
    aggressor, aggressor_nodes = _line_elements("g", pair, "aggressor_in", "aggressor_out", "ref")
    out += victim + aggressor
    for i, weight in enumerate(_section_weights(sections)):
        value = design.mutual_capacitance * weight / sections
        out.append(f"Cm{i} {victim_nodes[i]} {aggressor_nodes[i]} {value:.6e}")
    for i in range(1, sections + 1):
        out.append(f"Km{i} Lv{i} Lg{i} {design.coupling:.6e}")
    out.append(".ends channel_pair")
    return "\n".join(out) + "\n"


def write(path, design=None):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(design or design_channel()))
    return path


# NGSPICE CHECKS

def _run_ngspice(deck_text, workdir, name):
    deck = pathlib.Path(workdir) / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True, timeout=900)
    (pathlib.Path(workdir) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}: {result.stderr.strip()[-500:]}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error"):
            raise RuntimeError(f"ngspice reported on {deck}: {line}")


def simulate_ac(channel_path, workdir):
    """Through S21 of channel_line and of the pair's victim, and the pair's FEXT and NEXT."""
    channel_path = pathlib.Path(channel_path).resolve()
    stop = AC_STEP * (AC_POINTS - 1)
    deck = f"""channel ac check
.include {channel_path}

* LINE
vline line_source 0 dc 0 ac 1
rline_source line_source line_near 50
xline line_near line_far 0 channel_line
rline_load line_far 0 50

* PAIR, VICTIM DRIVEN
vthru thru_source 0 dc 0 ac 1
rthru_source thru_source thru_near 50
xthru thru_near thru_far quiet_near quiet_far 0 channel_pair
rthru_load thru_far 0 50
rquiet_near quiet_near 0 50
rquiet_far quiet_far 0 50

* PAIR, AGGRESSOR DRIVEN
vaggr aggr_source 0 dc 0 ac 1
raggr_source aggr_source aggr_near 50
xcross victim_near victim_far aggr_near aggr_far 0 channel_pair
raggr_load aggr_far 0 50
rvictim_near victim_near 0 50
rvictim_far victim_far 0 50

.control
set num_threads=1
set wr_vecnames
ac lin {AC_POINTS} 0 {stop:.6e}
wrdata channel_ac.txt v(line_far) v(thru_far) v(victim_far) v(victim_near)
.endc
.end
"""
    _run_ngspice(deck, workdir, "channel_ac")
    data = read_wrdata(pathlib.Path(workdir) / "channel_ac.txt", complex_values=True)
    if len(data) != 4:
        raise RuntimeError("ngspice .ac output is missing vectors")
    line, thru, fext, near = data.values()
    frequency = line.time
    if len(frequency) != AC_POINTS:
        raise RuntimeError(f"ngspice .ac gave {len(frequency)} points, {AC_POINTS} expected")
    return {"frequency": frequency, "s21": 2 * line.values, "s21_pair": 2 * thru.values,
            "fext": 2 * fext.values, "next": 2 * near.values}


def simulate_sweep(channel_path, workdir):
    """channel_line open and shorted, and between 50 ohm ports, on a log sweep."""
    channel_path = pathlib.Path(channel_path).resolve()
    deck = f"""channel impedance check
.include {channel_path}

* OPEN AND SHORTED LINE
vopen open_near 0 dc 0 ac 1
xopen open_near open_far 0 channel_line
vshort short_near 0 dc 0 ac 1
xshort short_near 0 0 channel_line

* MATCHED LINE
vmatched matched_source 0 dc 0 ac 1
rmatched_source matched_source matched_near 50
xmatched matched_near matched_far 0 channel_line
rmatched_load matched_far 0 50

.control
set num_threads=1
set wr_vecnames
ac dec {SWEEP_PER_DECADE} {SWEEP_BAND[0]:.6e} {SWEEP_BAND[1]:.6e}
wrdata channel_sweep.txt i(vopen) i(vshort) v(matched_far)
.endc
.end
"""
    _run_ngspice(deck, workdir, "channel_sweep")
    data = read_wrdata(pathlib.Path(workdir) / "channel_sweep.txt", complex_values=True)
    if len(data) != 3:
        raise RuntimeError("ngspice sweep output is missing vectors")
    opened, shorted, matched = data.values()
    frequency = opened.time
    if frequency[0] > SWEEP_BAND[0] * 1.001 or frequency[-1] < SWEEP_BAND[1] * 0.999:
        raise RuntimeError(f"ngspice sweep covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz only")
    return {"frequency": frequency, "open": -1 / opened.values, "short": -1 / shorted.values,
            "s21": 2 * matched.values}


def line_parameters(frequency, open_impedance, short_impedance):
    """Whole-line series impedance and shunt admittance from open and short input impedances.

    tanh(gamma * length) repeats every j pi, so its phase is unwrapped from the
    lowest frequency, where the line is short. The sweep must be fine enough
    that the delay moves under a quarter turn a step.
    """
    impedance = np.sqrt(open_impedance * short_impedance)
    impedance = np.where(impedance.real < 0, -impedance, impedance)
    ratio = short_impedance / impedance
    quotient = (1 + ratio) / (1 - ratio)
    phase = np.unwrap(np.angle(quotient))
    if abs(phase[0]) > np.pi / 2:
        raise ValueError("the sweep must start where the line is electrically short")
    propagation = 0.5 * (np.log(np.abs(quotient)) + 1j * phase)
    return propagation * impedance, propagation / impedance


def group_delay(frequency, s21):
    phase = np.unwrap(np.angle(s21))
    return -np.gradient(phase, 2 * np.pi * np.asarray(frequency))


def simulate_pulse(channel_path, workdir):
    """Far-end voltage of channel_line for one pulse from a 1 V source behind 50 ohm."""
    channel_path = pathlib.Path(channel_path).resolve()
    flat = PULSE_WIDTH - PULSE_EDGE
    deck = f"""channel pulse check
.include {channel_path}
vpulse source 0 pulse(0 1 {PULSE_START:.6e} {PULSE_EDGE:.6e} {PULSE_EDGE:.6e} {flat:.6e} 1)
rsource source near 50
xline near far 0 channel_line
rload far 0 50

.control
set num_threads=1
set wr_vecnames
tran 1p {PULSE_WINDOW:.6e} 0 1p
wrdata channel_pulse.txt v(far)
.endc
.end
"""
    _run_ngspice(deck, workdir, "channel_pulse")
    return read_wrdata(pathlib.Path(workdir) / "channel_pulse.txt")["v(far)"]


def pulse_from_s21(frequency, s21, time, width=PULSE_WIDTH, start=PULSE_START):
    """Far-end pulse from the .ac S21 by inverse FFT, with the source's own spectrum."""
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), step):
        raise ValueError("S21 must be on a linear grid from DC")
    # Trapezoid pulse: a rectangle smoothed by the edge, centred mid-pulse
    centre = start + PULSE_EDGE + (width - PULSE_EDGE) / 2
    spectrum = (width * np.sinc(frequency * width) * np.sinc(frequency * PULSE_EDGE)
                * np.exp(-2j * np.pi * frequency * centre))
    points = 16 * (len(frequency) - 1)
    response = points * step * np.fft.irfft(s21 / 2 * spectrum, points)
    grid = np.arange(points) / (points * step)
    return np.interp(time, grid, response)


def unit_responses(frequency, s21):
    """Cursors and step times for a unit wave between 50 ohm ports (an ideal line gives 1)."""
    window = 0.75 / (frequency[1] - frequency[0])
    time = np.arange(0.0, window, 1e-12)
    pulse = 2 * pulse_from_s21(frequency, s21, time)
    peak = int(np.argmax(pulse))
    count = int((time[-1] - time[peak]) / PULSE_WIDTH)
    cursors = np.interp(time[peak] + PULSE_WIDTH * np.arange(count + 1), time, pulse)
    tail = 100 * np.abs(cursors[TAIL_UI + 1:]).sum() / cursors[0]

    # The step is a pulse long enough to settle; times run from the start of its edge
    time = np.arange(0.0, STEP_WIDTH, 1e-12)
    step = 2 * pulse_from_s21(frequency, s21, time, width=STEP_WIDTH, start=0.0)
    final = s21[0].real

    def reached(level):
        above = np.nonzero(step >= level * final)[0]
        if len(above) == 0:
            raise ValueError(f"the step never reaches {level:.0%} of its final value")
        return float(time[above[0]])

    figures = {"cursor": float(cursors[0]), "peak_time_s": float(time[peak]),
               "tail_isi_pct": float(tail), "step_90_s": reached(0.9), "step_99_s": reached(0.99)}
    for k in range(1, POST_CURSORS + 1):
        figures[f"post_cursor_{k}"] = float(cursors[k])
    return figures


def compare_pulse(frequency, s21, pulse):
    """Point and cursor errors of the transient pulse against the FFT of S21, in % of peak."""
    time = np.asarray(pulse.time)
    expected = pulse_from_s21(frequency, s21, time)
    peak = np.max(np.abs(expected))
    point_error = np.max(np.abs(pulse.values - expected)) / peak * 100

    main = time[np.argmax(np.abs(expected))]
    offsets = np.arange(-2, int((time[-1] - main) / PULSE_WIDTH))
    cursors = main + offsets * PULSE_WIDTH
    cursors = cursors[(cursors >= time[0]) & (cursors <= time[-1])]
    difference = np.interp(cursors, time, pulse.values) - np.interp(cursors, time, expected)
    cursor_error = np.sum(np.abs(difference)) / peak * 100
    return {"pulse_peak_v": float(peak), "pulse_point_error_pct": float(point_error),
            "pulse_cursor_error_pct": float(cursor_error), "pulse_peak_time_s": float(main)}


def _at(frequency, values, target):
    return complex(np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag))


def _label(frequency):
    return f"{frequency / 1e9:g}GHz" if frequency >= 1e9 else f"{frequency / 1e6:g}MHz"


def _log_at(frequency, values, target):
    return np.interp(np.log(target), np.log(frequency), values)


def check_channel(channel_path, workdir=None, pulse=True):
    """Runs the .ac, sweep and pulse checks on a written channel; returns (figures, failures, ac)."""
    channel_path = pathlib.Path(channel_path)
    if not channel_path.is_file():
        raise FileNotFoundError(f"no channel netlist at {channel_path}")
    with tempfile.TemporaryDirectory(prefix="channel_") as scratch:
        workdir = pathlib.Path(workdir or scratch)
        workdir.mkdir(parents=True, exist_ok=True)
        ac = simulate_ac(channel_path, workdir)
        ac["sweep"] = sweep = simulate_sweep(channel_path, workdir)
        transient = simulate_pulse(channel_path, workdir) if pulse else None

    # LOSS AND CROSSTALK
    f = ac["frequency"]
    figures = {
        "channel_s21_db": 20 * math.log10(abs(_at(f, ac["s21"], REFERENCE_FREQUENCY))),
        "channel_pair_s21_db": 20 * math.log10(abs(_at(f, ac["s21_pair"], REFERENCE_FREQUENCY))),
        "channel_fext_db": 20 * math.log10(abs(_at(f, ac["fext"], REFERENCE_FREQUENCY))),
        "channel_next_db": 20 * math.log10(abs(_at(f, ac["next"], REFERENCE_FREQUENCY))),
    }
    for frequency in (0.0, REFERENCE_FREQUENCY / 2, 2 * REFERENCE_FREQUENCY):
        label = "dc" if frequency == 0 else _label(frequency)
        figures[f"channel_s21_{label}_db"] = 20 * math.log10(abs(_at(f, ac["s21"], frequency)))

    # IMPEDANCE AND DELAY
    sweep_frequency = sweep["frequency"]
    series, shunt = line_parameters(sweep_frequency, sweep["open"], sweep["short"])
    impedance, delay = lossless_figures(series, shunt, sweep_frequency)
    tangent = shunt.real / shunt.imag
    delays = group_delay(sweep_frequency, sweep["s21"])
    for frequency in STATED_FREQUENCIES:
        label = _label(frequency)
        figures[f"channel_z0_{label}_ohm"] = float(_log_at(sweep_frequency, impedance, frequency))
        figures[f"channel_delay_{label}_s"] = float(_log_at(sweep_frequency, delay, frequency))
        figures[f"channel_group_delay_{label}_s"] = float(_log_at(sweep_frequency, delays, frequency))
    figures["channel_loss_tangent"] = float(_log_at(sweep_frequency, tangent, REFERENCE_FREQUENCY))
    band = (sweep_frequency >= STATED_BAND[0] * 0.999) & (sweep_frequency <= STATED_BAND[1] * 1.001)
    figures["channel_z0_error_pct"] = float(100 * np.max(np.abs(impedance[band] / IMPEDANCE - 1)))
    figures["channel_delay_error_pct"] = float(100 * np.max(np.abs(delay[band] / DELAY - 1)))

    # UNIT PULSE AND STEP
    figures.update({f"channel_{k}": v for k, v in unit_responses(f, ac["s21"]).items()})
    if transient is not None:
        figures.update({f"channel_{k}": v for k, v in compare_pulse(f, ac["s21"], transient).items()})

    failures = []
    for name in ("channel_s21_db", "channel_pair_s21_db"):
        if abs(figures[name] + LOSS_DB) > S21_TOLERANCE_DB:
            failures.append(f"{name} {figures[name]:.2f} dB, {-LOSS_DB} +/- {S21_TOLERANCE_DB} dB required")
    if abs(figures["channel_fext_db"] - FEXT_DB) > FEXT_TOLERANCE_DB:
        failures.append(f"channel_fext_db {figures['channel_fext_db']:.2f} dB, "
                        f"{FEXT_DB} +/- {FEXT_TOLERANCE_DB} dB required")
    band_text = f"from {_label(STATED_BAND[0])} to {_label(STATED_BAND[1])}"
    if figures["channel_z0_error_pct"] > 100 * IMPEDANCE_TOLERANCE:
        failures.append(f"Z0 is up to {figures['channel_z0_error_pct']:.1f}% off {IMPEDANCE:g} ohm "
                        f"{band_text}, {100 * IMPEDANCE_TOLERANCE:g}% allowed")
    if figures["channel_delay_error_pct"] > 100 * DELAY_TOLERANCE:
        failures.append(f"delay is up to {figures['channel_delay_error_pct']:.1f}% off "
                        f"{DELAY * 1e12:g} ps {band_text}, {100 * DELAY_TOLERANCE:g}% allowed")
    if transient is not None:
        if figures["channel_pulse_point_error_pct"] > PULSE_POINT_LIMIT_PCT:
            failures.append(f"pulse differs from the FFT of S21 by "
                            f"{figures['channel_pulse_point_error_pct']:.2f}% of its peak, "
                            f"{PULSE_POINT_LIMIT_PCT}% allowed")
        if figures["channel_pulse_cursor_error_pct"] > PULSE_CURSOR_LIMIT_PCT:
            failures.append(f"cursor errors sum to {figures['channel_pulse_cursor_error_pct']:.2f}% "
                            f"of the peak, {PULSE_CURSOR_LIMIT_PCT}% allowed")
    return figures, failures, ac


# PLOT

# doc/channel_loss.png is made by
#   python3 -m murva.channel --write build/channel/channel.spice --check --plot doc/channel_loss.png
def plot_loss(ac, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = ac["frequency"]
    shown = (frequency > 0) & (frequency <= 3e9)
    figure, (loss, line) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    loss.plot(frequency[shown] / 1e9, 20 * np.log10(np.abs(ac["s21"][shown])), label="|S21|, channel_line")
    loss.plot(frequency[shown] / 1e9, 20 * np.log10(np.abs(ac["fext"][shown])), label="FEXT, channel_pair")
    loss.axvline(REFERENCE_FREQUENCY / 1e9, color="0.6", linestyle=":", linewidth=1)
    loss.set_xlabel("frequency (GHz)")
    loss.set_ylabel("dB, 50 ohm ports")
    loss.set_xlim(0, 3)
    loss.grid(True, linewidth=0.4)
    loss.legend(loc="lower left", fontsize=8)
    loss.set_title("loss and crosstalk", fontsize=9)

    sweep = ac["sweep"]
    series, shunt = line_parameters(sweep["frequency"], sweep["open"], sweep["short"])
    impedance, delay = lossless_figures(series, shunt, sweep["frequency"])
    line.semilogx(sweep["frequency"] / 1e9, 100 * (impedance / IMPEDANCE - 1), label="Z0 over 50 ohm")
    line.semilogx(sweep["frequency"] / 1e9, 100 * (delay / DELAY - 1), label="delay over 500 ps")
    for edge in STATED_BAND:
        line.axvline(edge / 1e9, color="0.6", linestyle=":", linewidth=1)
    line.axhspan(-100 * IMPEDANCE_TOLERANCE, 100 * IMPEDANCE_TOLERANCE, color="0.92")
    line.set_xlabel("frequency (GHz)")
    line.set_ylabel("error (%)")
    line.set_ylim(-10, 10)
    line.grid(True, linewidth=0.4)
    line.legend(loc="lower left", fontsize=8)
    line.set_title("lossless Z0 and delay, open and short", fontsize=9)

    figure.suptitle("MURVA channel from ngspice .ac", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murva.channel")
    parser.add_argument("--write", metavar="SPICE", help="write channel_pair and channel_line")
    parser.add_argument("--check", action="store_true", help="run the ngspice checks on the written file")
    parser.add_argument("--plot", metavar="PNG", help="plot |S21|, FEXT, Z0 and delay to 3 GHz")
    parser.add_argument("--workdir", help="keep the check decks and logs here")
    args = parser.parse_args(argv)
    if not args.write:
        parser.error("--write is required")

    path = write(args.write)
    if not (args.check or args.plot):
        return 0

    figures, failures, ac = check_channel(path, args.workdir)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot_loss(ac, args.plot)
    for failure in failures:
        print(f"FAIL: {failure}", file=sys.stderr)
    return 1 if (args.check and failures) else 0


if __name__ == "__main__":
    sys.exit(main())
