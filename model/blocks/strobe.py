import math

import numpy as np

UI = 625e-12
PERIOD = 2 * UI
EDGE = 80e-12
STEP = 10e-12
CODE_EDGE = 20e-12
BITS = 14

# Periods of strobe before the first code set. While the input inverter's self-bias settles, the delay moves by up
# to 2.3 ps and the clk180 skew by up to 4 ps (ss_125C_1v71), and less than 0.5 ps of that is left after these.
SETTLE = 10

# Periods a code set is held, and periods from the switch to the first clk0 rise that is read. A new coarse code
# reaches clk0 through the mux, the split, the trims and the buffers, a new fine code only through the last three.
# A fine jump of more than FINE_JUMP codes moves so much gate charge in the trims that it takes the long hold:
# fine 0 to 31 read at the short window was 13 ps off (ss_n40C_1v71).
COARSE_HOLD, COARSE_WINDOW = 3.0, 1.4
FINE_HOLD, FINE_WINDOW = 2.0, 0.42
FINE_JUMP = 16

# Clock pin loads in fF, from the pins' charge over one edge at tt_025C_1v80: three slicers at the 15 fF of the
# faster slicer, dfe_select (28 fF) and clkdiv (3 fF) on clk0, two slicers and dfe_select (16 fF) on clk180, each
# with the lane's own wire estimate. They must follow dfe_select's clock pins.
CLK0_LOAD_FF = 106
CLK180_LOAD_FF = 71

# CODE SETS
# A set is (coarse, fine_even, fine_odd). Each deck starts at all zeros and moves by less than 3/4 of a period
# from one set to the next, so its delays can be unwrapped along the sets.
SPLIT = 8
COARSE = [(0, code, code) for code in range(SPLIT)] + [(coarse, 0, 0) for coarse in range(1, 16)] + [(15, 31, 31)]
FINE = [(0, 0, 0)] + [(0, code, code) for code in range(SPLIT, 32)]
DECKS = {"strobe_coarse": COARSE, "strobe_fine": FINE}
VECTORS = ("v(pt)", "v(pc)", "v(k0)", "v(k180)", "v(xdut.sel)", "v(xdut.tap0)")


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def settings(code):
    coarse, even, odd = code
    return bits(coarse, 4) + bits(even, 5) + bits(odd, 5)


def schedule(codes):
    """([(start, window)], stop) in seconds: when each code set is applied and the earliest clk0 rise read for it,
    and the end of the last hold."""
    found = []
    start = SETTLE * PERIOD - UI / 2
    for index, code in enumerate(codes):
        before = codes[index - 1] if index else code
        long = code[0] != before[0] or max(abs(code[1] - before[1]), abs(code[2] - before[2])) > FINE_JUMP
        hold, window = (COARSE_HOLD, COARSE_WINDOW) if long else (FINE_HOLD, FINE_WINDOW)
        found.append((start, start + window * PERIOD))
        start += hold * PERIOD
    return found, start


def pad_stimulus(periods):
    """PWL text of both strobe pads at POD levels (VDDQ and 0.49 VDDQ), rising dqs_t crossings at k * PERIOD."""
    high, low, middle = "{vddq}", "{0.49*vddq}", "{0.745*vddq}"
    true = [(0.0, middle), (EDGE / 2, high)]
    for k in range(periods + 1):
        start = k * PERIOD
        true += [(start + UI - EDGE / 2, high), (start + UI + EDGE / 2, low),
                 (start + PERIOD - EDGE / 2, low), (start + PERIOD + EDGE / 2, high)]
    complement = [(time, {high: low, low: high, middle: middle}[level]) for time, level in true]

    def pwl(points):
        return "pwl(" + " ".join(f"{time * 1e12:.1f}p {level}" for time, level in points) + ")"

    return pwl(true), pwl(complement)


def code_sources(codes):
    """One PWL source for each code bit, stepping through the sets on their schedule."""
    starts = [start for start, _ in schedule(codes)[0]]
    lines = []
    for bit in range(BITS):
        points = [(0.0, settings(codes[0])[bit])]
        for start, code in zip(starts[1:], codes[1:]):
            value = settings(code)[bit]
            if value != points[-1][1]:
                points += [(start, points[-1][1]), (start + CODE_EDGE, value)]
        text = " ".join(f"{time * 1e12:.1f}p {{{value}*vdd}}" for time, value in points)
        lines.append(f"vb{bit} b{bit} 0 pwl({text})")
    return lines


