import argparse
import json
import multiprocessing
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# One thread for numpy: the machine is shared, and threaded BLAS under load ran many times slower.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# Appended, so that PYTHONPATH can name another copy of the model package.
sys.path.append(str(ROOT))
from model import lane_codes, lane_model  # noqa: E402
from model.blocks import frontend  # noqa: E402
from model.ngspice import standalone  # noqa: E402

SEEDS = range(1, 33)
MARKER = 0xF50C
DEFAULT_CODES = {"coarse": 0, "fine_even": 0, "fine_odd": 0, "vref": 32}     # the register block's reset values
SAMPLE_STEP_V = 1e-4
WARM_BITS = 256
WEIGHT_TAPS = 24
WEIGHT_BITS = 3


# CASE TEXT

def rounded(value, digits=7):
    """Plain JSON data with every float rounded."""
    if isinstance(value, dict):
        return {str(key): rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [rounded(item, digits) for item in value]
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        return float(f"{float(value):.{digits}g}")
    return value


def text_of(case):
    """Indented JSON with each list of numbers kept on one line."""
    text = json.dumps(case, indent=1)
    return re.sub(r"\[[-+0-9.eE,\s]*\]", lambda match: re.sub(r"\s+", " ", match[0]).replace("[ ", "[").replace(" ]", "]"), text)


def revision():
    """The commit, and whether the cells or the model had uncommitted changes when the case was written."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        changed = subprocess.run(["git", "status", "--porcelain", "cells", "model"], cwd=ROOT, capture_output=True,
                                 text=True)
    except OSError:
        return "unknown"
    text = head.stdout.strip() or "unknown"
    return text + (" with uncommitted changes in cells/ or model/" if changed.stdout.strip() else "")


# PLANT TABLES

def periodic_samples(lane, period, codes):
    """y at the slicer input for a pattern repeated for ever, over two periods from a sent index that is a multiple
    of both: an odd period changes the clock that samples each bit from one period to the next."""
    span = 2 * len(period)
    repeats = 2 * int(np.ceil((WARM_BITS + span) / span))
    y = lane.sample_phases(np.tile(period, repeats), codes)
    return [int(round(value / SAMPLE_STEP_V)) for value in y[-span:]]


def plant_tables(lane, blocks, strobe):
    """The plant's tables. Samples are kept for the code sets that the bench passes through: the reset codes (read
    check), both halves of the host's code writes, and the model's codes."""
    patterns = {"ones": np.ones(1, dtype=np.int8), "marker": np.array([(MARKER >> bit) & 1 for bit in range(16)]),
                "prbs7": lane_model.prbs(7, 127), "prbs15": lane_model.prbs(15, 32767)}
    timing = ("coarse", "fine_even", "fine_odd")
    chosen = {key: strobe[key] for key in (*timing, "vref")}
    code_sets = [(DEFAULT_CODES, ("ones", "prbs7")),
                 (dict(chosen, vref=DEFAULT_CODES["vref"]), ("ones",)),
                 (dict(DEFAULT_CODES, vref=chosen["vref"]), ("ones",)),
                 (chosen, tuple(patterns))]
    samples = []
    for codes, names in code_sets:
        entry = dict(codes)
        for name in names:
            entry[name] = periodic_samples(lane, patterns[name], dict(codes, shift=strobe["shift"]))
        samples.append(entry)
    if "thr_tau_s" not in blocks["frontend"]:
        raise ValueError("the characterisation has no threshold DAC settling; characterise again")
    return {
        "termination_ohm": blocks["frontend"]["termination_ohm"],
        "h1_step_v": lane.h1_step_v,
        "err_step_v": lane.dlev_step_v,
        "threshold_tau_s": blocks["frontend"]["thr_tau_s"],
        "tail_v": {pole: table for pole, table in lane.tail_table.items()},
        "shift": strobe["shift"],
        "marker": MARKER,
        "sample_step_v": SAMPLE_STEP_V,
        "samples": samples,
    }


# PLANTED TAIL

def planted_lane(tail_codes, amp, pole, threshold_tau_s, h0=0.30, h1=0.05):
    """A lane with ideal pad steps whose slicer input is h0 d(n) + h1 d(n-1) plus the realised tail at (amp, pole),
    built as the model's own tests build theirs, so that the adaptation has a known answer off the pole's rails.
    Its threshold DACs settle as the characterised ones."""
    v_low, v_high = 0.88, 1.80
    swing = v_high - v_low
    dt, instant = lane_model.UI / 16, 1.5 * lane_model.UI
    cursors = np.concatenate([[h0, h1], amp / lane_model.AMP_MAX * lane_model.extend_tail(tail_codes[pole], 80)])
    cumulative = 2 * np.cumsum(cursors) / swing
    t = np.arange(int((instant + (len(cursors) + 2) * lane_model.UI) / dt)) * dt
    knots = instant + np.arange(-1, len(cursors)) * lane_model.UI
    step = np.interp(t, knots, np.concatenate([[0.0], cumulative]), left=0.0)
    vref = np.full(64, 0.3 * (v_low + v_high) / 2)
    return lane_model.Lane({"dt": dt, "v": [swing, swing]}, {"dt": dt, "v": [-swing, -swing]}, v_low, v_high,
                           {"dt": dt, "v": list(step)}, tail_codes, vref, 0.3, coarse_delay_s=[instant],
                           strobe_ref_s=0.0, threshold_tau_s=threshold_tau_s)


# POLE REGRESSOR OF THE RTL

def weights_package(lane, corner, case):
    """The RTL package of the pole regressor: the model's own weights (pole_weights) for each pole code."""
    rows, sums = [], []
    for pole in range(16):
        weights = lane_model.pole_weights(lane.tail_table[pole], WEIGHT_TAPS, WEIGHT_BITS)
        rows.append(weights)
        sums.append(int(weights.sum()))
    count_bits = int(np.ceil(np.log2(WEIGHT_TAPS + 1)))
    sum_bits = int(np.ceil(np.log2(max(sums) + 1)))
    lines = [
        f"// Pole regressor weights, written by scripts/write_logic_case.py from the {corner} characterisation of",
        f"// {case}. Regenerate them with it rather than editing here.",
        "package dq_pole_weights_pkg;",
        "",
        f"    localparam int TAPS = {WEIGHT_TAPS};",
        f"    localparam int WEIGHT_BITS = {WEIGHT_BITS};",
        f"    localparam int TAP_COUNT_BITS = {count_bits};",
        f"    localparam int SUM_BITS = {sum_bits};",
        "",
        "    // Bit q of every weight, one plane of TAPS bits for each q. Bit k of a plane belongs to",
        "    // d(n-3-(TAPS-1-k)), so a plane lines up with the decisions in time order.",
        "    function automatic logic [WEIGHT_BITS*TAPS-1:0] pole_planes(input logic [3:0] pole);",
        "        case (pole)",
    ]
    width = WEIGHT_TAPS * WEIGHT_BITS
    for pole, weights in enumerate(rows):
        value = 0
        for q in range(WEIGHT_BITS):
            for m, weight in enumerate(weights):
                if int(weight) >> q & 1:
                    value |= 1 << (q * WEIGHT_TAPS + WEIGHT_TAPS - 1 - m)
        text = " ".join(str(int(w)) for w in weights)
        lines.append(f"            4'd{pole}: return {width}'h{value:0{(width + 3) // 4}x};  // {text}")
    lines += [
        "            default: return '0;",
        "        endcase",
        "    endfunction",
        "",
        "    function automatic logic [SUM_BITS-1:0] pole_weight_sum(input logic [3:0] pole);",
        "        case (pole)",
    ]
    for pole, total in enumerate(sums):
        lines.append(f"            4'd{pole}: return {sum_bits}'d{total};")
    lines += [
        "            default: return '0;",
        "        endcase",
        "    endfunction",
        "",
        "endpackage",
        "",
    ]
    return "\n".join(lines)


