import argparse
import copy
import importlib
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from murva import plant, scan_map, strobe, training  # noqa: E402

CORNERS = ("tt", "slow", "fast")
MODEL = os.environ.get("MURVA_LOGIC_MODEL", "murva.model")
JOBS = 3                # scan parts, and simulations at once
WORKERS = min(JOBS, int(os.environ.get("MURVA_LOGIC_JOBS", JOBS)))
SCAN_CORNER = "slow"
SCAN_WORDS = 16         # 128 bits of the scanned slicer a point, as in training
SCAN_WINDOW = [16, 48]  # delay and Vref codes about the trained point; the Vref span reaches the eye edges at slow
PHASES_PS = [300 + 1250 * index for index in range(8)]   # strobe/4 phase over a ck100 period
STOP_WATCH_CYCLES = 40
STOP_FLAG_CYCLES = 8    # ck100 cycles from the strobe's last edge to rx_valid low, at most

# Restart chains: each link stops one step, checks that every step went idle, and trains again.
RESTART_CHAINS = [["reset", "align", "scan"], ["cal"], ["train"]]
TIMEOUT_FLAGS = {"reset": "reset_timeout", "cal": "cal_timeout", "train": "train_timeout", "align": "align_timeout"}

# Cases that are known to miss, with the cause; each is printed as a listed miss, not a failure.
LISTED_MISSES = {}


def cases():
    listed = [{"name": "good_tt", "corner": "tt", "trace": "trace.csv"}, {"name": "good_fast", "corner": "fast"}]
    listed += [
        {"name": "cal_fail", "corner": "tt", "replica_scale": 0.5, "cycles": 20000},
        {"name": "stuck_low", "corner": "tt", "stuck_low": [3]},
        {"name": "fifo_word_apart", "corner": "tt", "late": {"5": 2}},
        {"name": "window_end", "corner": "fast", "window_end": True},
    ]
    return listed


def judge_good(result):
    misses = []
    raised = [name for name, value in result["flags"].items() if value]
    if raised:
        misses.append(f"flags {raised}")
    if result["step"] != 5:
        misses.append(f"stopped in step {result['step']}")
    expected = result["expected_calibration"]
    if expected["cal_fail"] or result["drive_code"] != expected["drive_code"]:
        misses.append(f"drive code {result['drive_code']}, expected {expected['drive_code']}")
    if result["dq_trained_mask"] != 0xFF:
        misses.append(f"trained mask {result['dq_trained_mask']:#04x}")
    rates = result.get("trained_rates")
    if rates is None or max(rates) > plant.PASS_RATE:
        misses.append(f"trained point outside the 1e-12 window (worst rate {max(rates) if rates else None})")
    if result.get("loopback_latency") is None:
        misses.append("mission words did not come back at one latency")
    if result["fifo_status"]:
        misses.append(f"FIFO status {result['fifo_status']:#04x}")
    return misses


def judge_rules(result):
    misses = []
    rules = result["rules"]
    if rules["s2"] or rules["r8"] or rules.get("early_count", 0):
        misses.append(f"rule violations S2 {rules['s2']}, R8 {rules['r8']}, early count {rules.get('early_count')}")
    if rules["writes"] == 0:
        misses.append("no strobe write was seen")
    if rules["train_points"] == 0 or rules["train_miscounts"] or rules["scan_miscounts"]:
        misses.append(f"points counted over other than their words: training {rules['train_miscounts']} of "
                      f"{rules['train_points']}, scan {rules['scan_miscounts']} of {rules['scan_points']}")
    transmit = result["transmit"]
    if transmit["errors"] or transmit["dqs_errors"]:
        misses.append(f"transmit streams broke their PRBS {transmit['errors']} times, DQS {transmit['dqs_errors']}")
    if not transmit["checked"]["7"] or (result["step"] == 5 and not transmit["checked"]["15"]):
        misses.append(f"transmit streams not checked: {transmit['checked']}")
    return misses


