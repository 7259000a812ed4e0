from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from murva import ngspice, strobe
from murva.bench import CK800_PERIOD, CLOCK_EDGE, UI, bus, echo_lines, iref_sources, supply

WORKERS = 4            # ngspice runs side by side in one bench


@dataclass
class Blocks:
    driver_current: list = field(default_factory=list)   # A at each code, pad at VDDQ - 400 mV
    drive_code: int = -1
    calibration: dict = field(default_factory=dict)
    tap_voltage: list = field(default_factory=list)      # V of each Vref tap
    termination_ohm: float = 0.0
    tap_delay: list = field(default_factory=list)        # s, DQS pad crossing to slicer clock, per tap
    weight_delay: dict = field(default_factory=dict)     # interval: delay at each of the 16 weights
    dq_pad_to_slicer: float = 0.0                        # s; the DQ pad is the slicer input node
    slicer_offset: tuple = (0.0, 0.0)                    # V, rise and fall slicers


def driver_currents(setup, folder):
    """Driver current at every code, pad held at VDDQ - 400 mV, one operating point a code."""
    vdd = setup["vdd"]
    gates = bus("g", 6)
    body = [supply("vdd"), "vpad pad_level pad 0", "vpad_level pad_level 0 {vddq-0.4}"]
    body += iref_sources([("iref", "vdd")])
    body += [f"vcode{bit} code_{bit} 0 0" for bit in range(6)]
    body += [f"xpredriver 0 vdd {bus('code', 6)} {gates} vdd 0 predriver", f"xdriver pad {gates} iref 0 driver"]
    control = []
    for code in range(64):
        control += [f"alter vcode{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
        control += ["op", f"let current{code} = abs(i(vpad))", f'echo "current{code} = $&current{code}"', "destroy all"]
    values = ngspice.figures(ngspice.run("driver current per code", "\n".join(body), folder, "driver_current", setup,
                                         control="\n".join(control)))
    missing = [code for code in range(64) if f"current{code}" not in values]
    if missing:
        raise ngspice.SimulationError(f"driver_current: no current at codes {missing[:4]}")
    return [values[f"current{code}"] for code in range(64)]


def reference_levels(setup, folder):
    """Vref tap voltages and the termination's resistance at VDDQ - 200 mV."""
    taps = bus("tap", 128)
    body = [supply("vddq_rail", "{vddq}"), f"xladder {taps} vddq_rail 0 vref_ladder",
            "vterm_level pad 0 {vddq-0.2}", "xtermination pad 0 vddq_rail 0 termination"]
    names = [f"tap{index}" for index in range(128)]
    control = "op\n" + "\n".join(f"let tap{index} = v(tap_{index})" for index in range(128))
    control += "\nlet termination = 0.2/abs(i(vterm_level))\n" + echo_lines(names + ["termination"])
    values = ngspice.figures(ngspice.run("vref taps and termination", "\n".join(body), folder, "reference", setup,
                                         control=control))
    return [values[name] for name in names], values["termination"]


def slicer_offsets(setup, folder):
    """Input offset of both slicers of the pair, from a slow ramp through the decision level."""
    span, periods = 0.016, 64
    stop = periods * CK800_PERIOD
    vdd = setup["vdd"]
    body = [supply("vdd"), "vvref vref 0 {vddq-0.2}",
            f"vdin din 0 pwl(0 {{vddq-0.2-{span / 2}}} {stop} {{vddq-0.2+{span / 2}}})",
            f"vclk clk_drive 0 pulse(0 {{vdd}} {UI / 2} {CLOCK_EDGE} {CLOCK_EDGE} {UI - CLOCK_EDGE} {CK800_PERIOD})",
            f"vclk_b clk_b_drive 0 pulse({{vdd}} 0 {UI / 2} {CLOCK_EDGE} {CLOCK_EDGE} {UI - CLOCK_EDGE} {CK800_PERIOD})",
            "rclk clk_drive clk 50", "rclk_b clk_b_drive clk_b 50",
            "xslicer din vref vref clk clk_b q_r q_f vdd 0 slicer_pair"]
    control = [f"tran 5p {stop}",
               f"meas tran rise_flip when v(q_r)={vdd / 2} rise=1",
               f"meas tran fall_flip when v(q_f)={vdd / 2} rise=1",
               # each output moves about a strobe period after its decision
               f"let rise_offset = {span} * ((rise_flip - {CK800_PERIOD}) / {stop} - 0.5)",
               f"let fall_offset = {span} * ((fall_flip - {CK800_PERIOD}) / {stop} - 0.5)",
               echo_lines(["rise_offset", "fall_offset"])]
    values = ngspice.figures(ngspice.run("slicer offsets", "\n".join(body), folder, "slicer_offset", setup,
                                         control="\n".join(control)))
    if "rise_offset" not in values or "fall_offset" not in values:
        raise ngspice.SimulationError("slicer_offset: a slicer never decided 1 on the ramp")
    return values["rise_offset"], values["fall_offset"]


def calibrate(setup, folder):
    """The replica's switching code, from the swing bench's chopped search on the transistors."""
    text, levels = ngspice.project_deck(ngspice.ROOT / "benches" / "swing.sp")
    values = ngspice.figures(ngspice.run_deck("calibration search", text, folder, "calibration", setup, levels))
    if "cal_code" not in values:
        raise ngspice.SimulationError("calibration: the search printed no cal_code")
    return {"code": int(values["cal_code"]), **values}


def characterise(setup, folder):
    """Every block figure that the codes are chosen from, the runs side by side."""
    with ThreadPoolExecutor(WORKERS) as pool:
        driver = pool.submit(driver_currents, setup, folder)
        reference = pool.submit(reference_levels, setup, folder)
        offsets = pool.submit(slicer_offsets, setup, folder)
        calibration = pool.submit(calibrate, setup, folder)
        delays = pool.submit(strobe.strobe_delays, setup, folder)
        blocks = Blocks()
        blocks.driver_current = driver.result()
        blocks.tap_voltage, blocks.termination_ohm = reference.result()
        blocks.slicer_offset = offsets.result()
        blocks.calibration = calibration.result()
        blocks.drive_code = blocks.calibration["code"]
        blocks.tap_delay, blocks.weight_delay = delays.result()
    return blocks
