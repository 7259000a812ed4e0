import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace

import numpy as np

from murva import blocks as block_runs
from murva import measure, model, ngspice, prbs, strobe, training, waveform
from murva.bench import (CK200_PERIOD, CK800_PERIOD, CLOCK_START, UI, bus, bus_lines, clock_source, digital,
                         iref_sources, release_flops, release_models, supply)
from murva.serializer import SERIAL_ORDER, launch_delays

RECEIVE_ORDER = [3, 7, 1, 5, 2, 6, 0, 4]  # rxd bit of each received bit of a word, in time order
EYE_SKIP = 16                              # bits left out of the eye while the line fills
CHANNEL = ngspice.ROOT / "build" / "channel" / "channel.spice"


# LANE
@dataclass
class Codes:
    drive: int
    vref_rise: int
    vref_fall: int
    strobe: int
    polarity: int = 0


@dataclass
class Stimulus:
    words: int = 18
    seed: int = 0x5A
    aggressor_seed: int = 0x1D2B
    reset_request: float = 2.0e-9                 # TX release flop sees this, releases on a ck800 fall
    receive_request: float = 7.0e-9               # strobe release, through two flops on the strobe
    word_change: float = CLOCK_START + 2 * CK800_PERIOD + 4.0e-9   # about 1 ns after a ck200 fall
    transmit_delay: float = 0.6e-9                # bench clock to near-end pad, for the aggressor's grid

    @property
    def stop(self):
        return self.word_change + (self.words + 2) * CK200_PERIOD


LANE_SUPPLIES = {
    # name: (node, level, share of this lane)
    "clocking": ("vdd_clk", "{vdd}", 1.0),
    "transmit": ("vdd_tx", "{vdd}", 1.0),
    "receive": ("vdd_rx", "{vdd}", 1.0),
    "termination": ("vddq_rx", "{vddq}", 1.0),
    "bias": ("vdd_iref_dq", "{vdd}", 1.0),
    "strobe_transmit": ("vdd_stx", "{vdd}", 0.125),
    "strobe_receive": ("vdd_srx", "{vdd}", 0.125),
    "strobe_termination": ("vddq_srx", "{vddq}", 0.125),
    "strobe_bias": ("vdd_iref_dqs", "{vdd}", 0.125),
}


def word_bits(serial, words):
    """txd bit values of each word, from the serial stream."""
    table = []
    for word in range(words):
        values = [0] * 8
        for position, txd in enumerate(SERIAL_ORDER):
            values[txd] = serial[8 * word + position]
        table.append(values)
    return table


