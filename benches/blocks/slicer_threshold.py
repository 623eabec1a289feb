"""Bench slicer_threshold: the slicer's threshold over both threshold DACs' code ranges, input common mode and trim."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.ngspice import Simulator  # noqa: E402

COMMON_MODES = (0.40, 0.45, 0.50)
DACS = {"h1": (2.4e-3, 6, (0, 16, 32, 48, 63)), "err": (4e-3, 7, (0, 32, 64, 96, 127))}
TRIMS = (0, 31, 33, 63)       # code 32 is the DAC cases' own trim
CENTRE = 32
WINDOW = 0.04                 # each search starts this far either side of its expected threshold, V
STEPS = 9                     # halvings, so the threshold is found to about 0.16 mV
GAIN_GUESS = 1.0              # expected threshold per volt of refp - refn


# CASES
def cases():
    """(label, common mode, DAC name or None, DAC code, trim code, expected threshold in V)."""
    found = []
    for name, (step, _, codes) in DACS.items():
        for cm in COMMON_MODES:
            for code in codes:
                found.append((f"{name}_{cm * 1e3:.0f}_{code}", cm, name, code, CENTRE, GAIN_GUESS * code * step))
    for code in TRIMS:
        found.append((f"trim_{code}", 0.45, None, 0, code, 1.5e-3 * (CENTRE - code)))
    return found


def bits(code, width):
    return " ".join("thi" if (code >> bit) & 1 else "tlo" for bit in range(width))


# DECKS
# The DACs are solved once at their operating point, and the search then drives each slicer's references from
# ideal sources at those voltages: a DAC output is 2 pF at the clock rate, and its poly resistors would
# triple the cost of every transient.
def dac_deck():
    lines = ["vsup vdd 0 {vdd}", "vgnd vss 0 0", "vt0 tlo 0 0", "vt1 thi 0 {vdd}"]
    for cm in COMMON_MODES:
        lines.append(f"vcm{cm * 1e3:.0f} cm{cm * 1e3:.0f} 0 {cm}")
    for k, (label, cm, dac, code, _, _) in enumerate(cases()):
        if dac:
            step, width, _ = DACS[dac]
            node = f"cm{cm * 1e3:.0f}"
            lines.append(f"xdac{k} vdd vss {bits(code, width)}{' tlo' if width == 6 else ''} rp{k} rn{k} {node} {node} "
                         f"thr_dac step={step * 1e3:g}m")
    lines += [".control", "op"]
    for k, (_, _, dac, _, _, _) in enumerate(cases()):
        if dac:
            lines += [f"let p{k} = v(rp{k})", f"let n{k} = v(rn{k})", f'echo "p{k} = $&p{k}"', f'echo "n{k} = $&n{k}"']
    lines.append(".endc")
    return "\n".join(lines)


def search_deck(references):
    """references: (refp, refn) in V for every case."""
    lines = ["vsup vdd 0 {vdd}", "vgnd vss 0 0", "vt0 tlo 0 0", "vt1 thi 0 {vdd}",
             "vck clksrc 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)"]
    for k, ((label, cm, _, _, trim, _), (refp, refn)) in enumerate(zip(cases(), references)):
        lines += [f"* {label}",
                  f"xa{k} ck{k}a clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78",
                  f"xb{k} ck{k}a clksrc vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18",
                  f"xc{k} ck{k} ck{k}a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98",
                  f"xd{k} ck{k} ck{k}a vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78",
                  f"vi{k} si{k} 0 dc {cm}", f"vj{k} sj{k} 0 dc {cm}",
                  f"xri{k} si{k} ip{k} vss sky130_fd_pr__res_high_po w=1.41 l=1",
                  f"xrj{k} sj{k} in{k} vss sky130_fd_pr__res_high_po w=1.41 l=1",
                  f"vrp{k} rp{k} 0 dc {refp:.6f}", f"vrn{k} rn{k} 0 dc {refn:.6f}",
                  f"x{k} ip{k} in{k} rp{k} rn{k} ck{k} op{k} on{k} vdd vss {bits(trim, 6)} slicer",
                  f"cp{k} op{k} vss 8f ; dfe_select input, est.", f"cn{k} on{k} vss 8f"]
    lines += [".tran 10p 2.4n", ".control", "* search variables live in the const plot, so they outlast every run"]
    for k, (_, cm, _, _, _, expected) in enumerate(cases()):
        lines += [f"let v{k} = {expected:.6f}", f"let h{k} = {WINDOW}",
                  f"alter vi{k} dc = {cm + expected / 2:.6f}", f"alter vj{k} dc = {cm - expected / 2:.6f}"]
    lines += ["let n = 0", f"while n < {STEPS}", "  run"]
    for k, (_, cm, _, _, _, _) in enumerate(cases()):
        lines += [f"  let d{k} = v(op{k})[length(v(op{k}))-1] - v(on{k})[length(v(on{k}))-1]",
                  f"  let h{k} = h{k}/2",
                  f"  if d{k} > 0", f"    let v{k} = v{k} - h{k}", "  else", f"    let v{k} = v{k} + h{k}", "  end",
                  f"  alter vi{k} dc = {cm} + v{k}/2", f"  alter vj{k} dc = {cm} - v{k}/2"]
    lines += ["  destroy all", "  let n = n + 1", "end"]
    lines += [f'echo "t{k} = $&v{k}"' for k in range(len(cases()))]
    lines.append(".endc")
    return "\n".join(lines)


def measure(sim):
    """Thresholds and DAC outputs (refp - refn) of every case, in V."""
    values, _ = sim.run("slicer_threshold_dac", dac_deck())
    references = [(values[f"p{k}"], values[f"n{k}"]) if dac else (0.45, 0.45)
                  for k, (_, _, dac, _, _, _) in enumerate(cases())]
    values, _ = sim.run("slicer_threshold_search", search_deck(references), minutes=40)
    thresholds = np.array([values[f"t{k}"] for k in range(len(cases()))])
    return thresholds, np.array([refp - refn for refp, refn in references])


# JUDGING
def judge(thresholds, references):
    """Figures from the thresholds and the DAC outputs (refp - refn) of every case, both in volts."""
    table = {label: (value, reference) for (label, *_), value, reference in zip(cases(), thresholds, references)}
    edge = [label for (label, *_, expected), value in zip(cases(), thresholds) if abs(value - expected) > WINDOW * 0.99]
    if edge:
        raise ValueError(f"the search ran into the edge of its window for {', '.join(edge)}")
    figures = {}
    for name, (_, _, codes) in DACS.items():
        codes = np.array(codes)
        middle = np.array([table[f"{name}_450_{code}"][0] for code in codes])
        step = float(np.sum(codes * middle) / np.sum(codes * codes))
        dac_step = float(np.sum(codes * [table[f"{name}_450_{code}"][1] for code in codes]) / np.sum(codes * codes))
        worst = 0.0
        for cm in COMMON_MODES:
            found = np.array([table[f"{name}_{cm * 1e3:.0f}_{code}"][0] for code in codes])
            worst = max(worst, float(np.max(np.abs(found - codes * step))) / step)
        span = [table[f"{name}_{cm * 1e3:.0f}_{codes[-1]}"][0] for cm in (COMMON_MODES[0], COMMON_MODES[-1])]
        figures[f"{name}_step_mv"] = step * 1e3
        figures[f"{name}_threshold_gain"] = step / dac_step
        figures[f"{name}_worst_steps"] = worst
        figures[f"{name}_cm_shift_mv"] = abs(span[1] - span[0]) * 1e3
    centre = table[f"h1_450_0"][0]
    figures["offset_code32_mv"] = abs(centre) * 1e3
    figures["trim_up_mv"] = (table["trim_0"][0] - centre) * 1e3
    figures["trim_down_mv"] = (centre - table["trim_63"][0]) * 1e3
    figures["trim_step_mv"] = (table["trim_0"][0] - table["trim_63"][0]) * 1e3 / 63
    figures["trim_step_mid_mv"] = (table["trim_31"][0] - table["trim_33"][0]) * 1e3 / 2
    return figures


if __name__ == "__main__":
    found = judge(*measure(Simulator(os.environ["SIGNOFF_DIR"])))
    for key, number in found.items():
        print(f"{key} = {number:.4g}")
