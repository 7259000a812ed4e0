import dataclasses
import re

import numpy as np
import pytest
from scipy import special

from murva import channel

REFERENCE = channel.REFERENCE_FREQUENCY


@pytest.fixture(scope="module")
def design():
    return channel.design_channel()


@pytest.fixture(scope="module")
def written(tmp_path_factory, design):
    return channel.write(tmp_path_factory.mktemp("channel") / "channel.spice", design)


@pytest.fixture(scope="module")
def checked(written, tmp_path_factory):
    return channel.check_channel(written, tmp_path_factory.mktemp("check"))


# NETLIST

def _subcircuits(text):
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*?)\n(.*?)^\.ends", text, re.S | re.M):
        found[match.group(1)] = (match.group(2).split(), match.group(3).strip().splitlines())
    return found


def test_subcircuit_ports(written):
    found = _subcircuits(written.read_text())
    assert found["channel_pair"][0] == ["victim_in", "victim_out", "aggressor_in", "aggressor_out", "ref"]
    assert found["channel_line"][0] == ["line_in", "line_out", "ref"]


def test_only_plain_elements_with_positive_values(written):
    for name, (ports, lines) in _subcircuits(written.read_text()).items():
        inductors = set()
        for line in lines:
            fields = line.split()
            assert fields[0][0] in "RLCK", line
            assert float(fields[-1]) > 0, line
            assert "eq" not in fields[1:3]
            if fields[0][0] == "L":
                inductors.add(fields[0])
        for line in lines:
            fields = line.split()
            if fields[0][0] == "K":
                assert fields[1] in inductors and fields[2] in inductors
                assert float(fields[3]) < 1


def test_section_count_and_coupling(written, design):
    found = _subcircuits(written.read_text())
    sections = design.line.sections
    series = [l for l in found["channel_line"][1] if re.match(r"L\d+ ", l)]
    assert len(series) == sections
    pair = found["channel_pair"][1]
    assert sum(1 for l in pair if l.startswith("Km")) == sections
    assert sum(1 for l in pair if l.startswith("Cm")) == sections + 1


# LINE DESIGN

def test_impedance_and_delay_over_the_band(design):
    frequency = np.logspace(np.log10(channel.STATED_BAND[0]), np.log10(channel.STATED_BAND[1]), 100)
    impedance, delay = channel.lossless_figures(channel.series_impedance(design.line, frequency),
                                                channel.shunt_admittance(design.line, frequency), frequency)
    assert np.all(np.abs(impedance / 50 - 1) < channel.IMPEDANCE_TOLERANCE)
    assert np.all(np.abs(delay / 500e-12 - 1) < channel.DELAY_TOLERANCE)


def test_sections_are_short(design):
    # Fifty sections against four hundred: the ladder's own dispersion
    fine = dataclasses.replace(design.line, sections=400)
    coarse, reference = channel.line_response(design.line, [3e9])[0], channel.line_response(fine, [3e9])[0]
    assert abs(20 * np.log10(abs(coarse / reference))) < 0.1
    assert abs(np.degrees(np.angle(coarse / reference))) < 2
    edge = 6e9
    z = channel.series_impedance(design.line, edge) / (2 * np.pi * edge)
    y = channel.shunt_admittance(design.line, edge) / (2 * np.pi * edge)
    assert np.sqrt(z.imag * y.imag) / design.line.sections < 10.5e-12


def test_conductor_impedance_known_answers():
    corner = channel.SKIN_FREQUENCY
    assert channel.conductor_impedance(0.0, 10.0) == pytest.approx(10.0)
    low = channel.conductor_impedance(corner / 1e4, 10.0)
    assert low.imag / (2 * np.pi * corner / 1e4) == pytest.approx(10.0 / (3 * np.pi * corner), rel=1e-3)
    high = channel.conductor_impedance(100 * corner, 10.0)
    assert high.real == pytest.approx(100.0, rel=0.01)
    assert high.imag == pytest.approx(100.0, rel=0.01)


