import argparse
import math
import sys
from pathlib import Path

import numpy as np

from murva import model, scan_map


def model_grid(scan):
    """log10 of the stated model's error rate at the scan's points, same slicer and polarity."""
    meta = scan.meta
    if "drive_code" not in meta:
        raise scan_map.ScanMapError("the scan names no drive code, so the model's map can't be rebuilt")
    link = model.Link(model.stated(meta["corner"]), meta["drive_code"])
    maps = link.error_map(meta["dq"], scan_map.EDGES.index(meta["edge"]))
    rates = scan_map.grid_rates(maps[meta["polarity"]], meta["delay_codes"], meta["vref_codes"])
    return np.log10(np.maximum(rates, 1e-300))


def plot(scan, model_log_rate, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    meta = scan.meta
    measured = scan.log_rate()
    floor = math.log10(0.5 / meta["bits_per_point"])
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=80)
    shade = axes.pcolormesh(scan.delay_codes, scan.vref_codes, measured.T, shading="nearest", cmap="viridis",
                            vmin=floor, vmax=0, rasterized=True)
    axes.contour(scan.delay_codes, scan.vref_codes, model_log_rate.T, levels=[math.log10(scan_map.PASS_RATE)],
                 colors="white", linewidths=1.0, linestyles="solid")
    axes.plot([meta["trained_delay_code"]], [meta["trained_vref_code"]], marker="+", color="red", markersize=10,
              mew=2)
    axes.set_title(f"Margin scan, {meta['corner']} model, DQ{meta['dq']} {meta['edge']} slicer, polarity "
                   f"{meta['polarity']}\n{meta['bits_per_point']} bits a point; white: model 1e-12 contour",
                   fontsize=8)
    axes.set_xlabel("strobe delay code", fontsize=8)
    axes.set_ylabel("Vref code", fontsize=8)
    axes.tick_params(labelsize=7)
    bar = figure.colorbar(shade, ax=axes)
    bar.set_label("log10 errors / bits (no error at the floor)", fontsize=7)
    bar.ax.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Margin scan map of a logic bench run against the stated model.")
    parser.add_argument("run", help="folder holding margin_scan.csv and margin_scan.json")
    parser.add_argument("--output", default="doc/margin_scan_slow.png")
    arguments = parser.parse_args()
    scan = scan_map.read(arguments.run)
    plot(scan, model_grid(scan), Path(arguments.output))
    size = Path(arguments.output).stat().st_size
    print(f"{arguments.output}: {size} bytes")
    return 0 if size < 100_000 else 1


if __name__ == "__main__":
    sys.exit(main())
