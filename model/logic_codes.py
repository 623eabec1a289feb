import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from model.ngspice import ROOT, SimulationError

LANE = 0
TRIMS = ("trim_ep", "trim_em", "trim_op", "trim_om", "trim_err")
LANE_CODES = ("h1", "dlev", "err_code", "amp", "pole", *TRIMS)
FIGURE = re.compile(r"([A-Za-z_]\w*) = (-?\d+)")
# Time-outs at well over three times a loaded whole run's time, taking a third of a core there: the writer took
# 28 CPU s at tt_025C_1v80 (about 1.5 minutes loaded), and the code run 43 to 47 CPU s, 21 s of it the Verilator
# build (about 2.5 minutes loaded).
WRITE_MINUTES = 10
RUN_MINUTES = 15

# Deck codes and where they come from. The logic's err_code is the error slicer's one code (dLev with h1).
FROM_LOGIC = {"termination": "termination", "h1": "h1", "err": "err_code", "amp": "amp", "pole": "pole",
              **{name: name for name in TRIMS}}
FROM_MODEL = ("vref", "coarse", "fine_even", "fine_odd")
MODEL_SOURCES = {"termination": "model, front end's termination table", "vref": "model, eye scan",
                 "coarse": "model, eye scan", "fine_even": "model, eye scan", "fine_odd": "model, eye scan",
                 "h1": "model, adaptation", "err": "model, error code of dLev and h1", "amp": "model, adaptation",
                 "pole": "model, adaptation", "dlev": "model, adaptation", "shift": "model, eye scan"}
LOGIC_SOURCES = dict(MODEL_SOURCES, termination="logic, ZQ search", h1="logic, adaptation of lane 0",
                     err="logic, err_code of lane 0", amp="logic, adaptation of lane 0",
                     pole="logic, adaptation of lane 0", dlev="logic, adaptation of lane 0",
                     **{name: "logic, offset calibration of lane 0" for name in TRIMS})


class LogicError(SimulationError):
    pass


# OUTPUT OF RUN_LOGIC

def parse(text, lane=LANE):
    """Lane `lane`'s codes and the termination from the output of run_logic.py --codes. Every line must be a
    figure, the run must report no failed case, and every code must be there."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise LogicError(f"the logic run printed a line that is not a figure: {line.strip()[:120]!r}")
        if match[1] in figures:
            raise LogicError(f"the logic run printed {match[1]} twice")
        figures[match[1]] = int(match[2])

    if "failures" not in figures:
        raise LogicError("the logic run printed no failures line")
    if figures["failures"]:
        failed = sorted(name[5:] for name, value in figures.items() if name.startswith("case_") and not value)
        raise LogicError(f"the logic run reported {figures['failures']} failures"
                         + (f" ({', '.join(failed)})" if failed else ""))

    wanted = {"termination": "code_termination", **{name: f"code_lane{lane}_{name}" for name in LANE_CODES}}
    missing = [line for line in wanted.values() if line not in figures]
    if missing:
        raise LogicError(f"the logic run printed no {', '.join(missing)}")
    return {name: figures[line] for name, line in wanted.items()}


# CODES FOR THE DECK AND THE MODEL

def merge(chosen, logic):
    """The model's choice with the logic's codes put in: the deck's codes, the model's codes for the comparison
    (h1, dLev, amplitude and pole from the logic), the source of each, and the figures to print."""
    model = chosen["codes"]
    codes = {name: model[name] for name in FROM_MODEL}
    codes.update({name: logic[key] for name, key in FROM_LOGIC.items()})
    model_codes = dict(chosen["model_codes"], **{name: logic[name] for name in ("h1", "dlev", "amp", "pole")})

    figures = {}
    for name, value in chosen["figures"].items():
        if name.startswith("code_") and name[5:] in (*FROM_LOGIC, "dlev"):
            figures[f"model_{name}"] = value
        else:
            figures[name] = value
    figures.update({f"code_{name}": value for name, value in codes.items()})
    figures["code_dlev"] = model_codes["dlev"]
    figures["code_shift"] = model_codes.get("shift", 0)
    return dict(chosen, codes=codes, model_codes=model_codes, figures=figures, sources=LOGIC_SOURCES)


def record(chosen):
    """Every code of the deck with dLev and shift, each with its source: the model's own unless merge gave others."""
    sources = chosen.get("sources", MODEL_SOURCES)
    values = dict(chosen["codes"], dlev=chosen["model_codes"]["dlev"], shift=chosen["model_codes"].get("shift", 0))
    return {name: {"code": int(value), "source": sources[name]} for name, value in values.items()}


def source_lines(chosen):
    """One line per code naming its source, worded so that signoff does not read it as a figure."""
    return [f"source of code_{name}: {entry['source']}" for name, entry in record(chosen).items()]


# LOGIC RUN

def run_step(command, log, environment, minutes):
    """One step of the logic run; its output goes to log, and a failure stops the bench."""
    name = Path(command[1]).name
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        log.write_text(f"{error}\n")
        raise LogicError(f"{name} ran past {minutes} minutes") from None
    except OSError as error:
        raise LogicError(f"{name} did not start: {error}") from None
    log.write_text(done.stdout + ("\n--- stderr\n" + done.stderr if done.stderr else ""))
    if done.returncode:
        last = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise LogicError(f"{name} exited with {done.returncode} ({last[:200]}); see {log}")
    return done.stdout


def strobe_of(chosen):
    """The strobe and VREF codes of the model's choice, as the case writer takes them."""
    model = chosen["model_codes"]
    return {name: int(model[name]) for name in ("coarse", "fine_even", "fine_odd", "vref", "shift")}


def find(characterisation, corner, folder, strobe=None, python=sys.executable,
         writer="scripts/write_logic_case.py", runner="tests/logic/run_logic.py"):
    """The corner's case written from the saved characterisation, and the logic's full sequence run around it.
    strobe, the model's strobe and VREF codes when the caller has them, spares the writer its own eye scans and
    adaptation, which choose the same codes again. Returns lane 0's codes with the termination, and the CPU
    seconds the two steps took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    case = folder / f"logic_case_{corner}.json"
    case.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # The full sequence holds no code to the model's spread, so the case is written without the model's own
    # adaptation runs, which took about 110 of the 200 CPU s that the two steps once took.
    run = f"the lane bench at {corner}"
    given = ["--strobe", json.dumps(strobe)] if strobe else []
    run_step([python, writer, "--data", str(characterisation), "--run", run, "--corner", corner, "--seeds", "0",
              *given, "--out", str(case)], folder / "write_case.log", dict(os.environ), WRITE_MINUTES)
    if not case.exists():
        raise LogicError(f"the case writer left no case at {case}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"))
    text = run_step([python, runner, "--model", str(case), "--codes"], folder / "run_logic.log", environment,
                    RUN_MINUTES)
    codes = parse(text)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    (folder / "codes.json").write_text(json.dumps(codes, indent=1))
    return codes, cpu_s
