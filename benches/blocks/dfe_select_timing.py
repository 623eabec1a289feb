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
# The slicer outputs arrive at the slicer's own worst clock to output at 5 mV for the corner (slicer_timing),
# chosen in the deck by the supply: 295 ps at 1.71 V (the slower of the two slow corners), 225 ps at 1.8 V and
# 170 ps at 1.89 V.
ARRIVAL = "{vdd < 1.75 ? 295p : (vdd < 1.85 ? 225p : 170p)}"
LAG = 40e-12            # the clock chain is slower than the data chains by about this much
EDGE = 40e-12
OFFSETS = np.array([-10, 20, 45, 70, 100, 140, 200]) * 1e-12
REPLICA_EDGE = 6        # clk0 falling edge the setup replicas meet
FULL_FROM = 300e-12     # d_full carries a bit from this long after its sampling edge, for one UI
LATE = 100e-12          # a selected node that moves this soon after its retime edge still counts for that bit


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
def pwl(name, node, times, levels, shift=""):
    points = [f"0 {{vdd*{levels[0]}}}"]
    for time, old, new in zip(times, levels[:-1], levels[1:]):
        if old != new:
            points.append(f"{{{time * 1e12:.0f}p{shift}}} {{vdd*{old}}} {{{(time + EDGE) * 1e12:.0f}p{shift}}} {{vdd*{new}}}")
    return f"{name} {node} vss pwl(" + "\n+ ".join(points) + ")"


def deck_sources():
    data, plus, minus, error, decision = pattern()
    lines = ["* SLICER OUTPUTS", "* Each source is inverted twice, like the clocks, so its edges reach the select at "
             "the arrival time after the clock edge.", f".param arrival = {ARRIVAL}"]
    for phase, (pname, mname) in enumerate([("ep", "em"), ("op", "om")]):
        index = np.arange(phase, BITS, 2)
        times = START + index * UI + LAG - EDGE / 2
        for name, bits in [(pname, plus), (mname, minus)]:
            lines.append(pwl(f"v{name}", f"{name}_src", times, np.r_[bits[index[0]], bits[index]], "+arrival"))
    index = np.arange(0, BITS, 2)
    times = START + index * UI + LAG - EDGE / 2
    lines.append(pwl("verr", "err_src", times, np.r_[error[0], error[index]], "+arrival"))

    lines += ["", "* SETUP REPLICAS"]
    fall = START + (2 * REPLICA_EDGE + 1) * UI
    for polarity in (0, 1):
        for number, offset in enumerate(OFFSETS):
            node = f"r{polarity}_{number}"
            lines.append(pwl(f"v{node}", f"{node}_src", [fall - offset - EDGE / 2], [1 - polarity, polarity]))
            lines.append(f"xd{node}a {node}_src {node}_i vdd_tb vss tb_drive")
            lines.append(f"xd{node}b {node}_i {node}_j vdd_tb vss tb_drive")
            lines.append(f"xt{node} {node}_j {node}_d vdd_tb vss vdd_tb vss dfe_select_tg")
            lines.append(f"xf{node} {node}_d clk_rep {node}_q {node}_qn {node}_mb vdd_tb vss dfe_select_dffn")
            lines.append(f"xl{node} {node}_mb {node}_ml vdd_tb vss dfe_select_inv2 $ the odd select's load on the even master")
            lines.append(f"xk{node} {node}_mb {node}_mk vdd_tb vss dfe_select_inv")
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


def setup_time(offsets, delays):
    """Data to clock offset at which the clock to output has grown by 10 % over its value at the largest offset,
    interpolated between the replicas on either side; inf where even the largest offset is too short."""
    order = np.argsort(offsets)
    offsets, delays = np.asarray(offsets, float)[order], np.asarray(delays, float)[order]
    limit = 1.1 * delays[-1]
    good = delays <= limit
    if good.all():
        return offsets[0]
    first = len(good) - np.argmin(good[::-1])
    if first >= len(good):
        return np.inf
    low, high = first - 1, first
    if not np.isfinite(delays[low]):
        return offsets[high]
    share = (limit - delays[high]) / (delays[low] - delays[high])
    return offsets[high] - share * (offsets[high] - offsets[low])


