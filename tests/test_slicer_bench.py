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


def figures(tmp_path, rise_ps=300, fall_ps=300, loads="", strobe=STROBE):
    deck = f"""slicer bench measurement on stand-in outputs
.param vdd=1.8
vdd vdd 0 1.8
{strobe}
.subckt stand_in clk clk_b
vrise rise_q 0 {output(rise_ps, 0.53)}
vfall fall_q 0 {output(fall_ps, 1.155)}
{loads}
.ends
xdut clk clk_b stand_in
{CONTROL}
.end
"""
    path = tmp_path / "slicer.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(\w+_(?:ps|ff)) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


def decision(tmp_path, rise_ps, fall_ps):
    return figures(tmp_path, rise_ps, fall_ps)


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


# CLOCK PIN CHARGE
@pytest.mark.parametrize("clk_ff, clk_b_ff", [(20, 35), (35, 20)])
def test_clock_loads_of_plain_capacitors(tmp_path, clk_ff, clk_b_ff):
    found = figures(tmp_path, loads=f"cclk clk 0 {clk_ff}f\ncclk_b clk_b 0 {clk_b_ff}f")
    assert found["clk_load_ff"] == pytest.approx(clk_ff, rel=0.02)
    assert found["clk_b_load_ff"] == pytest.approx(clk_b_ff, rel=0.02)


def test_capacitance_between_the_phases_counts_twice(tmp_path):
    found = figures(tmp_path, loads="cclk clk 0 10f\ncclk_b clk_b 0 10f\ncboth clk clk_b 4f")
    assert found["clk_load_ff"] == pytest.approx(18, rel=0.02)
    assert found["clk_b_load_ff"] == pytest.approx(18, rel=0.02)


def test_a_clock_without_edges_has_no_load_figure(tmp_path):
    still = re.sub(r"(?m)^vclk_b clk_b_source 0 .*$", "vclk_b clk_b_source 0 0", STROBE)
    found = figures(tmp_path, loads="cclk clk 0 20f\ncclk_b clk_b 0 20f", strobe=still)
    assert "clk_b_load_ff" not in found
    assert found["clk_load_ff"] == pytest.approx(20, rel=0.02)
