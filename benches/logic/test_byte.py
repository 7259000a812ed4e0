import importlib
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.handle import Force, Release
from cocotb.triggers import FallingEdge, RisingEdge, Timer, ValueChange

from murva import plant, strobe

CASE = json.loads(Path(os.environ["MURVA_LOGIC_CASE"]).read_text()) if "MURVA_LOGIC_CASE" in os.environ else {}
STEP_MISSION, STEP_STOPPED = 5, 6
FLAG_NAMES = ["reset_timeout", "cal_timeout", "train_timeout", "align_timeout", "cal_fail", "coarse_fail",
              "delay_window_end", "vref_window_end", "final_fail", "align_fail", "align_skew", "fifo_fault"]
TRANSMIT_CHECK_BITS = 100_000     # bits of each order checked
STEP_POLL_CYCLES = 100


def model_module():
    return importlib.import_module(CASE.get("model", "murva.model"))


def case_params():
    model = model_module()
    if "params" in CASE:
        return model.Params.from_json(CASE["params"])
    return model.stated(CASE["corner"])


def save(result):
    Path(CASE["result"]).write_text(json.dumps(result, indent=1))


# REGISTER PORT
async def write_register(dut, address, value):
    await FallingEdge(dut.ck100)
    dut.reg_address.value = address
    dut.reg_write_data.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.ck100)
    dut.reg_write.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.ck100)
    dut.reg_address.value = address
    await FallingEdge(dut.ck100)
    await FallingEdge(dut.ck100)
    return int(dut.reg_read_data.value)


async def reset(dut, cycles=6):
    dut.rst_n.value = 0
    dut.reg_address.value = 0
    dut.reg_write.value = 0
    dut.reg_write_data.value = 0
    dut.tx_word.value = 0
    dut.cal_high.value = 0
    for _ in range(cycles):
        await FallingEdge(dut.ck100)
    dut.rst_n.value = 1
    for _ in range(4):
        await FallingEdge(dut.ck100)


# MONITORS
class Rules:
    """Review rules S2 and R8 checked on every write to the strobe lines, and the counting start."""

    def __init__(self, dut):
        self.dut = dut
        self.writes = 0
        self.s2 = 0
        self.r8 = 0
        self.early_count = 0
        self.messages = []

    def note(self, text):
        if len(self.messages) < 10:
            self.messages.append(text)

    async def strobe_writes(self):
        dut = self.dut
        selectors = (int(dut.TAPS.value) + 1) // 2
        last = int(dut.strobe_lines.value)
        while True:
            await ValueChange(dut.strobe_lines)
            now = int(dut.strobe_lines.value)
            self.writes += 1
            fields = {}
            for name, value in (("old", last), ("new", now)):
                fields[name] = (value & ((1 << selectors) - 1), (value >> selectors) & ((1 << selectors) - 1),
                                (value >> (2 * selectors)) & 0xFFFF)
            (even, odd, weights), (new_even, new_odd, new_weights) = fields["old"], fields["new"]
            held = int(dut.strobe_rst_n.value) == 0
            fifo_held = (int(dut.dut.receive_words.read_rst_n.value) == 0
                         and int(dut.dut.receive_words.write_rst_n.value) == 0)
            if not (held and fifo_held):
                self.s2 += 1
                self.note(f"S2: strobe lines {last:#x} -> {now:#x} with the dividers or FIFOs running")
            if new_even != even and (weights != 0xFFFF or new_weights != weights or new_odd != odd):
                self.r8 += 1
                self.note(f"R8: even selector moved with weights {weights:#06x} -> {new_weights:#06x}")
            if new_odd != odd and (weights != 0 or new_weights != weights or new_even != even):
                self.r8 += 1
                self.note(f"R8: odd selector moved with weights {weights:#06x} -> {new_weights:#06x}")
            last = now

    async def counting(self, signal=None):
        dut = self.dut
        signal = dut.dut.training.counting if signal is None else signal
        while True:
            await RisingEdge(signal)
            now = cocotb.utils.get_sim_time("ns")
            last_stale = float(dut.last_stale_ns.value)
            if now < last_stale:
                self.early_count += 1
                self.note(f"S2: counting started at {now} ns before the stale word of {last_stale} ns")

    def summary(self):
        dut = self.dut
        return {"writes": self.writes, "s2": self.s2, "r8": self.r8, "early_count": self.early_count,
                "messages": self.messages,
                "train_points": int(dut.train_points.value), "train_miscounts": int(dut.train_miscounts.value),
                "scan_points": int(dut.scan_points.value), "scan_miscounts": int(dut.scan_miscounts.value)}


