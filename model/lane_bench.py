"""The lane bench: block characterisation, the model's codes, and the whole transistor lane carrying PRBS7.

Run by signoff as bench `model` (blocks and model) or bench `lane` (all of it), at the corner that signoff gives.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

from model import lane_codes, lane_model, logic_codes, measure, stimulus
from model.lane_codes import ties
from model.ngspice import ROOT, Simulator, SimulationError

UI = 625e-12
STEP = 5e-12
TRIM_MID = 32
PATTERN_BITS = 136           # a whole PRBS7 period after the SKIP_BITS that the eye passes over, and one more
# The strobe runs a preamble before the data, as a DRAM's read strobe does: the strobe amplifier's input
# coupling and the dividers settle over its first cycles.
STROBE_START = 1e-9
PREAMBLE_UI = 16
DATA_START = STROBE_START + PREAMBLE_UI * UI
# After the last bit the run goes on for the demultiplexers' latency, so that the words hold it.
TAIL_UI = 16
TAIL_S = 6e-9
MAX_SHIFT = 64
LANE_PRIORITY = -5           # niceness added to the lane bench's own
LANE_WORKERS = 3             # its characterisation's decks at once, ahead of the other benches
SKIP_BITS = 8


# CODES AND TIES

def lane_instance(codes):
    """The lane's instance line, code bits tied to the rails, LSB first as the lane's ports are."""
    trims = " ".join(ties(codes.get(name, TRIM_MID), 6) for name in ("trim_ep", "trim_em", "trim_op", "trim_om", "trim_err"))
    return " ".join([
        "xlane dq dqs_t dqs_c vdd vddq vddq_term 0 0 0 0",
        ties(codes["termination"], 6), ties(codes["vref"], 6),
        ties(codes["coarse"], 4), ties(codes["fine_even"], 5), ties(codes["fine_odd"], 5),
        ties(codes["h1"], 6), ties(codes["err"], 7), ties(codes["amp"], 6), ties(codes["pole"], 4),
        trims, "0 0 0 0",
        "qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 qx0 qx1 qx2 qx3 clk200 lane",
    ])


# DECKS

# The lane transient's solver. step is the print step, which linearize uses and which bounds the time step when
# max_step is not given. A 10 ps cap kept the decisions and the eye and energy within 0.7 % of a reltol 1e-4,
# 2.5 ps run at tt for 35 % less CPU than a 5 ps cap. Leave device bypass out: with it the operating point at
# ss_n40C_1v71 settled with the bias cell's pd_b at mid-rail, and the lane never started. Set only after the
# operating point (after_op "bypass=1") it saved 6 % at tt and 19 % at ss_n40C_1v71, but it flipped two error
# samples of the reference at tt and lowered the eye height by 2.8 % at ss_n40C_1v71.
SOLVER = {"options": "klu rshunt=1e12", "step": STEP, "max_step": 10e-12, "linearize": True, "after_op": None}


def far_end(bits, strobe_until):
    """DRAM drivers and channels for DQ and both strobe legs."""
    channel = ROOT / "build/channel.spice"
    if not channel.exists():
        raise SimulationError(f"{channel} is missing: run make first")
    return "\n".join([
        f'.include "{channel}"',
        f'.include "{ROOT / "benches/dram_driver.spice"}"',
        "vdd vdd 0 {vdd}",
        "vddq vddq 0 {vddq}",
        "vterm vddq_term 0 {vddq}",
        "xdrv_dq dq_far ctl_dq 0 dram_driver",
        "xch_dq dq_far dq channel",
        stimulus.pwl_source("vctl_dq", "ctl_dq", bits, UI, DATA_START),
        "xdrv_t dqs_t_far ctl_t 0 dram_driver",
        "xch_t dqs_t_far dqs_t channel",
        "xdrv_c dqs_c_far ctl_c 0 dram_driver",
        "xch_c dqs_c_far dqs_c channel",
        *stimulus.strobe_sources(("vctl_t", "ctl_t"), ("vctl_c", "ctl_c"), UI, STROBE_START, strobe_until),
    ])


def lane_stop(count=PATTERN_BITS, tail_ui=TAIL_UI, tail_s=TAIL_S):
    return DATA_START + (count + tail_ui) * UI + tail_s


def lane_deck(bits, codes, stop, solver=None):
    solver = dict(SOLVER, **(solver or {}))
    tran = f".tran {solver['step']} {stop}" + (f" 0 {solver['max_step']}" if solver["max_step"] else "")
    body = [far_end(bits, stop), lane_instance(codes), f".options {solver['options']}", tran, *transient_control(solver)]
    return "\n".join(body)


def transient_control(solver):
    """The control section of a transient with the SOLVER keys after_op and linearize."""
    run = ["run"]
    if solver["after_op"]:
        # Options such as bypass upset the operating point, so they are set only once the transient has taken its
        # first step: the run stops there, drops the stop and resumes. Simulator.run puts its save line before the
        # first run line, and the vectors it names are still written after delete all.
        run = ["stop when time gt 1e-12", "run", "delete all", f"option {solver['after_op']}", "resume"]
    return [".control", *run, *(["linearize"] if solver["linearize"] else []), "$WRDATA", ".endc"]


LANE_VECTORS = [*(f"v(q{path}{index})" for path in "eox" for index in range(4)), "v(clk200)",
                "v(xlane.sum_p)", "v(xlane.sum_n)", "v(xlane.dq_in)", "i(vdd)", "i(vddq)", "i(vterm)",
                "v(xlane.clk0)", "v(xlane.clk180)", "v(xlane.d_full)"]


# TRANSISTOR LANE

def words(time, waves, clock="v(clk200)"):
    """Demultiplexer words read half a word after each rising edge of the 200 MHz clock."""
    clock_wave = waves[clock]
    half = 0.5 * clock_wave.max()
    rising = np.flatnonzero((clock_wave[:-1] < half) & (clock_wave[1:] >= half))
    if len(rising) < 4:
        raise SimulationError("the 200 MHz clock made fewer than four edges")
    edges = time[rising]
    reads = edges + 2.5e-9
    reads = reads[reads < time[-1]]

    def level(name):
        return (np.interp(reads, time, waves[name]) > half).astype(int)

    return {path: np.stack([level(f"v(q{path}{index})") for index in range(4)], axis=1) for path in "eox"}


def interleave(even, odd, odd_first):
    first, second = (odd, even) if odd_first else (even, odd)
    stream = np.empty((len(first), 8), dtype=int)
    stream[:, 0::2], stream[:, 1::2] = first, second
    return stream.reshape(-1)


def compare_bits(sent, found):
    """The better of the two interleavings, aligned by search."""
    best = None
    for odd_first in (False, True):
        received = interleave(found["e"], found["o"], odd_first)
        shift, compared, errors = measure.align(sent, received, MAX_SHIFT)
        if best is None or errors < best[3]:
            best = (odd_first, shift, compared, errors)
    return best


def error_samples(found, odd_first, shift, count):
    """Each demultiplexed error sample with the index of the sent bit it was taken on. The error slicer runs on
    clk0, so its samples sit at the even stream's places in the interleaved stream."""
    samples = found["x"].reshape(-1)
    place = 2 * np.arange(len(samples)) + (1 if odd_first else 0) - shift
    keep = (place >= SKIP_BITS) & (place < count)
    return samples[keep], place[keep]


