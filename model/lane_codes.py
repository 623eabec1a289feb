"""Block characterisation at one corner, the bit-by-bit lane built from it, and the codes that the model chooses."""

import numpy as np

from model import lane_model, measure, stimulus
from model import pad as pad_model
from model.blocks import frontend, slicer, strobe, sumnode
from model.ngspice import ROOT

UI = lane_model.UI
STEP = 5e-12
IDLE_UI = 2
START_S = 1e-9
EDGE_UI = 24
STEP_RAMP = 20e-12
STEP_AT_S = 5e-9                                                # the front end's step
EDGES_STOP_S = START_S + (IDLE_UI + 2 * EDGE_UI + 2) * UI
STEP_STOP_S = 74.75e-9

# Largest time steps. The channel's lines drift by millivolts at 20 ps, so its decks keep to 10 ps. The front
# end's step takes points every STEP for STEP_DENSE_S from the step and is quiet after that.
CHANNEL_MAX_STEP = 10e-12
STEP_DENSE_S = 1.5e-9
STEP_MAX_STEP = 100e-12

# DC tables from slow ramps in a transient. A DC sweep with the extracted summing node needs gmin stepping at
# every point, and a ramp of RAMP_S per table needs none. The front end lags by well under 1 ns, so the
# ramp's error stays near 0.05 mV.
RAMP_S = 8e-6
RAMP_MAX_STEP = 100e-9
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


def echo_points(vector, figures):
    """An ngspice loop over the points of vector that prints each figure as NAME_k = value. figures holds
    (name, variable, expression) with the expression at point k."""
    return "\n".join(["let k = 0", f"while k < length({vector})",
                      *(f"  let {variable} = {expression}" for _, variable, expression in figures),
                      *(f'  echo "{name}_$&k = $&{variable}"' for name, variable, _ in figures),
                      "  let k = k + 1", "end"])


# The pad's admittance and its transfer to the attenuator input, with the pad held at the middle of the swing.
PAD_LOAD = "\n".join([
    "ac dec 10 1meg 100g",
    "let load_current = -i(vpadc)",
    "let load_inner = v(cpad_in)",
    echo_points("frequency", [("load_f", "point", "real(frequency[k])"),
                              ("load_g", "part_g", "real(load_current[k])"),
                              ("load_c", "part_c", "imag(load_current[k])/(2*pi*point)"),
                              ("load_hr", "part_hr", "real(load_inner[k])"),
                              ("load_hi", "part_hi", "imag(load_inner[k])")]),
])

LOAD_VECTORS = ["v(cpad_in)", "i(vpadc)"]
TRANSFER_VECTORS = ["v(b_in)", "v(bsum_p)", "v(bsum_n)"]


def pad_levels(vddq):
    """The pad voltages of the DC current table, 0.45 to 1.0 VDDQ in steps of 0.01 VDDQ."""
    return [round((0.45 + 0.01 * index) * vddq, 5) for index in range(56)]


def transfer_levels():
    """The source voltages of the front end's DC transfer, 0.3 to 1.9 V in 20 mV steps."""
    return [round(0.3 + 0.02 * index, 2) for index in range(81)]


def ramp_times(count):
    return np.arange(count) * (RAMP_S / (count - 1))


def ramp(levels):
    """PWL text through levels at even times over RAMP_S. Every level is a corner, so the transient takes a
    point exactly on it."""
    pairs = [f"{time:.9g} {level:.5f}" for time, level in zip(ramp_times(len(levels)), levels)]
    return "pwl(" + "\n+ ".join(" ".join(pairs[first:first + 6]) for first in range(0, len(pairs), 6)) + ")"


def ramp_tran(count):
    return f"tran {RAMP_S / (count - 1):.6g} {RAMP_S:.6g} 0 {RAMP_MAX_STEP:.6g}"


def on_ramp(waves, count, names):
    """The named vectors at the ramp's corners."""
    times = ramp_times(count)
    time = np.asarray(waves["time"], dtype=float)
    if len(time) < 2 or time[-1] < times[-1] * (1 - 1e-9):
        raise ValueError("the ramp's transient ended before its last level")
    found = [np.asarray(waves[name], dtype=float) for name in names]
    if not all(np.all(np.isfinite(wave)) for wave in found):
        raise ValueError("a ramp's vector is not finite")
    return [np.interp(times, time, wave) for wave in found]


