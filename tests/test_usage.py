import subprocess
import sys
import time
from pathlib import Path

import pytest

from murva import usage

CASES = Path(__file__).parent / "cases"


def test_cpu_minutes_counts_a_waited_child():
    before = usage.cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 1.2\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = (usage.cpu_minutes() - before) * 60
    assert 1.1 < spent < 2.0


def test_cpu_minutes_leaves_out_a_sleeping_child():
    before = usage.cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(1.0)"], check=True)
    assert (usage.cpu_minutes() - before) * 60 < 0.5


def test_deck_seconds_reads_the_last_line():
    text = (CASES / "ngspice_rusage.txt").read_text()
    assert usage.deck_seconds(text) == pytest.approx(84.512)


@pytest.mark.parametrize("text", ["", "Total analysis time (seconds) = 3.2\n",
                                  "Total elapsed time (seconds) = fast\n", "Total elapsed time (seconds) = 0\n"])
def test_deck_seconds_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(ValueError):
        usage.deck_seconds(text)


def test_post_step_prints_minutes(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "ngspice_rusage.txt").read_text())
    done = subprocess.run([sys.executable, "-m", "murva.usage"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, cwd=Path(__file__).parents[1])
    assert done.returncode == 0
    assert done.stdout.strip() == "run_minutes = 1.409"


def post_step(folder):
    return subprocess.run([sys.executable, "-m", "murva.usage"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, cwd=Path(__file__).parents[1])


def test_post_step_takes_off_the_wait_for_a_core(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "ngspice_rusage.txt").read_text())
    (tmp_path / "core_wait.txt").write_text("core_wait_seconds = 24.512\n")
    done = post_step(tmp_path)
    assert done.returncode == 0
    assert done.stdout.strip() == "run_minutes = 1.000"


@pytest.mark.parametrize("text", ["", "core_wait_seconds = long\n", "wait = 3\n", "core_wait_seconds = -1\n",
                                  "core_wait_seconds = 90\n"])
def test_post_step_fails_on_a_garbled_or_impossible_wait(tmp_path, text):
    (tmp_path / "run.log").write_text((CASES / "ngspice_rusage.txt").read_text())
    (tmp_path / "core_wait.txt").write_text(text)
    assert post_step(tmp_path).returncode == 1


def test_post_step_fails_without_a_log(tmp_path):
    done = subprocess.run([sys.executable, "-m", "murva.usage"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, cwd=Path(__file__).parents[1])
    assert done.returncode == 1


def test_run_minutes_by_run_folder():
    runs = dict(usage.run_minutes(CASES / "usage_runs"))
    assert runs == {"spec/lane/slow": 41.5, "spec/lane/tt": 33.25, "spec/swing/tt": 0.75,
                    "faults/termination_length/run/spec/model/slow": 17.5}


def test_report_totals_by_bench():
    lines = usage.report(CASES / "usage_runs")
    assert "spec/lane" in " ".join(lines)
    totals = {line.split()[0]: float(line.split()[-1]) for line in lines[lines.index("") + 1:]}
    assert totals["spec/lane"] == pytest.approx(74.75)
    assert totals["spec/swing"] == pytest.approx(0.75)
    assert totals["all"] == pytest.approx(93.0)


def test_report_fails_on_a_run_without_its_time():
    with pytest.raises(ValueError):
        usage.run_minutes(CASES / "usage_missing")


def test_report_fails_on_an_empty_folder(tmp_path):
    with pytest.raises(ValueError):
        usage.run_minutes(tmp_path)