STROBE_KEYS = ("coarse", "fine_even", "fine_odd", "vref", "shift")


def given_strobe(text):
    """Strobe and VREF codes given as JSON, with every key that the model's own choice holds and whole numbers."""
    try:
        codes = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"--strobe is not JSON: {error}") from None
    if not isinstance(codes, dict) or set(codes) != set(STROBE_KEYS):
        raise ValueError(f"--strobe must hold exactly {', '.join(STROBE_KEYS)}")
    if not all(isinstance(value, int) and not isinstance(value, bool) for value in codes.values()):
        raise ValueError("--strobe codes must be whole numbers")
    return {key: codes[key] for key in STROBE_KEYS}


_ADAPTING = {}


def adapt_seed(seed):
    """One adaptation of the lane in _ADAPTING from its start codes, the start phase following the seed."""
    lane, strobe, start = _ADAPTING["lane"], _ADAPTING["strobe"], _ADAPTING["start"]
    phase = (seed - 1) % 4
    run = lane_model.adapt(lane, lane_model.prbs(15, lane_codes.ADAPT_UI, seed), strobe, start=start, seed=seed,
                           phase=phase)
    return {"seed": seed, "phase": phase, **{key: run[key] for key in (
        "final", "acquired_ui", "tail_exit_ui", "tail_limited", "done_ui", "tail_settle_ui", "errors")}}