def edges_deck(code_term, vddq):
    """Driver, channel and the DQ front end at both DC levels, then with one falling and one rising edge. The
    line starts settled from its operating point, so two idle UI are enough before the fall."""
    bits = [1] * IDLE_UI + [0] * EDGE_UI + [1] * EDGE_UI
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
        ".options klu", f".tran {STEP} {EDGES_STOP_S:.6g} 0 {CHANNEL_MAX_STEP:.6g}",
        ".control", "dc vctl 0 1 1", "let pad_dc_high = v(dq_in)[0]", "let pad_dc_low = v(dq_in)[1]",
        "print pad_dc_high pad_dc_low", "run", "linearize", "$WRDATA", ".endc",
    ])


def step_source(vddq):
    """The step from 0.49 VDDQ to VDDQ with a corner every STEP over its ramp and the STEP_DENSE_S after it."""
    low, high = 0.49 * vddq, vddq
    times = STEP_AT_S + np.arange(1, round((STEP_RAMP + STEP_DENSE_S) / STEP) + 1) * STEP
    levels = np.interp(times, [STEP_AT_S, STEP_AT_S + STEP_RAMP], [low, high])
    pairs = [f"0 {low:.5f}", f"{STEP_AT_S:.6g} {low:.5f}", *(f"{t:.9g} {v:.5f}" for t, v in zip(times, levels))]
    return "pwl(" + "\n+ ".join(" ".join(pairs[first:first + 6]) for first in range(0, len(pairs), 6)) + ")"


def step_deck(code_term, vddq):
    """A 20 ps full-swing step from a 10 ohm source at the attenuator's input, for the front end alone. It runs
    in a deck of its own, as the pad edges' deck with both circuits cost more than the two apart."""
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vddq vddq 0 {vddq}",
        f"vstep src 0 {step_source(vddq)}",
        "rsrc src b_in 10",
        front_end("b", "b_in", "b_in", code_term, VREF_MID),
        ".options klu", f".tran {STEP} {STEP_STOP_S:.6g} 0 {STEP_MAX_STEP:.6g}",
        ".control", "run", "linearize", "$WRDATA", ".endc",
    ])


def load_deck(code_term, vddq):
    """Circuit c, the pad cell and front end with the pad held at the middle of the swing for the pad's
    admittance, then ramped over the swing for its DC current. The AC analysis takes the source's DC value and
    the transient its ramp."""
    levels = pad_levels(vddq)
    return "\n".join([
        ".options klu",
        "vdd vdd 0 {vdd}",
        "vddq vddq 0 {vddq}",
        f"vpadc cpad 0 dc {0.745 * vddq:.4f} ac 1 {ramp(levels)}",
        "xpadc cpad cpad_in vddq 0 pad_esd",
        front_end("c", "cpad", "cpad_in", code_term, VREF_MID),
        ".control", PAD_LOAD, ramp_tran(len(levels)), "$WRDATA", ".endc",
    ])


def transfer_deck(code_term, vddq):
    """Circuit b of the step, its source ramped for the front end's DC transfer."""
    levels = transfer_levels()
    return "\n".join([
        ".options klu",
        "vdd vdd 0 {vdd}",
        "vddq vddq 0 {vddq}",
        f"vstep src 0 {ramp(levels)}",
        "rsrc src b_in 10",
        front_end("b", "b_in", "b_in", code_term, VREF_MID),
        f".{ramp_tran(len(levels))}",
        ".control", "run", "$WRDATA", ".endc",
    ])


# STROBE PATH
# The strobe legs from the drivers through the channels, pads, terminations and attenuators into strobe_rx at
# codes 0, loaded as in the lane, so the model's clocks start from the strobe's real arrival at clk0 and clk180.
# The strobe reaches the pads about 4 ns after its launch, and the receiver's input coupling then settles
# geometrically over the next 15 ns or so. The last STROBE_MEASURED clock edges are read in three groups, and
# the phase is the limit that the group means approach.
STROBE_CYCLES = 24
STROBE_MEASURED = 9
SETTLED_S = 0.05e-12
PERIOD = 2 * UI


