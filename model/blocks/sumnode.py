"""Characterisation of the summing node (preamp, tail DAC and pole network) for the bit-by-bit model."""

import re

import numpy as np
from scipy.interpolate import CubicSpline

UI = 625e-12
FIRST_EDGE = 0.5e-9          # sampling edge of bit 0
FLIP_BIT = 2                 # the bit that differs between copies a and b
TAPS = range(2, 13)
POLE_CODES = range(16)
FULL_AMP = 63

# Latest d_full transition after the sampling edge of its bit, by supply (bench dfe_select_timing, worst
# 5 mV decision): 731 ps at ss_125C_1v71, 722 ps at ss_n40C_1v71, 559 ps at tt_025C_1v80, 427 ps at
# ff_n40C_1v89. Both slow corners take 731 ps. The latest transition leaves h2 the least time.
LATEST_CROSS_PS = {"1v71": 731, "1v80": 559, "1v89": 427}
CROSS_EXPRESSION = "{vdd < 1.75 ? 731 : (vdd < 1.85 ? 559 : 427)}"

# The source ramp is centred this long before the crossing that it is meant to give, because the source
# resistor and the DAC input delay it (measured at tt_025C_1v80, within 4 ps at the other corners).
SOURCE_LAG = 30e-12
SOURCE_RAMP = 40e-12
STEP = 10e-12

# The model's tail decks run these pole codes and interpolate the rest (tail_table). Every third code keeps the
# interpolated taps within 0.4 % of h2 of their own decks at tt_025C_1v80, ss_n40C_1v71 and ff_n40C_1v89.
SIMULATED_CODES = (0, 3, 6, 9, 12, 15)

# Tail deck solver. A tight reltol puts the time points where the DAC switches and lets the step grow to the
# ceiling between the edges, for the same taps as a 10 ps ceiling within 0.3 mV at about half the CPU.
TAIL_RELTOL = 1e-4
TAIL_MAX_STEP = 100e-12

ENVIRONMENT = """\
* SUPPLIES
vsup vdd 0 {vdd}
vsupq vddq 0 {vddq}
vgnd vss 0 0
vhigh hi 0 {vdd}

* STROBE BIAS LOAD
xstrobe_load ib_strobe ib_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.3 pd=6.58 ps=9.87

* ATTENUATED VREF
xrvref1 vrefsrc vrefatt vss sky130_fd_pr__res_high_po w=0.69 l=7.4
xrvref2 vrefatt vss vss sky130_fd_pr__res_high_po w=0.69 l=2.6
xcvref vrefatt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vvref vrefsrc 0 {0.745*vddq}
cw_inn vrefatt vss 30f ; wire, est.
"""


def edge(bit):
    """Sampling edge of a bit."""
    return FIRST_EDGE + bit * UI


def patterns():
    """Decision streams of the copies: a alternates, b is a with FLIP_BIT set to 1, c holds ones from
    FLIP_BIT on for the headroom."""
    count = FLIP_BIT + max(TAPS) + 2
    base = [k % 2 for k in range(count)]
    flipped = list(base)
    flipped[FLIP_BIT] = 1
    run = base[:FLIP_BIT] + [1] * (count - FLIP_BIT)
    return {"a": base, "b": flipped, "c": run}


def _pwl(bits):
    """PWL of a CMOS level stream whose transitions reach the DAC pins at dac_cross after each bit's edge.
    Times are expressions of the deck parameter dac_cross_ps, so a bench can move them with alterparam."""
    level = ["0", "{vdd}"]
    points = [f"0 {level[bits[0]]}"]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = edge(k) - SOURCE_LAG
            first, second = centre - SOURCE_RAMP / 2, centre + SOURCE_RAMP / 2
            points.append(f"{{dac_cross_ps*1e-12+{first:.4e}}} {level[bits[k - 1]]} "
                          f"{{dac_cross_ps*1e-12+{second:.4e}}} {level[bits[k]]}")
    return "pwl(" + " ".join(points) + ")"


def decision_sources(copies):
    lines = []
    for copy in copies:
        bits = patterns()[copy]
        lines += [f"vsrc_p{copy} srcp{copy} 0 {_pwl(bits)}",
                  f"vsrc_n{copy} srcn{copy} 0 {_pwl([1 - b for b in bits])}"]
    return lines