def judge(case, result):
    name = case["name"]
    flags = result["flags"]
    if name.startswith("good_"):
        return judge_good(result) + judge_rules(result)
    if name == "cal_fail":
        return [] if flags["cal_fail"] and result["step"] == 6 else [f"calibration failure not flagged: {flags}"]
    if name == "stuck_low":
        misses = [] if flags["coarse_fail"] and result["step"] == 6 else [f"stuck DQ not flagged: {flags}"]
        if result["slicer_dead"] != 0b11 << 6:
            misses.append(f"dead slicers {result['slicer_dead']:#06x}, expected DQ 3's two")
        return misses + judge_rules(result)
    if name == "fifo_word_apart":
        return [] if flags["align_skew"] and result["step"] == 6 else [f"word apart not caught: {flags}"]
    if name == "window_end":
        return [] if flags["delay_window_end"] and result["step"] == 6 else [f"range-end window not flagged: {flags}"]
    raise ValueError(f"no judgement for case {name}")


# RESTARTS
def judge_stopped(name, stopped):
    """Every step idle after a time-out, or after the start that ends a scan."""
    misses = []
    busy = [key for key in ("cal_idle", "train_idle", "align_idle", "scan_idle", "strobe_idle") if not stopped[key]]
    left = [key for key in ("cal_en", "cal_clk", "counting", "scan_counting", "scan_override", "abort") if stopped[key]]
    if busy or left:
        misses.append(f"after the stop, steps not idle {busy}, lines left high {left}")
    if name == "scan":
        if stopped["scan_active"]:
            misses.append("the scan still holds the byte after the start")
    else:
        if stopped["step"] != 6 or stopped["flags"] != [TIMEOUT_FLAGS[name]]:
            misses.append(f"time-out gave step {stopped['step']} and flags {stopped['flags']}")
        if not stopped["error"] or stopped["trained"]:
            misses.append(f"error {stopped['error']}, trained {stopped['trained']} after the time-out")
    return misses


def judge_restart(name, outcome):
    return [f"{name}: {miss}" for miss in judge_stopped(name, outcome["stopped"]) + judge_good(outcome["restarted"])]


# MISSION
def judge_phases(result):
    misses = judge_good(result)
    restarts = result.get("restarts", [])
    if len(restarts) != 2 * len(PHASES_PS):
        misses.append(f"{len(restarts)} restarts of {2 * len(PHASES_PS)}")
    offset = None if result.get("loopback_latency") is None else result["loopback_latency"] - result["word_delay"][0]
    for outcome in restarts:
        where = f"phase {outcome['phase_ps']} ps, slip {outcome['slip']}"
        if outcome["step"] != 5 or outcome["flags"] or outcome["fifo_status"]:
            misses.append(f"{where}: step {outcome['step']}, flags {outcome['flags']}, FIFO {outcome['fifo_status']:#x}")
        elif outcome["loopback_latency"] is None:
            misses.append(f"{where}: mission words did not come back at one latency")
        elif len(set(outcome["word_delay"])) != 1 or outcome["loopback_latency"] - outcome["word_delay"][0] != offset:
            misses.append(f"{where}: latency {outcome['loopback_latency']} against word delays {outcome['word_delay']}")
    return misses


def judge_stop(result):
    stopped = result.get("stopped")
    if stopped is None:
        return ["the byte did not reach mission before the stop"]
    misses = []
    if "fifo_fault" not in stopped["flags"] or not stopped["error"] or stopped["rx_valid"] or stopped["step"] != 6:
        misses.append(f"strobe stop gave step {stopped['step']}, flags {stopped['flags']}, error {stopped['error']}, "
                      f"rx_valid {stopped['rx_valid']}")
    if not stopped["fifo_status"] & 1:
        misses.append(f"FIFO status {stopped['fifo_status']:#x} shows no underflow")
    valid = result["valid_after_stop"]
    if any(valid[STOP_FLAG_CYCLES:]):
        misses.append(f"rx_valid high {sum(valid)} cycles after the stop")
    return misses


# MARGIN SCAN
def scan_cases(corner, slicer=None, parts=JOBS, words=SCAN_WORDS, name="scan"):
    """One case a contiguous delay range; each part trains the byte again from the same seed."""
    bounds = [round(part * strobe.CODES / parts) for part in range(parts + 1)]
    listed = []
    for part in range(parts):
        case = {"name": f"{name}_{part}", "corner": corner, "model": MODEL, "words": words,
                "delay_codes": [bounds[part], bounds[part + 1] - 1], "vref_codes": [0, plant.VREF_CODES - 1]}
        if slicer is not None:
            case["slicer"] = slicer
        listed.append(case)
    return listed


