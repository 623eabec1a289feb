"""Writes the sources of the demux_function deck (--deck) and judges the words of each run."""

import os
import sys
from pathlib import Path

import numpy as np

UI = 625e-12
START = 2e-9
BITS = 96
SLICER = 300e-12
EDGE = 40e-12
SETTLE = 4              # words left out while the dividers and the pipeline fill


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def streams():
    data = prbs7(BITS)
    error = np.random.default_rng(5).integers(0, 2, BITS // 2)
    return {"even": data[0::2], "odd": data[1::2], "err": error}


# DECK SOURCES
def pwl(name, node, times, levels):
    points = [f"0 {{vdd*{levels[0]}}}"]
    for time, old, new in zip(times, levels[:-1], levels[1:]):
        if old != new:
            points.append(f"{time * 1e12:.0f}p {{vdd*{old}}} {(time + EDGE) * 1e12:.0f}p {{vdd*{new}}}")
    return f"{name} {node} vss pwl(" + "\n+ ".join(points) + ")"


def deck_sources():
    lines = []
    for phase, name in enumerate(["even", "odd", "err"]):
        bits = streams()[name]
        times = START + (2 * np.arange(len(bits)) + (phase == 1)) * UI + SLICER - EDGE / 2
        lines.append(pwl(f"v{name}", f"{name}_src", times, np.r_[bits[0], bits]))
    return "\n".join(lines)


# JUDGING
def crossings(time, wave, level, direction=0):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def judge(path):
    table = np.loadtxt(path, skiprows=1)
    names = path.read_text().split("\n", 1)[0].split()
    waves = {name.lower(): table[:, index] for index, name in enumerate(names)}
    time = waves["time"]
    half = float(np.max(waves["v(vdd)"])) / 2
    begin = START + 8 * SETTLE * UI
    errors = 0
    setup, hold = [], []
    samples = crossings(time, waves["v(clk200)"], half, -1)
    samples = samples[samples > begin]
    for name, node, prefix in [("even", "d_even", "qe"), ("odd", "d_odd", "qo"), ("err", "err_r", "qx")]:
        # sampling margin of the first stage: each flop's master closes when the earlier of its two local
        # clocks falls
        moves = crossings(time, waves[f"v({node})"], half)
        edges = np.sort(np.r_[crossings(time, waves[f"v(xdm_{name}.h)"], half, -1),
                              crossings(time, waves[f"v(xdm_{name}.hb)"], half, -1)])
        edges = edges[(edges > begin) & (edges < moves[-1])]
        own_setup = [edge - moves[moves < edge][-1] for edge in edges]
        own_hold = [moves[moves > edge][0] - edge for edge in edges]
        setup += own_setup
        hold += own_hold
        print(f"{name}_setup_margin_ps = {np.min(own_setup) * 1e12:.1f}")
        print(f"{name}_hold_margin_ps = {np.min(own_hold) * 1e12:.1f}")

        # words against the stream, aligned by search
        words = np.array([[int(np.interp(moment, time, waves[f"v({prefix}{bit})"]) > half) for bit in range(4)]
                          for moment in samples])
        stream = streams()[name]
        best = None
        for offset in range(len(stream) - 4 * len(words) + 1):
            expected = stream[offset:offset + 4 * len(words)].reshape(-1, 4)
            wrong = int(np.sum(words != expected))
            if best is None or wrong < best[0]:
                best = (wrong, offset)
        if best is None:
            best = (4 * len(words), -1)
        errors += best[0]
        print(f"{name}_offset = {best[1]}")
    current = float(np.mean(-waves["i(vdm)"][time > begin]))
    print(f"words = {len(samples)}")
    print(f"setup_margin_ps = {np.min(setup) * 1e12:.1f}")
    print(f"hold_margin_ps = {np.min(hold) * 1e12:.1f}")
    print(f"errors = {errors}")
    print(f"current_ma = {current * 1e3:.3f}")


if __name__ == "__main__":
    if "--deck" in sys.argv:
        print(deck_sources())
    else:
        judge(Path(os.environ.get("SIGNOFF_DIR", ".")) / "demux_function.txt")