SETTLING_RECORD = "; threshold settling from frontend.settling"


def amend(paths):
    """Puts the threshold DACs' settling of this tree's cells into written cases, from the two settling decks
    run in plain ngspice at each case's corner, and says so in each record. The rest of a case is kept."""
    cases = {Path(path): json.loads(Path(path).read_text()) for path in paths}
    found = {}
    for corner in sorted({case["corner"] for case in cases.values()}):
        found[corner] = frontend.settling(standalone(ROOT / "build/logic/settling" / corner, corner))
    tree = revision()
    for path, case in cases.items():
        case["plant"]["threshold_tau_s"] = found[case["corner"]]
        record = case["run"].split(SETTLING_RECORD)[0]
        case["run"] = record + f"{SETTLING_RECORD} at {case['corner']} in plain ngspice, added by " \
                               f"scripts/write_logic_case.py --amend on tree {tree}"

        path.write_text(text_of(rounded(case)) + "\n")
    return found


def main():
    parser = argparse.ArgumentParser(
        description="Writes a stated model of the logic bench from one corner's block characterisation: the "
                    "plant's tables and the codes that the model calls for. The characterisation runs in plain "
                    "ngspice through model.ngspice.standalone and takes several CPU minutes.")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--data", help="characterisation saved by an earlier run (JSON)")
    parser.add_argument("--run", help="the run that saved the characterisation given with --data, for the case's "
                                      "record")
    parser.add_argument("--out", default="tests/cases/logic_model_tt.json")
    parser.add_argument("--weights", action="store_true", help="write rtl/dq_pole_weights_pkg.sv from this lane")
    parser.add_argument("--model-from", help="where the model package on PYTHONPATH comes from, for the case's record")
    parser.add_argument("--planted", help="AMP,POLE: a synthetic lane with this realised tail in place of the "
                                          "characterised lane")
    parser.add_argument("--jobs", type=int, default=4, help="adaptation runs side by side (default 4)")
    parser.add_argument("--strobe", help="the model's strobe and VREF codes as JSON "
                                         f"({', '.join(STROBE_KEYS)}), when the caller has chosen them already")
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help=f"adaptation runs of the model, seeds 1 to N (default {len(SEEDS)}); 0 writes a case for "
                             "the full sequence alone, whose codes are not held to the model's spread")
    parser.add_argument("--amend", metavar="CASE", nargs="+", help="put this tree's threshold DAC settling into "
                                                                     "written cases and change nothing else")
    args = parser.parse_args()
    if args.amend:
        for corner, settling in amend([ROOT / path for path in args.amend]).items():
            for name, tau in settling.items():
                print(f"{corner} {name}: up {tau['up'] * 1e9:.3f} ns, down {tau['down'] * 1e9:.3f} ns")
        return

    folder = ROOT / "build/logic/characterise" / args.corner
    # The tree of a saved characterisation is the one it ran on, kept beside it.
    if args.data:
        data = json.loads(Path(args.data).read_text())
        kept = Path(args.data).with_suffix(".revision")
        tree = kept.read_text().strip() if kept.exists() else f"{revision()} when the case was written"
        source = f"characterisation saved in {args.data}" + (f" by {args.run}" if args.run else "")
    else:
        data = lane_codes.characterise(standalone(folder, args.corner))
        folder.mkdir(parents=True, exist_ok=True)
        tree = revision()
        (folder / "characterisation.json").write_text(json.dumps(data))
        (folder / "characterisation.revision").write_text(tree + "\n")
        source = "characterised in plain ngspice through model.ngspice.standalone by this script"
    model_package = Path(lane_model.__file__).resolve().parent
    if model_package != ROOT / "model" and not args.model_from:
        raise SystemExit(f"the model comes from {model_package}: say where with --model-from")
    where = args.model_from or "model/ of this tree"

    lane, blocks, _ = lane_codes.build(data)
    if args.planted:
        amp, pole = (int(value) for value in args.planted.split(","))
        tail_codes = {int(code): taps for code, taps in data["blocks"]["sumnode"]["tail"]["codes"].items()}
        lane = planted_lane(tail_codes, amp, pole, data["blocks"]["frontend"]["thr_tau_s"])
        source += f"; synthetic lane with the realised tail planted at amplitude {amp}, pole {pole}"
    # Strobe and VREF codes by the model's own choice, then adaptation from mid-codes over every start phase
    start = lane_codes.START
    if args.strobe and args.planted:
        raise SystemExit("--strobe is for the characterised lane, not a planted one")
    try:
        strobe = given_strobe(args.strobe) if args.strobe else lane_codes.operating_codes(lane)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    if args.strobe:
        source += "; strobe and VREF codes as the caller chose them"
    # Forked workers inherit the lane, which holds closures that cannot be pickled.
    _ADAPTING.update(lane=lane, strobe=strobe, start=start)
    if args.seeds < 0:
        raise SystemExit(f"--seeds {args.seeds} is below 0")
    runs = []
    if args.seeds:
        with ProcessPoolExecutor(max_workers=args.jobs, mp_context=multiprocessing.get_context("fork")) as pool:
            runs = list(pool.map(adapt_seed, range(1, args.seeds + 1)))

    case = {
        "generator": "scripts/write_logic_case.py",
        "note": "generated file: write it again with its generator rather than editing it",
        "run": f"{args.corner}, schematic cells with estimated wire loads; {source}; tree {tree}; lane built and "
               f"adapted by {where}",
        "corner": args.corner,
        "model": {
            "termination": int(blocks["frontend"]["termination_code"]),
            "strobe": strobe,
            "start": start,
            "adapt": runs,
        },
        "plant": plant_tables(lane, blocks, strobe),
    }
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text_of(rounded(case)) + "\n")
    if args.weights and not args.planted:
        (ROOT / "rtl/dq_pole_weights_pkg.sv").write_text(weights_package(lane, args.corner, args.out))

    print(f"termination = {case['model']['termination']}")
    for name, value in strobe.items():
        print(f"{name} = {value}")
    for run in runs:
        print(f"seed {run['seed']}: " + ", ".join(f"{name} {value}" for name, value in run["final"].items())
              + f", exit at {run['done_ui']} UI")


if __name__ == "__main__":
    main()
