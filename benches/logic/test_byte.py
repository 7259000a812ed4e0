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
              "delay_window_end", "vref_window_end", "final_fail", "align_fail", "align_skew"]
RING = 64
TRANSMIT_CHECK_BITS = 100_000     # bits of each order checked
DQS_LINES = 0xF0        # serial 0 1 0 1 0 1 0 1 through the mux tree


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
    dut.rxd.value = 0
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
        self.last_stale = 0.0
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
            if now < self.last_stale:
                self.early_count += 1
                self.note(f"S2: counting started at {now} ns before the stale word of {self.last_stale} ns")


class Plant:
    """The link model around the byte: comparator, slicers and strobe dividers at word level."""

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
        self.history = np.zeros((RING, 8, 8), dtype=np.uint8)
        self.cycle = 0
        self.tx_errors = 0
        self.tx_checked = {7: 0, 15: 0}
        self.dqs_errors = 0
        self.link_code = None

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
        self.code_map = code_map
        self.receiver = plant.Receiver(maps, CASE.get("seed", 1), code_map, CASE.get("stuck_low", []),
                                       {int(dq): words for dq, words in CASE.get("late", {}).items()})
        self.link_code = drive_code

    async def comparator_loop(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cal_clk)
            decision = self.comparator.decide(int(dut.drive_code.value), int(dut.cal_en.value), int(dut.cal_swap.value))
            await Timer(2, "ns")
            dut.cal_high.value = decision

    def check_transmit(self, bits, order):
        """Each DQ's serial stream must follow its PRBS recurrence, b[n] = b[n - order] ^ b[n - order + 1]."""
        stream = np.concatenate([self.history[(self.cycle - 2) % RING], self.history[(self.cycle - 1) % RING], bits],
                                axis=1)
        predicted = stream[:, 16 - order:24 - order] ^ stream[:, 17 - order:25 - order]
        self.tx_errors += int(np.count_nonzero(predicted != stream[:, 16:24]))
        self.tx_checked[order] += 64

    async def run(self):
        dut = self.dut
        last_controls = None
        last_edges = int(dut.s4_edges.value)
        since_start = 0
        step = 0
        mode, mode_cycles = 0, 0
        while True:
            await FallingEdge(dut.ck200)
            self.cycle += 1
            bits = plant.txd_bits(int(dut.txd.value))
            if self.cycle % 16 == 0:
                step = int(dut.dut.step.value)
                seen = int(dut.dut.mode_seen.value)
                mode_cycles = mode_cycles + 16 if seen == mode else 0
                mode = seen
                if int(dut.dqs_txd.value) != DQS_LINES:
                    self.dqs_errors += 1
            # the generators reload on a mode change, so the first words after one are not checked
            order = 7 if mode == 0 else 15
            if step in (3, 4) and mode in (0, 1) and mode_cycles >= 16 and self.tx_checked[order] < TRANSMIT_CHECK_BITS:
                self.check_transmit(bits, order)
            self.history[self.cycle % RING] = bits

            if step == 3 and self.receiver is None:
                self.build_receiver(int(dut.drive_code.value))
            value = int(dut.plant_controls.value)
            if value != last_controls:
                last_controls = value
                controls = plant.decode_controls(value)
                if self.receiver is not None:
                    self.receiver.settle(controls)
                if self.trace is not None:
                    self.trace.record(cocotb.utils.get_sim_time("ns"), int(dut.drive_code.value), controls)

            if not int(dut.s4_run.value):
                since_start = 0
            edges = int(dut.s4_edges.value)
            if edges != last_edges:
                last_edges = edges
                stale = since_start < plant.STALE_WORDS
                since_start += 1
                if self.receiver is None:
                    dut.rxd.value = plant.rxd_value(np.zeros((8, 8), dtype=np.uint8))
                else:
                    dut.rxd.value = self.receiver.word(self.history, self.cycle, stale)
                if stale:
                    self.rules.last_stale = cocotb.utils.get_sim_time("ns")