def judge_scan_part(result):
    misses = []
    scan = result.get("scan")
    if scan is None:
        return [f"training stopped in step {result['step']}, no scan"]
    if not scan["status"]["done"] or scan["status"]["refused"] or scan["status"]["busy"]:
        misses.append(f"scan status {scan['status']}")
    after = scan["after"]
    if after["step"] != 5 or after["flags"]:
        misses.append(f"step {after['step']}, flags {after['flags']} after the scan")
    if (after["delay_code"], after["polarity"]) != (result["delay_code"], result["polarity"]):
        misses.append(f"delay code {after['delay_code']}, polarity {after['polarity']} after the scan, trained "
                      f"{result['delay_code']}, {result['polarity']}")
    if after["vref_lines"] != scan["before_vref_lines"]:
        misses.append("Vref lines differ from the trained codes after the scan")
    if after["loopback_latency"] is None or after["loopback_latency"] != result.get("loopback_latency"):
        misses.append(f"mission latency {after['loopback_latency']} after the scan, "
                      f"{result.get('loopback_latency')} before")
    return misses + judge_rules(result)


def merge_scan(corner, results):
    """The parts' points as one map, with its description; parts that disagree raise."""
    first = results[0]
    scans = [result["scan"] for result in results]
    keys = {(result["drive_code"], result["delay_code"], result["polarity"], scan["slicer"], scan["trained_vref_code"],
             scan["words"]) for result, scan in zip(results, scans)}
    if len(keys) != 1:
        raise training.TrainingError(f"the scan's parts trained to different points: {sorted(keys)}")
    scan = scans[0]
    delays = [code for part in scans for code in range(part["delay_codes"][0], part["delay_codes"][1] + 1)]
    levels = list(range(scan["vref_codes"][0], scan["vref_codes"][1] + 1))
    bits = 8 * scan["words"]
    points = [[delay, level, bits, errors] for part in scans for delay, level, errors in part["points"]]
    sim_time = sum(part["end_us"] - part["start_us"] for part in scans)
    meta = scan_map.describe(corner, scan["dq"], scan_map.EDGES[scan["edge"]], first["polarity"],
                             first["delay_code"], scan["trained_vref_code"], scan["words"], delays, levels, sim_time)
    meta["training_sim_time_us"] = scan["start_us"]
    meta["drive_code"] = first["drive_code"]
    meta["processes"] = len(scans)
    return meta, points


def model_rates(meta):
    model = importlib.import_module(MODEL)
    link = model.Link(model.stated(meta["corner"]), meta["drive_code"])
    maps = link.error_map(meta["dq"], scan_map.EDGES.index(meta["edge"]))
    return scan_map.grid_rates(maps[meta["polarity"]], meta["delay_codes"], meta["vref_codes"])


def finish_scan(corner, results, out):
    """Writes the map into out and judges it; returns the misses and figures."""
    misses = [f"part {index}: {miss}" for index, result in enumerate(results) for miss in judge_scan_part(result)]
    if any("scan" not in result for result in results):
        return misses, {}
    meta, points = merge_scan(corner, results)
    scan_map.write(out, meta, points)
    try:
        scan = scan_map.read(out)
        map_misses, figures = scan_map.judge(scan, model_rates(meta))
    except scan_map.ScanMapError as failure:
        return misses + [str(failure)], {}
    figures.update(slicer=2 * meta["dq"] + scan_map.EDGES.index(meta["edge"]), dq=meta["dq"],
                   edge=scan_map.EDGES.index(meta["edge"]),
                   trained_delay_code=meta["trained_delay_code"], trained_vref_code=meta["trained_vref_code"],
                   sim_time_us=meta["sim_time_us"])
    return misses + map_misses, figures


def run_parallel(runner, folder, tasks, jobs=WORKERS):
    """(case, testcase) pairs in up to jobs simulations at once; results by case name."""
    def one(task):
        case, testcase = task
        return case["name"], training.run_case(copy.copy(runner), folder, case, testcase)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, tasks))


def scan_command(arguments):
    """Calibration, training and the margin scan of one slicer on a corner's model, into --out."""
    out = Path(arguments.out).resolve()
    folder = out / "runs"
    runner = training.build(folder)
    slicer = None if arguments.dq is None else 2 * arguments.dq + scan_map.EDGES.index(arguments.edge)
    cases = scan_cases(arguments.scan, slicer, arguments.jobs, arguments.words)
    results = run_parallel(runner, folder, [(case, "scan_case") for case in cases], arguments.jobs)
    misses, figures = finish_scan(arguments.scan, [results[case["name"]] for case in cases], out)
    for miss in misses:
        print(f"miss: scan: {miss}")
    for name, value in figures.items():
        print(f"scan_{name} = {value}")
    print(f"failures = {int(bool(misses))}")
    if arguments.summary:
        write_summary(Path(arguments.summary), out, figures, misses)
    return int(bool(misses))