# MODEL AGAINST TRANSISTORS

def slicer_instants(chosen, time, waves, count, vdd):
    """Each bit's sampling instant in the transistor lane: the rising edge of its own clock at the slicers
    nearest the model's, plus the slicer's clock-to-sampling delay. Also the model's instants."""
    lane, model_codes = chosen["lane"], chosen["model_codes"]
    even = lane_model.clk0_bits(count, model_codes.get("shift", 0))
    model = DATA_START + np.arange(count) * UI + np.where(even, chosen["instants"]["even"], chosen["instants"]["odd"])
    found = np.empty(count)
    for clock, taken in (("v(xlane.clk0)", even), ("v(xlane.clk180)", ~even)):
        edges = measure.rising_edges(time, waves[clock], vdd / 2)
        found[taken] = measure.nearest_edges(edges, model[taken] - lane.sampling_delay_s, 2 * UI)
    return found + lane.sampling_delay_s, model, even


def model_comparison(chosen, time, waves, bits, vdd):
    """The model against the transistor lane on the lane's own pattern, both at the instants their slicers
    sample: eye height (model_agreement), the eye's vertical centre against the thresholds, the distance of
    each phase's transistor eye centre from the model's instant (DR-8), and the pad eye (DR-9)."""
    lane, codes, model_codes = chosen["lane"], chosen["codes"], chosen["model_codes"]
    sent = np.asarray(bits)
    count = len(sent)
    previous = np.concatenate([[1], sent[:-1]])            # DQ idles high before the data
    keep = np.arange(count) >= SKIP_BITS
    y = waves["v(xlane.sum_p)"] - waves["v(xlane.sum_n)"]
    figures = {}

    # EYE AT THE SLICERS' OWN INSTANTS
    actual, model, even = slicer_instants(chosen, time, waves, count, vdd)
    thresholds = np.where(previous == 1, 1.0, -1.0) * lane.h1(codes["h1"])
    transistor = measure.sampled_eye(time, y, actual[keep], sent[keep], thresholds[keep])
    z = lane.sample_phases(sent, model_codes, idle=1) - lane_model.feedback(lane, sent, model_codes, idle=1)
    upper, lower = z[keep & (sent == 1)].min(), -z[keep & (sent == 0)].max()
    for phase, taken in (("even", even), ("odd", ~even)):
        figures[f"sampling_instant_error_ps_{phase}"] = float(np.mean(actual[taken & keep] - model[taken & keep])) * 1e12
    figures["eye_height_at_slicers_mv"] = transistor["height_v"] * 1e3
    figures["model_eye_height_mv"] = (upper + lower) * 1e3
    figures["eye_height_error_pct"] = measure.agreement_pct(upper + lower, transistor["height_v"])
    figures["eye_vertical_offset_mv"] = transistor["offset_v"] * 1e3
    figures["model_eye_vertical_offset_mv"] = (upper - lower) / 2 * 1e3
    vref_step = lane.gain * (lane.vref_pad(1) - lane.vref_pad(0))
    figures["eye_vertical_offset_vref_codes"] = abs(transistor["offset_v"]) / vref_step

    # DAC SWITCHING AFTER THE SAMPLING EDGE
    # The model's tail table assumes d_full crossing a set time after its bit's edge, so the lane's is printed.
    edges = actual - lane.sampling_delay_s
    delay, agreement = measure.stream_delay(time, waves["v(xlane.d_full)"], vdd / 2, edges, sent, 2 * UI, 2e-12)
    figures["d_full_delay_ps"] = delay * 1e12
    figures["d_full_agreement"] = agreement

    # DR-8, EACH PHASE'S EYE CENTRE AGAINST THE MODEL'S INSTANT
    distances = []
    for phase, taken in (("even", even), ("odd", ~even)):
        first = int(np.flatnonzero(taken & keep)[0])
        picked = np.arange(first, count, 2)
        window = measure.eye(time, y, 2 * UI, model[first] - UI, sent[picked], previous[picked],
                             lane.h1(codes["h1"]), UI / 125)
        distances.append(measure.centre_distance_ui(window["middle_s"], UI, UI))
        figures[f"eye_centre_distance_ui_{phase}"] = distances[-1]
    figures["eye_centre_distance_ui"] = max(distances)

    # DR-9, PAD EYE FROM THE DRIVER AND THE CHANNEL
    model_time, model_pad = lane.pad_waveform(sent, idle=1)
    vref_pad = lane.vref_pad(codes["vref"])
    pad_first = SKIP_BITS * UI + chosen["pad_instant_s"] - UI / 2
    pads = {}
    for name, t, v in (("transistor", time - DATA_START, waves["v(xlane.dq_in)"]), ("model", model_time, model_pad)):
        found = measure.eye(t, v - vref_pad, UI, pad_first, sent[keep], previous[keep], 0.0, UI / 125)
        centre = pad_first + np.arange(count - SKIP_BITS) * UI + found["centre_s"]
        pads[name] = dict(found, **measure.sampled_eye(t, v, centre, sent[keep], vref_pad))
    figures["pad_eye_height_mv"] = pads["transistor"]["height_v"] * 1e3
    figures["model_pad_eye_height_mv"] = pads["model"]["height_v"] * 1e3
    figures["pad_eye_error_pct"] = measure.agreement_pct(pads["model"]["height_v"], pads["transistor"]["height_v"])
    figures["pad_eye_centre_error_mv"] = abs(pads["model"]["offset_v"] - pads["transistor"]["offset_v"]) * 1e3
    return figures