async def wait_finished(dut, limit_cycles):
    for _ in range(limit_cycles // 100):
        for _ in range(100):
            await FallingEdge(dut.ck100)
        step = int(dut.dut.step.value)
        if step in (STEP_MISSION, STEP_STOPPED):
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


async def train_byte(dut, params):
    """Training settings and start through the register port; returns the step reached."""
    # an eighth of a UI is the shortest delay window taken; the short line of the range-end case
    # spreads half a UI over every code
    coarse_step = plant.quarter_ui_codes(params.strobe_delay)
    delay_minimum = max(8, coarse_step // 2)
    if CASE.get("window_end"):
        coarse_step, delay_minimum = strobe.CODES // 3, strobe.CODES // 4
    await write_register(dut, 0x19, coarse_step)
    await write_register(dut, 0x18, 0)
    await write_register(dut, 0x1A, delay_minimum)
    await write_register(dut, 0x00, 1)
    step = await wait_finished(dut, CASE.get("cycles", 200000))
    return step, {"case": CASE["name"], "step": step, "coarse_step": coarse_step, "delay_minimum": delay_minimum}


async def read_training(dut, link_plant, step, result):
    """Flags, codes and the model's view of the trained point, read through the register port."""
    flags = await read_register(dut, 0x02)
    result["flags"] = {name: (flags >> bit) & 1 for bit, name in enumerate(FLAG_NAMES)}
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
    result["underflow"] = await read_register(dut, 0x0B)
    vrefs = [await read_register(dut, 0x20 + slicer) for slicer in range(16)]
    result["vref_rise"], result["vref_fall"] = vrefs[0::2], vrefs[1::2]
    alignment = [await read_register(dut, 0x40 + dq) for dq in range(8)]
    result["word_delay"] = [value >> 4 for value in alignment]
    result["shift"] = [value & 0xF for value in alignment]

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


@cocotb.test()
async def training_case(dut):
    """One case of calibration, training, alignment and mission on a corner's model."""
    params = case_params()
    rules = Rules(dut)
    trace = plant.TraceWriter(CASE["trace"]) if CASE.get("trace") else None
    link_plant = Plant(dut, params, rules, trace)
    await reset(dut)
    cocotb.start_soon(rules.strobe_writes())
    cocotb.start_soon(rules.counting())
    cocotb.start_soon(link_plant.comparator_loop())
    cocotb.start_soon(link_plant.run())

    step, result = await train_byte(dut, params)
    result = await read_training(dut, link_plant, step, result)
    result["rules"] = {"writes": rules.writes, "s2": rules.s2, "r8": rules.r8, "early_count": rules.early_count,
                       "messages": rules.messages}
    result["transmit"] = {"checked": link_plant.tx_checked, "errors": link_plant.tx_errors,
                          "dqs_errors": link_plant.dqs_errors}
    result["sim_time_us"] = cocotb.utils.get_sim_time("ns") / 1000
    if trace is not None:
        trace.close()
        result["trace_rows"] = trace.rows
    save(result)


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
    rules = Rules(dut)
    link_plant = Plant(dut, params, rules)
    await reset(dut)
    cocotb.start_soon(rules.strobe_writes())
    cocotb.start_soon(rules.counting())
    cocotb.start_soon(rules.counting(dut.dut.scan.counting))
    cocotb.start_soon(link_plant.comparator_loop())
    cocotb.start_soon(link_plant.run())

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
        delays = CASE.get("delay_codes", [0, strobe.CODES - 1])
        levels = CASE.get("vref_codes", [0, plant.VREF_CODES - 1])
        words = CASE.get("words", 16)
        result["scan"] = scan = {"slicer": slicer, "dq": slicer // 2, "edge": slicer % 2, "words": words,
                                 "bits_per_point": 8 * words, "delay_codes": delays, "vref_codes": levels,
                                 "trained_vref_code": (result["vref_rise"], result["vref_fall"])[slicer % 2][slicer // 2],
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

        # trained codes and mission after the scan
        for _ in range(40):
            await FallingEdge(dut.ck100)
        delay = await read_register(dut, 0x06)
        scan["after"] = {"step": int(dut.dut.step.value), "polarity": delay >> 9, "delay_code": delay & 0x1FF,
                         "vref_lines": [int(dut.vref_code_rise.value), int(dut.vref_code_fall.value)],
                         "loopback_latency": await mission_loopback(dut)}
        scan["before_vref_lines"] = result.get("vref_lines")
    result["rules"] = {"writes": rules.writes, "s2": rules.s2, "r8": rules.r8, "early_count": rules.early_count,
                       "messages": rules.messages}
    result["transmit"] = {"checked": link_plant.tx_checked, "errors": link_plant.tx_errors,
                          "dqs_errors": link_plant.dqs_errors}
    result["sim_time_us"] = cocotb.utils.get_sim_time("ns") / 1000
    save(result)


@cocotb.test()
async def reset_case(dut):
    """Every flop starts unknown; after reset no output of the byte may be X or Z."""
    dut.rst_n.value = 0
    dut.reg_address.value = 0
    dut.reg_write.value = 0
    dut.reg_write_data.value = 0
    dut.tx_word.value = 0
    dut.rxd.value = 0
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
    cocotb.start_soon(link_plant.comparator_loop())
    cocotb.start_soon(link_plant.run())
    await write_register(dut, 0x19, plant.quarter_ui_codes(params.strobe_delay))
    outcomes = {}
    for name, settings in (("reset_timeout", {"dead": 1}), ("cal_timeout", {0x12: 1}),
                           ("train_timeout", {0x12: 64, 0x13: 2})):
        dut.strobe_dead.value = settings.get("dead", 0)
        for address, value in settings.items():
            if address != "dead":
                await write_register(dut, address, value)
        await write_register(dut, 0x02, 0x7FF)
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
