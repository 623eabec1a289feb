"""Characterisation of the summing node (preamp, tail DAC and pole network) for the bit-by-bit model."""

import numpy as np

UI = 625e-12
FIRST_EDGE = 0.5e-9          # sampling edge of bit 0
DAC_DELAY = 700e-12          # dp/dn cross this long after the sampling edge of their bit
FLIP_BIT = 2                 # the bit that differs between the two copies
TAPS = range(2, 13)
POLE_CODES = range(16)
# The tail is simulated at every third pole code and interpolated between them: tau is geometric in the code,
# so each tap moves smoothly with it, and 12 copies of the summing node run in a third of the time of 32.
SIMULATED_CODES = (0, 3, 6, 9, 12, 15)
FULL_AMP = 63

# The inverter pair that drives dp and dn is slower than the source edge by about this much.
DRIVER_LEAD = 135e-12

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

* SLICER REFERENCE
xrref_top vdd ref vss sky130_fd_pr__res_high_po w=0.69 l=45
xrref_bot ref vss vss sky130_fd_pr__res_high_po w=0.69 l=15
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* DRIVERS
.subckt bench_inv a y vdd vss wp=1.68 wn=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bench_inv
"""


def edge(bit):
    """Sampling edge of a bit."""
    return FIRST_EDGE + bit * UI


def _pwl(bits, start, slew=40e-12):
    """PWL text of a CMOS level stream whose bit k spans start + k*UI."""
    level = ["0", "{vdd}"]
    points = [f"0 {level[bits[0]]}"]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = start + k * UI
            points.append(f"{t - slew / 2:.4e} {level[bits[k - 1]]} {t + slew / 2:.4e} {level[bits[k]]}")
    return "pwl(" + " ".join(points) + ")"


def decision_source(pattern, bits):
    """Complementary PWL sources of one decision pattern, shared by the copies that follow it."""
    start = edge(0) + DAC_DELAY - DRIVER_LEAD
    return [f"vsrc_p{pattern} srcp{pattern} 0 {_pwl(bits, start)}",
            f"vsrc_n{pattern} srcn{pattern} 0 {_pwl([1 - b for b in bits], start)}"]


def decision_driver(pattern, tag):
    """dp/dn of one copy: 1 kohm from the pattern's sources, then two kit inverters on each side."""
    lines = []
    for side in ("p", "n"):
        lines += [f"xrdrv_{side}{tag} src{side}{pattern} in{side}{tag} vss sky130_fd_pr__res_high_po w=0.69 l=1.4",
                  f"xia_{side}{tag} in{side}{tag} mid{side}{tag} vdd vss bench_inv",
                  f"xib_{side}{tag} mid{side}{tag} d{side}{tag} vdd vss bench_inv wp=3.36 wn=1.68",
                  f"cw_d{side}{tag} d{side}{tag} vss 20f ; wire, est."]
    return lines


def _code(value, width):
    return " ".join("hi" if value >> bit & 1 else "vss" for bit in range(width))


def slicer_load(tag, slicers):
    """Five slicers with their clocks held low, or their estimated input capacitance."""
    if not slicers:
        return [f"cw_op{tag} op{tag} vss 75f ; wire, est. with five slicer inputs",
                f"cw_on{tag} on{tag} vss 75f ; wire, est. with five slicer inputs"]
    lines = [f"xs{tag}_{k} op{tag} on{tag} ref ref vss s{tag}_{k}p s{tag}_{k}n vdd vss vss vss vss vss vss hi slicer"
             for k in range(5)]
    return lines + [f"cw_op{tag} op{tag} vss 25f ; wire, est.", f"cw_on{tag} on{tag} vss 25f ; wire, est."]


