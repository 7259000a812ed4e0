import argparse
from pathlib import Path

import numpy as np

from murva import lane, measure, prbs, waveform


def plot(run_folder, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = waveform.read_wrdata(Path(run_folder) / "lane.txt", single_scale=True)
    far = waves["v(dq_far)"]
    stimulus = lane.Stimulus()
    serial = prbs.prbs7(8 * stimulus.words, seed=stimulus.seed)
    first = measure.bit_grid(far.time, far.values, lane.UI, serial, max_shift=len(serial))
    skip = 16
    last = min(len(serial), int((far.time[-1] - first) / lane.UI) - 1)
    result = measure.eye(far.time, far.values, lane.UI, first + skip * lane.UI, serial[skip:last])

    # two UI per trace, centred on the eye
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=80)
    phase = np.linspace(-lane.UI, lane.UI, 200)
    for bit in range(skip, last - 1):
        centre = first + (bit + 0.5) * lane.UI
        axes.plot(phase * 1e12, np.interp(centre + phase, far.time, far.values), color="tab:blue", lw=0.5,
                  alpha=0.4)
    axes.axhline(result.threshold_v, color="gray", lw=0.6)
    axes.set_xlabel("time from bit centre (ps)")
    axes.set_ylabel("far-end DQ pad (V)")
    axes.set_title(f"{title}: {result.height_mv:.0f} mV, {result.width_ui:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="Far-end eye of a lane run")
    parser.add_argument("run_folder", help="the lane bench's folder that holds lane.txt")
    parser.add_argument("output")
    parser.add_argument("--title", default="lane, tt, schematic")
    arguments = parser.parse_args()
    plot(arguments.run_folder, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