def _code(value, width, high="hi"):
    return " ".join(high if value >> bit & 1 else "vss" for bit in range(width))


def copy_lines(copy, pole_nodes):
    """One summing node with its own bias, its decision pair through about 500 ohm (the output stage of
    dfe_select) and the estimated input capacitance of five slicers."""
    amp = " ".join(f"amp{copy}" for _ in range(6))
    return [
        f"xrdp{copy} srcp{copy} dp{copy} vss sky130_fd_pr__res_high_po w=1.41 l=1.4",
        f"xrdn{copy} srcn{copy} dn{copy} vss sky130_fd_pr__res_high_po w=1.41 l=1.4",
        f"cw_dp{copy} dp{copy} vss 30f ; wire, est. d_full route and dfe_select output",
        f"cw_dn{copy} dn{copy} vss 30f ; wire, est.",
        f"xramp{copy} amp_src amp{copy} vss sky130_fd_pr__res_high_po w=0.69 l=1.4",
        f"xbias{copy} vdd vss vss ib_pre{copy} ib_dac{copy} ib_pole{copy} ib_strobe bias",
        f"xsum{copy} vrefatt vrefatt op{copy} on{copy} dp{copy} dn{copy} vdd vss vss {amp} {pole_nodes} "
        f"ib_pre{copy} ib_dac{copy} ib_pole{copy} sumnode",
        f"cw_op{copy} op{copy} vss 75f ; wire, est. with five slicer inputs",
        f"cw_on{copy} on{copy} vss 75f ; wire, est. with five slicer inputs",
    ]


def stop_time():
    return edge(FLIP_BIT + max(TAPS)) + 100e-12


def latest_cross(corner):
    """The decision path's latest d_full transition in seconds at a corner, from the supply in its name."""
    return LATEST_CROSS_PS[re.search(r"_(\dv\d\d)(_|$)", corner)[1]] * 1e-12


def tail_circuit(pole_nodes, copies=("a", "b"), cross_ps="450.0"):
    """The copies at one pole code (pole_nodes: four nodes, LSB first), the DAC enabled at full code with the
    first decision so that the pole starts from its balanced operating point. cross_ps is the text of the
    dac_cross_ps parameter."""
    start = edge(0) - SOURCE_LAG
    lines = [ENVIRONMENT, f".param dac_cross_ps = {cross_ps}", "",
             "* AMPLITUDE", "* Enabled with the first decision, so the pole starts from the balanced operating point.",
             f"vamp amp_src 0 pwl(0 0 {{dac_cross_ps*1e-12+{start - SOURCE_RAMP:.4e}}} 0 "
             f"{{dac_cross_ps*1e-12+{start:.4e}}} {{vdd}})", "",
             "* DECISIONS", *decision_sources(copies)]
    for copy in copies:
        lines += ["", f"* COPY {copy.upper()}", *copy_lines(copy, pole_nodes)]
    return "\n".join(lines)


def tail_deck(code, dac_cross):
    """A deck of its own for one pole code, so the codes can run side by side."""
    body = tail_circuit(_code(code, 4), cross_ps=f"{dac_cross * 1e12:.1f}")
    return body + "\n".join(["", f".options klu reltol={TAIL_RELTOL:g}",
                             f".tran {STEP:.0e} {stop_time():.4e} 0 {TAIL_MAX_STEP:.0e}",
                             ".control", "run", "$WRDATA", ".endc", ""])


TAIL_VECTORS = ["v(opa)", "v(ona)", "v(opb)", "v(onb)"]


def tail_samples(waves, copies=("a", "b")):
    """h2..h12: half the difference of the two copies at the sampling edges, positive when a decision of 1
    lowers outp - outn."""
    first, second = copies
    time = waves["time"]
    a = waves[f"v(op{first})"] - waves[f"v(on{first})"]
    b = waves[f"v(op{second})"] - waves[f"v(on{second})"]
    return [float(np.interp(edge(FLIP_BIT + k), time, (a - b) / 2)) for k in TAPS]