def lane_deck(codes, stimulus, serial, aggressor, vdd, load):
    # KLU halves the transient's time on this deck; the lane runs no .noise, which KLU breaks
    lines = [".options klu", "* SUPPLIES"]
    for node, level, _ in LANE_SUPPLIES.values():
        lines.append(supply(node, level))
    # pad diodes of the near ends, the other slicer pairs and the aggressor are not this lane's energy
    lines += [supply("vddq_tx", "{vddq}"), supply("vddq_stx", "{vddq}"), supply("vddq_agg", "{vddq}")]
    lines += ["* BIAS"] + iref_sources([("iref_dq", "vdd_iref_dq"), ("iref_dqs_t", "vdd_iref_dqs"),
                                           ("iref_dqs_c", "vdd_iref_dqs")])

    lines += ["* CLOCK AND TRANSMIT RESET"] + clock_source("ckin") + release_models()
    lines += [f"vtx_request tx_request 0 pwl(0 0 {stimulus.reset_request} 0 {stimulus.reset_request + 50e-12} {{vdd}})"]
    lines += release_flops("txrst", "ck800", "tx_request", "rst_n_tx", 1)
    lines += ["xclocking ckin rst_n_tx ck800 ck800_b ck400 ck400_b ck200 ck200_b ck100 ck100_b vdd_clk 0 clocking"]

    lines += ["* TRANSMIT DATA"]
    table = word_bits(serial, stimulus.words)
    for txd in range(8):
        bits = [row[txd] for row in table]
        source = prbs.pwl(bits, CK200_PERIOD, stimulus.word_change - CK200_PERIOD, 0, vdd, 100e-12)
        lines += [f"vtxd{txd} txd{txd}_drive 0 {source}", f"rtxd{txd} txd{txd}_drive txd_{txd} 200"]
    lines += bus_lines("code", 6, codes.drive) + digital("tx_en", "tx_en", 1)
    lines.append(f"xtx {bus('txd', 8)} ck800 ck800_b ck400 ck400_b ck200 ck200_b tx_en {bus('code', 6)} "
                 "iref_dq dq_near vdd_tx vddq_tx 0 tx_slice")
    lines.append(f"xstx ck800 ck800_b ck400 ck400_b ck200 ck200_b tx_en {bus('code', 6)} "
                 "iref_dqs_t iref_dqs_c dqs_t_near dqs_c_near vdd_stx vddq_stx 0 strobe_tx")

    lines += ["* CHANNEL AND AGGRESSOR", f".include {CHANNEL}",
              "xchannel_dq dq_near dq_far aggressor_near aggressor_far 0 channel_pair",
              "xchannel_dqs_t dqs_t_near dqs_t_far 0 channel_line",
              "xchannel_dqs_c dqs_c_near dqs_c_far 0 channel_line"]
    # PRBS15 current-mode aggressor on the victim's bit grid: 8 mA for a 0, 50 ps edges
    source = prbs.pwl(aggressor, UI, CLOCK_START + stimulus.transmit_delay, 8e-3, 0, 50e-12)
    lines += [f"iaggressor aggressor_near 0 {source}", "caggressor_near aggressor_near 0 250f",
              "raggressor aggressor_far vddq_agg 50", "caggressor_far aggressor_far 0 250f"]

    lines += ["* RECEIVE"]
    # Vref codes are static from the operating point on, as trained codes are long before mission
    lines += bus_lines("vcode_r", 7, codes.vref_rise, ramp=False) + bus_lines("vcode_f", 7, codes.vref_fall, ramp=False)
    lines += digital("odt", "odt_en_b", 0)
    lines.append(f"xrx dq_far odt_en_b {bus('vcode_r', 7)} {bus('vcode_f', 7)} clk clk_b s2 s2_b s4 s4_b "
                 f"{bus('rxd', 8)} vdd_rx vddq_rx 0 rx_slice")
    lines += strobe.strobe_rx("srx", "dqs_t_far dqs_c_far", strobe.strobe_controls(codes.strobe), "clk clk_b s2 s2_b s4 s4_b",
                       "rst_n_rx", "vdd_srx", "vddq_srx", polarity=codes.polarity)
    lines += strobe.slicer_loads("clk", "clk_b", load)
    # the SR latches would otherwise start from a metastable operating point
    lines += [".nodeset v(xrx.xslicer.rise_q)=0 v(xrx.xslicer.fall_q)=0"]
    lines += [f"vrx_request rx_request 0 pwl(0 0 {stimulus.receive_request} 0 "
              f"{stimulus.receive_request + 50e-12} {{vdd}})"]
    lines += release_flops("rxrst", "clk", "rx_request", "rst_n_rx", 2)
    return "\n".join(lines)


def lane_control(stimulus):
    vectors = ["v(dq_far)", "v(dq_near)", "v(clk)", "v(s4)", "v(dqs_t_far)", "v(dqs_c_far)", "v(xrx.vref_r)",
               "v(xrx.vref_f)"]
    vectors += [f"v(rxd_{bit})" for bit in range(8)] + ["v(ck200)"] + [f"v(txd_{line})" for line in range(8)]
    vectors += [f"i(v{node})" for node, _, _ in LANE_SUPPLIES.values()]
    return "\n".join([f"tran 1p {stimulus.stop:.4e} 0 20p", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=7", f"wrdata lane.txt {' '.join(vectors)}"])


def crossings(wave, level, rising=True):
    """Times at which a waveform crosses level in one direction."""
    values = wave.values - level
    index = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0) if rising else (values[:-1] >= 0) & (values[1:] < 0))
    fraction = -values[index] / (values[index + 1] - values[index])
    return wave.time[index] + fraction * (wave.time[index + 1] - wave.time[index])


def received_bits(waves, start, vdd):
    """rxd read at each s4 falling edge after start, put in time order."""
    bits = []
    for when in crossings(waves["v(s4)"], vdd / 2, rising=False):
        if when < start:
            continue
        word = {bit: waves[f"v(rxd_{bit})"].at(when) > vdd / 2 for bit in range(8)}
        bits += [int(word[bit]) for bit in RECEIVE_ORDER]
    return bits


def wrap_ui(time):
    """Time folded into [-UI/2, UI/2)."""
    return (np.asarray(time) + UI / 2) % UI - UI / 2


# CODES FROM THE LOGIC
def trained_codes(params, folder):
    """The logic's calibration and training on a model: the codes of DQ 0, which is this lane, and
    the whole result."""
    trained = training.train(params, folder)
    codes = Codes(trained["drive_code"], trained["vref_rise"][0], trained["vref_fall"][0], trained["delay_code"],
                  trained["polarity"])
    return codes, trained