# The clocks' loads as cells/lane.spice has them: three slicers on clk0 and two on clk180, dfe_select, the
# divider and the wires. The slicers' inputs and references sit at 0.45 V on a kit divider.
CLOCK_LOADS = f"""\
xrref_top vdd ref 0 sky130_fd_pr__res_high_po w=0.69 l=45
xrref_bot ref 0 0 sky130_fd_pr__res_high_po w=0.69 l=15
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs_ep ref ref ref ref clk0 ep ep_b vdd 0 {ties(32, 6)} slicer
xs_em ref ref ref ref clk0 em em_b vdd 0 {ties(32, 6)} slicer
xs_op ref ref ref ref clk180 op op_b vdd 0 {ties(32, 6)} slicer
xs_om ref ref ref ref clk180 om om_b vdd 0 {ties(32, 6)} slicer
xs_err ref ref ref ref clk0 err err_b vdd 0 {ties(32, 6)} slicer
xsel vdd 0 clk0 clk180 ep em op om err 0 0 0 0 d_even d_odd d_full d_full_b err_r dfe_select
cw_d_full d_full 0 20f
cw_d_full_b d_full_b 0 20f
xdiv clk0 clk180 clk400 clk200 vdd 0 clkdiv
cw_clk0 clk0 0 30f
cw_clk180 clk180 0 25f
"""


def strobe_path_deck(code_term):
    stop = START_S + (2 * STROBE_CYCLES + 1) * UI
    legs = []
    for leg in ("t", "c"):
        legs += [f"xdrv_{leg} dqs_{leg}_far ctl_{leg} 0 dram_driver", f"xch_{leg} dqs_{leg}_far dqs_{leg} channel",
                 f"xpad_{leg} dqs_{leg} dqs{leg}_in vddq 0 pad_esd",
                 f"xterm_{leg} dqs_{leg} vddq 0 0 {ties(code_term, 6)} termination",
                 f"xatt_{leg} dqs{leg}_in dqs{leg}_att vdd 0 0 attenuator"]
    return "\n".join([
        f'.include "{ROOT / "build/channel.spice"}"',
        f'.include "{ROOT / "benches/dram_driver.spice"}"',
        "vdd vdd 0 {vdd}",
        "vddq vddq 0 {vddq}",
        *legs,
        *stimulus.strobe_sources(("vctl_t", "ctl_t"), ("vctl_c", "ctl_c"), UI, START_S, count=2 * STROBE_CYCLES + 2),
        "xbias vdd 0 0 ib_pre ib_dac ib_pole ib_strobe bias",
        f"xstrobe dqst_att dqsc_att {ties(0, 4)} {ties(0, 5)} {ties(0, 5)} clk0 clk180 vdd vddq 0 ib_strobe strobe_rx",
        CLOCK_LOADS,
        ".options klu", f".tran {STEP} {stop:.6g} 0 {CHANNEL_MAX_STEP:.6g}",
        ".control", "run", "linearize", "$WRDATA", ".endc",
    ])


def circular_mean(phases, period):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phases) / period)))
    return float(angle / (2 * np.pi) * period % period)