def deck(codes):
    """Deck body: one strobe_rx behind the lane's pads and attenuators and biased by the bias cell, its pads driven
    from 25 ohm (the channel against the termination) and its clocks loaded with their pins, stepping through codes
    in one transient. The bias cell's other outputs sink into diodes."""
    _, stop = schedule(codes)
    periods = math.ceil(stop / PERIOD) + 1
    true, complement = pad_stimulus(periods)
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vddq vddq 0 {vddq}",
        f"vst st 0 {true}",
        f"vsc sc 0 {complement}",
        "xrst st pt 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4",
        "xrsc sc pc 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4",
        "xpadt pt it vddq 0 pad_esd",
        "xpadc pc ic vddq 0 pad_esd",
        "xattt it t vdd 0 0 attenuator",
        "xattc ic c vdd 0 0 attenuator",
        "xbias vdd 0 0 ib_pre ib_dac ib_pole ib bias",
        *(f"xload_{name} ib_{name} ib_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87"
          for name in ("pre", "dac", "pole")),
        "xdut t c " + " ".join(f"b{bit}" for bit in range(BITS)) + " k0 k180 vdd vddq 0 ib strobe_rx",
        f"cload0 k0 0 {CLK0_LOAD_FF}f",
        f"cload180 k180 0 {CLK180_LOAD_FF}f",
        *code_sources(codes),
        ".options itl1=1000 klu",
        ".save " + " ".join(VECTORS),
        ".control",
        f"tran {STEP * 1e12:g}p {periods * PERIOD * 1e9:.3f}n {(SETTLE - 4) * PERIOD * 1e9:.3f}n",
        "$WRDATA",
        ".endc",
    ])


# EDGES

def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, interpolated between time points."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(wave)):
        raise ValueError("a waveform must be finite and on its own time axis")
    above = wave >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def first_after(times, moment, name):
    later = times[times >= moment]
    if not len(later):
        raise ValueError(f"no {name} edge after {moment * 1e9:.3f} ns")
    return later[0]


def last_before(times, moment, name):
    earlier = times[times < moment]
    if not len(earlier):
        raise ValueError(f"no {name} edge before {moment * 1e9:.3f} ns")
    return earlier[-1]


def edges(waves, codes, vdd):
    """For every code set: c0, the first clk0 rise after its window opens, f0 and c180, the clk0 fall and the
    clk180 rise that follow c0. For the first set also sel, tap and pad, the rises of the select output, of tap 0
    and of dqs_t - dqs_c that lead to its c0, each less than a period before the next."""
    time = waves["time"]
    half = vdd / 2
    rise0 = crossings(time, waves["v(k0)"], half, True)
    fall0 = crossings(time, waves["v(k0)"], half, False)
    rise180 = crossings(time, waves["v(k180)"], half, True)
    sets, stop = schedule(codes)
    ends = [start for start, _ in sets[1:]] + [stop]
    found = []
    for index, ((_, window), end) in enumerate(zip(sets, ends)):
        c0 = first_after(rise0, window, "clk0 rising")
        edge = {"c0": c0, "f0": first_after(fall0, c0, "clk0 falling"), "c180": first_after(rise180, c0, "clk180 rising")}
        if max(edge.values()) >= end:
            raise ValueError(f"the clocks of code set {index} {codes[index]} run past its hold")
        found.append(edge)

    first = found[0]
    first["sel"] = last_before(crossings(time, waves["v(xdut.sel)"], half, True), first["c0"], "select rising")
    first["tap"] = last_before(crossings(time, waves["v(xdut.tap0)"], half, True), first["sel"], "tap 0 rising")
    pad = crossings(time, np.asarray(waves["v(pt)"]) - np.asarray(waves["v(pc)"]), 0.0, True)
    first["pad"] = last_before(pad, first["tap"], "dqs crossing")
    for later, earlier in (("c0", "sel"), ("sel", "tap"), ("tap", "pad")):
        if not 0 < first[later] - first[earlier] < PERIOD:
            raise ValueError(f"{earlier} to {later} of the first code set is not within one period")
    return found


def wrap(value, low):
    """value moved by whole periods into [low, low + PERIOD)."""
    return (value - low) % PERIOD + low


def delays(found, codes):
    """{code set: {"delay", "skew", "duty"}} of one deck. delay runs from the pad crossing to clk0 rising, the first
    set's along tap 0 and the select output, every later set's against the set before it, within a quarter period
    early to three quarters late. skew is clk180 rising less (clk0 rising + 1 UI), duty clk0's high time over the
    period."""
    if len(found) != len(codes):
        raise ValueError(f"{len(found)} edge sets for {len(codes)} code sets")
    delay = found[0]["c0"] - found[0]["pad"]
    result = {}
    for index, (code, edge) in enumerate(zip(codes, found)):
        if index:
            delay += wrap(edge["c0"] - found[index - 1]["c0"], -PERIOD / 4)
        result[code] = {"delay": delay, "skew": wrap(edge["c180"] - edge["c0"] - UI, -PERIOD / 2),
                        "duty": (edge["f0"] - edge["c0"]) / PERIOD}
    return result