def tail_table(simulated):
    """Taps of every pole code from those of the simulated codes ({code: [h2..h12]}), by a cubic spline in the
    code through each tap. The simulated codes keep their own taps. The pole network is an RC whose R the code
    selects, with tau rising by 12 to 14 % a code, so each tap is a smooth function of the code. The spline is
    never extrapolated, so the simulated codes must include both ends."""
    codes = sorted(int(code) for code in simulated)
    if len(codes) < 4 or codes[0] != min(POLE_CODES) or codes[-1] != max(POLE_CODES):
        raise ValueError(f"pole codes {codes} do not span {min(POLE_CODES)}..{max(POLE_CODES)} with four or more")
    taps = np.array([simulated[code] for code in codes], dtype=float)
    if taps.ndim != 2 or taps.shape[1] != len(TAPS) or not np.isfinite(taps).all():
        raise ValueError(f"the simulated taps are not {len(TAPS)} finite values a code")
    spline = CubicSpline(codes, taps, axis=0)
    table = {code: [float(value) for value in spline(code)] for code in POLE_CODES}
    table.update({code: [float(value) for value in simulated[code]] for code in codes})
    return table


STATIC = ENVIRONMENT + """
xbias vdd vss vss ib_pre ib_dac ib_pole ib_strobe bias
vdp dp 0 0
vdn dn 0 {vdd}
vstep inp vrefatt dc 0
xsum inp vrefatt outp outn dp dn vdd vss vss vss vss vss vss vss vss hi hi hi hi ib_pre ib_dac ib_pole sumnode
cw_outp outp vss 75f ; wire, est. with five slicer inputs
cw_outn outn vss 75f ; wire, est. with five slicer inputs
.control
op
let offset = v(outp) - v(outn)
echo "tail_offset_v = $&offset"
dc vstep -10m 10m 10m
let out = v(outp) - v(outn)
let gain = (out[2] - out[0]) / 0.02
echo "preamp_gain = $&gain"
.endc
"""


def characterise(sim, dac_cross=None):
    """Returns the summing node's figures for the model at the simulator's corner:
    preamp_gain: DC (outp-outn)/(inp-inn) at the VREF level, DAC idle;
    tail: {"dt": UI, "codes": {pole code: [h2..h12] in volts at the slicer input}, "simulated": [pole codes]},
          from a single full-scale (amp 63) decision of 1 on an alternating background, sampled at the sampling
          edges n+2 .. n+12 with d_full crossing dac_cross after edge n (by default the decision path's latest
          transition at the simulator's corner); a positive h_k means that a decision of 1 lowers outp-outn
          by h_k k bits later (and a 0 raises it by h_k). The codes listed in simulated ran decks of their own,
          and the others are interpolated by tail_table;
    tail_per_amp_code: h2 / 63 at each pole code (the DAC is binary and linear to within its mirror matching);
    tail_offset_v: outp-outn with amp 0 and both inputs at VREF.
    The decks run side by side on the simulator's slots."""
    if dac_cross is None:
        dac_cross = latest_cross(sim.corner)
    decks = [{"name": "sumnode_static", "body": STATIC}]
    decks += [{"name": f"sumnode_tail_{code}", "body": tail_deck(code, dac_cross), "vectors": TAIL_VECTORS}
              for code in SIMULATED_CODES]
    found = sim.run_many(decks)
    values = found[0][0]
    codes = tail_table({code: tail_samples(waves) for code, (_, waves) in zip(SIMULATED_CODES, found[1:])})
    return {
        "preamp_gain": values["preamp_gain"],
        "tail": {"dt": UI, "codes": codes, "simulated": list(SIMULATED_CODES)},
        "tail_per_amp_code": [codes[code][0] / FULL_AMP for code in POLE_CODES],
        "tail_offset_v": values["tail_offset_v"],
    }


# BENCH SUMNODE_DR5

CROSSINGS_PS = (450, 500, 550, 600, 650, 700, 750)
BENCH = "benches/blocks/sumnode_dr5.sp"


