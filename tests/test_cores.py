import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from murva import cores

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True)
def outside_any_pool(monkeypatch):
    # CI runs the tests themselves while holding a core of its own pool
    for name in (cores.POOL, cores.HELD, cores.PRIORITY):
        monkeypatch.delenv(name, raising=False)


@pytest.fixture
def pool(tmp_path, monkeypatch):
    folder = cores.create(tmp_path / "pool", 2)
    monkeypatch.setenv(cores.POOL, str(folder))
    monkeypatch.delenv(cores.HELD, raising=False)
    return folder


def test_create_refuses_an_empty_pool_and_a_used_folder(tmp_path):
    with pytest.raises(cores.PoolError):
        cores.create(tmp_path / "none", 0)
    cores.create(tmp_path / "used", 1)
    with pytest.raises(cores.PoolError):
        cores.create(tmp_path / "used", 1)


def test_pool_of_two_holds_two_and_no_third(pool):
    first = cores.try_take(pool, 2)
    assert len(first) == 2
    assert cores.try_take(pool, 1) is None
    first[0].close()
    second = cores.try_take(pool, 1)
    assert len(second) == 1
    assert cores.try_take(pool, 2) is None
    for handle in [first[1], *second]:
        handle.close()


def test_more_cores_than_the_pool_fail(pool):
    with pytest.raises(cores.PoolError):
        cores.acquire(pool, 3)


def test_held_is_a_no_op_without_a_pool(monkeypatch):
    monkeypatch.delenv(cores.POOL, raising=False)
    with cores.held(5) as extra:
        assert extra == {}


def test_held_passes_the_hold_to_children(pool):
    with cores.held() as extra:
        assert extra == {cores.HELD: "1"}
        assert len(cores.try_take(pool, 1)) == 1


def test_a_pool_variable_without_a_pool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(cores.POOL, str(tmp_path / "missing"))
    with pytest.raises(cores.PoolError):
        with cores.held():
            pass


def test_head_is_lowest_priority_then_oldest_ticket(pool):
    late_urgent = pool / cores.QUEUE / f"0.000000009.{os.getpid()}.1"
    early_normal = pool / cores.QUEUE / f"2.000000001.{os.getpid()}.1"
    early_urgent = pool / cores.QUEUE / f"0.000000003.{os.getpid()}.1"
    for entry in (late_urgent, early_normal, early_urgent):
        entry.touch()
    assert cores.head(pool) == early_urgent
    early_urgent.unlink()
    assert cores.head(pool) == late_urgent
    late_urgent.unlink()
    assert cores.head(pool) == early_normal


def test_head_drops_entries_of_ended_processes(pool):
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    stale = pool / cores.QUEUE / f"0.000000001.{int(ended.stdout)}.1"
    stale.touch()
    mine = pool / cores.QUEUE / f"2.000000002.{os.getpid()}.1"
    mine.touch()
    assert cores.head(pool) == mine
    assert not stale.exists()


def test_garbled_queue_entry_fails(pool):
    (pool / cores.QUEUE / "first").touch()
    with pytest.raises(cores.PoolError):
        cores.head(pool)


def test_no_more_runs_than_cores_at_once(pool, tmp_path):
    record = tmp_path / "spans"
    record.mkdir()
    job = ("import json, os, sys, time; start = time.time(); time.sleep(0.4); "
           "open(os.path.join(sys.argv[1], str(os.getpid())), 'w').write(json.dumps([start, time.time()]))")
    runs = [subprocess.Popen([sys.executable, "-m", "murva.cores", "run", "--", sys.executable, "-c", job, str(record)],
                             cwd=ROOT) for _ in range(6)]
    assert [run.wait(timeout=60) for run in runs] == [0] * 6
    spans = [json.loads(path.read_text()) for path in record.iterdir()]
    assert len(spans) == 6
    busiest = max(sum(1 for start, end in spans if start <= moment < end) for moment, _ in spans)
    assert busiest == 2


def test_ancestor_finds_the_named_parent():
    script = "from murva import cores; print(cores.ancestor('sh'))"
    done = subprocess.run(["sh", "-c", f"{sys.executable} -c \"{script}\"; echo $$"], capture_output=True, text=True,
                          cwd=ROOT)
    found, shell = done.stdout.split()
    assert found == shell


def test_ancestor_missing_fails():
    with pytest.raises(cores.PoolError):
        cores.ancestor("no-such-simulator")


def test_lease_holds_a_core_until_its_owner_ends(pool, tmp_path):
    # a shell stands in for the simulator that runs the lease from its start-up file
    owner = subprocess.Popen(["sh", "-c", f"{sys.executable} -m murva.cores lease --owner sh; sleep 1.5"],
                             cwd=tmp_path, env=os.environ | {"PYTHONPATH": str(ROOT)})
    time.sleep(1.0)
    assert cores.try_take(pool, 2) is None
    taken = cores.try_take(pool, 1)
    assert taken is not None
    taken[0].close()
    owner.wait(timeout=30)
    time.sleep(0.6)
    handles = cores.try_take(pool, 2)
    assert handles is not None
    for handle in handles:
        handle.close()


def test_lease_writes_its_wait_beside_the_simulator(pool, tmp_path):
    first = cores.try_take(pool, 2)
    owner = subprocess.Popen(["sh", "-c", f"{sys.executable} -m murva.cores lease --owner sh; sleep 0.2"],
                             cwd=tmp_path, env=os.environ | {cores.POOL: str(pool), "PYTHONPATH": str(ROOT)})
    time.sleep(1.0)
    for handle in first:
        handle.close()
    owner.wait(timeout=30)
    figure, value = (tmp_path / cores.WAIT_FILE).read_text().split(" = ")
    assert figure == cores.WAIT_FIGURE
    assert 0.8 < float(value) < 5


def test_lease_without_its_simulator_voids_the_run(pool):
    done = subprocess.run([sys.executable, "-m", "murva.cores", "lease", "--owner", "no-such-simulator"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert done.stderr.startswith("Error: core pool:")


def test_priority_comes_from_the_environment(monkeypatch):
    monkeypatch.setenv(cores.PRIORITY, "0")
    assert cores.default_priority() == cores.LONG
    monkeypatch.setenv(cores.PRIORITY, "high")
    with pytest.raises(cores.PoolError):
        cores.default_priority()
    monkeypatch.delenv(cores.PRIORITY)
    assert cores.default_priority() == cores.NORMAL


def test_entry_carries_the_priority(pool, monkeypatch):
    monkeypatch.setenv(cores.PRIORITY, "0")
    with cores.held():
        pass
    entry = cores.take_ticket(pool, cores.default_priority(), 1)
    assert entry.name.startswith("0.")
    entry.unlink()
