"""Writes the data sources of the dfe_select_dr10 deck (--deck) and judges its run at ss_125C_1v71."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dfe_select_timing import LATE, crossings, prbs7, transitions, value  # noqa: E402

UI = 625e-12
DATA_EDGE = 12e-9       # clk0 edge that bit 0 is laid against, before the deck adds its measured delay
APERTURE = 90e-12       # slicer sampling point after its clock edge (slicer_timing, ss_125C_1v71)
BITS = 48
FIRST = 6
MAIN = 0.030            # cursor at the slicer input, V
POST = 0.048            # first post-cursor, equal to the h1 threshold
EDGE = 60e-12
SETUP = 140e-12         # retime flop setup, dfe_select_timing at ss_125C_1v71


def bits():
    return prbs7(BITS, state=0x35)


def deck_sources():
    data = bits()
    level = MAIN * (2 * data - 1) + POST * (2 * np.roll(data, 1) - 1)
    level[0] = MAIN * (2 * data[0] - 1)
    starts = DATA_EDGE + APERTURE + (np.arange(BITS) - 0.5) * UI - EDGE / 2
    lines = []
    for name, sign in [("vdp", 1), ("vdn", -1)]:
        points = [f"0 {0.45 + sign * level[0] / 2:.4f}"]
        for start, old, new in zip(starts[1:], level[:-1], level[1:]):
            if old != new:
                points.append(f"{{{start * 1e12:.0f}p+dly}} {0.45 + sign * old / 2:.4f} "
                              f"{{{(start + EDGE) * 1e12:.0f}p+dly}} {0.45 + sign * new / 2:.4f}")
        lines.append(f"{name} {name[1:]}_src vss pwl(" + "\n+ ".join(points) + ")")
    return "\n".join(lines)


def judge(path):
    table = np.loadtxt(path, skiprows=1)
    names = path.read_text().split("\n", 1)[0].split()
    waves = {name.lower(): table[:, index] for index, name in enumerate(names)}
    time = waves["time"]
    half = float(np.max(waves["v(vdd)"])) / 2
    first_edge = DATA_EDGE + float(waves["v(dly)"][-1])
    data = bits()
    rises = {0: crossings(time, waves["v(clk0)"], half, 1), 1: crossings(time, waves["v(clk180)"], half, 1)}
    falls = {0: crossings(time, waves["v(clk0)"], half, -1), 1: crossings(time, waves["v(clk180)"], half, -1)}
    selected = {0: "v(xsel.even_sel)", 1: "v(xsel.odd_sel)"}
    retimed = {0: "v(d_even)", 1: "v(d_odd)"}
    errors = 0
    slack, valid, arrival = [], [], []

    def after(edges, moment):
        return edges[np.searchsorted(edges, moment)]

    edges = {}
    for bit in range(FIRST, BITS - 2):
        phase = bit % 2
        edge = after(rises[phase], first_edge + bit * UI - 200e-12)
        edges[bit] = edge
        fall = after(falls[phase], edge)
        for branch in (("v(ep)", "v(em)"), ("v(op)", "v(om)"))[phase]:
            moves = crossings(time, waves[branch], half)
            moves = moves[(moves > edge) & (moves < edge + 2 * UI)]
            if len(moves):
                arrival.append(moves[-1] - edge)
        moves = crossings(time, waves[selected[phase]], half)
        moves = moves[(moves > edge) & (moves < fall + LATE)]
        if len(moves):
            valid.append(moves[-1] - edge)
            slack.append(fall - moves[-1] - SETUP)
        if value(time, waves[retimed[phase]], edge + 2 * UI + 150e-12, half) != data[bit]:
            errors += 1
        if phase == 0 and value(time, waves["v(err_r)"], edge + 2 * UI + 150e-12, half) != data[bit - 1]:
            errors += 1

    # d_full: one transition in each bit's window where the data change, then its value against the retimed
    # decisions where the windows overlap least
    fulls = crossings(time, waves["v(d_full)"], half)
    full_rise, full_fall, glitches = transitions([edges[bit] for bit in range(FIRST, BITS - 2)], fulls,
                                                 data[FIRST - 1:BITS - 2])
    full_delay = full_rise + full_fall
    middle = (np.max(full_delay) + UI + np.min(full_delay)) / 2
    full_errors = 0
    for bit in range(FIRST + 1, BITS - 3):
        sample = edges[bit] + middle
        decided = value(time, waves[retimed[bit % 2]], edges[bit] + 2 * UI + 150e-12, half)
        if value(time, waves["v(d_full)"], sample, half) != decided:
            full_errors += 1
        if value(time, waves["v(d_full_b)"], sample, half) != 1 - decided:
            full_errors += 1
    print(f"phase_skew_ps = {(np.median([after(rises[1], edges[bit]) - edges[bit] for bit in range(FIRST, BITS - 2, 2)]) - UI) * 1e12:.1f}")
    print(f"slicer_arrival_ps = {np.max(arrival) * 1e12:.1f}")
    print(f"d_valid_ps = {np.max(valid) * 1e12:.1f}")
    print(f"setup_slack_ps = {np.min(slack) * 1e12:.1f}")
    print(f"d_full_delay_min_ps = {np.min(full_delay) * 1e12:.1f}")
    print(f"d_full_delay_max_ps = {np.max(full_delay) * 1e12:.1f}")
    print(f"d_full_rise_ps = {np.max(full_rise) * 1e12:.1f}")
    print(f"d_full_fall_ps = {np.max(full_fall) * 1e12:.1f}")
    print(f"decision_errors = {errors}")
    print(f"d_full_mismatches = {full_errors + glitches}")


if __name__ == "__main__":
    if "--deck" in sys.argv:
        print(deck_sources())
    else:
        judge(Path(os.environ.get("SIGNOFF_DIR", ".")) / "dfe_select_dr10.txt")
