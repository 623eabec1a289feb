import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "build/logic/sta/slack.txt"
STAGES = ("placed", "repaired")
CORNERS = ("slow", "fast")
CLOCKS = ("clk_rd", "pclk")
KINDS = ("setup", "hold")
CELLS = ("cells.synthesised", "cells.repaired")
LINE = re.compile(r"^([\w.]+) = (\S+)$")


def expected_names():
    return [f"{kind}_slack_ns.{stage}.{corner}.{clock}"
            for stage in STAGES for corner in CORNERS for clock in CLOCKS for kind in KINDS] + list(CELLS)


def read_slack(text):
    """Figures of rtl/sta.tcl's report by name. Every expected figure must be there with a number."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"line {number} of the slack report cannot be read: {line!r}")
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} has no number but {value!r}") from None
    missing = [name for name in expected_names() if name not in figures]
    if missing:
        raise ValueError(f"the slack report lacks {', '.join(missing)}")
    return figures


def run_sta():
    """Places the synthesised netlist and times it in OpenROAD; its log goes beside the report."""
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.unlink(missing_ok=True)
    log = REPORT.parent / "openroad.log"
    with log.open("w") as channel:
        ran = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", "rtl/sta.tcl"], cwd=ROOT,
                             stdout=channel, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise RuntimeError(f"OpenROAD stopped with code {ran.returncode}; see {log}")


def main():
    parser = argparse.ArgumentParser(description="Whole-design timing of the byte logic after a quick placement, "
                                                 "worst slack per clock, corner and stage.")
    parser.add_argument("--report", help="read this report instead of running OpenROAD")
    args = parser.parse_args()
    if args.report is None:
        run_sta()
    path = Path(args.report) if args.report else REPORT
    if not path.exists():
        raise RuntimeError(f"no slack report at {path}")
    figures = read_slack(path.read_text())
    for name in expected_names():
        print(f"{name} = {figures[name]:g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