# STATED MODEL AGAINST THE BUILT ONE
def stated_differences(built, stated):
    """Largest differences of the block figures that training reads, the built model less the stated."""
    if built.corner != stated.corner:
        raise ValueError(f"a model of corner {built.corner!r} compared with one of {stated.corner!r}")
    if built.strobe_delay.shape != stated.strobe_delay.shape or len(built.pulse) != len(stated.pulse):
        raise ValueError("the built and the stated model have tables of different sizes")

    def response(params, name):
        return np.asarray(getattr(params, name)) * (params.driver_current[params.pulse_code] if name == "pulse" else 1.0)

    return {
        "stated_strobe_ps": np.abs(built.strobe_delay - stated.strobe_delay).max() * 1e12,
        "stated_strobe_duty_pct": np.abs(built.strobe_duty - stated.strobe_duty).max() * 100,
        "stated_taps_mv": np.abs(built.tap_voltage - stated.tap_voltage).max() * 1e3,
        "stated_aperture_centre_ps": np.abs(built.aperture_centre - stated.aperture_centre).max() * 1e12,
        "stated_pulse_mv": np.abs(response(built, "pulse") - response(stated, "pulse")).max() * 1e3,
        "stated_crosstalk_mv": np.abs(response(built, "crosstalk") - response(stated, "crosstalk")).max() * 1e3,
    }


def training_differences(built, trained_built, trained_stated):
    """Differences of what the RTL trained on the built and on the stated model, in the built model's
    delay (ps) and Vref taps (mV)."""
    delay = [built.strobe_delay[trained["polarity"], trained["delay_code"], 0]
             for trained in (trained_built, trained_stated)]
    vrefs = []
    for edge in ("vref_rise", "vref_fall"):
        if len(trained_built[edge]) != len(trained_stated[edge]):
            raise ValueError(f"the two trainings give {edge} for different numbers of DQ")
        vrefs += [built.tap_voltage[a] - built.tap_voltage[b] for a, b in zip(trained_built[edge], trained_stated[edge])]
    return {
        "stated_trained_delay_ps": abs(delay[0] - delay[1]) * 1e12,
        "stated_trained_vref_mv": max(abs(value) for value in vrefs) * 1e3,
        "stated_trained_drive_codes": abs(trained_built["drive_code"] - trained_stated["drive_code"]),
    }


def lane_model(params, found):
    """The model the lane trains on: DQ 0 is the lane's own slicer pair, as simulated, without a draw."""
    lane_params = replace(params, slicer_offset=np.array(params.slicer_offset, dtype=float), source=dict(params.source))
    lane_params.slicer_offset[0] = found.slicer_offset
    lane_params.source["slicer_offset"] += "; DQ 0 is the lane's own pair, as simulated"
    return lane_params


def model_eye(params, codes, stimulus, serial, aggressor, far_first_bit):
    """The model's far-pad eye over the lane's own bits, with the aggressor where the lane puts it."""
    link = model.Link(params, codes.drive)
    victim_start = far_first_bit - link.boundary
    aggressor_start = CLOCK_START + stimulus.transmit_delay
    skipped = int(np.floor((victim_start - aggressor_start) / UI))
    delay = aggressor_start + skipped * UI - victim_start
    eye = link.pattern_eye(serial, aggressor[max(skipped, 0):], delay, skip=EYE_SKIP)
    return eye, link


# RUN
def prepare(setup, folder, compare=False):
    """Block runs, the model from them, and the logic's codes on that model.

    With compare, the stated model of the corner is trained too, with the same DQ 0, and the
    differences of the two models and of their trainings are returned.
    """
    found = block_runs.characterise(setup, folder)
    built = block_runs.to_params(found)
    params = lane_model(built, found)
    folder.mkdir(parents=True, exist_ok=True)
    params.to_json(folder / "params.json")
    if not compare:
        codes, _ = trained_codes(params, folder / "training")
        return found, params, codes, {}

    stated = lane_model(model.stated(setup["name"]), found)
    differences = stated_differences(built, stated)
    with ThreadPoolExecutor(2) as pool:
        own = pool.submit(trained_codes, params, folder / "training")
        other = pool.submit(trained_codes, stated, folder / "training_stated")
        (codes, trained), (_, trained_stated) = own.result(), other.result()
    differences.update(training_differences(built, trained, trained_stated))
    return found, params, codes, differences


