from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np

from murva import ngspice
from murva.bench import CK800_PERIOD, UI, bus, bus_lines, digital, supply

TAPS = 14
INTERVALS = TAPS - 1
WEIGHTS = 16
CODES = INTERVALS * WEIGHTS
SELECTORS = (TAPS + 1) // 2
LOAD_PAIRS = 7         # the other slicer pairs of the byte on the strobe clock tree
WORKERS = 4


def strobe_controls(code):
    """Selector and weight lines of one delay code at polarity 0 (interval, then field)."""
    interval, weight_field = divmod(code, WEIGHTS)
    if interval % 2 == 0:
        even, odd, ones = interval // 2, interval // 2, weight_field
    else:
        even, odd, ones = (interval + 1) // 2, (interval - 1) // 2, WEIGHTS - weight_field
    return {"sel_even": 1 << even, "sel_odd": 1 << odd, "wb": (1 << ones) - 1}


def tap_controls(tap):
    """Selector and weight lines that put one tap alone on the mixer output."""
    pair = tap // 2
    return {"sel_even": 1 << pair, "sel_odd": 1 << pair, "wb": 0 if tap % 2 == 0 else (1 << WEIGHTS) - 1}


def strobe_rx(name, pads, controls, outputs, rst_n, vdd, vddq, ramp=True):
    """The strobe_rx level with its control lines from bench sources."""
    lines = []
    for field_name, width in (("sel_even", 7), ("sel_odd", 7), ("wb", 16)):
        lines += bus_lines(f"{name}_{field_name}", width, controls[field_name], ramp)
    lines += digital(f"{name}_pol", f"{name}_pol", 0)
    lines += digital(f"{name}_odt", f"{name}_odt_en_b", 0)
    lines.append(f"x{name} {pads} {name}_odt_en_b {bus(name + '_sel_even', 7)} {bus(name + '_sel_odd', 7)} "
                 f"{bus(name + '_wb', 16)} {name}_pol {rst_n} {outputs} {vdd} {vddq} 0 strobe_rx")
    return lines


def slicer_loads(clock, clock_b, count=LOAD_PAIRS):
    """The byte's other slicer pairs on the strobe clock, as their clock pins' measured charge.

    12.6 fF on clk and 12.9 fF on clk_b a pair, from the slicer_pair's clock-input charge at tt.
    Real cells here would cost ten minutes of netlist expansion a run.
    """
    return [f"cload_pairs_clk {clock} 0 {12.6 * count:.1f}f", f"cload_pairs_clk_b {clock_b} 0 {12.9 * count:.1f}f"]


def strobe_settings():
    """The 14 taps alone, then every weight of one even and one odd interval."""
    settings = [("tap", tap, tap_controls(tap)) for tap in range(TAPS)]
    for interval in (6, 7):
        for weight in range(WEIGHTS):
            settings.append(("code", interval * WEIGHTS + weight, strobe_controls(interval * WEIGHTS + weight)))
    return settings


def strobe_delays(setup, folder, workers=WORKERS):
    """Absolute delay from the DQS pad crossing to the slicer clock, per setting, DQS from idle."""
    settings = strobe_settings()
    batches = [list(range(index, len(settings), workers)) for index in range(workers)]
    with ThreadPoolExecutor(workers) as pool:
        found = pool.map(lambda batch: strobe_batch(setup, folder, settings, batch), batches)
    delays = {}
    for part in found:
        delays.update(part)
    ordered = [delays[index] for index in range(len(settings))]
    return ordered[:TAPS], {6: ordered[TAPS:TAPS + WEIGHTS], 7: ordered[TAPS + WEIGHTS:]}