class Plant:
    """The link model around the byte: the comparator, and the slicers' error rates that the
    testbench's word-level link applies to every received bit."""

    def __init__(self, dut, params, rules, trace=None):
        self.dut = dut
        self.params = params
        self.rules = rules
        self.trace = trace
        model = model_module()
        self.model = model
        calibration_params = params
        scale = CASE.get("replica_scale", 1.0)
        if scale != 1.0:
            calibration_params = model.Params.from_json(self.rescaled_params(scale))
        self.comparator = plant.Comparator(model.Link(calibration_params, 32), params.target, params.vddq,
                                           CASE.get("comparator_offset", plant.COMPARATOR_OFFSET))
        self.receiver = None
        self.link_code = None
        self.controls = None
        self.tx_errors = 0
        self.tx_checked = {7: 0, 15: 0}
        dut.link_seed.value = CASE.get("seed", 1)
        dut.link_delay.value = plant.link_delays({int(dq): words for dq, words in CASE.get("late", {}).items()})
        dut.link_stuck.value = plant.lane_mask(CASE.get("stuck_low", []))
        dut.link_valid.value = 0

    def rescaled_params(self, scale):
        path = Path(CASE["result"]).with_name("replica_scaled.json")
        self.params.to_json(path)
        data = json.loads(path.read_text())
        data["replica_current"] = [value * scale for value in data["replica_current"]]
        path.write_text(json.dumps(data))
        return path

    def build_receiver(self, drive_code):
        link = self.model.Link(self.params, drive_code)
        maps = plant.error_maps(link)
        self.maps = maps
        self.link = link
        code_map = None
        if CASE.get("window_end"):
            code_map = plant.window_end_map(maps, 4 * plant.quarter_ui_codes(self.params.strobe_delay))
        self.receiver = plant.Receiver(maps, code_map)
        self.link_code = drive_code

    def apply(self):
        rates = None if self.receiver is None or self.controls is None else self.receiver.settle(self.controls)
        if rates is None:
            self.dut.link_valid.value = 0
        else:
            self.dut.link_threshold.value = plant.link_thresholds(rates)
            self.dut.link_valid.value = 1

    async def start(self):
        cocotb.start_soon(self.comparator_loop())
        cocotb.start_soon(self.controls_loop())
        cocotb.start_soon(self.step_loop())
        cocotb.start_soon(self.transmit_loop())

    async def comparator_loop(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cal_clk)
            decision = self.comparator.decide(int(dut.drive_code.value), int(dut.cal_en.value), int(dut.cal_swap.value))
            await Timer(2, "ns")
            dut.cal_high.value = decision

    async def controls_loop(self):
        dut = self.dut
        last = None
        while True:
            value = int(dut.plant_controls.value)
            if value != last:
                last = value
                self.controls = plant.decode_controls(value)
                self.apply()
                if self.trace is not None:
                    self.trace.record(cocotb.utils.get_sim_time("ns"), int(dut.drive_code.value), self.controls)
            await ValueChange(dut.plant_controls)

    async def step_loop(self):
        """The slicers' maps follow the drive code that calibration leaves at the start of training."""
        dut = self.dut
        while True:
            await ValueChange(dut.dut.step)
            if int(dut.dut.step.value) == 3:
                drive_code = int(dut.drive_code.value)
                if drive_code != self.link_code:
                    self.build_receiver(drive_code)
                self.apply()

    def check_transmit(self, history, bits, order):
        """Each DQ's serial stream must follow its PRBS recurrence, b[n] = b[n - order] ^ b[n - order + 1]."""
        stream = np.concatenate(history + [bits], axis=1)
        predicted = stream[:, 16 - order:24 - order] ^ stream[:, 17 - order:25 - order]
        self.tx_errors += int(np.count_nonzero(predicted != stream[:, 16:24]))
        self.tx_checked[order] += 64

    async def transmit_loop(self):
        """Stretches of the transmitted streams in training and alignment, 16 cycles after any
        reload of the generators, until each order has been checked over its share of bits."""
        dut = self.dut
        while min(self.tx_checked.values()) < TRANSMIT_CHECK_BITS:
            await Timer(STEP_POLL_CYCLES * 10, "ns")
            if int(dut.dut.step.value) not in (3, 4):
                continue
            history, mode, steady = [], None, 0
            while int(dut.dut.step.value) in (3, 4):
                await FallingEdge(dut.ck200)
                seen = int(dut.dut.mode_seen.value)
                steady = steady + 1 if seen == mode else 0
                mode = seen
                if mode not in (0, 1):
                    break
                order = 7 if mode == 0 else 15
                if self.tx_checked[order] >= TRANSMIT_CHECK_BITS:
                    break
                bits = plant.txd_bits(int(dut.txd.value))
                if steady >= 16 and len(history) == 2:
                    self.check_transmit(history, bits, order)
                history = (history + [bits])[-2:]


