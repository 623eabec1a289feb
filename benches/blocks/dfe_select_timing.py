"""Writes the sources of the dfe_select_timing deck (--deck) and judges the waveforms of each run."""

import os
import sys
from pathlib import Path

import numpy as np

UI = 625e-12
START = 2e-9            # first clk0 edge of the pulse source
BITS = 80
FORCED = 64             # cal_force0 and cal_force3 from this bit on
FIRST = 6               # bits before this one only settle the loop
SLICER = 300e-12        # slicer output valid after its sampling edge
LAG = 40e-12            # the clock chain is slower than the data chains by about this much
EDGE = 40e-12
OFFSETS = np.array([-10, 20, 45, 70, 100, 140, 200]) * 1e-12
REPLICA_EDGE = 6        # clk0 falling edge the setup replicas meet


# PATTERN
def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def pattern():
    """Data bits, the +h1 and -h1 branch outputs, error bits, and the decisions that dfe_select must give."""
    rng = np.random.default_rng(11)
    data = prbs7(BITS)
    other = rng.integers(0, 2, BITS)
    error = rng.integers(0, 2, BITS)
    plus = np.where(np.roll(data, 1) == 1, data, other)
    minus = np.where(np.roll(data, 1) == 0, data, other)

    # Both branches agree until the loop has settled from its unknown start.
    plus[:FIRST - 2] = data[:FIRST - 2]
    minus[:FIRST - 2] = data[:FIRST - 2]
    decision = data.copy()
    even = np.arange(BITS) % 2 == 0
    decision[FORCED:] = np.where(even[FORCED:], plus[FORCED:], minus[FORCED:])
    return data, plus, minus, error, decision


# DECK SOURCES
def pwl(name, node, times, levels):
    points = [f"0 {{vdd*{levels[0]}}}"]
    for time, old, new in zip(times, levels[:-1], levels[1:]):
        if old != new:
            points.append(f"{time * 1e12:.0f}p {{vdd*{old}}} {(time + EDGE) * 1e12:.0f}p {{vdd*{new}}}")
    return f"{name} {node} vss pwl(" + "\n+ ".join(points) + ")"


def deck_sources():
    data, plus, minus, error, decision = pattern()
    lines = ["* SLICER OUTPUTS", "* Each source is inverted twice, like the clocks, so its edges reach the select at "
             f"{SLICER * 1e12:.0f} ps after the clock edge."]
    for phase, (pname, mname) in enumerate([("ep", "em"), ("op", "om")]):
        index = np.arange(phase, BITS, 2)
        times = START + index * UI + SLICER + LAG - EDGE / 2
        for name, bits in [(pname, plus), (mname, minus)]:
            lines.append(pwl(f"v{name}", f"{name}_src", times, np.r_[bits[index[0]], bits[index]]))
    index = np.arange(0, BITS, 2)
    times = START + index * UI + SLICER + LAG - EDGE / 2
    lines.append(pwl("verr", "err_src", times, np.r_[error[0], error[index]]))

    lines += ["", "* SETUP REPLICAS"]
    fall = START + (2 * REPLICA_EDGE + 1) * UI
    for polarity in (0, 1):
        for number, offset in enumerate(OFFSETS):
            node = f"r{polarity}_{number}"
            lines.append(pwl(f"v{node}", f"{node}_src", [fall - offset - EDGE / 2], [1 - polarity, polarity]))
            lines.append(f"xd{node}a {node}_src {node}_i vdd_tb vss tb_drive")
            lines.append(f"xd{node}b {node}_i {node}_j vdd_tb vss tb_drive")
            lines.append(f"xt{node} {node}_j {node}_d vdd_tb vss vdd_tb vss dfe_select_tg")
            lines.append(f"xf{node} {node}_d clk_rep {node}_q {node}_qn vdd_tb vss dfe_select_dffn")
            lines.append(f"cw_{node} {node}_q vss 5f $ wire, est.")
    return "\n".join(lines)


# JUDGING
def crossings(time, wave, level, direction=0):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def value(time, wave, at, level):
    return int(np.interp(at, time, wave) > level)


