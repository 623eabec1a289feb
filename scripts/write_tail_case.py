import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT))
from model.blocks import sumnode  # noqa: E402
from model.ngspice import Simulator  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Tail taps of every pole code, each from its own deck, as a test "
                                                 "case for the interpolation of the model's tail table.")
    parser.add_argument("run", type=Path, help="signoff's folder of the corner, spec/model/CORNER in a model run, "
                                               "which holds header.spice and cells.spice")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder", type=Path, required=True, help="run folder for the decks")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--label", required=True, help="the run that wrote the header and netlist, for the record")
    args = parser.parse_args()

    sim = Simulator(args.folder, args.run / "header.spice", args.run / "cells.spice", args.corner,
                    workers=args.workers)
    cross = sumnode.latest_cross(args.corner)
    decks = [{"name": f"sumnode_tail_{code}", "body": sumnode.tail_deck(code, cross), "vectors": sumnode.TAIL_VECTORS}
             for code in sumnode.POLE_CODES]
    found = sim.run_many(decks)
    codes = {code: sumnode.tail_samples(waves) for code, (_, waves) in zip(sumnode.POLE_CODES, found)}

    case = {
        "generator": "scripts/write_tail_case.py",
        "note": "generated file: write it again with its generator rather than editing it",
        "run": f"{args.corner}, the summing node as signoff extracts it; header and netlist of {args.label}",
        "corner": args.corner,
        "tail_reltol": sumnode.TAIL_RELTOL,
        "tail_max_step_s": sumnode.TAIL_MAX_STEP,
        "codes": {str(code): taps for code, taps in codes.items()},
    }
    target = ROOT / "tests" / "cases" / f"sumnode_tail_{args.corner}.json"
    target.write_text(json.dumps(case, indent=1) + "\n")
    print(f"wrote {target.relative_to(ROOT)}, {sim.pool.cpu_s():.0f} CPU s")


if __name__ == "__main__":
    main()
