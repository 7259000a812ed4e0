import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from murva import blocks, ngspice, shared, strobe

CASES = Path(__file__).parent / "cases" / "shared"
CELLS = ("slicer_pair", "termination")


def _setup(tmp_path, netlist=None, name="tt"):
    cells = tmp_path / f"cells_{name}_{len(list(tmp_path.glob('cells_*')))}.spice"
    cells.write_text(netlist if netlist is not None else (CASES / "cells.spice").read_text())
    return {"name": name, "vdd": 1.8, "vddq": 1.8, "temp": 25.0, "header": str(CASES / "header.spice"),
            "netlist": str(cells)}


def _counted(calls, folder, delay=0.0):
    def make():
        calls.append(str(folder))
        time.sleep(delay)
        return {"folder": str(folder), "code": 44}
    return make


# SHARING
def test_without_a_shared_folder_every_bench_makes_its_runs(monkeypatch, tmp_path):
    monkeypatch.delenv(shared.SHARED, raising=False)
    calls = []
    for bench in ("lane", "model"):
        result, kept = shared.run(_setup(tmp_path), "blocks", CELLS, _counted(calls, tmp_path / bench))
        assert kept is None
    assert calls == [str(tmp_path / "lane"), str(tmp_path / "model")]


def test_the_second_bench_reads_the_first_benches_runs(monkeypatch, tmp_path):
    monkeypatch.setenv(shared.SHARED, str(tmp_path / "shared"))
    calls = []
    first, kept_first = shared.run(_setup(tmp_path), "blocks", CELLS, _counted(calls, tmp_path / "lane"))
    second, kept_second = shared.run(_setup(tmp_path), "blocks", CELLS, _counted(calls, tmp_path / "model"))
    assert calls == [str(tmp_path / "lane")]
    assert kept_first is None and kept_second.exists()
    assert second == first


def test_benches_started_together_make_the_runs_once(monkeypatch, tmp_path):
    monkeypatch.setenv(shared.SHARED, str(tmp_path / "shared"))
    calls = []
    setups = [_setup(tmp_path) for _ in range(3)]

    def one(index):
        return shared.run(setups[index], "blocks", CELLS, _counted(calls, tmp_path / f"bench{index}", 0.3))

    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(one, range(3)))
    assert len(calls) == 1
    assert sum(kept is None for _, kept in results) == 1
    assert len({result["folder"] for result, _ in results}) == 1


def test_a_changed_cell_corner_or_run_makes_the_runs_again(monkeypatch, tmp_path):
    monkeypatch.setenv(shared.SHARED, str(tmp_path / "shared"))
    calls = []
    text = (CASES / "cells.spice").read_text()
    shared.run(_setup(tmp_path, text), "blocks", CELLS, _counted(calls, "a"))
    shared.run(_setup(tmp_path, text.replace("L=3.35", "L=6.7")), "blocks", CELLS, _counted(calls, "b"))
    shared.run(_setup(tmp_path, text, name="slow"), "blocks", CELLS, _counted(calls, "c"))
    shared.run(_setup(tmp_path, text), "strobe_walk", CELLS, _counted(calls, "d"))
    assert calls == ["a", "b", "c", "d"]


def test_cells_outside_the_run_and_comments_leave_the_key_alone(tmp_path):
    text = (CASES / "cells.spice").read_text()
    start, end = text.index(".subckt serializer_mux"), text.index(".ends serializer_mux")
    without = text[:start] + text[end + len(".ends serializer_mux"):]
    key = shared.key(_setup(tmp_path, text), "blocks", CELLS)
    assert shared.key(_setup(tmp_path, "* another comment\n" + without), "blocks", CELLS) == key
    assert shared.key(_setup(tmp_path, text.replace("w=1 l=0.15", "w=2 l=0.15")), "blocks", CELLS) != key


def test_a_failed_first_run_leaves_the_runs_to_the_next_bench(monkeypatch, tmp_path):
    monkeypatch.setenv(shared.SHARED, str(tmp_path / "shared"))

    def broken():
        raise ngspice.SimulationError("pulse: ngspice failed")

    with pytest.raises(ngspice.SimulationError):
        shared.run(_setup(tmp_path), "blocks", CELLS, broken)
    calls = []
    _, kept = shared.run(_setup(tmp_path), "blocks", CELLS, _counted(calls, "model"))
    assert calls == ["model"] and kept is None


@pytest.mark.parametrize("netlist", ["", "* nothing\n", ".subckt termination pad en_b VDDQ VSS\nR1 pad VSS 50\n",
                                     ".subckt termination pad\n.ends\n"])
def test_a_garbled_or_short_netlist_fails(monkeypatch, tmp_path, netlist):
    monkeypatch.setenv(shared.SHARED, str(tmp_path / "shared"))
    with pytest.raises(ValueError):
        shared.run(_setup(tmp_path, netlist), "blocks", CELLS, _counted([], "lane"))


def test_a_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv(shared.SHARED, str(tmp_path / "shared"))
    setup = _setup(tmp_path)
    setup["netlist"] = str(tmp_path / "missing.spice")
    with pytest.raises(FileNotFoundError):
        shared.run(setup, "blocks", CELLS, _counted([], "lane"))


def test_shared_block_runs_name_the_folder_they_came_from(monkeypatch, tmp_path):
    monkeypatch.setenv(shared.SHARED, str(tmp_path / "shared"))
    text = "".join(f".subckt {cell} a b\nR1 a b 1k\n.ends {cell}\n" for cell in blocks.BLOCK_CELLS)
    made = blocks.Blocks(corner="tt", folder="lane/blocks", runs={"pulse driver_edge": "pulse deck at tt"})
    monkeypatch.setattr(blocks, "characterise", lambda setup, folder: made)
    first = blocks.shared_characterise(_setup(tmp_path, text), tmp_path / "lane")
    second = blocks.shared_characterise(_setup(tmp_path, text), tmp_path / "model")
    assert first.runs["pulse driver_edge"] == "pulse deck at tt"
    assert second.runs["pulse driver_edge"] == "pulse deck at tt (block runs in lane/blocks)"


# CELL LISTS
def test_the_run_cells_are_the_benches_cells():
    config = tomllib.loads((ngspice.ROOT / "signoff" / "murva.toml").read_text())
    cells = {bench["name"]: bench.get("cell") for bench in config["bench"]}
    assert blocks.BLOCK_CELLS == tuple(cells["model"])
    assert strobe.STROBE_CELLS == tuple(cells["strobe"])
    assert set(blocks.BLOCK_CELLS) <= set(cells["lane"])
    assert set(strobe.STROBE_CELLS) <= set(blocks.BLOCK_CELLS)


def test_bench_cells_fails_on_a_bench_without_cells(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "murva.toml").write_text(
        '[[bench]]\nname = "strobe"\ncell = ["delay_cell", "tap_select"]\n\n[[bench]]\nname = "logic"\n')
    assert shared.bench_cells("strobe", tmp_path) == ("delay_cell", "tap_select")
    with pytest.raises(ValueError, match="lists no cells"):
        shared.bench_cells("logic", tmp_path)
    with pytest.raises(ValueError, match="no bench lane"):
        shared.bench_cells("lane", tmp_path)
