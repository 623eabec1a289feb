import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGES = "sky130hd/dq_byte/base"
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "rtl/dq_byte.sdc"
CORNERS = {"ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
# The kit's OpenRCX rules for each corner: maximum RC with the slow cells, minimum RC with the fast ones.
RC_RULES = {"ss": "max", "ff": "min"}
KINDS = ("setup", "hold")
LINE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(text, names, what):
    """Figures written as 'name = number', each of the names present exactly once."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"line {number} of the {what} cannot be read: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"the {what} gives {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} in the {what} has no number but {value!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"the {what} lacks {', '.join(missing)}")
    return figures


def read_slack(text):
    return read_figures(text, [f"{kind}_slack_ns" for kind in KINDS], "slack report")


def worst_slack(by_corner):
    """The worse of the corners for each kind, with the per-corner figures beside them."""
    if set(by_corner) != set(CORNERS):
        raise ValueError(f"slack for corners {sorted(by_corner)}, not {sorted(CORNERS)}")
    figures = {}
    for kind in KINDS:
        name = f"{kind}_slack_ns"
        figures[name] = min(by_corner[corner][name] for corner in CORNERS)
        for corner in CORNERS:
            figures[f"{kind}_slack_{corner}_ns"] = by_corner[corner][name]
    return figures


def count_violations(text):
    """Violations in the detailed router's report: one 'violation type:' header each, indented lines below it."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0].isspace() and count:
            continue
        else:
            raise ValueError(f"line {number} of the router's report cannot be read: {line!r}")
    return count


def last_violation_count(log):
    """The count that the detailed router printed after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts or "[INFO DRT-0198] Complete detail routing." not in log:
        raise ValueError("the router's log has no finished detailed route")
    return int(counts[-1])


def route_violations(report, log):
    """Violations in the router's report, which must agree with the count in its log."""
    count = count_violations(report)
    logged = last_violation_count(log)
    if count != logged:
        raise ValueError(f"the router's report holds {count} violations and its log {logged}")
    return count


def run(command, log, env=None):
    with log.open("w") as channel:
        ran = subprocess.run(command, cwd=ROOT, env=env, stdout=channel, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise RuntimeError(f"{command[0]} stopped with code {ran.returncode}; see {log}")


def run_flow(work, threads):
    for folder in ("results", "logs", "reports", "objects", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={threads}", "route"], work / "make.log")


def time_corners(work, threads):
    routed = work / "results" / STAGES / "5_route.odb"
    if not routed.exists():
        raise RuntimeError(f"no routed database at {routed}")
    timing = work / "timing"
    timing.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, DQ_ROUTED_DB=str(routed), DQ_TIMING_DIR=str(timing), DQ_BYTE_SDC=str(SDC))
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    by_corner = {}
    for corner, library in CORNERS.items():
        rules = kit / f"libs.tech/openlane/rules.openrcx.sky130A.{RC_RULES[corner]}.calibre"
        if not rules.exists():
            raise RuntimeError(f"no extraction rules at {rules}")
        spef = timing / f"dq_byte.{corner}.spef"
        spef.unlink(missing_ok=True)
        corner_env = dict(env, DQ_CORNER=corner, DQ_RCX_RULES=str(rules), DQ_SPEF=str(spef),
                          DQ_LIBERTY=str(kit / f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{library}.lib"))
        run(["openroad", "-exit", "-no_init", "-threads", str(threads), "flow/extract.tcl"],
            timing / f"extract.{corner}.log", corner_env)
        if not spef.exists():
            raise RuntimeError(f"no parasitics at {spef}")
        report = timing / f"slack.{corner}.txt"
        report.unlink(missing_ok=True)
        run(["sta", "-no_init", "-no_splash", "-threads", str(threads), "-exit", "flow/sta.tcl"],
            timing / f"sta.{corner}.log", corner_env)
        if not report.exists():
            raise RuntimeError(f"no slack report at {report}")
        by_corner[corner] = read_slack(report.read_text())
    return by_corner


def main():
    parser = argparse.ArgumentParser(description="The byte logic through the stock OpenROAD flow, then timed again "
                                                 "one corner a session.")
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--work", default=str(ROOT / "build/flow"), help="the flow's WORK_HOME")
    parser.add_argument("--timing-only", action="store_true", help="time the routed database already built")
    args = parser.parse_args()
    work = Path(args.work).resolve()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise RuntimeError(f"{name} is not set")

    start = time.monotonic()
    if not args.timing_only:
        run_flow(work, args.threads)
    by_corner = time_corners(work, args.threads)

    drc = work / "reports" / STAGES / "5_route_drc.rpt"
    route_log = work / "logs" / STAGES / "5_2_route.log"
    for path in (drc, route_log):
        if not path.exists():
            raise RuntimeError(f"no {path.name} of the detailed router at {path.parent}")
    figures = worst_slack(by_corner)
    figures["route_violations"] = route_violations(drc.read_text(), route_log.read_text())
    size = work / "timing/size.txt"
    if not size.exists():
        raise RuntimeError(f"no size report at {size}")
    figures.update(read_figures(size.read_text(), ["cells", "area_um2"], "size report"))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["wall_minutes"] = (time.monotonic() - start) / 60
    figures["cpu_minutes"] = (children.ru_utime + children.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