def settled_phase(phases, period=PERIOD):
    """The phase that a settling run of phases approaches: the means of three equal groups of the last ones,
    extrapolated as a geometric series (Aitken's delta-squared). Once the groups move by less than SETTLED_S,
    or do not shrink from one group to the next, the last group's mean stands."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 3 or len(phases) % 3:
        raise ValueError(f"{len(phases)} phases do not make three equal groups")
    centre = circular_mean(phases, period)
    unwrapped = centre + ((phases - centre + period / 2) % period - period / 2)
    first, middle, last = unwrapped.reshape(3, -1).mean(axis=1)
    early, late = middle - first, last - middle
    if abs(late) < SETTLED_S or early * late <= 0 or abs(late) >= abs(early):
        return float(last % period)
    return float((last - late * late / (late - early)) % period)


def strobe_phases(time, clk0, clk180, vdd):
    """Rising clk0 after the dqs_t driver's rising crossings, and rising clk180 after its falling ones, each
    modulo the strobe period, settled from the last STROBE_MEASURED cycles."""
    found = {}
    for name, wave, launch in (("clk0", clk0, START_S), ("clk180", clk180, START_S + UI)):
        edges = measure.rising_edges(time, wave, vdd / 2)
        edges = edges[edges > START_S + 2 * (STROBE_CYCLES - STROBE_MEASURED - 2) * UI]
        if len(edges) < STROBE_MEASURED:
            raise ValueError(f"{name} made {len(edges)} rising edges in the measured cycles")
        phases = (edges[-STROBE_MEASURED:] - launch) % PERIOD
        spread = np.abs((phases - circular_mean(phases, PERIOD) + PERIOD / 2) % PERIOD - PERIOD / 2)
        if spread.max() > 20e-12:
            raise ValueError(f"{name} still moves by {spread.max() * 1e12:.0f} ps in the measured cycles")
        found[name] = settled_phase(phases)
    return found


def strobe_path(sim, code_term):
    _, waves = sim.run("strobe_path", strobe_path_deck(code_term), ["v(clk0)", "v(clk180)"])
    return strobe_phases(waves["time"], waves["v(clk0)"], waves["v(clk180)"], sim.vdd)


def unwrap_near(phase, estimate, period=PERIOD):
    """The time congruent to phase modulo period nearest to estimate."""
    return estimate + ((phase - estimate + period / 2) % period - period / 2)


def indexed(values, name):
    """The run of printed values name_0, name_1, ... as a list."""
    found = []
    while f"{name}_{len(found)}" in values:
        found.append(values[f"{name}_{len(found)}"])
    if len(found) < 2:
        raise ValueError(f"the characterisation printed no {name} table")
    return found


def edges_and_step(sim, code_term):
    found = sim.side_by_side({
        "strobe_path": lambda path_sim: strobe_path(path_sim, code_term),
        "edges": lambda edge_sim: edge_sim.run("frontend_edges", edges_deck(code_term, sim.vddq), ["v(dq_in)"]),
        "step": lambda step_sim: step_sim.run("frontend_step", step_deck(code_term, sim.vddq),
                                              ["v(b_in)", "v(bsum_p)", "v(bsum_n)"]),
        "load": lambda load_sim: pad_load(load_sim, code_term)})
    levels, edges = found["edges"]
    pad = pad_edges(levels, edges)

    # The source's own resistance and the termination divide the step, so it is scaled by the step at b_in. The
    # ramp's middle is the step's instant, or the front end would read half a ramp slow.
    _, waves = found["step"]
    time = waves["time"]
    y = waves["v(bsum_p)"] - waves["v(bsum_n)"]
    b_in = waves["v(b_in)"]
    y_low, low = (float(np.interp(STEP_AT_S - STEP, time, wave)) for wave in (y, b_in))
    swing = float(b_in[-1]) - low
    after = np.arange(0, time[-1] - STEP_AT_S - STEP_RAMP, STEP)
    step = (np.interp(STEP_AT_S + STEP_RAMP / 2 + after, time, y) - y_low) / swing
    gain = step[-1]
    load, transfer = found["load"]
    pad.update(load=load, strobe_phase_s=found["strobe_path"])
    return pad, {"dt": STEP, "v": step.tolist(), "transfer": transfer}, y_low, low, gain, {"edges": edges,
                                                                                            "step": waves}


def pad_edges(values, waves):
    """The pad's DC levels with the driver off and on, and its fall and rise, each relative to the level just
    before it. The rise starts from where the fall has come to, a few millivolts short of the low level."""
    missing = [name for name in ("pad_dc_high", "pad_dc_low") if name not in values]
    if missing:
        raise ValueError(f"the pad edges' deck printed no {' or '.join(missing)}")
    time, pad = np.asarray(waves["time"], dtype=float), np.asarray(waves["v(dq_in)"], dtype=float)
    t_fall, t_rise = START_S + IDLE_UI * UI, START_S + (IDLE_UI + EDGE_UI) * UI
    window = np.arange(0, EDGE_UI * UI - 2 * UI, STEP)
    if len(time) < 2 or time[-1] < t_rise + window[-1]:
        raise ValueError("the pad edges' transient ended before its rise was over")
    fall = np.interp(t_fall + window, time, pad) - np.interp(t_fall - STEP, time, pad)
    rise = np.interp(t_rise + window, time, pad) - np.interp(t_rise - STEP, time, pad)
    return {"rise": {"dt": STEP, "v": rise.tolist()}, "fall": {"dt": STEP, "v": fall.tolist()},
            "v_low": values["pad_dc_low"], "v_high": values["pad_dc_high"]}


def pad_load(sim, code_term):
    """The pad's admittance, transfer to the attenuator input and DC current, and the front end's DC transfer."""
    (values, load_waves), (_, transfer_waves) = sim.run_many([
        {"name": "frontend_load", "body": load_deck(code_term, sim.vddq), "vectors": LOAD_VECTORS},
        {"name": "frontend_transfer", "body": transfer_deck(code_term, sim.vddq), "vectors": TRANSFER_VECTORS}])
    dc_v, dc_i = on_ramp(load_waves, len(pad_levels(sim.vddq)), LOAD_VECTORS)
    load = {"frequency": indexed(values, "load_f"), "conductance": indexed(values, "load_g"),
            "capacitance": indexed(values, "load_c"), "inner_real": indexed(values, "load_hr"),
            "inner_imag": indexed(values, "load_hi"), "dc_v": dc_v.tolist(), "dc_i": (-dc_i).tolist()}
    v, p, n = on_ramp(transfer_waves, len(transfer_levels()), TRANSFER_VECTORS)
    return load, {"v": v.tolist(), "y": (p - n).tolist()}


def characterise(sim):
    """Every block table at the corner with the threshold DACs' settling, and the pad edges and front-end step, as
    plain data. The blocks run side by side in run folders of their own, longest first, on the simulator's worker
    slots."""
    def front(block_sim):
        tables = frontend.characterise(block_sim)
        return tables, edges_and_step(block_sim, tables["termination_code"])

    found = sim.side_by_side({"frontend": front, "strobe": strobe.characterise, "slicer": slicer.characterise,
                              "sumnode": sumnode.characterise, "thresholds": frontend.settling})
    tables, (pad, step, y_low, low, gain, _) = found["frontend"]
    blocks = {"frontend": dict(tables, thr_tau_s=found["thresholds"]), "sumnode": found["sumnode"],
              "slicer": found["slicer"], "strobe": found["strobe"]}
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


def pad_tables(pad):
    if "load" not in pad:
        raise ValueError("the characterisation has no pad admittance table; it predates the switched-line pad, "
                         "so characterise again")
    return pad["load"]


def switched_pad(pad, line=None, levels=None):
    """The pad waveform's model: the switched driver and the channel into the pad's measured admittance (or the
    line given), through the pad cell to the attenuator input, on the transistor levels."""
    load = pad_tables(pad)
    if line is None:
        line = pad_model.SwitchedLine(pad_model.admittance_load(load["frequency"], load["conductance"],
                                                                load["capacitance"]))
    inner = pad_model.transfer_from_table(load["frequency"], load["inner_real"], load["inner_imag"])
    return pad_model.PadModel(line, pad["v_low"], pad["v_high"], inner, levels, (load["dc_v"], load["dc_i"]))


def pad_capacitance(pad, frequency=800e6):
    """The pad's capacitance from its measured admittance, at frequency."""
    load = pad_tables(pad)
    return float(np.interp(np.log(frequency), np.log(load["frequency"]), load["capacitance"]))


