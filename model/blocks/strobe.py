"""Delay tables of the strobe receiver at one corner, from one strobe_rx rerun at static codes with alterparam."""

UI = 625e-12
PERIOD = 2 * UI
EDGE = 80e-12
CYCLES = 2
SOURCE_OHM_LENGTH = 2.07


def stimulus(cycles):
    """PWL text of dqs_t and dqs_c: attenuated POD levels, rising dqs_t crossings at k * PERIOD, k = 0..cycles."""
    high, low = "{0.3*vddq}", "{0.147*vddq}"
    middle = "{0.2235*vddq}"
    true = [(0.0, middle), (EDGE / 2, high)]
    for k in range(cycles + 1):
        start = k * PERIOD
        true += [(start + UI - EDGE / 2, high), (start + UI + EDGE / 2, low),
                 (start + PERIOD - EDGE / 2, low), (start + PERIOD + EDGE / 2, high)]
    complement = [(time, {high: low, low: high, middle: middle}[level]) for time, level in true]

    def pwl(points):
        return "pwl(" + " ".join(f"{time * 1e12:.1f}p {level}" for time, level in points) + ")"

    return pwl(true), pwl(complement)


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def sweep_deck(codes, cycles=CYCLES, stop=None):
    """Deck body with one strobe_rx fed through 1.5 kohm kit resistors (the attenuator's Thevenin resistance) and
    loaded with its real clock pin loads, run once for each (coarse, fine_even, fine_odd) entry of codes with
    alterparam; copies side by side in one deck would share every time step. Prints tin_N, tap_N, sel_N, c0_N,
    c180_N, f0_N for entry N: the dqs crossing, the following rises of tap 0 and of the mux output, the rises of
    clk0 and clk180 after that, and the next fall of clk0, all in seconds."""
    true, complement = stimulus(cycles + 3)
    lines = [
        "vdd vdd 0 {vdd}",
        "vddq vddq 0 {vddq}",
        f"vst st 0 {true}",
        f"vsc sc 0 {complement}",
        "xrt st t 0 sky130_fd_pr__res_high_po w=0.69 l=" + str(SOURCE_OHM_LENGTH),
        "xrc sc c 0 sky130_fd_pr__res_high_po w=0.69 l=" + str(SOURCE_OHM_LENGTH),
        "xdut t c " + " ".join(f"b{bit}" for bit in range(14)) + " k0 k180 vdd vddq 0 ib strobe_rx",
        "ib ib 0 20u",
        "cw_k0 k0 0 50f",
        "cw_k180 k180 0 30f",
        ".param " + " ".join(f"code{bit}=0" for bit in range(14)),
    ]
    lines += [f"vb{bit} b{bit} 0 {{code{bit}*vdd}}" for bit in range(14)]
    reference = cycles * PERIOD
    stop = stop or reference + 2.4 * PERIOD
    lines += [".options itl1=1000", ".control", "set num_threads=1"]
    for index, (coarse, even, odd) in enumerate(codes):
        settings = bits(coarse, 4) + bits(even, 5) + bits(odd, 5)
        lines += ["alterparam " + f"code{bit}={value}" for bit, value in enumerate(settings)]
        lines += [
            "reset",
            f"tran 10p {stop * 1e9:.3f}n {reference * 1e9 - 0.4:.3f}n",
            "let half = mean(v(vdd))/2",
            f"meas tran tin_{index} when v(t)=v(c) rise=1 td={reference * 1e9 - 0.1:.3f}n",
            f"meas tran tap_{index} when v(xdut.tap0)=$&half rise=1 td={reference * 1e9 - 0.1:.3f}n",
            f"meas tran sel_{index} when v(xdut.sel)=$&half rise=1 td={reference * 1e9 - 0.1:.3f}n",
            f"let ts = sel_{index}",
            f"meas tran c0_{index} when v(k0)=$&half rise=1 td=$&ts",
            f"meas tran c180_{index} when v(k180)=$&half rise=1 td=$&ts",
            f"let tc = c0_{index}",
            f"meas tran f0_{index} when v(k0)=$&half fall=1 td=$&tc",
            "destroy all",
        ]
    lines += ["$WRDATA", ".endc"]
    return "\n".join(lines)