def tail_body(pole_codes=POLE_CODES, amp=FULL_AMP, slicers=False, stop=None):
    """Two copies for every pole code, with alternating decisions; copy b has bit FLIP_BIT set to 1.
    The DAC is enabled after the operating point, so the pole starts balanced."""
    count = FLIP_BIT + max(TAPS) + 3
    base = [k % 2 for k in range(count)]
    flipped = list(base)
    flipped[FLIP_BIT] = 1
    start = edge(0) + DAC_DELAY - DRIVER_LEAD
    lines = [ENVIRONMENT, "* AMPLITUDE", "* Enabled with the first decision, so the pole starts from the balanced operating point.",
             f"vamp amp_src 0 pwl(0 0 {start:.4e} 0 {start + 40e-12:.4e} {{vdd}})"]
    amp_bits = " ".join("amp" if amp >> bit & 1 else "vss" for bit in range(6))
    lines += ["", "* DECISIONS"] + decision_source("a", base) + decision_source("b", flipped)
    for code in pole_codes:
        lines += ["", f"* POLE CODE {code}"]
        for copy in ("a", "b"):
            tag = f"{copy}{code}"
            lines += decision_driver(copy, tag)
            lines.append(f"xramp{tag} amp_src amp{tag} vss sky130_fd_pr__res_high_po w=0.69 l=1.4")
            lines.append(f"xbias{tag} vdd vss vss ib_pre{tag} ib_dac{tag} ib_pole{tag} ib_strobe bias")
            lines.append(f"xsum{tag} vrefatt vrefatt op{tag} on{tag} dp{tag} dn{tag} vdd vss vss {amp_bits.replace('amp', 'amp' + tag)} "
                         f"{_code(code, 4)} ib_pre{tag} ib_dac{tag} ib_pole{tag} sumnode")
            lines += slicer_load(tag, slicers)
    stop = stop or edge(FLIP_BIT + max(TAPS)) + 100e-12
    lines += ["", ".options klu", f".tran 20p {stop:.4e}"]
    return "\n".join(lines), stop


def tail_samples(waves, code):
    """h2..h12 of one pole code: half the difference of the two copies at the sampling edges, positive when a
    decision of 1 lowers outp - outn."""
    time = waves["time"]
    a = waves[f"v(opa{code})"] - waves[f"v(ona{code})"]
    b = waves[f"v(opb{code})"] - waves[f"v(onb{code})"]
    return [float(np.interp(edge(FLIP_BIT + k), time, (a - b) / 2)) for k in TAPS]


def characterise(sim):
    """Returns the summing node's figures for the model at the simulator's corner:
    preamp_gain: DC (outp-outn)/(inp-inn) at the VREF level, DAC idle;
    tail: {"dt": UI, "codes": {pole code: [h2..h12] in volts at the slicer input}}, from a single full-scale
          (amp 63) decision of 1 on an alternating background (tail_body, the deck of bench sumnode_dr5), sampled at
          the sampling edges n+2 .. n+12 with dp/dn crossing 700 ps after edge n; a positive h_k means that a
          decision of 1 lowers outp-outn by h_k k bits later (and a 0 raises it by h_k);
    tail_per_amp_code: h2 / 63 at each pole code (the DAC is binary and linear to within its mirror matching);
    tail_offset_v: outp-outn with amp 0 and both inputs at VREF."""
    static = ENVIRONMENT + """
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
    values, _ = sim.run("sumnode_static", static)
    body, _ = tail_body(SIMULATED_CODES)
    vectors = [f"v({side}{copy}{code})" for code in SIMULATED_CODES for copy in "ab" for side in ("op", "on")]
    _, waves = sim.run("sumnode_tail", body + "\n.control\nrun\n$WRDATA\n.endc\n", vectors=vectors)
    simulated = np.array([tail_samples(waves, code) for code in SIMULATED_CODES])
    codes = {code: [float(np.interp(code, SIMULATED_CODES, simulated[:, tap])) for tap in range(len(TAPS))]
             for code in POLE_CODES}
    return {
        "preamp_gain": values["preamp_gain"],
        "tail": {"dt": UI, "codes": codes},
        "tail_per_amp_code": [codes[code][0] / FULL_AMP for code in POLE_CODES],
        "tail_offset_v": values["tail_offset_v"],
    }