def compression(data, vref_pad, offset):
    """The front end's DC transfer against its linear prediction at the characterised VREF."""
    transfer = data["step"].get("transfer")
    if transfer is None:
        raise ValueError("the characterisation has no front-end DC transfer; characterise again")
    v = np.asarray(transfer["v"], dtype=float)
    return {"linear": data["gain"] * (v - vref_pad) + offset, "real": np.asarray(transfer["y"], dtype=float)}


def build(data, pad=None):
    """The lane model made from the characterisation data, with the pad model given or the measured one."""
    blocks = data["blocks"]
    vref_pad = blocks["frontend"]["vref_v"][VREF_MID] / blocks["frontend"]["attenuation"]
    offset = data["y_low"] - data["gain"] * (data["low"] - vref_pad)
    terms = {"pad_model": pad or switched_pad(data["pad"]), "compression": compression(data, vref_pad, offset)}
    lane = lane_model.Lane.from_blocks(closed_edges(data["pad"]), data["step"], blocks["frontend"], blocks["sumnode"],
                                       blocks["slicer"], blocks["strobe"], offset_v=offset, **terms)
    strobe_timing(lane, data["pad"])
    return lane, blocks, {"pad": data["pad"], "offset_v": offset, "gain": data["gain"]}


def strobe_timing(lane, pad):
    """The clocks at codes 0 set on the strobe path's measured phases, each taken in the period nearest the
    estimate from the pad edges' crossing and the receiver's tables."""
    if "strobe_phase_s" not in pad:
        raise ValueError("the characterisation has no strobe path run; characterise again")
    phases = pad["strobe_phase_s"]
    even = unwrap_near(phases["clk0"], lane.instant("even", 0, 0) - lane.sampling_delay_s)
    odd = unwrap_near(phases["clk180"], lane.instant("odd", 0, 0) - lane.sampling_delay_s)
    lane.strobe_ref_s = even - lane.coarse_delay_s[0] - lane.fine_s["even"][0]
    lane.clk180_skew_s = odd - even - lane.fine_s["odd"][0] + lane.fine_s["even"][0]