def judge(path):
    table = np.loadtxt(path, skiprows=1)
    names = path.read_text().split("\n", 1)[0].split()
    waves = {name.lower(): table[:, index] for index, name in enumerate(names)}
    time = waves["time"]
    vdd = float(np.max(waves["v(vdd)"]))
    half = vdd / 2
    data, plus, minus, error, decision = pattern()

    # clock edges near each bit's ideal sampling time
    rises = {0: crossings(time, waves["v(clk0)"], half, 1), 1: crossings(time, waves["v(clk180)"], half, 1)}
    falls = {0: crossings(time, waves["v(clk0)"], half, -1), 1: crossings(time, waves["v(clk180)"], half, -1)}

    def after(edges, moment):
        return edges[np.searchsorted(edges, moment)]

    # replica setup time: 10 % push-out of clock to output
    clock = after(crossings(time, waves["v(clk_rep)"], half, -1), START + (2 * REPLICA_EDGE + 1) * UI - 200e-12)
    setups = []
    for polarity in (0, 1):
        delays, offsets = [], []
        for number in range(len(OFFSETS)):
            node = f"r{polarity}_{number}"
            moment = crossings(time, waves[f"v({node}_d)"], half)
            offsets.append(clock - moment[-1])
            out = crossings(time, waves[f"v({node}_q)"], half)
            out = out[out > clock - 50e-12]
            delays.append(out[0] - clock if len(out) else np.inf)
        order = np.argsort(offsets)
        offsets, delays = np.array(offsets)[order], np.array(delays)[order]
        limit = 1.1 * delays[-1]
        good = delays <= limit
        first = len(good) - np.argmin(good[::-1]) if not good.all() else 0
        if first == 0:
            setups.append(offsets[0])
        elif first >= len(good):
            setups.append(np.inf)
        else:
            low, high = first - 1, first
            if np.isfinite(delays[low]):
                share = (limit - delays[high]) / (delays[low] - delays[high])
                setups.append(offsets[high] - share * (offsets[high] - offsets[low]))
            else:
                setups.append(offsets[high])
    setup = max(setups)

    # selected decision and retime
    errors = 0
    valid, slack, arrival = [], [], []
    full_delay, full_times = [], []
    selected = {0: "v(xdut.even_sel_n)", 1: "v(xdut.odd_sel_n)"}
    retimed = {0: "v(d_even)", 1: "v(d_odd)"}
    branches = {0: ("v(ep)", "v(em)"), 1: ("v(op)", "v(om)")}
    for bit in range(FIRST, BITS - 2):
        phase = bit % 2
        edge = after(rises[phase], START + bit * UI - 150e-12)
        fall = after(falls[phase], edge)
        for branch in branches[phase]:
            moves = crossings(time, waves[branch], half)
            moves = moves[(moves > edge) & (moves < edge + 2 * UI)]
            if len(moves):
                arrival.append(moves[-1] - edge)
        moves = crossings(time, waves[selected[phase]], half)
        moves = moves[(moves > edge) & (moves < edge + 2 * UI + 50e-12)]
        if len(moves):
            valid.append(moves[-1] - edge)
            slack.append(fall - moves[-1] - setup)
        if value(time, waves[selected[phase]], fall, half) != 1 - decision[bit]:
            errors += 1
        sample = edge + 2 * UI + 150e-12
        if value(time, waves[retimed[phase]], sample, half) != decision[bit]:
            errors += 1
        if phase == 0 and value(time, waves["v(err_r)"], sample, half) != error[bit]:
            errors += 1

    # full-rate stream: one transition where the decision changes, no glitch
    fulls = crossings(time, waves["v(d_full)"], half)
    complements = crossings(time, waves["v(d_full_b)"], half)
    begin = START + FIRST * UI + 2 * UI
    end = START + (BITS - 2) * UI
    fulls_in = fulls[(fulls > begin) & (fulls < end)]
    for bit in range(FIRST, BITS - 2):
        edge = after(rises[bit % 2], START + bit * UI - 150e-12)
        moves = fulls[(fulls > edge + UI - 100e-12) & (fulls < edge + 2 * UI)]
        if decision[bit] != decision[bit - 1] and len(moves):
            full_delay.append(moves[0] - edge)
    delay = np.median(full_delay)
    expected = 0
    for bit in range(FIRST, BITS - 2):
        edge = after(rises[bit % 2], START + bit * UI - 150e-12)
        sample = edge + delay + UI / 2
        if begin < sample < end:
            if value(time, waves["v(d_full)"], sample, half) != decision[bit]:
                errors += 1
            if value(time, waves["v(d_full_b)"], sample, half) != 1 - decision[bit]:
                errors += 1
        if begin < edge + delay < end and decision[bit] != decision[bit - 1]:
            expected += 1
    glitches = abs(len(fulls_in) - expected)
    errors += glitches
    skew = [np.min(np.abs(complements - moment)) for moment in fulls_in]

    current = float(np.mean(-waves["i(vdut)"][(time > begin) & (time < end)]))
    print(f"setup_ps = {setup * 1e12:.1f}")
    print(f"slicer_arrival_ps = {np.max(arrival) * 1e12:.1f}")
    print(f"d_valid_ps = {np.max(valid) * 1e12:.1f}")
    print(f"setup_slack_ps = {np.min(slack) * 1e12:.1f}")
    print(f"d_full_delay_min_ps = {np.min(full_delay) * 1e12:.1f}")
    print(f"d_full_delay_max_ps = {np.max(full_delay) * 1e12:.1f}")
    print(f"d_full_skew_ps = {np.max(skew) * 1e12:.1f}")
    print(f"glitches = {glitches}")
    print(f"errors = {errors}")
    print(f"select_current_ma = {current * 1e3:.3f}")


if __name__ == "__main__":
    if "--deck" in sys.argv:
        print(deck_sources())
    else:
        judge(Path(os.environ.get("SIGNOFF_DIR", ".")) / "dfe_select_timing.txt")
