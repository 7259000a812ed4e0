import fcntl
import hashlib
import os
import pickle
import tomllib
from pathlib import Path

from murva import ngspice

# The lane, the model and the strobe bench at one corner need some of the same runs. Where
# MURVA_SHARED_BLOCKS names a folder, the first bench to start a run keeps its result there under
# a key of every input of the run, and the others wait for it and read it. A patched cell, deck
# or script gives a new key, so a fault's rerun makes its own runs.
SHARED = "MURVA_SHARED_BLOCKS"
INPUTS = ("murva/*.py", "spice/*.spice", "benches/swing.sp", "benches/include/*.spice",
          "build/channel/channel.spice")


def bench_cells(bench, root=ngspice.ROOT):
    """The cells that a bench of signoff/murva.toml simulates, which a shared run's key covers."""
    config = tomllib.loads((Path(root) / "signoff" / "murva.toml").read_text())
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            if not entry.get("cell"):
                raise ValueError(f"bench {bench} lists no cells in signoff/murva.toml")
            return tuple(entry["cell"])
    raise ValueError(f"signoff/murva.toml has no bench {bench}")


def netlist_parts(text):
    """The netlist's subcircuits by name and its other lines, comments left out."""
    subcircuits, other, name, body = {}, [], None, []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        if name is None and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ValueError(f"a .subckt line without a name: {stripped!r}")
            name, body = words[1].lower(), [stripped]
        elif name is not None:
            body.append(stripped)
            if words[0].lower() == ".ends":
                subcircuits.setdefault(name, []).append("\n".join(body))
                name = None
        else:
            other.append(stripped)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return {cell: "\n".join(texts) for cell, texts in subcircuits.items()}, other


def key(setup, label, cells, root=ngspice.ROOT):
    """A digest of the run's name, the corner, its header, the named cells' netlists and every
    script and deck that the runs read."""
    digest = hashlib.sha256()

    def add(part, text):
        digest.update(f"{part}\0{len(text)}\0".encode())
        digest.update(text.encode())

    add("run", label)
    add("corner", f"{setup['name']} {setup['vdd']!r} {setup['vddq']!r} {setup.get('temp')!r}")
    header = [line.strip() for line in Path(setup["header"]).read_text().splitlines()]
    add("header", "\n".join(line for line in header if line and not line.startswith("*")))
    subcircuits, other = netlist_parts(Path(setup["netlist"]).read_text())
    missing = sorted(set(cells) - set(subcircuits))
    if missing:
        raise ValueError(f"{setup['netlist']} holds no subcircuit {', '.join(missing)}")
    for cell in sorted(cells):
        add(f"cell {cell}", subcircuits[cell])
    add("netlist", "\n".join(other))
    for pattern in INPUTS:
        files = sorted(Path(root).glob(pattern))
        if not files:
            raise ValueError(f"no file matches {pattern} under {root}")
        for path in files:
            add(str(path.relative_to(root)), path.read_text(errors="replace"))
    return digest.hexdigest()


def run(setup, label, cells, make):
    """make(), or the result that another bench at this corner made with the same inputs.

    The second value is None where this bench made the runs, and otherwise the file it read.
    """
    store = os.environ.get(SHARED)
    if not store:
        return make(), None
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    name = f"{label}_{setup['name'] or 'corner'}_{key(setup, label, cells)[:20]}"
    kept = store / f"{name}.pickle"
    with open(store / f"{name}.lock", "w") as lock:
        # the other benches wait here, holding no core, while the first makes the runs
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.exists():
            return pickle.loads(kept.read_bytes()), kept
        result = make()
        partial = kept.with_suffix(".partial")
        partial.write_bytes(pickle.dumps(result))
        partial.replace(kept)
        return result, None
