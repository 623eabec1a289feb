"""Runs the lane bench outside signoff with some blocks replaced by their behavioural stand-ins.

Used while designing: close the lane on stand-ins, then swap in each transistor block in turn.
    python scripts/standin_lane.py --corner tt_025C_1v80 --standin slicer,demux [--bench lane]
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import lane_bench  # noqa: E402
from model.ngspice import _corner  # noqa: E402

BLOCKS = sorted(path.stem for path in (ROOT / "behavioural").glob("*.spice"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--standin", default="", help="comma-separated blocks, or all")
    parser.add_argument("--bench", default="lane", choices=("lane", "model"))
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    standins = BLOCKS if args.standin == "all" else [name for name in args.standin.split(",") if name]
    unknown = [name for name in standins if name not in BLOCKS]
    if unknown:
        parser.error(f"no stand-in for {unknown}")

    folder = Path(args.folder or ROOT / "build/standin" / args.corner / ("-".join(standins) or "none"))
    folder.mkdir(parents=True, exist_ok=True)
    process, temp, vdd = _corner(args.corner)
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    header = folder / "header.spice"
    header.write_text(f".lib {library} {process}\n.temp {temp}\n.param vdd={vdd}\n.param vddq={vdd}\n")
    sources = [ROOT / ("behavioural" if name in standins else "cells") / f"{name}.spice" for name in BLOCKS]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sources ))
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER=args.corner,
                      SIGNOFF_DIR=str(folder))
    lane_bench.main(args.bench)


if __name__ == "__main__":
    main()
