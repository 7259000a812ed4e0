import re

import numpy as np
import pytest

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

def test_impedance_delay_and_section_length(design):
    omega = 2 * np.pi * REFERENCE
    z = channel.series_impedance(design.line, REFERENCE)
    y = channel.shunt_admittance(design.line, REFERENCE)
    inductance, capacitance = z.imag / omega, y.imag / omega
    assert np.sqrt(inductance / capacitance) == pytest.approx(50, abs=0.1)
    assert np.sqrt(inductance * capacitance) == pytest.approx(500e-12, abs=1e-12)
    assert np.sqrt(inductance * capacitance) / design.line.sections == pytest.approx(10e-12, abs=0.01e-12)

    # A 50 ps edge lives near 6 GHz, where a section is shorter still
    edge = 6e9
    z = channel.series_impedance(design.line, edge) / (2 * np.pi * edge)
    y = channel.shunt_admittance(design.line, edge) / (2 * np.pi * edge)
    assert np.sqrt(z.imag * y.imag) / design.line.sections < 9e-12


def test_loss_laws(design):
    # Sixteen times the frequency: skin resistance four times, conductance sixteen
    low, high = 200e6, 3.2e9
    resistance = channel.series_impedance(design.line, [low, high]).real
    conductance = channel.shunt_admittance(design.line, [low, high]).real
    assert resistance[1] / resistance[0] == pytest.approx(4, rel=0.15)
    assert conductance[1] / conductance[0] == pytest.approx(16, rel=0.15)
    assert channel.series_impedance(design.line, [0.0])[0].real == pytest.approx(4.0, rel=0.01)


def test_analytic_targets(design):
    s21 = channel.line_response(design.line, [REFERENCE])[0]
    pair = channel.pair_response(design, [REFERENCE])
    assert 20 * np.log10(abs(s21)) == pytest.approx(-5.0, abs=0.01)
    assert 20 * np.log10(abs(pair["fext"][0])) == pytest.approx(-30.0, abs=0.01)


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


def test_pulse_matches_the_fft_of_s21(checked):
    figures, _, _ = checked
    assert figures["channel_pulse_point_error_pct"] < channel.PULSE_POINT_LIMIT_PCT
    assert figures["channel_pulse_cursor_error_pct"] < channel.PULSE_CURSOR_LIMIT_PCT
    # 625 ps at 0.5 V into the line: 5 dB of loss at Nyquist leaves about 0.38 V
    assert 0.3 < figures["channel_pulse_peak_v"] < 0.45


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