def strobe_batch(setup, folder, settings, batch):
    first_edge = 0.5e-9
    vdd = setup["vdd"]
    body = [supply("vdd"), supply("vddq", "{vddq}"),
            # far-end pads: 50 ohm bench sources against the 50 ohm termination give a 400 mV swing
            f"vdqs_t dqs_t_drive 0 pulse({{vddq-0.8}} {{vddq}} {first_edge} 100p 100p {UI - 100e-12} {CK800_PERIOD})",
            f"vdqs_c dqs_c_drive 0 pulse({{vddq}} {{vddq-0.8}} {first_edge} 100p 100p {UI - 100e-12} {CK800_PERIOD})",
            "rdqs_t dqs_t_drive dqs_t 50", "rdqs_c dqs_c_drive dqs_c 50",
            "vrst rst_n 0 0"]
    body += strobe_rx("srx", "dqs_t dqs_c", tap_controls(0), "clk clk_b s2 s2_b s4 s4_b", "rst_n", "vdd", "vddq",
                      ramp=False)
    body += slicer_loads("clk", "clk_b", LOAD_PAIRS + 1)
    control = []
    for index in batch:
        controls = settings[index][2]
        for field_name, width in (("sel_even", 7), ("sel_odd", 7), ("wb", 16)):
            for bit in range(width):
                level = vdd if (controls[field_name] >> bit) & 1 else 0.0
                control.append(f"alter vsrx_{field_name}{bit} dc = {level}")
        control += [f"tran 1p {first_edge + 2 * CK800_PERIOD + 2.4e-9:.4e} 0 10p",
                    "meas tran dqs_edge when v(dqs_t)=v(dqs_c) rise=2 > /dev/null",
                    f"meas tran clk_edge when v(clk)={vdd / 2} rise=2 > /dev/null",
                    f"let delay{index} = clk_edge - dqs_edge",
                    f'echo "delay{index} = $&delay{index}"', "destroy all"]
    name = f"strobe_delay_{batch[0]}"
    values = ngspice.figures(ngspice.run("strobe path delay per setting", "\n".join(body), folder, name,
                                         setup, levels=["strobe_rx"], control="\n".join(control)))
    missing = [index for index in batch if f"delay{index}" not in values]
    if missing:
        raise ngspice.SimulationError(f"{name}: no clock edge measured for settings {missing[:3]}")
    return {index: values[f"delay{index}"] for index in batch}


def predicted_delay(blocks):
    """Delay of every code at polarity 0, from the taps and the two measured weight profiles."""
    taps = blocks.tap_delay
    profiles = {}
    for parity, interval in ((0, 6), (1, 7)):
        measured = np.array(blocks.weight_delay[interval])
        span = taps[interval + 1] - taps[interval]
        profiles[parity] = (measured - taps[interval]) / span
    delays = []
    for code in range(CODES):
        interval, weight_field = divmod(code, WEIGHTS)
        step = taps[interval + 1] - taps[interval]
        delays.append(taps[interval] + profiles[interval % 2][weight_field] * step)
    return np.array(delays)


# TABLE FOR THE MODEL
@dataclass
class StrobeTable:
    delay: np.ndarray    # s, [polarity, code, edge]: DQS pad crossing to the clk (0) or clk_b (1) rise at the slicers
    duty: np.ndarray     # [polarity, code]: clk high time over its period at the slicers
    source: str          # what was simulated and what was assumed


def characterise(setup, folder, workers=WORKERS):
    """Strobe path delay of every code at both polarities, for the model and the code choice.

    Only the clk rising edge at polarity 0 is simulated (14 taps and the weights of intervals 6
    and 7). The clk_b edge is taken half a strobe period later and polarity 1 one UI later.
    """
    tap_delay, weight_delay = strobe_delays(setup, folder, workers)
    rising = predicted_delay(SimpleNamespace(tap_delay=tap_delay, weight_delay=weight_delay))
    delay = np.empty((2, CODES, 2))
    for polarity in range(2):
        delay[polarity, :, 0] = rising + polarity * UI
        delay[polarity, :, 1] = rising + (1 - polarity) * UI
    duty = np.full((2, CODES), 0.5)
    source = "clk rise at polarity 0 simulated; clk_b edge, polarity 1 and duty assumed"
    return StrobeTable(delay, duty, source)
