"""The lane bench: block characterisation, the model's codes, and the whole transistor lane carrying PRBS7.

Run by signoff as bench `model` (blocks and model) or bench `lane` (all of it), at the corner that signoff gives.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

from model import lane_codes, measure, stimulus
from model.lane_codes import ties
from model.ngspice import ROOT, Simulator, SimulationError

UI = 625e-12
STEP = 5e-12
TRIM_MID = 32
PATTERN_BITS = 150
# The strobe runs a preamble before the data, as a DRAM's read strobe does: the strobe amplifier's input
# coupling and the dividers settle over its first cycles.
STROBE_START = 1e-9
PREAMBLE_UI = 16
DATA_START = STROBE_START + PREAMBLE_UI * UI
MAX_SHIFT = 64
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


def lane_deck(bits, codes, stop):
    body = [far_end(bits, stop), lane_instance(codes), ".options klu", f".tran {STEP} {stop}", ".control", "run",
            "linearize", "$WRDATA", ".endc"]
    return "\n".join(body)


LANE_VECTORS = [*(f"v(q{path}{index})" for path in "eox" for index in range(4)), "v(clk200)",
                "v(xlane.sum_p)", "v(xlane.sum_n)", "v(xlane.dq_in)", "i(vdd)", "i(vddq)", "i(vterm)"]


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


def main(bench):
    corner = os.environ.get("SIGNOFF_CORNER", "tt_025C_1v80")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/lane" / corner))
    sim = Simulator(folder / "work")
    chosen = lane_codes.choose(sim)
    for name, value in chosen["figures"].items():
        print(f"{name} = {value:.6g}")
    (folder / "codes.json").write_text(json.dumps(chosen["codes"], indent=1))
    if bench == "model":
        return

    codes = chosen["codes"]
    bits = stimulus.prbs7(PATTERN_BITS)
    stop = DATA_START + (PATTERN_BITS + 16) * UI + 6e-9
    # The whole lane takes about 30 CPU minutes, and longer on a loaded machine; the bench allows 90.
    _, waves = sim.run("lane", lane_deck(bits, codes, stop), LANE_VECTORS, minutes=75)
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
    print(f"eye_centre_distance_ui = {measure.centre_distance_ui(eye['centre_s'], UI / 2, UI):.4g}")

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

    # PAD WAVEFORM OF THE MODEL AGAINST THE TRANSISTOR PAD
    model_time, model_pad = chosen["lane"].pad_waveform(bits)
    vref_pad = chosen["lane"].vref_pad(codes["vref"])
    pad_first = SKIP_BITS * UI + chosen["pad_instant_s"] - UI / 2
    pad_eye = measure.eye(time, waves["v(xlane.dq_in)"] - vref_pad, UI, DATA_START + pad_first, sent[keep],
                          previous[keep], 0.0, UI / 125)
    model_pad_eye = measure.eye(model_time, model_pad - vref_pad, UI, pad_first, sent[keep], previous[keep], 0.0,
                                UI / 125)
    print(f"pad_eye_height_mv = {pad_eye['height_v'] * 1e3:.4g}")
    print(f"model_pad_eye_height_mv = {model_pad_eye['height_v'] * 1e3:.4g}")
    print(f"pad_eye_error_pct = {measure.agreement_pct(model_pad_eye['height_v'], pad_eye['height_v']):.4g}")

    # ENERGY
    window = (DATA_START + 8e-9, stop - 1e-9)
    i_vddq = -(waves["i(vddq)"] + waves["i(vterm)"])
    energy = measure.energy_pj_per_bit(time, -waves["i(vdd)"], sim.vdd, i_vddq, sim.vddq, -waves["i(vterm)"],
                                       1 / UI, *window)
    print(f"energy_pj_per_bit = {energy:.4g}")

    # MODEL AGAINST TRANSISTORS
    model_eye = chosen["eye_on"](bits)
    print(f"model_eye_height_mv = {model_eye * 1e3:.4g}")
    print(f"eye_height_error_pct = {measure.agreement_pct(model_eye, eye['height_v']):.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