async def wait_finished(dut, limit_cycles):
    for _ in range(limit_cycles // STEP_POLL_CYCLES):
        await Timer(STEP_POLL_CYCLES * 10, "ns")
        step = int(dut.dut.step.value)
        if step in (STEP_MISSION, STEP_STOPPED):
            await FallingEdge(dut.ck100)
            return step
    return int(dut.dut.step.value)


async def mission_loopback(dut, words=24, seed=7):
    """Core words sent in mission mode must come back unchanged at one latency on every DQ."""
    rng = np.random.default_rng(seed)
    sent, received = [], []
    for _ in range(words + 30):
        word = [int(value) for value in rng.integers(0, 1 << 16, 8)]
        await FallingEdge(dut.ck100)
        dut.tx_word.value = sum(value << (16 * dq) for dq, value in enumerate(word))
        sent.append(word)
        value = int(dut.rx_word.value)
        received.append([(value >> (16 * dq)) & 0xFFFF for dq in range(8)])
    for latency in range(1, 30):
        if all(received[index] == sent[index - latency] for index in range(latency + 4, latency + 4 + words)):
            return latency
    return None


async def train_byte(dut, params, settings=True):
    """Training settings and start through the register port; returns the step reached."""
    # an eighth of a UI is the shortest delay window taken; the short line of the range-end case
    # spreads half a UI over every code
    coarse_step = plant.quarter_ui_codes(params.strobe_delay)
    delay_minimum = max(8, coarse_step // 2)
    if CASE.get("window_end"):
        coarse_step, delay_minimum = strobe.CODES // 3, strobe.CODES // 4
    if settings:
        await write_register(dut, 0x19, coarse_step)
        await write_register(dut, 0x18, 0)
        await write_register(dut, 0x1A, delay_minimum)
    await write_register(dut, 0x00, 1)
    step = await wait_finished(dut, CASE.get("cycles", 200000))
    return step, {"case": CASE["name"], "step": step, "coarse_step": coarse_step, "delay_minimum": delay_minimum}


async def read_flags(dut):
    flags = await read_register(dut, 0x02)
    return {name: (flags >> bit) & 1 for bit, name in enumerate(FLAG_NAMES)}


async def read_alignment(dut):
    alignment = [await read_register(dut, 0x40 + dq) for dq in range(8)]
    return [value >> 4 for value in alignment], [value & 0xF for value in alignment]


async def read_training(dut, link_plant, step, result):
    """Flags, codes and the model's view of the trained point, read through the register port."""
    result["flags"] = await read_flags(dut)
    result["drive_code"] = await read_register(dut, 0x04)
    flip = await read_register(dut, 0x05)
    result["flips"] = [flip & 0x3F, (flip >> 8) & 0x3F]
    expected = plant.expected_calibration(link_plant.comparator)
    result["expected_calibration"] = expected
    delay = await read_register(dut, 0x06)
    result["polarity"], result["delay_code"] = delay >> 9, delay & 0x1FF
    result["window"] = [await read_register(dut, 0x07), await read_register(dut, 0x08)]
    result["dq_trained_mask"] = await read_register(dut, 0x03)
    result["vref_edge"] = await read_register(dut, 0x09)
    result["slicer_dead"] = await read_register(dut, 0x0A)
    result["fifo_status"] = await read_register(dut, 0x0B)
    vrefs = [await read_register(dut, 0x20 + slicer) for slicer in range(16)]
    result["vref_rise"], result["vref_fall"] = vrefs[0::2], vrefs[1::2]
    result["word_delay"], result["shift"] = await read_alignment(dut)

    if link_plant.receiver is not None and step == STEP_MISSION:
        polarity, code = result["polarity"], result["delay_code"]
        model_code = int(link_plant.receiver.code_map[code])
        rates = [float(link_plant.maps[dq, edge, polarity, model_code, vrefs[2 * dq + edge]])
                 for dq in range(8) for edge in (0, 1)]
        result["trained_rates"] = rates
        centres = [int(link_plant.link.centre(dq, edge, model_code, polarity)) for dq in range(8) for edge in (0, 1)]
        result["vref_from_centre"] = [vrefs[slicer] - centres[slicer] for slicer in range(16)]
        margins = [link_plant.link.margin(dq, edge, vrefs[2 * dq + edge], model_code, polarity)
                   for dq in range(8) for edge in (0, 1)]
        result["margin_ui"] = [float(margin[0]) for margin in margins]
        result["margin_mv"] = [1e3 * float(margin[1]) for margin in margins]
        result["loopback_latency"] = await mission_loopback(dut)
    result["vref_lines"] = [int(dut.vref_code_rise.value), int(dut.vref_code_fall.value)]
    return result


def finish(result, rules, link_plant):
    dut = rules.dut
    result["rules"] = rules.summary()
    result["transmit"] = {"checked": link_plant.tx_checked, "errors": link_plant.tx_errors,
                          "dqs_errors": int(dut.dqs_errors.value)}
    result["sim_time_us"] = cocotb.utils.get_sim_time("ns") / 1000
    save(result)


async def bench_start(dut, params, trace=None, scan_rules=False):
    rules = Rules(dut)
    link_plant = Plant(dut, params, rules, trace)
    await reset(dut)
    cocotb.start_soon(rules.strobe_writes())
    cocotb.start_soon(rules.counting())
    if scan_rules:
        cocotb.start_soon(rules.counting(dut.dut.scan.counting))
    await link_plant.start()
    return rules, link_plant


@cocotb.test()
async def training_case(dut):
    """One case of calibration, training, alignment and mission on a corner's model."""
    params = case_params()
    trace = plant.TraceWriter(CASE["trace"]) if CASE.get("trace") else None
    rules, link_plant = await bench_start(dut, params, trace)
    step, result = await train_byte(dut, params)
    result = await read_training(dut, link_plant, step, result)
    if trace is not None:
        trace.close()
        result["trace_rows"] = trace.rows
    finish(result, rules, link_plant)


# RESTARTS
# Each link of a chain stops one step by its time-out (or a scan by a new start), checks that
# every step went back to idle, and starts the byte again with the default limits.
TIMEOUT_SETTINGS = {"reset": {}, "cal": {0x12: 1}, "train": {0x13: 8}, "align": {0x14: 1}}


def idle_view(dut):
    """What an aborted step could leave behind, read straight from the byte."""
    inner = dut.dut
    return {"cal_en": int(dut.cal_en.value), "cal_clk": int(dut.cal_clk.value),
            "cal_idle": int(inner.cal_idle.value), "train_idle": int(inner.train_idle.value),
            "align_idle": int(inner.align_idle.value), "scan_idle": int(inner.scan_idle.value),
            "strobe_idle": int(inner.strobe_idle.value), "counting": int(inner.training.counting.value),
            "scan_counting": int(inner.scan.counting.value), "scan_override": int(inner.scan_override.value),
            "abort": int(inner.abort.value), "scan_active": int(inner.scan_active.value)}


async def stop_view(dut, step):
    for _ in range(4):
        await FallingEdge(dut.ck100)
    return {"step": step, "flags": [name for name, value in (await read_flags(dut)).items() if value],
            "error": int(dut.error.value), "trained": int(dut.trained.value), **idle_view(dut)}


@cocotb.test()
async def restart_case(dut):
    """A chain of stops, each followed by a new start that must train the byte from the beginning."""
    params = case_params()
    rules, link_plant = await bench_start(dut, params, scan_rules=True)
    limits = {address: await read_register(dut, address) for address in (0x11, 0x12, 0x13, 0x14)}
    outcomes = {}
    step, result = None, None
    for name in CASE["chain"]:
        if name in ("align", "scan") and step != STEP_MISSION:
            step, result = await train_byte(dut, params, settings=result is None)
            if step != STEP_MISSION:
                break
        for address, value in TIMEOUT_SETTINGS.get(name, {}).items():
            await write_register(dut, address, value)
        dut.strobe_dead.value = int(name == "reset")

        if name == "align":
            # a manual delay write of the trained code in mission restarts the FIFOs and aligns again
            await write_register(dut, 0x10, await read_register(dut, 0x06))
            await write_register(dut, 0x00, 2)
            stopped = await stop_view(dut, await wait_realigned(dut))
        elif name == "scan":
            await write_register(dut, SCAN_SLICER, 0)
            await write_register(dut, SCAN_CONTROL, 1)
            for _ in range(CASE.get("scan_cycles", 2000)):
                await FallingEdge(dut.ck100)
            scan_active = int(dut.dut.scan_active.value)
            await write_register(dut, 0x00, 1)
            # the steps are seen in the first clock of the reset step, after the abort
            for _ in range(20):
                if int(dut.dut.step.value) == 1:
                    break
                await FallingEdge(dut.ck100)
            stopped = {"step": int(dut.dut.step.value), **idle_view(dut), "scan_active_before": scan_active}
        else:
            stopped_step, _ = await train_byte(dut, params, settings=result is None)
            stopped = await stop_view(dut, stopped_step)

        dut.strobe_dead.value = 0
        for address, value in limits.items():
            await write_register(dut, address, value)
        await write_register(dut, 0x02, 0xFFF)
        if name == "scan":
            step = await wait_finished(dut, CASE.get("cycles", 200000))
            restarted = {"case": CASE["name"], "step": step}
        else:
            step, restarted = await train_byte(dut, params, settings=False)
        result = await read_training(dut, link_plant, step, restarted)
        outcomes[name] = {"stopped": stopped, "restarted": result}
    summary = {"case": CASE["name"], "step": step, "outcomes": outcomes}
    finish(summary, rules, link_plant)


# MISSION
async def wait_realigned(dut, limit_cycles=20000):
    """After a FIFO restart in mission: alignment, then mission or a stop."""
    for _ in range(200):
        if int(dut.dut.step.value) != STEP_MISSION:
            break
        await FallingEdge(dut.ck100)
    return await wait_finished(dut, limit_cycles)


@cocotb.test()
async def mission_case(dut):
    """Manual delay writes of the trained code in mission, each at a new strobe/4 phase, with and
    without a one-cycle slip of the FIFO start, each of which must come back aligned; then the
    strobe stops, and the FIFO fault must be flagged and rx_valid must fall."""
    params = case_params()
    rules, link_plant = await bench_start(dut, params)
    step, result = await train_byte(dut, params)
    result = await read_training(dut, link_plant, step, result)
    restarts = []
    if step == STEP_MISSION:
        code = (result["polarity"] << 9) | result["delay_code"]
        await write_register(dut, 0x10, code)
        for phase in CASE["phases_ps"]:
            for slip in (0, 1):
                dut.start_slip.value = slip
                await write_register(dut, 0x00, 2)
                while int(dut.strobe_rst_n.value):
                    await FallingEdge(dut.ck100)
                dut.s4_phase_ps.value = phase % 5000
                dut.s4_extra.value = int(phase >= 5000)
                step = await wait_realigned(dut)
                outcome = {"phase_ps": phase, "slip": slip, "step": step,
                           "flags": [name for name, value in (await read_flags(dut)).items() if value],
                           "fifo_status": await read_register(dut, 0x0B)}
                outcome["word_delay"], outcome["shift"] = await read_alignment(dut)
                outcome["loopback_latency"] = await mission_loopback(dut) if step == STEP_MISSION else None
                restarts.append(outcome)
                if step != STEP_MISSION:
                    await write_register(dut, 0x02, 0xFFF)
                    step, _ = await train_byte(dut, params, settings=False)
        dut.start_slip.value = 0
    result["restarts"] = restarts

    if step == STEP_MISSION:
        dut.strobe_stop.value = 1
        valid = []
        for _ in range(CASE.get("watch_cycles", 40)):
            await FallingEdge(dut.ck100)
            valid.append(int(dut.rx_valid.value))
        result["valid_after_stop"] = valid
        result["stopped"] = {"step": int(dut.dut.step.value), "error": int(dut.error.value),
                             "trained": int(dut.trained.value), "rx_valid": int(dut.rx_valid.value),
                             "flags": [name for name, value in (await read_flags(dut)).items() if value],
                             "fifo_status": await read_register(dut, 0x0B)}
    finish(result, rules, link_plant)


# MARGIN SCAN REGISTERS
SCAN_CONTROL, SCAN_SLICER, SCAN_WORDS = 0x50, 0x51, 0x52
SCAN_DELAY_FIRST, SCAN_DELAY_LAST, SCAN_VREF_FIRST, SCAN_VREF_LAST = 0x53, 0x54, 0x55, 0x56
SCAN_POINT, SCAN_ERRORS = 0x58, 0x59
SCAN_BUSY, SCAN_DONE, SCAN_REFUSED, SCAN_STALLED = 1, 2, 4, 8
SCAN_CYCLES_A_POINT = 400         # ck100 cycles allowed a point before the bench gives up
SCAN_POLL_NS = 100


def weakest_slicer(result):
    """The slicer with the least time margin at the trained point, the lower number on a tie."""
    margins = result["margin_ui"]
    return min(range(16), key=lambda slicer: (margins[slicer], slicer))


def window_about(centre, size, last):
    """size codes about centre, moved inside 0 to last."""
    first = min(max(centre - size // 2, 0), last + 1 - size)
    return [first, first + size - 1]


async def read_scan(dut, points):
    """Pop every result of the running scan through the register port until it reports done."""
    found = []
    for _ in range(points * SCAN_CYCLES_A_POINT // 3):
        head = await read_register(dut, SCAN_ERRORS)
        if head >> 15:
            point = await read_register(dut, SCAN_POINT)
            await write_register(dut, SCAN_ERRORS, 1)
            found.append([point >> 7, point & 0x7F, head & 0x3FF])
            continue
        status = await read_register(dut, SCAN_CONTROL)
        if not status & SCAN_BUSY and not (status >> 4) & 7:
            return found, status
        # a point takes at least 300 ns, so one wait in place of many polls keeps the bench fast
        await Timer(SCAN_POLL_NS, "ns")
    return found, await read_register(dut, SCAN_CONTROL)


@cocotb.test()
async def scan_case(dut):
    """Training on a corner's model, then the margin scan of one slicer through the register port."""
    params = case_params()
    rules, link_plant = await bench_start(dut, params, scan_rules=True)

    if CASE.get("early_start"):
        await write_register(dut, SCAN_CONTROL, 1)
        result_early = await read_register(dut, SCAN_CONTROL)
    step, result = await train_byte(dut, params)
    result = await read_training(dut, link_plant, step, result)
    if CASE.get("early_start"):
        result["early_status"] = result_early
    if step == STEP_MISSION:
        slicer = CASE.get("slicer")
        if slicer is None:
            slicer = weakest_slicer(result)
        trained_vref = (result["vref_rise"], result["vref_fall"])[slicer % 2][slicer // 2]
        if "window" in CASE:
            delays = window_about(result["delay_code"], CASE["window"][0], strobe.CODES - 1)
            levels = window_about(trained_vref, CASE["window"][1], plant.VREF_CODES - 1)
        else:
            delays = CASE.get("delay_codes", [0, strobe.CODES - 1])
            levels = CASE.get("vref_codes", [0, plant.VREF_CODES - 1])
        words = CASE.get("words", 16)
        result["scan"] = scan = {"slicer": slicer, "dq": slicer // 2, "edge": slicer % 2, "words": words,
                                 "bits_per_point": 8 * words, "delay_codes": delays, "vref_codes": levels,
                                 "trained_vref_code": trained_vref,
                                 "start_us": cocotb.utils.get_sim_time("ns") / 1000}
        for address, value in ((SCAN_SLICER, slicer), (SCAN_WORDS, words), (SCAN_DELAY_FIRST, delays[0]),
                               (SCAN_DELAY_LAST, delays[1]), (SCAN_VREF_FIRST, levels[0]),
                               (SCAN_VREF_LAST, levels[1])):
            await write_register(dut, address, value)
        await write_register(dut, SCAN_CONTROL, 1)
        expected = (delays[1] - delays[0] + 1) * (levels[1] - levels[0] + 1)
        scan["points"], status = await read_scan(dut, expected)
        scan["status"] = {"busy": status & SCAN_BUSY, "done": int(bool(status & SCAN_DONE)),
                          "refused": int(bool(status & SCAN_REFUSED)), "stalled": int(bool(status & SCAN_STALLED))}
        scan["end_us"] = cocotb.utils.get_sim_time("ns") / 1000

        # trained codes, word alignment again and mission after the scan
        step = await wait_realigned(dut)
        delay = await read_register(dut, 0x06)
        scan["after"] = {"step": step, "polarity": delay >> 9, "delay_code": delay & 0x1FF,
                         "vref_lines": [int(dut.vref_code_rise.value), int(dut.vref_code_fall.value)],
                         "flags": [name for name, value in (await read_flags(dut)).items() if value],
                         "loopback_latency": await mission_loopback(dut) if step == STEP_MISSION else None}
        scan["after"]["word_delay"], scan["after"]["shift"] = await read_alignment(dut)
        scan["before_vref_lines"] = result.get("vref_lines")
        if CASE.get("backward_start"):
            await write_register(dut, SCAN_DELAY_FIRST, delays[1])
            await write_register(dut, SCAN_DELAY_LAST, delays[0])
            await write_register(dut, SCAN_CONTROL, 1)
            scan["backward_status"] = await read_register(dut, SCAN_CONTROL)
    finish(result, rules, link_plant)


@cocotb.test()
async def reset_case(dut):
    """Every flop starts unknown; after reset no output of the byte may be X or Z."""
    dut.rst_n.value = 0
    dut.reg_address.value = 0
    dut.reg_write.value = 0
    dut.reg_write_data.value = 0
    dut.tx_word.value = 0
    dut.cal_high.value = 0
    await Timer(1, "ns")
    unknown_in_reset = outputs_unknown(dut)
    for _ in range(4):
        await FallingEdge(dut.ck100)
    dut.rst_n.value = 1
    for _ in range(8):
        await FallingEdge(dut.ck100)
    unknown = outputs_unknown(dut)
    save({"case": "reset", "unknown_outputs": unknown, "unknown_during_reset": unknown_in_reset,
          "outputs": len(OUTPUTS)})


OUTPUTS = ["reg_read_data", "rx_word", "rx_valid", "trained", "error", "txd", "dqs_txd", "vref_code_rise",
           "vref_code_fall", "drive_code", "cal_en", "cal_swap", "cal_clk", "sel_even", "sel_odd", "wb", "pol",
           "strobe_rst_n"]


def outputs_unknown(dut):
    unknown = []
    for name in OUTPUTS:
        text = str(getattr(dut.dut, name).value).lower()
        if "x" in text or "z" in text:
            unknown.append(name)
    return unknown


@cocotb.test()
async def decoder_case(dut):
    """Every delay code written through the register port must give strobe_controls(code) on the lines."""
    await reset(dut)
    rules = Rules(dut)
    cocotb.start_soon(rules.strobe_writes())
    mismatches = []
    codes = (int(dut.TAPS.value) - 1) * strobe.WEIGHTS
    order = list(range(codes)) + list(range(codes - 1, -1, -7))
    for code in order:
        polarity = (code // 5) & 1
        await write_register(dut, 0x10, (polarity << 9) | code)
        await write_register(dut, 0x00, 2)
        held = False
        for _ in range(60):
            await FallingEdge(dut.ck100)
            held = held or not int(dut.dut.strobe.ready.value)
            if held and int(dut.dut.strobe.ready.value):
                break
        lines = strobe.strobe_controls(code)
        seen = {"sel_even": int(dut.sel_even.value), "sel_odd": int(dut.sel_odd.value), "wb": int(dut.wb.value)}
        if seen != lines or int(dut.pol.value) != polarity or not int(dut.strobe_rst_n.value):
            mismatches.append({"code": code, "expected": lines, "seen": seen})
    save({"case": "decoder", "taps": int(dut.TAPS.value), "codes": len(order), "mismatches": mismatches[:5], "mismatch_count": len(mismatches),
          "rules": {"writes": rules.writes, "s2": rules.s2, "r8": rules.r8,
                                      "messages": rules.messages}})


@cocotb.test()
async def timeout_case(dut):
    """Each step's time-out sets its own flag and stops the byte: reset, calibration, training."""
    params = case_params()
    rules = Rules(dut)
    link_plant = Plant(dut, params, rules)
    await reset(dut)
    await link_plant.start()
    await write_register(dut, 0x19, plant.quarter_ui_codes(params.strobe_delay))
    outcomes = {}
    for name, settings in (("reset_timeout", {"dead": 1}), ("cal_timeout", {0x12: 1}),
                           ("train_timeout", {0x12: 64, 0x13: 2})):
        dut.strobe_dead.value = settings.get("dead", 0)
        for address, value in settings.items():
            if address != "dead":
                await write_register(dut, address, value)
        await write_register(dut, 0x02, 0xFFF)
        await write_register(dut, 0x00, 1)
        step = await wait_finished(dut, 40000)
        flags = await read_register(dut, 0x02)
        outcomes[name] = {"step": step, "flags": [flag for bit, flag in enumerate(FLAG_NAMES) if (flags >> bit) & 1]}
    save({"case": CASE["name"], "outcomes": outcomes})


@cocotb.test()
async def rules_case(dut):
    """The S2 and R8 monitors must count writes made against the rules (lines forced by the bench)."""
    await reset(dut)
    rules = Rules(dut)
    cocotb.start_soon(rules.strobe_writes())
    await write_register(dut, 0x00, 2)
    for _ in range(40):
        await FallingEdge(dut.ck100)
    counts = {"released": int(dut.strobe_rst_n.value)}

    # weights moved with the dividers running
    dut.dut.wb.value = Force(0x00FF)
    await FallingEdge(dut.ck100)
    counts["s2_after_weights"] = rules.s2

    # even selector moved with weights on its tap, and the odd one with weights on its own
    dut.dut.sel_even.value = Force(2)
    await FallingEdge(dut.ck100)
    counts["r8_after_even"] = rules.r8
    dut.dut.wb.value = Force(0)
    await FallingEdge(dut.ck100)
    dut.dut.sel_odd.value = Force(2)
    await FallingEdge(dut.ck100)
    counts["r8_after_odd_at_zero"] = rules.r8
    dut.dut.wb.value = Force(0xFFFF)
    await FallingEdge(dut.ck100)
    dut.dut.sel_odd.value = Force(4)
    await FallingEdge(dut.ck100)
    counts["r8_after_odd_loaded"] = rules.r8
    for name in ("wb", "sel_even", "sel_odd"):
        getattr(dut.dut, name).value = Release()
    save({"case": CASE["name"], "counts": counts, "writes": rules.writes})


@cocotb.test()
async def link_case(dut):
    """The testbench's link on its own: transmitted and received bits of every DQ, sampled at the
    strobe/4 edges, with the thresholds, polarity, delays and stuck lanes that the case sets."""
    await reset(dut)
    dut.link_seed.value = 3
    dut.link_delay.value = plant.link_delays({int(dq): words for dq, words in CASE.get("late", {}).items()})
    dut.link_stuck.value = plant.lane_mask(CASE.get("stuck_low", []))
    rates = np.array(CASE.get("rates", np.zeros((8, 2)).tolist()))
    dut.link_threshold.value = plant.link_thresholds(rates)
    dut.link_valid.value = 1
    await write_register(dut, 0x10, CASE.get("polarity", 0) << 9)
    await write_register(dut, 0x00, 2)
    sent, received = [], []

    async def transmit():
        while True:
            await FallingEdge(dut.ck200)
            sent.append(plant.txd_bits(int(dut.txd.value)).tolist())

    cocotb.start_soon(transmit())
    while not int(dut.s4_run.value):
        await FallingEdge(dut.ck200)
    for _ in range(CASE.get("words", 40)):
        await RisingEdge(dut.s4_clk)
        received.append([plant.rxd_bits(int(dut.rxd.value)).tolist(), len(sent)])
    save({"case": CASE["name"], "sent": sent, "received": received})
