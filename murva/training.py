import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from murva import cores, strobe

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
TOP = "tb_byte"
STEP_MISSION = 5


class TrainingError(RuntimeError):
    pass


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise TrainingError(f"no RTL under {ROOT / 'rtl'}")
    return rtl + [BENCH / "tb_byte.sv"]


def build(folder, taps=None):
    """Compile the RTL and the testbench top in Icarus, by default with the strobe path's tap count."""
    from cocotb_tools.runner import get_runner

    taps = strobe.TAPS if taps is None else taps
    if isinstance(taps, bool) or not isinstance(taps, int) or not 3 <= taps <= 32:
        raise ValueError(f"tap count must be an integer from 3 to 32, not {taps!r}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    with cores.held():
        runner.build(sources=sources(), hdl_toplevel=TOP, parameters={"TAPS": taps},
                     build_dir=folder / "sim_build", timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
    return runner


def run_case(runner, folder, case, testcase="training_case"):
    """Run one case of the cocotb bench and return what it saved; a failed simulation raises."""
    folder = Path(folder).resolve()
    case_folder = folder / case["name"]
    case_folder.mkdir(parents=True, exist_ok=True)
    case = dict(case, result=str(case_folder / "result.json"))
    result_path = Path(case["result"])
    if result_path.exists():
        result_path.unlink()
    case_path = case_folder / "case.json"
    case_path.write_text(json.dumps(case, indent=1))
    # the runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    results_xml = case_folder / "results.xml"
    with cores.held():
        runner.test(test_module="test_byte", hdl_toplevel=TOP, testcase=testcase,
                    extra_env={"MURVA_LOGIC_CASE": str(case_path)},
                    build_dir=folder / "sim_build", test_dir=case_folder, results_xml=str(results_xml),
                    log_file=case_folder / "sim.log", seed=case.get("seed", 1))
    failures = ElementTree.parse(results_xml).getroot().findall(".//failure") if results_xml.exists() else None
    if failures is None or failures:
        raise TrainingError(f"case {case['name']}: the simulation failed (see {case_folder / 'sim.log'})")
    if not result_path.exists():
        raise TrainingError(f"case {case['name']}: the simulation saved no result")
    return json.loads(result_path.read_text())


def train(params, folder, seed=1):
    """Calibration and eye training of the byte's RTL in Icarus, closed around the model of params."""
    if not (hasattr(params, "to_json") and hasattr(params, "strobe_delay")):
        raise TypeError("params must be the link model's Params")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, not {seed!r}")
    if folder is None or str(folder) == "":
        raise ValueError("a run folder is needed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    params.to_json(params_path)

    runner = build(folder)
    trace = folder / "train" / "trace.csv"
    result = run_case(runner, folder, {"name": "train", "params": str(params_path), "seed": seed,
                                       "trace": str(trace)})
    raised = sorted(name for name, value in result["flags"].items() if value)
    if raised:
        raise TrainingError(f"training flagged {', '.join(raised)}")
    if result["step"] != STEP_MISSION:
        raise TrainingError(f"the sequencer stopped in step {result['step']}, not in mission")
    if result["dq_trained_mask"] != 0xFF:
        raise TrainingError(f"DQ trained mask {result['dq_trained_mask']:#04x}, not all eight")
    return {
        "drive_code": result["drive_code"],
        "cal_fail": result["flags"]["cal_fail"],
        "delay_code": result["delay_code"],
        "polarity": result["polarity"],
        "vref_rise": result["vref_rise"],
        "vref_fall": result["vref_fall"],
        "flags": result["flags"],
        "trace": str(trace),
    }