def transitions(edges, moves, decisions):
    """d_full's delays from each bit's sampling edge, split by direction, and the count of windows with a
    transition too many or too few. decisions holds the bit before the first edge, then one bit per edge;
    bit k's window runs from FULL_FROM after its edge for one UI."""
    rise, fall, glitches = [], [], 0
    moves = np.asarray(moves)
    for edge, old, new in zip(edges, decisions[:-1], decisions[1:]):
        inside = moves[(moves > edge + FULL_FROM) & (moves < edge + FULL_FROM + UI)]
        changed = int(new != old)
        glitches += abs(len(inside) - changed)
        if changed and len(inside):
            (rise if new else fall).append(inside[0] - edge)
    return rise, fall, glitches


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
        setups.append(setup_time(offsets, delays))
    setup = max(setups)

    # selected decision and retime
    errors = 0
    valid, slack, arrival = [], [], []
    selected = {0: "v(xdut.even_sel)", 1: "v(xdut.odd_sel)"}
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
        moves = moves[(moves > edge) & (moves < fall + LATE)]
        if len(moves):
            valid.append(moves[-1] - edge)
            slack.append(fall - moves[-1] - setup)
        if value(time, waves[selected[phase]], fall, half) != decision[bit]:
            errors += 1
        sample = edge + 2 * UI + 150e-12
        if value(time, waves[retimed[phase]], sample, half) != decision[bit]:
            errors += 1
        if phase == 0 and value(time, waves["v(err_r)"], sample, half) != error[bit]:
            errors += 1

    # full-rate stream: one transition in each bit's window where the decision changes, and none elsewhere
    fulls = crossings(time, waves["v(d_full)"], half)
    complements = crossings(time, waves["v(d_full_b)"], half)
    begin = START + FIRST * UI + 2 * UI
    end = START + (BITS - 2) * UI
    fulls_in = fulls[(fulls > begin) & (fulls < end)]
    edges = [after(rises[bit % 2], START + bit * UI - 150e-12) for bit in range(FIRST, BITS - 2)]
    full_rise, full_fall, glitches = transitions(edges, fulls, decision[FIRST - 1:BITS - 2])
    full_delay = full_rise + full_fall

    # Each bit is read where every bit's window overlaps its neighbour's least, between the latest
    # transition into it and the earliest transition out of it.
    middle = (np.max(full_delay) + UI + np.min(full_delay)) / 2
    for bit in range(FIRST, BITS - 3):
        edge = after(rises[bit % 2], START + bit * UI - 150e-12)
        sample = edge + middle
        if value(time, waves["v(d_full)"], sample, half) != decision[bit]:
            errors += 1
        if value(time, waves["v(d_full_b)"], sample, half) != 1 - decision[bit]:
            errors += 1
    errors += glitches
    skew = [np.min(np.abs(complements - moment)) for moment in fulls_in]

    current = float(np.mean(-waves["i(vdut)"][(time > begin) & (time < end)]))
    print(f"setup_ps = {setup * 1e12:.1f}")
    print(f"slicer_arrival_ps = {np.max(arrival) * 1e12:.1f}")
    print(f"d_valid_ps = {np.max(valid) * 1e12:.1f}")
    print(f"setup_slack_ps = {np.min(slack) * 1e12:.1f}")
    print(f"d_full_delay_min_ps = {np.min(full_delay) * 1e12:.1f}")
    print(f"d_full_delay_max_ps = {np.max(full_delay) * 1e12:.1f}")
    print(f"d_full_rise_ps = {np.max(full_rise) * 1e12:.1f}")
    print(f"d_full_fall_ps = {np.max(full_fall) * 1e12:.1f}")
    print(f"d_full_skew_ps = {np.max(skew) * 1e12:.1f}")
    print(f"glitches = {glitches}")
    print(f"errors = {errors}")
    print(f"select_current_ma = {current * 1e3:.3f}")


if __name__ == "__main__":
    if "--deck" in sys.argv:
        print(deck_sources())
    else:
        judge(Path(os.environ.get("SIGNOFF_DIR", ".")) / "dfe_select_timing.txt")
