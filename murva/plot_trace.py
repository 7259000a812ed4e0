import argparse
from pathlib import Path

import numpy as np

from murva import plant


def series(rows):
    """Time in us and each code as arrays, from the rows of a training trace."""
    time = np.array([row["time_ns"] for row in rows]) / 1e3
    codes = {name: np.array([row[name] for row in rows]) for name in plant.TraceWriter.COLUMNS[1:]}
    return time, codes


def plot(rows, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, codes = series(rows)
    figure, (delay_axes, vref_axes) = plt.subplots(2, 1, figsize=(7, 4.2), dpi=80, sharex=True)

    # STROBE AND DRIVE
    delay_axes.step(time, codes["delay_code"] + 336 * codes["polarity"], where="post", color="tab:blue",
                    linewidth=0.8, label="strobe delay code\n(+336 at polarity 1)")
    delay_axes.step(time, codes["drive_code"], where="post", color="tab:red", linewidth=1.2, label="drive code")
    delay_axes.set_ylabel("code", fontsize=8)
    delay_axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))

    # VREF
    for dq in range(8):
        vref_axes.step(time, codes[f"vref_rise_{dq}"], where="post", linewidth=0.7, color="tab:green", alpha=0.7)
        vref_axes.step(time, codes[f"vref_fall_{dq}"], where="post", linewidth=0.7, color="tab:purple", alpha=0.7)
    vref_axes.plot([], [], color="tab:green", label="rise slicers")
    vref_axes.plot([], [], color="tab:purple", label="fall slicers")
    vref_axes.set_ylabel("Vref code", fontsize=8)
    vref_axes.set_xlabel("time after reset (us)", fontsize=8)
    vref_axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))

    for axes in (delay_axes, vref_axes):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    delay_axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace", help="trace.csv of the logic bench's good_tt case")
    parser.add_argument("--output", default="doc/training_trace.png")
    parser.add_argument("--title", default="MURVA byte, calibration and training on the tt model")
    arguments = parser.parse_args()
    plot(plant.read_trace(arguments.trace), Path(arguments.output), arguments.title)


if __name__ == "__main__":
    main()