def run(setup, folder):
    folder = folder / "lane"
    compare = setup["name"] in model.STATED_CORNERS
    if not compare:
        print(f"no stated model at corner {setup['name']!r}: the stated model is not compared here", file=sys.stderr)
    found, params, codes, differences = prepare(setup, folder, compare)

    stimulus = Stimulus()
    serial = prbs.prbs7(8 * stimulus.words, seed=stimulus.seed)
    aggressor = prbs.prbs15(int(stimulus.stop / UI) + 1, seed=stimulus.aggressor_seed)
    deck = lane_deck(codes, stimulus, serial, aggressor, setup["vdd"], found.clock_load)
    ngspice.run("MURVA lane", deck, folder, "lane", setup,
                levels=["clocking", "tx_slice", "strobe_tx", "rx_slice", "strobe_rx"], control=lane_control(stimulus))

    figures = measure_lane(folder / "lane.txt", setup, stimulus, serial)
    predicted, link = model_eye(params, codes, stimulus, serial, aggressor, figures.pop("far_first_bit_s"))
    error = (predicted.height_mv - figures["eye_height_mv"]) / figures["eye_height_mv"] * 100
    figures.update({
        "model_eye_error_pct": abs(error),
        "model_eye_signed_error_pct": error,
        "model_eye_height_mv": predicted.height_mv,
        "model_eye_width_ui": predicted.width_ui,
        "model_margin_ui": link.margin(0, 0, codes.vref_rise, codes.strobe, codes.polarity)[0],
        "drive_code": codes.drive,
        "vref_code_rise": codes.vref_rise,
        "vref_code_fall": codes.vref_fall,
        "strobe_code": codes.strobe,
        "strobe_polarity": codes.polarity,
        "strobe_delay_ps": params.strobe_delay[codes.polarity, codes.strobe, 0] * 1e12,
        "drive_current_ma": params.driver_current[codes.drive] * 1e3,
        "termination_ohm": params.termination_ohm,
        "slicer_offset_rise_mv": found.slicer_offset[0] * 1e3,
        "slicer_offset_fall_mv": found.slicer_offset[1] * 1e3,
        "strobe_duty_min_pct": float(np.min(params.strobe_duty)) * 100,
        "slicer_clock_load_ff": found.clock_load[0],
        "slicer_clock_b_load_ff": found.clock_load[1],
    })
    figures.update(differences)
    return figures


