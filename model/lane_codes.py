"""Block characterisation at one corner, the bit-by-bit lane built from it, and the codes that the model chooses."""

import numpy as np

from model import lane_model, stimulus
from model.blocks import frontend, slicer, strobe, sumnode
from model.ngspice import ROOT

UI = lane_model.UI
STEP = 5e-12
IDLE_UI = 20
START_S = 1e-9
EDGE_UI = 48
VREF_MID = 32
START = {"dlev": 64, "h1": 32, "amp": 32, "pole": 8}
ADAPT_SEEDS = (1, 2, 3, 4)
ADAPT_UI = 4 * 65536


def bits_of(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def ties(code, width):
    """A code's bits tied to the rails, LSB first."""
    return " ".join("vdd" if bit else "0" for bit in bits_of(code, width))


def front_end(prefix, pad_node, inner_node, code_term, vref_code):
    """The DQ path from the pad to the slicer inputs. The five idle slicers are left out for speed and stand as
    their input capacitance, about 14 fF each on every preamp output."""
    p = prefix
    return f"""
xterm{p} {pad_node} vddq 0 0 {ties(code_term, 6)} termination
xatt{p} {inner_node} {p}att vdd 0 0 attenuator
xvref{p} vddq 0 {ties(vref_code, 6)} {p}vref vref_ladder
xbias{p} vdd 0 0 {p}ib_pre {p}ib_dac {p}ib_pole {p}ib_strobe bias
cw{p}vref {p}vref 0 30f
xsum{p} {p}att {p}vref {p}sum_p {p}sum_n 0 vdd vdd 0 0 {ties(0, 6)} {ties(8, 4)} {p}ib_pre {p}ib_dac {p}ib_pole sumnode
cw{p}sum_p {p}sum_p 0 95f
cw{p}sum_n {p}sum_n 0 95f
"""


def characterisation_deck(code_term, vddq):
    """Circuit a: driver, channel and the DQ front end with one falling and one rising edge.
    Circuit b: a 20 ps full-swing step from a 10 ohm source at the attenuator's input, for the front end alone."""
    bits = [1] * IDLE_UI + [0] * EDGE_UI + [1] * EDGE_UI
    low, high = 0.49 * vddq, vddq
    t_step = 5e-9
    stop = START_S + (len(bits) + 2) * UI
    return "\n".join([
        f'.include "{ROOT / "build/channel.spice"}"',
        f'.include "{ROOT / "benches/dram_driver.spice"}"',
        "vdd vdd 0 {vdd}",
        "vddq vddq 0 {vddq}",
        "xdrv dq_far ctl 0 dram_driver",
        "xch dq_far dq channel",
        stimulus.pwl_source("vctl", "ctl", bits, UI, START_S),
        "xpad dq dq_in vddq 0 pad_esd",
        front_end("a", "dq", "dq_in", code_term, VREF_MID),
        f"vstep src 0 pwl(0 {low} {t_step} {low} {t_step + 20e-12} {high})",
        "rsrc src b_in 10",
        front_end("b", "b_in", "b_in", code_term, VREF_MID),
        ".options klu", f".tran {STEP} {stop}",
        ".control", "run", "linearize", "$WRDATA", ".endc",
    ]), bits, t_step, low, high


def edges_and_step(sim, code_term):
    deck, bits, t_step, _, _ = characterisation_deck(code_term, sim.vddq)
    _, waves = sim.run("frontend_edges", deck, ["v(dq_in)", "v(b_in)", "v(bsum_p)", "v(bsum_n)"])
    time, pad = waves["time"], waves["v(dq_in)"]
    t_fall, t_rise = START_S + IDLE_UI * UI, START_S + (IDLE_UI + EDGE_UI) * UI
    window = np.arange(0, EDGE_UI * UI - 2 * UI, STEP)
    v_high = float(np.interp(t_fall - STEP, time, pad))
    v_low = float(np.interp(t_rise - STEP, time, pad))
    fall = np.interp(t_fall + window, time, pad) - v_high
    rise = np.interp(t_rise + window, time, pad) - v_low

    # The source's own resistance and the termination divide the step, so it is scaled by the step at b_in.
    y = waves["v(bsum_p)"] - waves["v(bsum_n)"]
    b_in = waves["v(b_in)"]
    y_low, low = (float(np.interp(t_step - STEP, time, wave)) for wave in (y, b_in))
    swing = float(b_in[-1]) - low
    after = np.arange(0, time[-1] - t_step - STEP, STEP)
    step = (np.interp(t_step + after, time, y) - y_low) / swing
    gain = step[-1]
    pad_edges = {"rise": {"dt": STEP, "v": rise.tolist()}, "fall": {"dt": STEP, "v": fall.tolist()},
                 "v_low": v_low, "v_high": v_high}
    return pad_edges, {"dt": STEP, "v": step.tolist()}, y_low, low, gain, waves


def characterise(sim):
    """Every block table at the corner, and the pad edges and front-end step, as plain data."""
    blocks = {"frontend": frontend.characterise(sim), "sumnode": sumnode.characterise(sim),
              "slicer": slicer.characterise(sim), "strobe": strobe.characterise(sim)}
    pad, step, y_low, low, gain, _ = edges_and_step(sim, blocks["frontend"]["termination_code"])
    return {"blocks": blocks, "pad": pad, "step": step, "y_low": y_low, "low": low, "gain": gain}


def closed_edges(pad):
    """The model sums the settled values of old edges, so each edge must end at exactly the swing, or a long
    run of transitions drifts. The last millivolts of the lossy tail are closed by a ramp over the window's
    second half."""
    swing = pad["v_high"] - pad["v_low"]
    closed = dict(pad)
    for name, end in (("rise", swing), ("fall", -swing)):
        v = np.asarray(pad[name]["v"], dtype=float)
        ramp = np.clip(np.arange(len(v)) / (len(v) - 1) * 2 - 1, 0, 1)
        closed[name] = {"dt": pad[name]["dt"], "v": (v + ramp * (end - v[-1])).tolist()}
    return closed


def build(data):
    """The lane model made from the characterisation data."""
    blocks = data["blocks"]
    vref_pad = blocks["frontend"]["vref_v"][VREF_MID] / blocks["frontend"]["attenuation"]
    offset = data["y_low"] - data["gain"] * (data["low"] - vref_pad)
    lane = lane_model.Lane.from_blocks(closed_edges(data["pad"]), data["step"], blocks["frontend"], blocks["sumnode"],
                                       blocks["slicer"], blocks["strobe"], offset_v=offset)
    return lane, blocks, {"pad": data["pad"], "offset_v": offset, "gain": data["gain"]}


def error_code(lane, dlev, h1):
    """The error slicer's one threshold, dLev + h1 for the pattern d(n) = d(n-1) = 1, on its own DAC's grid."""
    return int(np.clip(round((lane.dlev(dlev) + lane.h1(h1)) / lane.dlev_step_v), 0, 127))


def pad_instant(lane):
    """The middle of the pad eye after a bit's launch: half a UI after the pad edges cross."""
    return lane.strobe_ref_s + UI / 2


def choose(sim, data=None):
    lane, blocks, extra = build(data or characterise(sim))
    bits = lane_model.prbs(7, 127 * 8)
    first = lane_model.eye_scan(lane, bits, {"amp": START["amp"], "pole": START["pole"], "h1": START["h1"]})
    strobe_codes = first["codes"]

    runs = [lane_model.adapt(lane, lane_model.prbs(15, ADAPT_UI, seed), strobe_codes, start=START, seed=seed)
            for seed in ADAPT_SEEDS]
    final = runs[0]["final"]
    settle = max(run["tail_settle_ui"] for run in runs)

    second = lane_model.eye_scan(lane, bits, {"amp": final["amp"], "pole": final["pole"], "h1": final["h1"]})
    codes = dict(second["codes"], amp=final["amp"], pole=final["pole"], h1=final["h1"], dlev=final["dlev"])
    eye = lane_model.eye(lane, bits, codes)
    margin = lane_model.timing_margin(lane, bits, codes)
    instants = lane.sampling_instants(codes)

    lane_codes = {"termination": blocks["frontend"]["termination_code"], "vref": codes["vref"],
                  "coarse": codes["coarse"], "fine_even": codes["fine_even"], "fine_odd": codes["fine_odd"],
                  "h1": codes["h1"], "err": error_code(lane, codes["dlev"], codes["h1"]),
                  "amp": codes["amp"], "pole": codes["pole"]}
    figures = {"tail_settle_ui": settle, "timing_margin_ui": margin["width_ui"],
               "model_eye_height_scan_mv": eye["height_v"] * 1e3, "model_eye_width_ui": eye["width_ui"],
               **{f"code_{name}": value for name, value in lane_codes.items()},
               "code_dlev": codes["dlev"], "code_shift": codes.get("shift", 0),
               "adaptation_errors": max(run["errors"] for run in runs),
               "frontend_gain": extra["gain"], "pad_high_v": extra["pad"]["v_high"], "pad_low_v": extra["pad"]["v_low"]}

    def eye_on(pattern):
        return lane_model.eye(lane, pattern, codes, skip=8)["height_v"]

    return {"codes": lane_codes, "model_codes": codes, "figures": figures, "instants": instants,
            "h1_step_v": lane.h1_step_v, "err_step_v": lane.dlev_step_v, "pad_instant_s": pad_instant(lane), "eye_on": eye_on, "lane": lane, "runs": runs, "blocks": blocks}