def source_commit():
    """HEAD of the project, with "+changes" when the tree differs from it."""
    def git(*words):
        return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True, check=True).stdout
    try:
        head = git("rev-parse", "HEAD").strip()
        changed = git("status", "--porcelain", "--untracked-files=no", "--", "rtl", "benches/logic", "murva").strip()
    except (OSError, subprocess.CalledProcessError) as failure:
        raise training.TrainingError(f"the commit of the run can't be read: {failure}") from None
    return head + ("+changes" if changed else "")


def write_summary(path, out, figures, misses):
    """The whole map's description, figures and misses, with the commit and command that made it."""
    meta = json.loads((out / scan_map.JSON_NAME).read_text())
    summary = {
        "generator": "make margin-map (benches/logic/run.py --scan with --summary); do not edit",
        "command": " ".join(["python3", "benches/logic/run.py"] + sys.argv[1:]),
        "commit": source_commit(),
        "scan": {key: meta[key] for key in meta if key not in ("delay_codes", "vref_codes")},
        "delay_codes": [meta["delay_codes"][0], meta["delay_codes"][-1]],
        "vref_codes": [meta["vref_codes"][0], meta["vref_codes"][-1]],
        "figures": figures,
        "misses": misses,
    }
    path.write_text(json.dumps(summary, indent=1) + "\n")


