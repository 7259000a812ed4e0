import re
from pathlib import Path

LEAF_CELLS = [
    "clock_input", "clock_divider", "serializer_mux", "serializer_final", "predriver", "driver",
    "pad_esd", "termination", "calibration_target", "calibration_comparator", "vref_ladder",
    "vref_select", "slicer_pair", "deserializer", "strobe_receiver", "delay_cell", "tap_select",
    "phase_mixer", "strobe_clock_tree",
]
LEVELS = ["clocking", "tx_slice", "strobe_tx", "rx_slice", "strobe_rx", "calibration"]

FORBIDDEN = {
    "a": "XSPICE device",
    "b": "behavioural source",
    "e": "controlled source",
    "f": "controlled source",
    "g": "controlled source",
    "h": "controlled source",
    "i": "ideal current source",
    "k": "coupled inductor",
    "l": "inductor",
    "o": "transmission line",
    "p": "transmission line",
    "r": "ideal resistor (use a kit resistor)",
    "s": "switch",
    "t": "transmission line",
    "u": "transmission line",
    "v": "ideal voltage source",
    "w": "switch",
    "y": "transmission line",
}
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")
ALLOWED_DOT = {".subckt", ".ends", ".end", ".pininfo"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]\s", " " + line)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def violations(text, known_subcircuits=()):
    """Every element that is not a kit device, a project subcircuit or a c_wire_* load."""
    found = []
    defined = set(name.lower() for name in known_subcircuits)
    lines = logical_lines(text)
    for line in lines:
        if line.lower().startswith(".subckt"):
            defined.add(line.split()[1].lower())
    depth = 0
    subcircuits = 0
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head.startswith("."):
            if head == ".subckt":
                depth += 1
                subcircuits += 1
            elif head == ".ends":
                depth -= 1
            elif head not in ALLOWED_DOT:
                found.append(f"{words[0]}: control or model line inside the IP")
            continue
        if depth != 1:
            found.append(f"{words[0]}: element outside a subcircuit")
            continue
        kind = head[0]
        if kind in FORBIDDEN:
            found.append(f"{words[0]}: {FORBIDDEN[kind]}")
        elif kind == "c":
            if not head.startswith("c_wire_"):
                found.append(f"{words[0]}: plain capacitor that is not an estimated wire load (c_wire_*)")
        elif kind == "x":
            model = next((word for word in reversed(words[1:]) if "=" not in word), "")
            if not (KIT_DEVICE.match(model) or model.lower() in defined):
                found.append(f"{words[0]}: unknown subcircuit {model}")
        elif kind in ("m", "d", "q", "j", "z", "n"):
            found.append(f"{words[0]}: device outside the kit's subcircuits")
        else:
            found.append(f"{words[0]}: unknown element")
    if depth != 0:
        found.append("unbalanced .subckt / .ends")
    if subcircuits == 0:
        found.append("no subcircuit in the netlist")
    return found


def ip_files(root):
    root = Path(root)
    return ([root / "build" / "netlist" / f"{cell}.spice" for cell in LEAF_CELLS]
            + [root / "spice" / f"{level}.spice" for level in LEVELS])
