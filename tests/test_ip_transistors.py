from pathlib import Path

import pytest

from murva.ip_check import LEAF_CELLS, LEVELS, ip_files, violations

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ip_check"


def all_subcircuit_names():
    return LEAF_CELLS + LEVELS


@pytest.mark.parametrize("path", ip_files(ROOT), ids=lambda path: path.stem)
def test_ip_netlist_is_transistors(path):
    assert path.exists(), f"{path} is missing: run make netlists"
    found = violations(path.read_text(), all_subcircuit_names())
    assert not found, f"{path.name}: " + "; ".join(found)


def test_clean_case_passes():
    assert violations((CASES / "clean.spice").read_text()) == []


@pytest.mark.parametrize("name, expected", [
    ("behavioural.spice", "behavioural source"),
    ("ideal_source.spice", "ideal voltage source"),
    ("switch.spice", "switch"),
    ("xspice.spice", "XSPICE device"),
    ("transmission_line.spice", "transmission line"),
    ("controlled_source.spice", "controlled source"),
    ("plain_capacitor.spice", "plain capacitor"),
    ("plain_resistor.spice", "ideal resistor"),
    ("unknown_subcircuit.spice", "unknown subcircuit"),
])
def test_each_forbidden_element_is_found(name, expected):
    found = violations((CASES / name).read_text())
    assert any(expected in line for line in found), found


def test_empty_netlist_fails():
    assert violations("") == ["no subcircuit in the netlist"]


def test_garbled_continuation_fails():
    with pytest.raises(ValueError):
        violations("+ dangling continuation\n")
