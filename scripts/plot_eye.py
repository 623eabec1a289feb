"""Draws the transistor lane's eye at the slicer input, on the selected speculative branch, from a lane run folder."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the lane bench's run folder (holds lane_waves.npz and eye.json)")
    parser.add_argument("out")
    args = parser.parse_args()
    folder = Path(args.run)
    waves = np.load(folder / "lane_waves.npz")
    eye = json.loads((folder / "eye.json").read_text())
    time = waves["time"]
    y = waves["v(xlane.sum_p)"] - waves["v(xlane.sum_n)"]
    ui, h1 = eye["ui"], eye["h1"]
    phase = np.linspace(0, 2 * ui, 200)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    for index, (bit, previous) in enumerate(zip(eye["bits"], eye["previous"])):
        start = eye["t_first"] + (index - 0.5) * ui
        if start + 2 * ui > time[-1]:
            break
        threshold = h1 if previous else -h1
        trace = np.interp(start + phase, time, y) - threshold
        axes.plot((phase - ui / 2) / ui, trace * 1e3, color="tab:blue" if bit else "tab:red", lw=0.4, alpha=0.5)
    axes.axhline(0, color="k", lw=0.5)
    axes.axvline(0.5, color="k", lw=0.5, ls=":")
    axes.set_xlabel("time in the UI (model's sampling instant at 0.5)")
    axes.set_ylabel("y - selected threshold (mV)")
    axes.set_title(f"slicer input, transistor lane, {eye['corner']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
