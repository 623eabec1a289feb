"""Writes the data sources of the dfe_select_dr10 deck (--deck) and judges its run at ss_125C_1v71."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dfe_select_timing import crossings, prbs7, value  # noqa: E402

UI = 625e-12
FIRST_EDGE = 6.8835e-9  # clk0 rising at ss_125C_1v71 with coarse 0, fine_even 0, fine_odd 31 (strobe_rx alone)
APERTURE = 60e-12       # slicer sampling point after its clock edge, assumed for centring the data
BITS = 48
FIRST = 6
MAIN = 0.030            # cursor at the slicer input, V
POST = 0.048            # first post-cursor, equal to the h1 threshold
EDGE = 60e-12
SETUP = 113.1e-12       # retime flop setup, dfe_select_timing at ss_125C_1v71


def bits():
    return prbs7(BITS, state=0x35)


def deck_sources():
    data = bits()
    level = MAIN * (2 * data - 1) + POST * (2 * np.roll(data, 1) - 1)
    level[0] = MAIN * (2 * data[0] - 1)
    starts = FIRST_EDGE + APERTURE + (np.arange(BITS) - 0.5) * UI - EDGE / 2
    lines = []
    for name, sign in [("vdp", 1), ("vdn", -1)]:
        points = [f"0 {0.45 + sign * level[0] / 2:.4f}"]
        for start, old, new in zip(starts[1:], level[:-1], level[1:]):
            if old != new:
                points.append(f"{start * 1e12:.0f}p {0.45 + sign * old / 2:.4f} "
                              f"{(start + EDGE) * 1e12:.0f}p {0.45 + sign * new / 2:.4f}")
        lines.append(f"{name} {name[1:]}_src vss pwl(" + "\n+ ".join(points) + ")")
    return "\n".join(lines)


def judge(path):
    table = np.loadtxt(path, skiprows=1)
    names = path.read_text().split("\n", 1)[0].split()
    waves = {name.lower(): table[:, index] for index, name in enumerate(names)}
    time = waves["time"]
    half = float(np.max(waves["v(vdd)"])) / 2
    data = bits()
    rises = {0: crossings(time, waves["v(clk0)"], half, 1), 1: crossings(time, waves["v(clk180)"], half, 1)}
    falls = {0: crossings(time, waves["v(clk0)"], half, -1), 1: crossings(time, waves["v(clk180)"], half, -1)}
    selected = {0: "v(xsel.even_sel_n)", 1: "v(xsel.odd_sel_n)"}
    retimed = {0: "v(d_even)", 1: "v(d_odd)"}
    errors = 0
    slack, valid, arrival, full_delay = [], [], [], []

    def after(edges, moment):
        return edges[np.searchsorted(edges, moment)]

    edges = {}
    for bit in range(FIRST, BITS - 2):
        phase = bit % 2
        edge = after(rises[phase], FIRST_EDGE + bit * UI - 200e-12)
        edges[bit] = edge
        fall = after(falls[phase], edge)
        for branch in (("v(ep)", "v(em)"), ("v(op)", "v(om)"))[phase]:
            moves = crossings(time, waves[branch], half)
            moves = moves[(moves > edge) & (moves < edge + 2 * UI)]
            if len(moves):
                arrival.append(moves[-1] - edge)
        moves = crossings(time, waves[selected[phase]], half)
        moves = moves[(moves > edge) & (moves < edge + 2 * UI + 50e-12)]
        if len(moves):
            valid.append(moves[-1] - edge)
            slack.append(fall - moves[-1] - SETUP)
        if value(time, waves[retimed[phase]], edge + 2 * UI + 150e-12, half) != data[bit]:
            errors += 1
        if phase == 0 and value(time, waves["v(err_r)"], edge + 2 * UI + 150e-12, half) != data[bit - 1]:
            errors += 1

    # d_full against the retimed decisions, half a UI after its own transition
    fulls = crossings(time, waves["v(d_full)"], half)
    for bit in range(FIRST, BITS - 2):
        if data[bit] != data[bit - 1]:
            moves = fulls[(fulls > edges[bit] + UI - 100e-12) & (fulls < edges[bit] + 2 * UI)]
            if len(moves):
                full_delay.append(moves[0] - edges[bit])
    delay = np.median(full_delay)
    full_errors = 0
    for bit in range(FIRST + 1, BITS - 3):
        sample = edges[bit] + delay + UI / 2
        decided = value(time, waves[retimed[bit % 2]], edges[bit] + 2 * UI + 150e-12, half)
        if value(time, waves["v(d_full)"], sample, half) != decided:
            full_errors += 1
        if value(time, waves["v(d_full_b)"], sample, half) != 1 - decided:
            full_errors += 1
    print(f"phase_skew_ps = {(np.median([after(rises[1], edges[bit]) - edges[bit] for bit in range(FIRST, BITS - 2, 2)]) - UI) * 1e12:.1f}")
    print(f"slicer_arrival_ps = {np.max(arrival) * 1e12:.1f}")
    print(f"d_valid_ps = {np.max(valid) * 1e12:.1f}")
    print(f"setup_slack_ps = {np.min(slack) * 1e12:.1f}")
    print(f"d_full_delay_max_ps = {np.max(full_delay) * 1e12:.1f}")
    print(f"decision_errors = {errors}")
    print(f"d_full_mismatches = {full_errors}")


if __name__ == "__main__":
    if "--deck" in sys.argv:
        print(deck_sources())
    else:
        judge(Path(os.environ.get("SIGNOFF_DIR", ".")) / "dfe_select_dr10.txt")
