import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from murva import plant, training  # noqa: E402

CORNERS = ("tt", "slow", "fast")
MODEL = os.environ.get("MURVA_LOGIC_MODEL", "murva.model")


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/scratch/logic")).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    runner = training.build(folder)
    failures = 0
    detail = {}

    reset = training.run_case(runner, folder, {"name": "reset"}, "reset_case")
    decoder = training.run_case(runner, folder, {"name": "decoder"}, "decoder_case")
    decoder_misses = []
    if decoder["mismatch_count"] or decoder["rules"]["s2"] or decoder["rules"]["r8"]:
        decoder_misses.append(f"decoder {decoder['mismatches']} rules {decoder['rules']}")
    for miss in decoder_misses:
        print(f"miss: decoder: {miss}")
    failures += bool(decoder_misses)

    timeouts = training.run_case(runner, folder, {"name": "timeouts", "corner": "tt", "model": MODEL}, "timeout_case")
    timeout_misses = [f"{name}: {outcome}" for name, outcome in timeouts["outcomes"].items()
                      if outcome["step"] != 6 or outcome["flags"] != [name]]
    for miss in timeout_misses:
        print(f"miss: timeouts: {miss}")
    failures += bool(timeout_misses)

    for case in cases():
        case = dict(case, model=MODEL)
        if case.get("trace"):
            case["trace"] = str(folder / case["name"] / case["trace"])
        result = training.run_case(runner, folder, case)
        detail[case["name"]] = result
        misses = judge(case, result)
        for miss in misses:
            print(f"miss: {case['name']}: {miss}")
        failures += bool(misses)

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
    (folder / "summary.json").write_text(json.dumps(detail, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