def main(bench):
    corner = os.environ.get("SIGNOFF_CORNER", "tt_025C_1v80")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/lane" / corner))
    # The lane bench's characterisation, logic run and transient are the longest chain of the whole run, so its
    # processes run ahead of the other benches' where the machine allows it.
    if bench == "lane":
        try:
            os.nice(LANE_PRIORITY)
        except PermissionError:
            print(f"note: the lane bench runs at normal priority, as this user may not set {LANE_PRIORITY}")
    sim = Simulator(folder / "work", workers=LANE_WORKERS if bench == "lane" else None)
    data = lane_codes.characterise(sim)
    (folder / "characterisation.json").write_text(json.dumps(data))
    chosen = lane_codes.choose(sim, data)
    if bench == "lane":
        logic, logic_cpu_s = logic_codes.find(folder / "characterisation.json", corner, folder / "logic",
                                              strobe=logic_codes.strobe_of(chosen))
        chosen = logic_codes.merge(chosen, logic)
        print(f"logic_cpu_s = {logic_cpu_s:.4g}")
    for name, value in chosen["figures"].items():
        print(f"{name} = {value:.6g}")
    for line in logic_codes.source_lines(chosen):
        print(line)
    (folder / "codes.json").write_text(json.dumps(logic_codes.record(chosen), indent=1))
    print(f"characterisation_cpu_s = {sim.pool.cpu_s():.4g}")
    (folder / "characterisation_cpu.json").write_text(json.dumps(sim.pool.runs, indent=1))
    if bench == "model":
        return

    codes = chosen["codes"]
    bits = stimulus.prbs7(PATTERN_BITS)
    stop = lane_stop()
    # The lane took 25 to 28 CPU minutes and 26 to 29 minutes of wall time a corner in the whole run of ad36bce.
    _, waves = sim.run("lane", lane_deck(bits, codes, stop), LANE_VECTORS, minutes=100)
    print(f"lane_cpu_s_per_bit = {sim.pool.cpu_s('lane.sp') / PATTERN_BITS:.4g}")
    time = waves["time"]
    np.savez_compressed(folder / "lane_waves.npz", **{key: value for key, value in waves.items()})

    # BITS
    found = words(time, waves)
    odd_first, shift, compared, errors = compare_bits(bits, found)
    print(f"alignment_shift_bits = {shift}")
    print(f"alignment_odd_first = {int(odd_first)}")
    print(f"bits_compared = {compared}")
    print(f"bit_errors = {errors}")

    # EYE AT THE SLICER INPUT
    y = waves["v(xlane.sum_p)"] - waves["v(xlane.sum_n)"]
    sent = np.asarray(bits)
    previous = np.concatenate([[1], sent[:-1]])
    keep = slice(SKIP_BITS, PATTERN_BITS)
    instant = chosen["instants"]["even"]
    t_first = DATA_START + SKIP_BITS * UI + instant - UI / 2
    h1 = codes["h1"] * chosen["h1_step_v"]
    eye = measure.eye(time, y, UI, t_first, sent[keep], previous[keep], h1, UI / 125)
    (folder / "eye.json").write_text(json.dumps({"t_first": t_first, "ui": UI, "h1": h1, "bits": sent[keep].tolist(),
                                                  "previous": previous[keep].tolist(), "corner": corner}))
    print(f"eye_height_mv = {eye['height_v'] * 1e3:.4g}")
    print(f"eye_width_ui = {eye['width_ui']:.4g}")

    # ERROR SAMPLES AGAINST THEIR OWN BITS
    samples, places = error_samples(found, odd_first, shift, PATTERN_BITS)
    instants = DATA_START + places * UI + instant
    y_at = np.interp(instants, time, y)
    threshold = codes["err"] * chosen["err_step_v"]
    pairing = measure.error_pairing(samples, sent[places], previous[places], y_at, threshold)
    print(f"error_samples_compared = {pairing['compared']}")
    print(f"error_pairing_mismatches = {pairing['mismatches']}")
    print(f"error_pairing_mismatches_one_early = {pairing['shifted'][-1][1]}")
    print(f"error_pairing_mismatches_one_late = {pairing['shifted'][1][1]}")

    # ENERGY
    window = (DATA_START + 8e-9, stop - 1e-9)
    i_vddq = -(waves["i(vddq)"] + waves["i(vterm)"])
    energy = measure.energy_pj_per_bit(time, -waves["i(vdd)"], sim.vdd, i_vddq, sim.vddq, -waves["i(vterm)"],
                                       1 / UI, *window)
    print(f"energy_pj_per_bit = {energy:.4g}")

    # MODEL AGAINST TRANSISTORS
    for name, value in model_comparison(chosen, time, waves, bits, sim.vdd).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
