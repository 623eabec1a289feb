import argparse
import json
import os
import sys
from pathlib import Path

# One thread for numpy: the machine is shared, and threaded BLAS under load ran many times slower.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import lane_codes, lane_model  # noqa: E402
from model import pad as pad_model  # noqa: E402
from model.channel import PARAMETERS, Channel  # noqa: E402
from scripts.dr6 import RAIL_MARGIN, corner_files  # noqa: E402

TERMINATIONS = (40.0, 50.0, 60.0)
STUBS = (6e-3, 12e-3)
BAND = np.linspace(10e6, 800e6, 80)
REFERENCE_OHM = 50.0
SEED = 1


def return_loss_db(load, band=BAND, reference=REFERENCE_OHM):
    """Worst return loss of a load over the band against the reference impedance, in dB (negative)."""
    z = load(band)
    return float(np.max(20 * np.log10(np.abs((z - reference) / (z + reference)))))


def case_lane(data, resistance, stub, capacitance):
    """The lane with its pad load replaced by a termination resistance across the pad's capacitance, on the
    channel with the stub given. The levels keep the mapping of the characterised termination, so the swing
    follows the resistance."""
    load = pad_model.termination_load(resistance, capacitance)
    measured = data["pad"]["load"]
    nominal = pad_model.SwitchedLine(pad_model.termination_load(1.0 / measured["conductance"][0], capacitance))
    line = pad_model.SwitchedLine(load, Channel.from_dict(PARAMETERS).replace(stub_length=stub))
    pad = lane_codes.switched_pad(data["pad"], line, nominal.levels())
    lane, _, _ = lane_codes.build(data, pad)
    return lane, load


def run_case(data, resistance, stub):
    capacitance = lane_codes.pad_capacitance(data["pad"])
    lane, load = case_lane(data, resistance, stub, capacitance)
    pattern = lane_model.prbs(7, 127 * 8)
    strobe = lane_codes.operating_codes(lane, pattern)
    run = lane_model.adapt(lane, lane_model.prbs(15, lane_codes.ADAPT_UI, SEED), strobe, start=lane_codes.START,
                           seed=SEED)
    final = run["final"]
    codes = dict(strobe, **final)
    eye = lane_model.eye(lane, pattern, codes)
    margin = lane_model.timing_margin(lane, pattern, codes)
    return {"termination_ohm": resistance, "stub_mm": stub * 1e3, "capacitance_ff": capacitance * 1e15,
            "return_loss_db": return_loss_db(load), "eye_height_mv": eye["height_v"] * 1e3,
            "eye_width_ui": eye["width_ui"], "timing_margin_ui": margin["width_ui"], "codes": codes,
            "tail_settle_ui": run["tail_settle_ui"], "done_ui": run["done_ui"],
            "pole_inside": min(final["pole"], lane_model.POLE_MAX - final["pole"])}


def table(rows):
    lines = ["| Corner | Termination (ohm) | Stub (mm) | Return loss, 10 to 800 MHz (dB) | Eye height (mV) | "
             "Eye width (UI) | Timing margin (UI) | VREF | Coarse | Fine even, odd | dLev | h1 | Amplitude | Pole | "
             "Settling (UI) | Exit (UI) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, row in rows:
        codes = row["codes"]
        done = f"{row['done_ui']:,}" if row["done_ui"] is not None else "none"
        lines.append(f"| {corner} | {row['termination_ohm']:.0f} | {row['stub_mm']:.0f} | {row['return_loss_db']:.1f} | "
                     f"{row['eye_height_mv']:.0f} | {row['eye_width_ui']:.2f} | {row['timing_margin_ui']:.2f} | "
                     f"{codes['vref']} | {codes['coarse']} | {codes['fine_even']}, {codes['fine_odd']} | "
                     f"{codes['dlev']} | {codes['h1']} | {codes['amp']} | {codes['pole']} | "
                     f"{row['tail_settle_ui']:,} | {done} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="the model's termination and stub sweeps")
    parser.add_argument("data", nargs="+", help="characterisation files, CORNER=PATH or a path naming the corner")
    parser.add_argument("--out", type=Path, help="write the table here (markdown)")
    parser.add_argument("--json", type=Path, help="write every case here")
    args = parser.parse_args()

    rows, sources = [], []
    for corner, path in corner_files(args.data):
        data = json.loads(path.read_text())
        sources.append(f"- {corner}: {path}")
        for stub in STUBS:
            for resistance in TERMINATIONS:
                row = run_case(data, resistance, stub)
                rows.append((corner, row))
                print(f"{corner} {resistance:.0f} ohm {stub * 1e3:.0f} mm: return loss {row['return_loss_db']:.1f} dB, "
                      f"eye {row['eye_height_mv']:.0f} mV {row['eye_width_ui']:.2f} UI, amplitude "
                      f"{row['codes']['amp']}, pole {row['codes']['pole']}", flush=True)
    worst = min(row["pole_inside"] for _, row in rows)
    print(f"pole_codes_inside = {worst}")
    print(f"pole_inside_everywhere = {int(worst >= RAIL_MARGIN)}")

    text = table(rows)
    print(text)
    if args.json:
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps([{"corner": corner, **row} for corner, row in rows], indent=1))
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(
            "# Termination and stub sweeps of the model\n\nWritten by scripts/sweeps.py (`make sweeps`), model only. "
            "The pad is a termination resistance across the pad's capacitance at 800 MHz from the characterised "
            f"admittance, on the channel model with the stub given; each case adapts from mid-codes over "
            f"{lane_codes.ADAPT_UI:,} UI of PRBS15 (seed {SEED}) and is measured on PRBS7. Characterisation files:\n\n"
            + "\n".join(sources) + f"\n\n{table(rows)}\n")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