def _bench_control():
    first = edge(FLIP_BIT)
    lines = [
        ".control",
        "save v(vdd) v(opa) v(ona) v(opb) v(onb) v(dpa) v(xsumc.polep) v(xsumc.polen) v(xsumc.xtaildac.src5a) "
        "v(xsumc.xtaildac.src5b)",
        "let h3_over_h2_max = 0",
        "let h2_minus_h3_min = 1000",
        "let cross_h2_h3 = 0",
        "let cross_range = 0",
        "let previous_x = 0",
        "let previous_d = 0",
        "let previous_r = 0",
        "let code = 0",
        "",
        "* Values from the operating point are carried as strings, because its plot is not seen from later runs.",
        "op",
        "let half = v(vdd) / 2",
        "set half_v = \"$&half\"",
        "",
        "* EVERY POLE CODE",
        "while code < 16",
        "  let b0 = floor(code / 1) - 2 * floor(code / 2)",
        "  let b1 = floor(code / 2) - 2 * floor(code / 4)",
        "  let b2 = floor(code / 4) - 2 * floor(code / 8)",
        "  let b3 = floor(code / 8) - 2 * floor(code / 16)",
        "  alterparam pb0 = $&b0",
        "  alterparam pb1 = $&b1",
        "  alterparam pb2 = $&b2",
        "  alterparam pb3 = $&b3",
        "  reset",
        "  run",
        "  let tail = ((v(opa) - v(ona)) - (v(opb) - v(onb))) * 500",
        "  let k = 2",
        "  while k <= 12",
        f"    let t_k = {first:.4e} + k * {UI:.4e}",
        "    meas tran h_k find tail at=$&t_k",
        "    echo \"h{$&k}_code{$&code} = $&h_k\"",
        "    if k = 2",
        "      let h2 = h_k",
        "    end",
        "    if k = 3",
        "      let h3 = h_k",
        "    end",
        "    let k = k + 1",
        "  end",
        "  let ratio = h3 / h2",
        "  if ratio > h3_over_h2_max",
        "    let h3_over_h2_max = ratio",
        "  end",
        "  if h2 - h3 < h2_minus_h3_min",
        "    let h2_minus_h3_min = h2 - h3",
        "  end",
        "  let code = code + 1",
        "end",
        "",
        "* LONGEST POLE AND HEADROOM",
        "* The last run is code 15, and copy c holds ones from the flipped bit on. Its figures are printed here,",
        "* because the plot of this run is not seen from the sweep's runs.",
        "let h2_longest_mv = h2",
        "meas tran dp_cross when v(dpa)=$half_v rise=1",
        f"let dac_cross_measured_ps = (dp_cross - {edge(1):.4e}) * 1e12",
        "let vsd_a = v(vdd) - v(xsumc.xtaildac.src5a)",
        "let vsd_b = v(vdd) - v(xsumc.xtaildac.src5b)",
        "meas tran vsd_a_min min vsd_a",
        "meas tran vsd_b_min min vsd_b",
        "meas tran pole_max_v max v(xsumc.polep)",
        "let dac_source_vsd_min = min(vsd_a_min, vsd_b_min)",
        "echo \"h2_longest_mv = $&h2_longest_mv\"",
        "echo \"dac_cross_measured_ps = $&dac_cross_measured_ps\"",
        "echo \"dac_source_vsd_min_v = $&dac_source_vsd_min\"",
        "echo \"pole_max_v = $&pole_max_v\"",
        "",
        "* D_FULL CROSSING SWEEP AT THE LONGEST POLE",
    ]
    lines += [f"foreach crossing {' '.join(str(x) for x in CROSSINGS_PS)}",
              "  alterparam dac_cross_ps = $crossing",
              "  reset",
              "  run",
              "  let tail = ((v(opa) - v(ona)) - (v(opb) - v(onb))) * 500",
              f"  meas tran h2_x find tail at={edge(FLIP_BIT + 2):.4e}",
              f"  meas tran h3_x find tail at={edge(FLIP_BIT + 3):.4e}",
              "  let x = $crossing",
              "  echo \"h2_cross{$crossing}_mv = $&h2_x\"",
              "  echo \"h3_cross{$crossing}_mv = $&h3_x\"",
              "  let d = h2_x - h3_x",
              "  let r = h2_x - 40",
              # latest crossing where each figure stays at or above zero, by linear interpolation
              "  if d >= 0",
              "    let cross_h2_h3 = x",
              "  end",
              "  if d < 0 & previous_d >= 0 & previous_x > 0",
              "    let cross_h2_h3 = previous_x + (x - previous_x) * previous_d / (previous_d - d)",
              "  end",
              "  if r >= 0",
              "    let cross_range = x",
              "  end",
              "  if r < 0 & previous_r >= 0 & previous_x > 0",
              "    let cross_range = previous_x + (x - previous_x) * previous_r / (previous_r - r)",
              "  end",
              "  let previous_x = x",
              "  let previous_d = d",
              "  let previous_r = r",
              "end",
              "",
              "echo \"h3_over_h2_max = $&h3_over_h2_max\"",
              "echo \"h2_minus_h3_min_mv = $&h2_minus_h3_min\"",
              "echo \"cross_limit_h2_h3_ps = $&cross_h2_h3\"",
              "echo \"cross_limit_range_ps = $&cross_range\"",
              ".endc"]
    return lines