def wrap(value, low):
    """value moved by whole periods into [low, low + PERIOD)."""
    return (value - low) % PERIOD + low


def tables(values, codes):
    """Delay tables from the printed times of a sweep deck. Every run's edges are taken modulo the period, and the
    coarse delays are unwrapped along the code, each tap being well under 3/4 of a period."""
    entry = {code: index for index, code in enumerate(codes)}

    def time(name, index):
        return values[f"{name}_{index}"]

    def to_select(index):
        return wrap(time("sel", index) - time("tin", index), -PERIOD / 4)

    def to_clk0(index):
        return time("c0", index) - time("sel", index)

    def to_clk180(index):
        return time("c180", index) - time("sel", index)

    base = entry[(0, 0, 0)]
    insertion = wrap(time("tap", base) - time("tin", base), 0) + wrap(time("sel", base) - time("tap", base), 0)
    select = [insertion]
    for coarse in range(1, 16):
        step = wrap(to_select(entry[(coarse, 0, 0)]) - to_select(entry[(coarse - 1, 0, 0)]), -PERIOD / 4)
        select.append(select[-1] + step)
    coarse_delay = [select[coarse] + to_clk0(entry[(coarse, 0, 0)]) for coarse in range(16)]
    skew = [wrap(to_clk180(entry[(coarse, 0, 0)]) - to_clk0(entry[(coarse, 0, 0)]) - UI, -PERIOD / 2) for coarse in range(16)]
    fine_even = [to_clk0(entry[(0, code, code)]) - to_clk0(base) for code in range(32)]
    fine_odd = [wrap(to_clk180(entry[(0, code, code)]) - to_clk180(base), -PERIOD / 4) for code in range(32)]
    duty = [(time("f0", index) - time("c0", index)) / PERIOD for index in range(len(codes))]
    additivity = 0.0
    if (15, 31, 31) in entry:
        corner = entry[(15, 31, 31)]
        additivity = to_clk0(corner) - to_clk0(entry[(15, 0, 0)]) - fine_even[31]
    return {
        "coarse_delay_s": coarse_delay,
        "fine_even_s": fine_even,
        "fine_odd_s": fine_odd,
        "clk180_skew_s": skew[0],
        "clk180_skew_by_coarse_s": skew,
        "duty_cycle": duty[base],
        "duty_cycle_range": [min(duty), max(duty)],
        "additivity_s": additivity,
    }


SWEEP = [(0, 0, 0)] + [(coarse, 0, 0) for coarse in range(1, 16)] + [(0, code, code) for code in range(1, 32)] + [(15, 31, 31)]


def characterise(sim):
    """Strobe receiver delays at the simulator's corner, from one strobe_rx run at 48 static code sets, fed through
    1.5 kohm with 80 ps edges and loaded with its clock pin loads. Returns
    coarse_delay_s: 16 delays, dqs_t input crossing to clk0 rising at the pins, fine codes 0;
    fine_even_s, fine_odd_s: 32 extra delays of clk0 (clk180) against fine_even (fine_odd) code, coarse 0;
    clk180_skew_s: clk180 rising minus (clk0 rising + 1 UI) at all-zero codes;
    clk180_skew_by_coarse_s: the same at each coarse code; duty_cycle: clk0 high time over the period at
    all-zero codes, and duty_cycle_range over every code set; additivity_s: clk0 delay at coarse 15, fine 31 less the
    sum of the two table entries. Times in seconds."""
    values, _ = sim.run("strobe_sweep", sweep_deck(SWEEP))
    return tables(values, SWEEP)


def review(result):
    """DR-7 figures of one corner from characterise's tables. The achievable delays of a phase are every coarse delay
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