def test_conductor_law_and_internal_inductance(design):
    line = design.line
    dc_resistance = channel.series_impedance(line, [0.0])[0].real
    frequency = np.logspace(8, 10, 40)
    resistance = channel.series_impedance(line, frequency).real
    expected = channel.conductor_impedance(frequency, dc_resistance).real
    assert np.all(np.abs(resistance / expected - 1) < 0.06)

    # A trace's DC internal inductance is a small part of its external inductance
    internal = channel.internal_inductance(line)
    assert internal == pytest.approx(dc_resistance / (3 * np.pi * channel.SKIN_FREQUENCY), rel=0.15)
    assert 0.05 < internal / line.inductance < 0.2


def test_loss_tangent_of_a_laminate(design):
    frequency = np.logspace(8, 10, 40)
    admittance = channel.shunt_admittance(design.line, frequency)
    tangent = admittance.real / admittance.imag
    assert np.all(np.abs(tangent / channel.LOSS_TANGENT - 1) < 0.08)
    at_reference = channel.shunt_admittance(design.line, REFERENCE)
    assert at_reference.real / at_reference.imag == pytest.approx(0.02, rel=0.03)


def test_analytic_targets(design):
    s21 = channel.line_response(design.line, [REFERENCE])[0]
    pair = channel.pair_response(design, [REFERENCE])
    assert 20 * np.log10(abs(s21)) == pytest.approx(-5.0, abs=0.01)
    assert 20 * np.log10(abs(pair["fext"][0])) == pytest.approx(-30.0, abs=0.01)


# UNIT RESPONSES

def _linear_grid():
    return np.arange(channel.AC_POINTS) * channel.AC_STEP


def _gaussian_step_time(level, sigma, edge=channel.PULSE_EDGE):
    # A ramp of the given edge through a Gaussian impulse, solved in time
    time = np.linspace(-10 * sigma, edge + 10 * sigma, 20001)
    ramp = np.linspace(0, edge, 2001)
    step = np.array([np.mean(special.ndtr((t - ramp) / sigma)) for t in time])
    return time[np.argmax(step >= level)]


def test_unit_responses_of_a_plain_delay():
    # 500 ps of delay and a Gaussian roll-off (sigma 28 ps in time), so the FFT grid truncates nothing
    frequency = _linear_grid()
    sigma = 28e-12
    delay = np.exp(-2j * np.pi * frequency * 500e-12 - (2 * np.pi * frequency * sigma) ** 2 / 2)
    figures = channel.unit_responses(frequency, delay)
    assert figures["cursor"] == pytest.approx(1.0, abs=0.005)
    for k in (1, 2, 3):
        assert abs(figures[f"post_cursor_{k}"]) < 0.005
    assert figures["step_90_s"] == pytest.approx(500e-12 + _gaussian_step_time(0.9, sigma), abs=1.5e-12)
    assert figures["step_99_s"] == pytest.approx(500e-12 + _gaussian_step_time(0.99, sigma), abs=1.5e-12)

    half = channel.unit_responses(frequency, 0.5 * delay)
    assert half["cursor"] == pytest.approx(0.5, abs=0.005)
    assert half["step_90_s"] == pytest.approx(figures["step_90_s"], abs=1e-12)


def test_unit_responses_of_a_single_pole():
    # 200 ps pole: 90% after 200 ps * ln 10, 99% after 200 ps * ln 100, plus delay and half the edge
    frequency = _linear_grid()
    s21 = np.exp(-2j * np.pi * frequency * 500e-12) / (1 + 2j * np.pi * frequency * 200e-12)
    figures = channel.unit_responses(frequency, s21)
    assert figures["step_90_s"] == pytest.approx(512.5e-12 + 200e-12 * np.log(10), abs=5e-12)
    assert figures["step_99_s"] == pytest.approx(512.5e-12 + 200e-12 * np.log(100), abs=5e-12)
    # One UI after the peak the pulse has decayed by exp(-625 / 200) of its settled part
    assert 0 < figures["post_cursor_1"] < 0.1 * figures["cursor"]
    assert figures["post_cursor_1"] > figures["post_cursor_2"] > figures["post_cursor_3"] > 0