def bench_text():
    """Bench sumnode_dr5: the characterisation's two copies and a headroom copy, every pole code in turn."""
    header = [
        "sumnode_dr5: DAC and pole response at the sampling edges, every pole code, full amplitude",
        "",
        "* Written by python -m model.blocks.sumnode, which builds the model's tail decks from the same copies.",
        "* A decision of 1 at bit 2 on an alternating background (copy b) against the background alone (copy a):",
        "* h_k is half the difference at the sampling edge of bit 2+k in mV, positive when the 1 lowers outp - outn.",
        "* Copy c holds ones from bit 2 on for the DAC headroom at the longest pole. dac_cross_ps is the d_full",
        "* crossing at the DAC pins after the sampling edge. The pole codes run at the decision path's latest",
        "* transition for the supply (731 ps at 1.71 V, 559 ps at 1.8 V, 427 ps at 1.89 V). The last runs sweep it",
        "* at the longest pole and give the latest crossing at which h2 stays at least h3, and at least 40 mV.",
        "",
        ".param pb0 = 0",
        ".param pb1 = 0",
        ".param pb2 = 0",
        ".param pb3 = 0",
        "vpc0 pc0 0 {vdd*pb0}",
        "vpc1 pc1 0 {vdd*pb1}",
        "vpc2 pc2 0 {vdd*pb2}",
        "vpc3 pc3 0 {vdd*pb3}",
        "",
    ]
    body = tail_circuit("pc0 pc1 pc2 pc3", copies=("a", "b", "c"), cross_ps=CROSS_EXPRESSION)
    run = ["", ".options klu", f".tran {STEP:.0e} {stop_time():.4e}", ""]
    return "\n".join(header + [body] + run + _bench_control()) + "\n"


# BENCH SUMNODE_RANGE

RANGE_BENCH = "benches/blocks/sumnode_range.sp"


def range_bench_text():
    """Bench sumnode_range: bench sumnode_dr5's circuit at the longest pole alone, for row tail_range."""
    first = edge(FLIP_BIT)
    header = [
        "sumnode_range: realised h2 and DAC headroom at the longest pole, full amplitude",
        "",
        "* Written by python -m model.blocks.sumnode from the circuit of bench sumnode_dr5, at pole code 15 and",
        "* the decision path's latest d_full transition for the supply, so that row tail_range costs one run.",
        "",
        "vpc0 pc0 0 {vdd}",
        "vpc1 pc1 0 {vdd}",
        "vpc2 pc2 0 {vdd}",
        "vpc3 pc3 0 {vdd}",
        "",
    ]
    body = tail_circuit("pc0 pc1 pc2 pc3", copies=("a", "b", "c"), cross_ps=CROSS_EXPRESSION)
    control = [
        "", ".options klu", f".tran {STEP:.0e} {stop_time():.4e}", "",
        ".control",
        "save v(vdd) v(opa) v(ona) v(opb) v(onb) v(xsumc.xtaildac.src5a) v(xsumc.xtaildac.src5b)",
        "run",
        "let tail = ((v(opa) - v(ona)) - (v(opb) - v(onb))) * 500",
        f"meas tran h2_longest_mv find tail at={first + 2 * UI:.4e}",
        f"meas tran h3_longest_mv find tail at={first + 3 * UI:.4e}",
        "let vsd_a = v(vdd) - v(xsumc.xtaildac.src5a)",
        "let vsd_b = v(vdd) - v(xsumc.xtaildac.src5b)",
        "meas tran vsd_a_min min vsd_a",
        "meas tran vsd_b_min min vsd_b",
        "let dac_source_vsd_min = min(vsd_a_min, vsd_b_min)",
        "echo \"dac_source_vsd_min_v = $&dac_source_vsd_min\"",
        ".endc",
    ]
    return "\n".join(header + [body] + control) + "\n"


if __name__ == "__main__":
    from pathlib import Path
    root = Path(__file__).resolve().parents[2]
    root.joinpath(BENCH).write_text(bench_text())
    root.joinpath(RANGE_BENCH).write_text(range_bench_text())