def report(name, misses, failures):
    """Prints a case's misses; a case listed as a known miss is printed as one and not counted."""
    for miss in misses:
        print(f"miss: {name}: {miss}")
    if misses and name in LISTED_MISSES:
        print(f"listed miss: {name}: {LISTED_MISSES[name]}")
        return failures
    return failures + bool(misses)


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/scratch/logic")).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    runner = training.build(folder)
    failures = 0
    detail = {}

    # longest runs first
    scan_case = {"name": f"good_{SCAN_CORNER}", "corner": SCAN_CORNER, "model": MODEL, "words": SCAN_WORDS,
                 "window": SCAN_WINDOW}
    chains = [{"name": "restart_" + "_".join(chain), "corner": "tt", "model": MODEL, "chain": chain}
              for chain in RESTART_CHAINS]
    mission = {"name": "mission", "corner": "tt", "model": MODEL, "phases_ps": PHASES_PS,
               "watch_cycles": STOP_WATCH_CYCLES}
    listed = [dict(case, model=MODEL) for case in cases()]
    for case in listed:
        if case.get("trace"):
            case["trace"] = str(folder / case["name"] / case["trace"])
    tasks = ([(chains[0], "restart_case"), (mission, "mission_case"), (scan_case, "scan_case")]
             + [(case, "restart_case") for case in chains[1:]]
             + [(case, "training_case") for case in listed]
             + [({"name": "reset"}, "reset_case"), ({"name": "decoder"}, "decoder_case"),
                ({"name": "timeouts", "corner": "tt", "model": MODEL}, "timeout_case")])
    results = run_parallel(runner, folder, tasks)

    reset = results["reset"]
    decoder = results["decoder"]
    decoder_misses = []
    if decoder["mismatch_count"] or decoder["rules"]["s2"] or decoder["rules"]["r8"]:
        decoder_misses.append(f"decoder {decoder['mismatches']} rules {decoder['rules']}")
    failures = report("decoder", decoder_misses, failures)

    timeouts = results["timeouts"]
    timeout_misses = [f"{name}: {outcome}" for name, outcome in timeouts["outcomes"].items()
                      if outcome["step"] != 6 or outcome["flags"] != [name]]
    failures = report("timeouts", timeout_misses, failures)

    for case in listed:
        result = results[case["name"]]
        detail[case["name"]] = result
        failures = report(case["name"], judge(case, result), failures)

    slow = results[scan_case["name"]]
    detail[scan_case["name"]] = slow
    failures = report(scan_case["name"], judge_good(slow) + judge_rules(slow), failures)
    scan_misses, scan_figures = finish_scan(SCAN_CORNER, [slow], folder / f"scan_{SCAN_CORNER}")
    failures = report(f"scan_{SCAN_CORNER}", scan_misses, failures)

    restarts = {}
    for case in chains:
        result = results[case["name"]]
        failures = report(case["name"], judge_rules(result), failures)
        for name in case["chain"]:
            outcome = result["outcomes"].get(name)
            misses = ["the chain stopped before this link"] if outcome is None else judge_restart(name, outcome)
            failures = report(f"restart_{name}", misses, failures)
            restarts[name] = outcome

    result = results["mission"]
    failures = report("strobe_phase", judge_phases(result) + judge_rules(result), failures)
    failures = report("strobe_stop", judge_stop(result), failures)

    good = detail["good_tt"]
    rates = good.get("trained_rates") or [1.0] * 16
    trained = sum(1 for dq in range(8) if (good["dq_trained_mask"] >> dq) & 1
                  and rates[2 * dq] <= plant.PASS_RATE and rates[2 * dq + 1] <= plant.PASS_RATE)
    print(f"failures = {failures}")
    print(f"dq_trained = {trained}")
    print(f"cal_fail_flagged = {int(detail['cal_fail']['flags']['cal_fail'] == 1)}")
    print(f"reset_unknown_outputs = {len(reset['unknown_outputs'])}")
    print(f"decoder_codes_checked = {decoder['codes']}")
    for corner in CORNERS:
        result = detail[f"good_{corner}"]
        print(f"{corner}_drive_code = {result['drive_code']}")
        print(f"{corner}_delay_code = {result['delay_code']}")
        print(f"{corner}_polarity = {result['polarity']}")
        if result.get("trained_rates"):
            print(f"{corner}_worst_trained_rate = {max(result['trained_rates']):.3g}")
            print(f"{corner}_vref_from_centre_max = {max(abs(value) for value in result['vref_from_centre'])}")
            print(f"{corner}_margin_ui_min = {min(result['margin_ui']):.3f}")
            print(f"{corner}_margin_mv_min = {min(result['margin_mv']):.1f}")
        print(f"{corner}_strobe_writes = {result['rules']['writes']}")
        print(f"{corner}_points_counted = {result['rules']['train_points']}")
    for name, value in scan_figures.items():
        print(f"{SCAN_CORNER}_scan_{name} = {value}")
    print(f"restarts_judged = {sum(1 for outcome in restarts.values() if outcome is not None)}")
    mission = results["mission"]
    print(f"phase_restarts = {len(mission.get('restarts', []))}")
    print(f"phase_restarts_aligned = {sum(1 for outcome in mission.get('restarts', []) if outcome['step'] == 5)}")
    print(f"phase_latencies = {sorted({outcome['loopback_latency'] for outcome in mission.get('restarts', []) if outcome['loopback_latency'] is not None})}")
    if mission.get("valid_after_stop") is not None:
        print(f"stop_valid_cycles = {sum(mission['valid_after_stop'])}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.1f}")
    (folder / "summary.json").write_text(json.dumps(dict(detail, **{name: results[name] for name in
                                                                   ["mission"] + [case["name"] for case in chains]}),
                                                    indent=1))
    return 0


def arguments():
    parser = argparse.ArgumentParser(description="Logic testbench of the byte, or one margin scan with --scan.")
    parser.add_argument("--scan", choices=CORNERS, help="corner of the model to scan at")
    parser.add_argument("--dq", type=int, choices=range(8), help="DQ scanned (default: the slicer with the least "
                        "time margin at the trained point)")
    parser.add_argument("--edge", choices=scan_map.EDGES, default="rise")
    parser.add_argument("--out", help="folder for margin_scan.csv and margin_scan.json")
    parser.add_argument("--jobs", type=int, choices=range(1, JOBS + 1), default=JOBS,
                        help="simulations at once, each over its own delay range")
    parser.add_argument("--words", type=int, choices=range(1, 256), default=SCAN_WORDS, metavar="1..255",
                        help="words counted a point, eight bits of the slicer each")
    parser.add_argument("--summary", help="with --scan: a JSON summary of the map, its commit and command")
    parsed = parser.parse_args()
    if parsed.scan and not parsed.out:
        parser.error("--scan needs --out")
    if parsed.summary and not parsed.scan:
        parser.error("--summary needs --scan")
    return parsed


if __name__ == "__main__":
    parsed = arguments()
    sys.exit(scan_command(parsed) if parsed.scan else main())