def error_code(lane, dlev, h1):
    """The error slicer's one code for the pattern d(n) = d(n-1) = 1, as the logic sets it."""
    return lane_model.error_code(dlev, h1, 1)


def pad_instant(lane):
    """The middle of the pad eye after a bit's launch: half a UI after the pad edges cross."""
    return lane.strobe_ref_s + UI / 2


def operating_codes(lane, bits=None):
    """The strobe and VREF codes that the model hands the logic: an eye scan with the taps of a first adaptation
    from mid-codes, which itself ran at the codes of a scan with mid-code taps. The logic then adapts from
    mid-codes at these codes, as its sequencer does."""
    bits = lane_model.prbs(7, 127 * 8) if bits is None else bits
    taps = ("amp", "pole", "h1")
    first = lane_model.eye_scan(lane, bits, {key: START[key] for key in taps})["codes"]
    trial = lane_model.adapt(lane, lane_model.prbs(15, ADAPT_UI, ADAPT_SEEDS[0]), first, start=START,
                             seed=ADAPT_SEEDS[0])
    return lane_model.eye_scan(lane, bits, {key: trial["final"][key] for key in taps})["codes"]


def choose(sim, data=None):
    lane, blocks, extra = build(data or characterise(sim))
    bits = lane_model.prbs(7, 127 * 8)
    strobe_codes = operating_codes(lane, bits)

    runs = [lane_model.adapt(lane, lane_model.prbs(15, ADAPT_UI, seed), strobe_codes, start=START, seed=seed,
                             phase=index % 4) for index, seed in enumerate(ADAPT_SEEDS)]
    final = runs[0]["final"]
    settle = max(run["tail_settle_ui"] for run in runs)
    poles = [run["final"]["pole"] for run in runs]

    codes = dict(strobe_codes, **final)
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
               "pole_codes_inside": min(min(poles), lane_model.POLE_MAX - max(poles)),
               "latest_exit_ui": max(run["done_ui"] or ADAPT_UI for run in runs),
               "adaptation_time_outs": sum(run["done_ui"] is None for run in runs),
               "frontend_gain": extra["gain"], "pad_high_v": extra["pad"]["v_high"], "pad_low_v": extra["pad"]["v_low"],
               **{f"thr_{name}_tau_ns": max(tau.values()) * 1e9 for name, tau in lane.threshold_tau_s.items()}}

    return {"codes": lane_codes, "model_codes": codes, "figures": figures, "instants": instants,
            "h1_step_v": lane.h1_step_v, "err_step_v": lane.dlev_step_v, "pad_instant_s": pad_instant(lane),
            "lane": lane, "runs": runs, "blocks": blocks}
