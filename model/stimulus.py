"""PRBS7 patterns and the PWL control waveforms of the bench's DRAM drivers."""

import math

UI = 625e-12
EDGE = 50e-12
PAIRS_PER_LINE = 6


# PRBS7

def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1 from a Fibonacci register that starts at seed; each step emits the new bit."""
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed!r} is not a nonzero 7-bit state")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count {count!r} is not a count")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


# PWL TEXT
# A bit 0 is a low pad, so the driver pulls down: ctl = 1. Every edge is a linear ramp centred on
# the bit boundary, so the ctl crossing sits exactly at start + n * ui.

def ctl_level(bit):
    if bit not in (0, 1) or isinstance(bit, float):
        raise ValueError(f"bit {bit!r} is neither 0 nor 1")
    return 1.0 - bit


def _check_timing(ui, start, edge):
    for name, value in (("ui", ui), ("start", start), ("edge", edge)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not a time")
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} must be positive and shorter than the UI {ui}")
    if start < edge / 2:
        raise ValueError(f"start {start} leaves no room for the first half edge")


def _pwl(levels, ui, start, edge, before):
    """levels[n] holds over UI n; before holds until the first edge."""
    points = [(0.0, before)]
    previous = before
    for index, level in enumerate(levels):
        if level != previous:
            boundary = start + index * ui
            points += [(boundary - edge / 2, previous), (boundary + edge / 2, level)]
            previous = level
    pairs = [f"{time:.9g} {value:g}" for time, value in points]
    rows = [" ".join(pairs[i:i + PAIRS_PER_LINE]) for i in range(0, len(pairs), PAIRS_PER_LINE)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def data_pwl(bits, ui=UI, start=1e-9, edge=EDGE):
    """ctl of a DQ driver; the pad idles high (driver off) before start."""
    _check_timing(ui, start, edge)
    return _pwl([ctl_level(bit) for bit in bits], ui, start, edge, before=0.0)


def strobe_pwl(count, ui=UI, start=1e-9, edge=EDGE):
    """ctl of the DQS_t and DQS_c drivers over count UI. DQS_t rises at the start of every even bit and is
    held low before start, so its first edge at start is a rising one."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"strobe length {count!r} is not a count of UI")
    _check_timing(ui, start, edge)
    true_bits = [1 - index % 2 for index in range(count)]
    true_ctl = _pwl([ctl_level(bit) for bit in true_bits], ui, start, edge, before=ctl_level(0))
    complement_ctl = _pwl([ctl_level(1 - bit) for bit in true_bits], ui, start, edge, before=ctl_level(1))
    return true_ctl, complement_ctl


# SOURCE LINES

def pwl_source(name, node, bits, ui=UI, start=1e-9, edge=EDGE):
    return f"{name} {node} 0 {data_pwl(bits, ui, start, edge)}"


def strobe_sources(true, complement, ui=UI, start=1e-9, until=None, edge=EDGE, count=None):
    """Source lines for both strobe legs; true and complement are (name, node). The strobe toggles
    from start for count UI, or up to the time until."""
    if count is None:
        if until is None:
            raise ValueError("give the strobe a count of UI or an end time")
        count = int(math.floor((until - start) / ui))
    true_ctl, complement_ctl = strobe_pwl(count, ui, start, edge)
    return [f"{true[0]} {true[1]} 0 {true_ctl}", f"{complement[0]} {complement[1]} 0 {complement_ctl}"]