def test_unit_responses_need_a_linear_grid():
    frequency = np.logspace(6, 10, channel.AC_POINTS)
    with pytest.raises(ValueError):
        channel.unit_responses(frequency, np.ones_like(frequency, dtype=complex))


# NGSPICE CHECKS

def test_ngspice_loss_and_crosstalk(checked):
    figures, failures, _ = checked
    assert failures == []
    assert figures["channel_s21_db"] == pytest.approx(-5.0, abs=0.25)
    assert figures["channel_pair_s21_db"] == pytest.approx(-5.0, abs=0.25)
    assert figures["channel_fext_db"] == pytest.approx(-30.0, abs=1.0)


def test_ngspice_matches_the_section_chain(checked, design):
    # The same network solved two ways; a wrong node, sign or K shows here
    _, _, ac = checked
    frequency = ac["frequency"]
    chosen = [np.argmin(np.abs(frequency - f)) for f in (100e6, 800e6, 3e9, 10e9)]
    f = frequency[chosen]
    line = channel.line_response(design.line, f)
    pair = channel.pair_response(design, f)
    for simulated, expected in ((ac["s21"][chosen], line), (ac["s21_pair"][chosen], pair["s21"]),
                                (ac["fext"][chosen], pair["fext"]), (ac["next"][chosen], pair["next"])):
        assert np.allclose(simulated, expected, rtol=1e-3, atol=1e-6)


# Z0 and delay of the line's own L and C (R and G left out), from the open and
# shorted line in ngspice: frequency, Z0, delay, relative tolerance
STATED = [
    (10e6, 50.0, 500e-12, 0.03),
    (100e6, 50.0, 500e-12, 0.03),
    (800e6, 50.0, 500e-12, 0.03),
    (1.6e9, 50.0, 500e-12, 0.03),
    (3e9, 50.0, 500e-12, 0.05),
]


@pytest.mark.parametrize("frequency, impedance, delay, tolerance", STATED)
def test_ngspice_impedance_and_delay(checked, frequency, impedance, delay, tolerance):
    figures, _, _ = checked
    label = channel._label(frequency)
    assert figures[f"channel_z0_{label}_ohm"] == pytest.approx(impedance, rel=tolerance)
    assert figures[f"channel_delay_{label}_s"] == pytest.approx(delay, rel=tolerance)


def test_ngspice_band_and_laminate(checked):
    figures, _, _ = checked
    assert figures["channel_z0_error_pct"] < 100 * channel.IMPEDANCE_TOLERANCE
    assert figures["channel_delay_error_pct"] < 100 * channel.DELAY_TOLERANCE
    assert figures["channel_loss_tangent"] == pytest.approx(0.02, rel=0.05)
    # Loss rises with frequency, but most of it is already there at DC
    assert -4.2 < figures["channel_s21_dc_db"]
    assert (figures["channel_s21_dc_db"] > figures["channel_s21_400MHz_db"] > figures["channel_s21_db"]
            > figures["channel_s21_1.6GHz_db"])


def test_ngspice_step_and_cursors(checked):
    figures, _, _ = checked
    assert figures["channel_step_90_s"] < 0.8e-9
    assert figures["channel_step_99_s"] < 2e-9
    assert figures["channel_tail_isi_pct"] < 0.5
    assert 0.55 < figures["channel_cursor"] < 0.7
    assert 0 < figures["channel_post_cursor_1"] < 0.05


def _plain_line(capacitance):
    line = channel.LineDesign(inductance=25e-9, skin_resistance=1e-3, skin_stages=(),
                              capacitance=capacitance, dielectric_stages=())
    return channel.ChannelDesign(line=line, mutual_capacitance=1e-15, coupling=1e-3)


