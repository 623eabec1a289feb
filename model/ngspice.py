"""Runs ngspice decks on the project's cells at one corner, as signoff's header and netlist give them."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# A singular matrix on the way to the operating point is only a warning: gmin stepping goes on from it.
ERRORS = re.compile(r"(?im)^(error|.*\bfatal\b|.*timestep too small|.*measure .* failed)")


# Levels above the leaf cells: signoff's netlist holds only the leaves.
LEVELS = ("sumnode.spice", "lane.spice")

# The start-up lines that signoff gives its own runs, for runs outside it.
START_UP = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class SimulationError(RuntimeError):
    pass


class Simulator:
    """One corner's simulator. header and netlist are files that signoff wrote, or our own for work outside it."""

    def __init__(self, folder, header=None, netlist=None, corner=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header or os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"]).resolve()
        self.corner = corner or os.environ.get("SIGNOFF_CORNER", "tt_025C_1v80")
        self.params = _params(self.header.read_text())
        if "SPICE_USERINIT_DIR" not in os.environ:
            (self.folder / ".spiceinit").write_text(START_UP)

    @property
    def vdd(self):
        return self.params["vdd"]

    @property
    def vddq(self):
        return self.params.get("vddq", self.vdd)

    def run(self, name, body, vectors=(), step=None, may_fail=(), minutes=30):
        """Run one deck. Returns (values, waves): printed 'name = number' lines, and the named vectors on a time or
        sweep axis written by wrdata. A failed simulation or an unexpected failed measure raises."""
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.data"
        data.unlink(missing_ok=True)
        control = ""
        if vectors:
            control = f"wrdata {data.name} " + " ".join(vectors)
            # Only the written vectors are kept, since a lane holds thousands of nodes.
            body = body.replace("\nrun\n", "\nsave " + " ".join(vectors) + "\nrun\n", 1)
        text = "\n".join([
            f"* {name} at {self.corner}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            *(f'.include "{ROOT / "cells" / name}"' for name in LEVELS),
            body.replace("$WRDATA", control),
            ".end",
            "",
        ])
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice did not finish in {minutes} minutes") from error
        output = done.stdout + done.stderr
        log.write_text(output)
        failed = [line for line in output.splitlines() if ERRORS.match(line)
                  and not any(re.search(rf"\b{re.escape(m)}\b", line, re.I) for m in may_fail)]
        if done.returncode != 0 or failed:
            raise SimulationError(f"{name}: ngspice failed ({failed[:2] or done.returncode}); see {log}")
        values = {}
        for line in done.stdout.splitlines():
            match = VALUE.match(line)
            if match:
                values[match[1].lower()] = float(match[2])
        waves = {}
        if vectors:
            if not data.exists():
                raise SimulationError(f"{name}: no waveform file was written; see {log}")
            table = np.loadtxt(data, ndmin=2)
            waves["time"] = table[:, 0]
            for index, vector in enumerate(vectors):
                waves[vector] = table[:, 2 * index + 1]
        return values, waves


def _params(text):
    found = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([-+\d.eE]+)\s*$", text):
        found[name.lower()] = float(value)
    return found


def standalone(folder, corner="tt_025C_1v80"):
    """A simulator outside signoff, for plots and review runs: the kit's combined library and every file in cells/."""
    process, temp, vdd = _corner(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    header = folder / "header.spice"
    header.write_text("\n".join([f".lib {library} {process}", f".temp {temp}", f".param vdd={vdd}", f".param vddq={vdd}", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")) if path.name not in LEVELS))
    return Simulator(folder, header, netlist, corner)


def _corner(name):
    match = re.fullmatch(r"(tt|ss|ff)_(n?\d+)C_(\d)v(\d+)", name)
    if not match:
        raise ValueError(f"corner {name!r} is not of the form tt_025C_1v80")
    temp = -int(match[2][1:]) if match[2].startswith("n") else int(match[2])
    return match[1], temp, float(f"{match[3]}.{match[4]}")
