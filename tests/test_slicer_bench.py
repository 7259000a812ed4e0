import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches/slicer.sp").read_text()

# The bench's strobe sources and its measurement, around stand-in SR outputs that move a known
# time after each StrongARM's own clock crosses half VDD (0.53 ns and 1.155 ns, then every 1.25 ns).
STROBE = "\n".join(line for line in DECK.splitlines() if re.match(r"^(vclk|vclk_b|rclk|rclk_b) ", line))
CONTROL = DECK[DECK.index(".control"):DECK.index(".endc") + len(".endc")]


def output(delay_ps, first_crossing_ns):
    if delay_ps is None:
        return "dc 0"
    start = first_crossing_ns * 1e-9 + delay_ps * 1e-12 - 10e-12
    return f"pulse(0 1.8 {start:.6g} 20p 20p 1.23n 2.5n)"


def decision(tmp_path, rise_ps, fall_ps):
    deck = f"""slicer bench measurement on stand-in outputs
.param vdd=1.8
vdd vdd 0 1.8
{STROBE}
.subckt stand_in clk clk_b
vrise rise_q 0 {output(rise_ps, 0.53)}
vfall fall_q 0 {output(fall_ps, 1.155)}
.ends
xdut clk clk_b stand_in
{CONTROL}
.end
"""
    path = tmp_path / "slicer.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(decision\w*_ps) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_rise_slower_is_the_decision(tmp_path):
    figures = decision(tmp_path, 300, 200)
    assert figures["decision_rise_ps"] == pytest.approx(300, abs=3)
    assert figures["decision_fall_ps"] == pytest.approx(200, abs=3)
    assert figures["decision_ps"] == pytest.approx(300, abs=3)


def test_fall_slower_is_the_decision(tmp_path):
    figures = decision(tmp_path, 150, 420)
    assert figures["decision_rise_ps"] == pytest.approx(150, abs=3)
    assert figures["decision_ps"] == pytest.approx(420, abs=3)


def test_an_output_that_never_flips_fails_the_row(tmp_path):
    figures = decision(tmp_path, 250, None)
    assert figures["decision_rise_ps"] == pytest.approx(250, abs=3)
    assert figures["decision_ps"] > 475
