import argparse
import math
from pathlib import Path

import numpy as np

from murva import model
from murva.model import UI


def plot(params, output, title):
    """Statistical eye of the worst slicer at its trained point, with the 1e-12 contour."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    link = model.Link(params, params.pulse_code)
    trained = model.train(link)
    margins = np.array([[link.margin(dq, edge, trained.vref[dq, edge], trained.code, trained.polarity)
                         for edge in range(model.EDGES)] for dq in range(model.DQ)])
    dq, edge = np.unravel_index(np.argmin(margins[:, :, 0]), margins.shape[:2])
    phase = link.sampling_phase(dq, edge, trained.code, trained.polarity) % UI
    depth = link.threshold_depth(dq, edge, trained.vref[dq, edge])

    # the slicer's own view: its offset moves the threshold, its skew the phase
    phases = np.linspace(0, UI, 257)
    depths = np.linspace(0, min(params.vddq / 2, 0.45), 361)
    grid = link.log_rate(phases[:, None], depths[None, :]).T

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=80)
    shade = axes.contourf(phases / UI, depths * 1e3, np.maximum(grid, -16), levels=np.arange(-16, 0.5, 1),
                          cmap="viridis_r")
    axes.contour(phases / UI, depths * 1e3, grid, levels=[math.log10(model.TARGET_RATE)], colors="white",
                 linewidths=1.2)
    axes.plot([phase / UI], [depth * 1e3], marker="+", color="red", markersize=10, mew=2)
    ui, volts = margins[dq, edge]
    axes.set_title(f"{title}\nDQ{dq} {'fall' if edge else 'rise'} slicer: {ui:.3f} UI, {volts * 1e3:.0f} mV "
                   "at 1e-12 (estimate)", fontsize=8)
    axes.set_xlabel("sampling phase after the far-pad bit boundary (UI)", fontsize=8)
    axes.set_ylabel("threshold below VDDQ (mV)", fontsize=8)
    axes.invert_yaxis()
    axes.tick_params(labelsize=7)
    bar = figure.colorbar(shade, ax=axes)
    bar.set_label("log10 error rate", fontsize=7)
    bar.ax.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main():
    # doc/margin_slow.png comes from the stated slow figures, which the model bench made at slow
    # (signoff sim signoff/murva.toml model --corner slow); 10 ps rms jitter, 2 mV rms noise.
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="params.json of a model bench run; default: the stated figures")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--output", default="doc/margin_slow.png")
    arguments = parser.parse_args()
    params = model.Params.from_json(arguments.params) if arguments.params else model.stated(arguments.corner)
    plot(params, Path(arguments.output), f"MURVA model, {params.corner} corner, 10 ps rms jitter, 2 mV rms noise")


if __name__ == "__main__":
    main()