# TABLES

def tables(results):
    """The model's tables from the delays of both decks. Fine delays are taken in each deck against its own
    all-zero set, and clk180's from clk0's delay and skew."""
    coarse, fine = results["strobe_coarse"], results["strobe_fine"]
    even, odd = [], []
    for code in range(32):
        deck = coarse if code < SPLIT else fine
        entry, base = deck[(0, code, code)], deck[(0, 0, 0)]
        even.append(entry["delay"] - base["delay"])
        odd.append(entry["delay"] + entry["skew"] - base["delay"] - base["skew"])
    skew = [coarse[(code, 0, 0)]["skew"] for code in range(16)]
    duty = [entry["duty"] for deck in results.values() for entry in deck.values()]
    return {
        "coarse_delay_s": [coarse[(code, 0, 0)]["delay"] for code in range(16)],
        "fine_even_s": even,
        "fine_odd_s": odd,
        "clk180_skew_s": skew[0],
        "clk180_skew_by_coarse_s": skew,
        "duty_cycle": coarse[(0, 0, 0)]["duty"],
        "duty_cycle_range": [min(duty), max(duty)],
        "additivity_s": coarse[(15, 31, 31)]["delay"] - coarse[(15, 0, 0)]["delay"] - even[31],
    }


def characterise(sim):
    """Strobe receiver tables at the simulator's corner, in seconds:
    coarse_delay_s: 16 delays, dqs_t crossing dqs_c at the pads to clk0 rising, fine codes 0;
    fine_even_s, fine_odd_s: 32 extra delays of clk0 (clk180) against fine_even (fine_odd), coarse 0;
    clk180_skew_s: clk180 rising less (clk0 rising + 1 UI) at all-zero codes, and clk180_skew_by_coarse_s at each
    coarse code; duty_cycle: clk0's high time over the period at all-zero codes, duty_cycle_range over every set;
    additivity_s: clk0 delay at coarse 15, fine 31 less the sum of the two table entries.
    The two decks are independent and run side by side in the simulator's slots."""
    runs = sim.run_many([{"name": name, "body": deck(codes), "vectors": VECTORS} for name, codes in DECKS.items()])
    results = {name: delays(edges(waves, codes, sim.vdd), codes) for (name, codes), (_, waves) in zip(DECKS.items(), runs)}
    return tables(results)


def review(result):
    """DR-7 figures of one corner from characterise's tables. The delays a phase can reach are every coarse delay
    plus every fine delay, because the trims sit after the tap select; additivity_s checks that at the far corner."""
    coarse = result["coarse_delay_s"]
    taps = [later - earlier for earlier, later in zip(coarse, coarse[1:])]
    figures = {"tap_max_s": max(taps), "tap_min_s": min(taps), "coarse_range_s": coarse[-1] - coarse[0]}
    monotonic = min(taps) > 0
    gap = 0.0
    for phase, fine in (("even", result["fine_even_s"]), ("odd", result["fine_odd_s"])):
        steps = [later - earlier for earlier, later in zip(fine, fine[1:])]
        monotonic = monotonic and min(steps) > 0
        figures[f"fine_{phase}_step_max_s"] = max(steps)
        figures[f"fine_{phase}_step_min_s"] = min(steps)
        figures[f"fine_{phase}_range_s"] = fine[-1] - fine[0]
        reach = sorted(c + f for c in coarse for f in fine)
        figures[f"gap_{phase}_max_s"] = max(later - earlier for earlier, later in zip(reach, reach[1:]))
        gap = max(gap, figures[f"gap_{phase}_max_s"] - max(steps))
    figures["fine_step_max_s"] = max(figures["fine_even_step_max_s"], figures["fine_odd_step_max_s"])
    figures["fine_range_min_s"] = min(figures["fine_even_range_s"], figures["fine_odd_range_s"])
    figures["fine_over_tap"] = figures["fine_range_min_s"] / figures["tap_max_s"]
    figures["duty_error_s"] = abs(result["duty_cycle"] - 0.5) * PERIOD
    figures["coarse_cover_margin_s"] = figures["coarse_range_s"] - UI - figures["duty_error_s"]
    figures["gap_over_step_s"] = gap
    figures["additivity_s"] = abs(result["additivity_s"])
    figures["monotonic"] = 1 if monotonic else 0
    return figures