def test_impedance_check_on_a_plain_ladder(tmp_path):
    # 25 nH and 10 pF: 50 ohm and 500 ps; twice the capacitance: 35.4 ohm and 707 ps
    matched = channel.write(tmp_path / "matched.spice", _plain_line(10e-12))
    figures, failures, _ = channel.check_channel(matched, tmp_path / "matched", pulse=False)
    assert figures["channel_z0_100MHz_ohm"] == pytest.approx(50.0, rel=0.005)
    assert figures["channel_delay_100MHz_s"] == pytest.approx(500e-12, rel=0.005)
    assert not any("Z0" in failure or "delay" in failure for failure in failures)

    heavy = channel.write(tmp_path / "heavy.spice", _plain_line(20e-12))
    figures, failures, _ = channel.check_channel(heavy, tmp_path / "heavy", pulse=False)
    assert figures["channel_z0_100MHz_ohm"] == pytest.approx(35.36, rel=0.005)
    assert figures["channel_delay_100MHz_s"] == pytest.approx(707e-12, rel=0.005)
    assert any(failure.startswith("Z0") for failure in failures)
    assert any(failure.startswith("delay") for failure in failures)


def test_check_fails_a_large_internal_inductance(written, tmp_path):
    # Skin stage inductors ten times larger put about 30 nH inside the conductor at DC
    text = written.read_text()
    body = re.sub(r"^(Ls\S* \S+ \S+ )(\S+)$", lambda m: m.group(1) + f"{10 * float(m.group(2)):.6e}",
                  text, flags=re.M)
    assert body != text
    heavy = tmp_path / "internal.spice"
    heavy.write_text(body)
    figures, failures, _ = channel.check_channel(heavy, tmp_path, pulse=False)
    assert figures["channel_z0_10MHz_ohm"] > 55
    assert any(failure.startswith("Z0") for failure in failures)


def test_pulse_matches_the_fft_of_s21(checked):
    figures, _, _ = checked
    assert figures["channel_pulse_point_error_pct"] < channel.PULSE_POINT_LIMIT_PCT
    assert figures["channel_pulse_cursor_error_pct"] < channel.PULSE_CURSOR_LIMIT_PCT
    # 625 ps at 0.5 V into the line: 3.9 dB of DC loss and 5 dB at Nyquist leave about 0.31 V
    assert 0.27 < figures["channel_pulse_peak_v"] < 0.36


def test_pulse_comparison_catches_a_wrong_response(checked, written, tmp_path):
    _, _, ac = checked
    pulse = channel.simulate_pulse(written, tmp_path)
    doubled = channel.compare_pulse(ac["frequency"], 2 * ac["s21"], pulse)
    reversed_in_time = channel.compare_pulse(ac["frequency"], np.conj(ac["s21"]), pulse)
    assert doubled["pulse_point_error_pct"] > 40
    assert reversed_in_time["pulse_point_error_pct"] > 40


def test_check_fails_a_lossier_channel(written, tmp_path):
    # Double every series resistor of the plain line
    text = written.read_text()
    start, stop = text.index(".subckt channel_line"), text.index(".ends channel_line")
    body = re.sub(r"^(R\S* (\S+) (\S+) )(\S+)$",
                  lambda m: m.group(1) + (f"{2 * float(m.group(4)):.6e}" if "d" not in m.group(1).split()[0]
                                          else m.group(4)),
                  text[start:stop], flags=re.M)
    lossy = tmp_path / "lossy.spice"
    lossy.write_text(text[:start] + body + text[stop:])
    figures, failures, _ = channel.check_channel(lossy, tmp_path, pulse=False)
    assert figures["channel_s21_db"] < -6
    assert any("channel_s21_db" in failure for failure in failures)


def test_check_fails_without_a_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.check_channel(tmp_path / "missing.spice", tmp_path)


def test_plot_is_small(checked, tmp_path):
    _, _, ac = checked
    path = tmp_path / "loss.png"
    channel.plot_loss(ac, path)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000
