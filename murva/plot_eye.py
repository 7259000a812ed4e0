import argparse
from pathlib import Path

import numpy as np

from murva import lane, measure, prbs, waveform


def draw(axes, run_folder, title):
    waves = waveform.read_wrdata(Path(run_folder) / "lane.txt", single_scale=True)
    far = waves["v(dq_far)"]
    stimulus = lane.Stimulus()
    serial = prbs.prbs7(8 * stimulus.words, seed=stimulus.seed)
    first = measure.bit_grid(far.time, far.values, lane.UI, serial, max_shift=len(serial))
    skip = lane.EYE_SKIP
    last = min(len(serial), int((far.time[-1] - first) / lane.UI) - 1)
    result = measure.eye(far.time, far.values, lane.UI, first + skip * lane.UI, serial[skip:last])

    # two UI per trace, centred on the eye
    phase = np.linspace(-lane.UI, lane.UI, 200)
    for bit in range(skip, last - 1):
        centre = first + (bit + 0.5) * lane.UI
        axes.plot(phase * 1e12, np.interp(centre + phase, far.time, far.values), color="tab:blue", lw=0.5,
                  alpha=0.4)
    axes.axhline(result.threshold_v, color="gray", lw=0.6)
    axes.set_xlabel("time from bit centre (ps)")
    axes.set_title(f"{title}: {result.height_mv:.0f} mV, {result.width_ui:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)


def plot(runs, output):
    """One panel per (run folder, title) pair.

    doc/eyes.png is made from the lane bench's folders of a whole signoff run:
    python3 -m murva.plot_eye doc/eyes.png --run build/signoff/murva/spec/lane/tt/lane "lane, tt" ...
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 3.4), dpi=60, squeeze=False)
    for axes, (folder, title) in zip(panels[0], runs):
        draw(axes, folder, title)
    panels[0][0].set_ylabel("far-end DQ pad (V)")
    figure.tight_layout()
    figure.savefig(output)

    # a 64-colour palette keeps the committed plot small
    from PIL import Image
    Image.open(output).convert("RGB").quantize(colors=64).save(output, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="Far-end eyes of lane runs")
    parser.add_argument("output")
    parser.add_argument("--run", nargs=2, action="append", metavar=("FOLDER", "TITLE"), required=True,
                        help="a lane bench folder that holds lane.txt, and its panel's title")
    arguments = parser.parse_args()
    plot(arguments.run, arguments.output)


if __name__ == "__main__":
    main()