def lane_bits(waves, setup, stimulus, serial):
    """Received bits and their best alignment with the bits sent, as (received, errors, compared, shift)."""
    # the deserializer pipeline fills in the first strobe/4 period after the dividers leave reset
    received = received_bits(waves, stimulus.receive_request + 2 * CK200_PERIOD, setup["vdd"])
    errors, compared, shift = measure.compare_bits(received, serial, max_shift=len(received) // 2,
                                                   min_shift=-len(serial) // 2)
    return received, errors, compared, shift


def measure_lane(path, setup, stimulus, serial):
    """Bits, far-end eye, sampling point and energy of a finished lane run."""
    waves = waveform.read_wrdata(path, single_scale=True)

    # BITS
    _, errors, compared, shift = lane_bits(waves, setup, stimulus, serial)

    # FAR-END EYE
    far = waves["v(dq_far)"]
    first = measure.bit_grid(far.time, far.values, UI, serial, max_shift=len(serial))
    skip = EYE_SKIP
    last = min(len(serial), int((far.time[-1] - first) / UI) - 1)
    window = serial[skip:last]
    result = measure.eye(far.time, far.values, UI, first + skip * UI, window)

    # SAMPLING POINT
    clock_edges = crossings(waves["v(clk)"], setup["vdd"] / 2)
    clock_edges = clock_edges[(clock_edges > first + skip * UI) & (clock_edges < first + last * UI)]
    phase = np.angle(np.mean(np.exp(2j * np.pi * (clock_edges - first) / UI))) / (2 * np.pi) * UI
    offset = float(wrap_ui(phase - result.centre_phase_s) / UI)

    # VREF SETTLING
    vref_error = max(abs(waves[name].at(first + skip * UI) - waves[name].values[-1])
                     for name in ("v(xrx.vref_r)", "v(xrx.vref_f)"))

    # TRANSMIT LAUNCH
    launched = [delay for _, delay in launch_delays(waves["v(ck200)"], [waves[f"v(txd_{line})"] for line in range(8)],
                                                    setup["vdd"])]

    # ENERGY
    start, stop = first + skip * UI, far.time[-1]
    supplies = []
    for name, (node, level, share) in LANE_SUPPLIES.items():
        volts = setup["vddq"] if "vddq" in level else setup["vdd"]
        current = waves[f"i(v{node})"]
        supplies.append((name, volts * share, (current.time, -current.values)))
    energy = measure.energy_pj_per_bit(supplies, start, stop, 1 / UI)

    figures = {
        "prbs7_errors": errors,
        "bits_compared": compared,
        "first_bit_received": -shift,
        "far_first_bit_s": first,
        "eye_height_mv": result.height_mv,
        "eye_width_ui": result.width_ui,
        "energy_pj_per_bit": energy.total_pj,
        "sample_offset_ui": offset,
        "vref_error_first_bit_mv": vref_error * 1e3,
        "txd_launch_min_ps": min(launched) * 1e12,
        "txd_launch_max_ps": max(launched) * 1e12,
    }
    for name, value in energy.per_supply_pj.items():
        figures[f"energy_{name}_pj"] = value
    return figures




# LANE AT GIVEN CODES
def slicer_errors(received, sent, shift):
    """Errors and bits compared for each slicer at one alignment: received[i] against sent[i - shift].

    received is in time order, whole words from the first, so a bit's place in its word names the
    rxd line and with it the slicer (rxd 7 to 4 from the rise slicer).
    """
    received = measure._bit_list(received, "received")
    sent = measure._bit_list(sent, "sent")
    if isinstance(shift, bool) or not isinstance(shift, (int, np.integer)):
        raise ValueError(f"shift must be an integer, not {shift!r}")
    if len(received) % 8:
        raise ValueError(f"{len(received)} received bits are not whole words")
    counts = {"rise_errors": 0, "rise_bits": 0, "fall_errors": 0, "fall_bits": 0}
    for index, bit in enumerate(received):
        if not 0 <= index - shift < len(sent):
            continue
        slicer = "rise" if RECEIVE_ORDER[index % 8] >= 4 else "fall"
        counts[f"{slicer}_bits"] += 1
        counts[f"{slicer}_errors"] += int(bit != sent[index - shift])
    if counts["rise_bits"] + counts["fall_bits"] == 0:
        raise ValueError(f"shift {shift} leaves no bit to compare")
    return counts


def point_codes(trained, delay_code, vref_code, edge, polarity=None):
    """The trained codes with the strobe delay and one slicer's Vref moved."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    for name, value, limit in (("delay_code", delay_code, strobe.CODES), ("vref_code", vref_code, 128)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < limit:
            raise ValueError(f"{name} must be 0 to {limit - 1}, not {value!r}")
    moved = {"strobe": int(delay_code), f"vref_{edge}": int(vref_code)}
    if polarity is not None:
        moved["polarity"] = int(polarity)
    return replace(trained, **moved)


def run_points(setup, folder, points, edge, polarity=None, workers=4):
    """The lane at each given (delay code, Vref code) of one slicer, the rest as trained.

    Blocks and training run once, then one lane deck a point, up to workers at a time. A point
    whose deck or measurement fails keeps its error text in place of the counts.
    """
    folder = folder / "spot"
    found, params, trained, _ = prepare(setup, folder)
    stimulus = Stimulus()
    serial = prbs.prbs7(8 * stimulus.words, seed=stimulus.seed)
    aggressor = prbs.prbs15(int(stimulus.stop / UI) + 1, seed=stimulus.aggressor_seed)
    named = [(point["point"], point_codes(trained, point["delay_code"], point["vref_code"], edge, polarity))
             for point in points]

    def one(name, codes):
        lane_folder = folder / name
        try:
            deck = lane_deck(codes, stimulus, serial, aggressor, setup["vdd"], found.clock_load)
            ngspice.run(f"MURVA lane at {name}", deck, lane_folder, "lane", setup,
                        levels=["clocking", "tx_slice", "strobe_tx", "rx_slice", "strobe_rx"],
                        control=lane_control(stimulus))
            waves = waveform.read_wrdata(lane_folder / "lane.txt", single_scale=True)
            received, errors, compared, shift = lane_bits(waves, setup, stimulus, serial)
            result = slicer_errors(received, serial, shift)
            result.update({"errors": errors, "bits": compared, "codes": asdict(codes)})
            return result
        except (ngspice.SimulationError, ValueError, KeyError, OSError) as failure:
            return {"error": str(failure), "codes": asdict(codes)}

    with ThreadPoolExecutor(max(1, int(workers))) as pool:
        results = list(pool.map(lambda item: one(*item), named))
    return {"trained": asdict(trained), "params": str(folder / "params.json"),
            "points": {name: result for (name, _), result in zip(named, results)}}
