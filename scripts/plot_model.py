"""Draws the model's training trace and bathtub at one corner from a saved characterisation.

The characterisation (the block tables, pad edges and front-end step of lane_codes.characterise) is written
with --save from a run outside signoff, and read back with --data, so the plots need no new simulation.
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import lane_codes, lane_model  # noqa: E402
from model.ngspice import standalone  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--data", help="saved characterisation (JSON)")
    parser.add_argument("--save", help="characterise now and save to this JSON")
    parser.add_argument("--training", default="doc/figures/training_tt.png")
    parser.add_argument("--bathtub", default="doc/figures/bathtub_tt.png")
    args = parser.parse_args()
    if args.save:
        data = lane_codes.characterise(standalone(Path("build/plot_model") / args.corner, args.corner))
        Path(args.save).write_text(json.dumps(data))
    else:
        data = json.loads(Path(args.data).read_text())

    lane, _, _ = lane_codes.build(data)
    bits = lane_model.prbs(7, 127 * 8)
    strobe = lane_codes.operating_codes(lane, bits)
    run = lane_model.adapt(lane, lane_model.prbs(15, lane_codes.ADAPT_UI, 1), strobe, start=lane_codes.START, seed=1)
    trace = run["trajectory"]

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    for name in ("amp", "pole", "h1", "dlev"):
        axes.step(np.asarray(trace["ui"]) / 1e3, trace[name], where="post", label=name, lw=1)
    axes.axvline(65.536, color="k", lw=0.5, ls=":")
    axes.set_xlabel("UI (thousands)")
    axes.set_ylabel("code")
    axes.set_title(f"tail adaptation from mid-codes, model, {args.corner}", fontsize=9)
    axes.legend(fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(args.training)

    codes = dict(strobe, **run["final"])
    margin = lane_model.timing_margin(lane, bits, codes)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    for phase in ("even", "odd"):
        tub = margin[phase]
        axes.semilogy(tub["offsets"] / lane_model.UI, np.maximum(tub["ber"], 1e-30), label=phase, lw=1)
    axes.axhline(1e-12, color="k", lw=0.5, ls=":")
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling offset (UI)")
    axes.set_ylabel("estimated error rate")
    axes.set_title(f"bathtub, model, {args.corner}, 1 mV rms noise, 8 ps rms jitter", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.bathtub)
    print(f"tail_settle_ui = {run['tail_settle_ui']}")
    print(f"timing_margin_ui = {margin['width_ui']:.4g}")


if __name__ == "__main__":
    main()
