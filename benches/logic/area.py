import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = "murva_byte"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class AreaError(RuntimeError):
    pass


def script(sources, liberty, taps, stat_path):
    """A quick Yosys synthesis with the hierarchy kept, ending in a JSON area report."""
    files = " ".join(str(path) for path in sources)
    return "\n".join([
        f"read_slang --keep-hierarchy -G TAPS={taps} --top {TOP} {files}",
        f"hierarchy -top {TOP}",
        f"synth -top {TOP}",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"tee -q -o {stat_path} stat -liberty {liberty} -top {TOP} -json",
    ]) + "\n"


def module_type(name):
    """Module name without the instance path that --keep-hierarchy appends after a $."""
    return name.split("$")[0]


def summarise(stat):
    """Cells and area of each block under the top, grouped by module, and the top's own logic.

    Yosys gives each module's area with its submodules and its cell count with each submodule
    instance as one cell; the instances are the module names among its cell types.
    """
    try:
        modules = {name.lstrip("\\"): figures for name, figures in stat["modules"].items()}
        design = stat["design"]
        total_area = float(design["area"])
        total_cells = int(design["num_cells"])
        for name, figures in modules.items():
            figures["area"] = float(figures["area"])
            figures["num_cells"] = int(figures["num_cells"])
            if not isinstance(figures["num_cells_by_type"], dict):
                raise TypeError(f"cell types of {name}")
    except (KeyError, TypeError, ValueError, AttributeError) as failure:
        raise AreaError(f"the area report lacks or garbles {failure}") from None
    if total_area <= 0 or total_cells <= 0:
        raise AreaError(f"the area report gives {total_cells} cells and {total_area} um2")
    if TOP not in modules:
        raise AreaError(f"the area report holds no module {TOP}")

    def children(name):
        return {kind: count for kind, count in modules[name]["num_cells_by_type"].items() if kind in modules}

    def cells(name, depth=0):
        if depth > 32:
            raise AreaError(f"the hierarchy under {name} does not end")
        below = children(name)
        return (modules[name]["num_cells"] - sum(below.values())
                + sum(count * cells(child, depth + 1) for child, count in below.items()))

    blocks = {}
    for child, count in children(TOP).items():
        kind = module_type(child)
        instances, block_cells, area = blocks.get(kind, (0, 0, 0.0))
        blocks[kind] = (instances + count, block_cells + count * cells(child), area + count * modules[child]["area"])
    # the design's own count takes every submodule instance as a cell too
    leaf_cells = cells(TOP)
    block_cells = sum(value[1] for value in blocks.values())
    block_area = sum(value[2] for value in blocks.values())
    if leaf_cells > total_cells or block_area > total_area * (1 + 1e-9):
        raise AreaError(f"the blocks give {leaf_cells} cells and {block_area} um2 against the design's "
                        f"{total_cells} and {total_area}")
    blocks["(top)"] = (1, leaf_cells - block_cells, total_area - block_area)
    rows = sorted(((kind, count, block, area, area / total_area) for kind, (count, block, area) in blocks.items()),
                  key=lambda row: (-row[3], row[0]))
    return {"cells": leaf_cells, "area_um2": total_area,
            "sequential_area_um2": float(design.get("sequential_area", 0.0)), "blocks": rows}


def run(taps, out, rtl=ROOT / "rtl", yosys="yosys"):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AreaError("PDK_ROOT is not set")
    liberty = Path(pdk) / LIBERTY
    if not liberty.exists():
        raise AreaError(f"no Liberty at {liberty}")
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise AreaError(f"no RTL under {rtl}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    stat_path = out / "stat.json"
    if stat_path.exists():
        stat_path.unlink()
    (out / "area.ys").write_text(script(sources, liberty, taps, stat_path))
    done = subprocess.run([yosys, "-q", "-l", str(out / "yosys.log"), "-s", str(out / "area.ys")],
                          stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    if done.returncode != 0 or not stat_path.exists():
        raise AreaError(f"yosys failed ({done.returncode}), see {out / 'yosys.log'}")
    return summarise(json.loads(stat_path.read_text()))


def main():
    parser = argparse.ArgumentParser(description="Cells and area of the byte's logic per block, quick Yosys synthesis.")
    parser.add_argument("--taps", type=int, default=22)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the .sv files")
    parser.add_argument("--out", default=None, help="folder for the script, log and report")
    arguments = parser.parse_args()
    out = arguments.out or tempfile.mkdtemp(prefix="murva_area_")
    summary = run(arguments.taps, out, arguments.rtl)
    print(f"{'block':<16} {'instances':>9} {'cells':>7} {'area um2':>10} {'share':>6}")
    for kind, count, cells, area, share in summary["blocks"]:
        print(f"{kind:<16} {count:>9} {cells:>7} {area:>10.0f} {100 * share:>5.1f}%")
    print(f"cells = {summary['cells']}")
    print(f"area_um2 = {summary['area_um2']:.0f}")
    print(f"sequential_area_um2 = {summary['sequential_area_um2']:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AreaError as failure:
        print(f"area: {failure}", file=sys.stderr)
        sys.exit(1)
