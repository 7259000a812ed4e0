#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from murva import blocks, lane, model, ngspice, prbs, usage  # noqa: E402
from murva.bench import UI  # noqa: E402


def figures(params, drive_code):
    link = model.Link(params, drive_code)
    trained = model.train(link)

    # WORST SLICER OF THE BYTE
    margins = np.array([[link.margin(dq, edge, trained.vref[dq, edge], trained.code, trained.polarity)
                         for edge in range(model.EDGES)] for dq in range(model.DQ)])
    worst_time = np.unravel_index(np.argmin(margins[:, :, 0]), margins.shape[:2])
    worst_volts = np.unravel_index(np.argmin(margins[:, :, 1]), margins.shape[:2])

    eye, _ = link.worst_case_eye()

    # the lane's own PRBS7 and aggressor bits, by superposition
    stimulus = lane.Stimulus()
    bits = prbs.prbs7(8 * stimulus.words, seed=stimulus.seed)
    aggressor = prbs.prbs15(len(bits), seed=stimulus.aggressor_seed)
    pattern = link.pattern_eye(bits, aggressor)

    result = {
        "margin_ui": margins[:, :, 0].min(),
        "margin_mv": margins[:, :, 1].min() * 1e3,
        "margin_ui_slicer": worst_time[0] * 2 + worst_time[1],
        "margin_mv_slicer": worst_volts[0] * 2 + worst_volts[1],
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ui": eye.width,
        "prbs7_eye_height_mv": pattern.height_mv,
        "prbs7_eye_width_ui": pattern.width_ui,
        "drive_code": drive_code,
        "drive_current_ma": link.current * 1e3,
        "termination_ohm": params.termination_ohm,
        "trained_delay_code": trained.code,
        "trained_polarity": trained.polarity,
        "trained_phase_ps": link.sampling_phase(0, 0, trained.code, trained.polarity) % UI * 1e12,
        "training_flags": len(trained.flags),
        # assumptions of the estimate
        "estimate_rate_log10": math.log10(model.TARGET_RATE),
        "estimate_noise_rms_mv": params.noise_rms * 1e3,
        "estimate_jitter_rms_ps": params.jitter_rms * 1e12,
        "estimate_offset_sigma_mv": blocks.TRAINED_OFFSET_SIGMA * 1e3,
        "estimate_byte_skew_ps": np.ptp(params.dq_skew) * 1e12,
    }
    for name, value in link.voltage_budget().terms.items():
        result[f"budget_voltage_{name}_mv"] = value * 1e3
    for name, value in link.timing_budget(trained.code, trained.polarity).terms.items():
        result[f"budget_timing_{name}_ps"] = value * 1e12
    result["aperture_ps"] = params.aperture * 1e12
    result["aperture_centre_rise_ps"] = params.aperture_centre[0] * 1e12
    result["aperture_centre_fall_ps"] = params.aperture_centre[1] * 1e12
    result["kickback_mv"] = params.kickback * 1e3
    result["driver_edge_ps"] = params.driver_edge * 1e12
    result["pad_cap_ff"] = params.pad_cap * 1e15
    return result


def main():
    setup = ngspice.corner()
    try:
        found = blocks.characterise(setup, setup["folder"])
        params = blocks.to_params(found)
        params.source["run"] = f"model bench, signoff sim signoff/murva.toml model --corner {setup['name']}"
        params.to_json(setup["folder"] / "params.json")
        result = figures(params, found.drive_code)
    except (ngspice.SimulationError, ValueError, KeyError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {float(value):.6g}")
    print(f"cpu_minutes = {usage.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
