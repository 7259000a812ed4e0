import os
import re
import subprocess
from pathlib import Path

from murva import cores

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ROOT / "spice"
ERROR = re.compile(r"(?im)^(?:.*\berror\b.*|.*timestep too small.*|.*singular matrix.*|.*no convergence.*|.*simulation(?:s)? (?:aborted|interrupted).*)$")
IGNORED_ERROR = re.compile(r"(?i)warning|errors? *= *0|no error")


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner's header and cell netlist, from sign-off's environment."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    for path in (header, netlist):
        if not Path(path).exists():
            raise SimulationError(f"{path} does not exist")
    return {
        "header": header,
        "netlist": netlist,
        "name": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddq": float(os.environ.get("SIGNOFF_VDDQ", os.environ["SIGNOFF_VDD"])),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
        "folder": Path(os.environ.get("SIGNOFF_DIR", ".")),
    }


def preamble(setup, levels=()):
    lines = [f".include {setup['header']}", f".include {setup['netlist']}"]
    lines += [f".include {LEVELS / (level + '.spice')}" for level in levels]
    return "\n".join(lines)


def run(title, body, folder, name, setup, levels=(), control="", priority=None):
    """Write and run one deck; raise with the log's first error on any failure."""
    text = f"{body}\n.control\nset num_threads=1\n{control}\nquit\n.endc\n.end\n"
    return run_deck(title, text, folder, name, setup, levels, priority)


def project_deck(path):
    """A project bench deck without its title and its includes of cell netlists and levels."""
    path = Path(path)
    lines = path.read_text().splitlines()[1:]
    kept = [line for line in lines if not re.match(r"(?i)\s*\.include\s+\S*(build/netlist|spice)/", line)]
    # bench includes are relative to the deck, and the deck runs from its own folder
    kept = [re.sub(r"(?i)^(\s*\.include\s+)(?!/)(\S+)", lambda match: f"{match[1]}{(path.parent / match[2]).resolve()}", line)
            for line in kept]
    levels = [match[1] for line in lines if (match := re.match(r"(?i)\s*\.include\s+\S*spice/(\w+)\.spice", line))]
    return "\n".join(kept), levels


def run_deck(title, text, folder, name, setup, levels=(), priority=None):
    """Run a deck that carries its own control block, on a core of the pool where there is one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"{title}\n{preamble(setup, levels)}\n{text}\n")
    with cores.held(priority=priority) as hold:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder, env=os.environ | hold,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += result.stdout
    errors = [line for line in ERROR.findall(text) if not IGNORED_ERROR.search(line)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed: {first.strip()} (see {log})")
    return text


def figures(text):
    """Lines 'name = number' that a deck echoed."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        found[name] = float(value)
    return found
