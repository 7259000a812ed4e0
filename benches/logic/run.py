import argparse
import copy
import importlib
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from murva import plant, scan_map, strobe, training  # noqa: E402

CORNERS = ("tt", "slow", "fast")
MODEL = os.environ.get("MURVA_LOGIC_MODEL", "murva.model")
JOBS = 3                # scan parts, and simulations at once
WORKERS = min(JOBS, int(os.environ.get("MURVA_LOGIC_JOBS", JOBS)))
SCAN_CORNER = "slow"
SCAN_WORDS = 16         # 128 bits of the scanned slicer a point, as in training


def cases():
    listed = [{"name": f"good_{corner}", "corner": corner} for corner in CORNERS]
    listed[0]["trace"] = "trace.csv"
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
    if result["underflow"]:
        misses.append(f"FIFO underflow {result['underflow']:#04x}")
    return misses


def judge_rules(result):
    misses = []
    rules = result["rules"]
    if rules["s2"] or rules["r8"] or rules.get("early_count", 0):
        misses.append(f"rule violations S2 {rules['s2']}, R8 {rules['r8']}, early count {rules.get('early_count')}")
    if rules["writes"] == 0:
        misses.append("no strobe write was seen")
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
    if after["step"] != 5:
        misses.append(f"step {after['step']} after the scan")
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
    slicer = 2 * arguments.dq + scan_map.EDGES.index(arguments.edge)
    cases = scan_cases(arguments.scan, slicer, arguments.jobs, arguments.words)
    results = run_parallel(runner, folder, [(case, "scan_case") for case in cases], arguments.jobs)
    misses, figures = finish_scan(arguments.scan, [results[case["name"]] for case in cases], out)
    for miss in misses:
        print(f"miss: scan: {miss}")
    for name, value in figures.items():
        print(f"scan_{name} = {value}")
    print(f"failures = {int(bool(misses))}")
    return int(bool(misses))


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/scratch/logic")).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    runner = training.build(folder)
    failures = 0
    detail = {}

    # the scan's parts are the longest runs and go first
    scan_listed = scan_cases(SCAN_CORNER, name=f"scan_{SCAN_CORNER}")
    listed = [dict(case, model=MODEL) for case in cases()]
    for case in listed:
        if case.get("trace"):
            case["trace"] = str(folder / case["name"] / case["trace"])
    tasks = ([(case, "scan_case") for case in scan_listed]
             + [({"name": "reset"}, "reset_case"), ({"name": "decoder"}, "decoder_case"),
                ({"name": "timeouts", "corner": "tt", "model": MODEL}, "timeout_case")]
             + [(case, "training_case") for case in listed])
    results = run_parallel(runner, folder, tasks)

    reset = results["reset"]
    decoder = results["decoder"]
    decoder_misses = []
    if decoder["mismatch_count"] or decoder["rules"]["s2"] or decoder["rules"]["r8"]:
        decoder_misses.append(f"decoder {decoder['mismatches']} rules {decoder['rules']}")
    for miss in decoder_misses:
        print(f"miss: decoder: {miss}")
    failures += bool(decoder_misses)

    timeouts = results["timeouts"]
    timeout_misses = [f"{name}: {outcome}" for name, outcome in timeouts["outcomes"].items()
                      if outcome["step"] != 6 or outcome["flags"] != [name]]
    for miss in timeout_misses:
        print(f"miss: timeouts: {miss}")
    failures += bool(timeout_misses)

    for case in listed:
        result = results[case["name"]]
        detail[case["name"]] = result
        misses = judge(case, result)
        for miss in misses:
            print(f"miss: {case['name']}: {miss}")
        failures += bool(misses)

    scan_misses, scan_figures = finish_scan(SCAN_CORNER, [results[case["name"]] for case in scan_listed],
                                            folder / f"scan_{SCAN_CORNER}")
    for miss in scan_misses:
        print(f"miss: scan_{SCAN_CORNER}: {miss}")
    failures += bool(scan_misses)

    good = detail["good_tt"]
    rates = good.get("trained_rates") or [1.0] * 16
    trained = sum(1 for dq in range(8) if (good["dq_trained_mask"] >> dq) & 1
                  and rates[2 * dq] <= plant.PASS_RATE and rates[2 * dq + 1] <= plant.PASS_RATE)
    print(f"failures = {failures}")
    print(f"dq_trained = {trained}")
    print(f"cal_fail_flagged = {int(detail['cal_fail']['flags']['cal_fail'] == 1)}")
    print(f"reset_unknown_outputs = {len(reset['unknown_outputs'])}")
    print(f"decoder_codes_checked = {decoder['codes']}")
    for corner in ("tt", "slow", "fast"):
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
    for name, value in scan_figures.items():
        print(f"{SCAN_CORNER}_scan_{name} = {value}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.1f}")
    (folder / "summary.json").write_text(json.dumps(detail, indent=1))
    return 0


def arguments():
    parser = argparse.ArgumentParser(description="Logic testbench of the byte, or one margin scan with --scan.")
    parser.add_argument("--scan", choices=CORNERS, help="corner of the model to scan at")
    parser.add_argument("--dq", type=int, choices=range(8), default=0)
    parser.add_argument("--edge", choices=scan_map.EDGES, default="rise")
    parser.add_argument("--out", help="folder for margin_scan.csv and margin_scan.json")
    parser.add_argument("--jobs", type=int, choices=range(1, JOBS + 1), default=JOBS,
                        help="simulations at once, each over its own delay range")
    parser.add_argument("--words", type=int, choices=range(1, 256), default=SCAN_WORDS, metavar="1..255",
                        help="words counted a point, eight bits of the slicer each")
    parsed = parser.parse_args()
    if parsed.scan and not parsed.out:
        parser.error("--scan needs --out")
    return parsed


if __name__ == "__main__":
    parsed = arguments()
    sys.exit(scan_command(parsed) if parsed.scan else main())
