"""Runs ngspice decks on the project's cells at one corner, as signoff's header and netlist give them."""

import contextlib
import itertools
import os
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# A singular matrix on the way to the operating point is only a warning: gmin stepping goes on from it.
ERRORS = re.compile(r"(?im)^(error|.*\bfatal\b|.*timestep too small|.*measure .* failed)")


# Levels above the leaf cells: signoff's netlist holds only the leaves.
LEVELS = ("lane.spice",)

# The start-up lines that signoff gives its own runs, for runs outside it.
START_UP = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# signoff runs the four corners of a bench together on eight cores, so a bench runs two decks at a time.
WORKERS = 2
WORKERS_VARIABLE = "MOSAIC_SPICE_WORKERS"


class SimulationError(RuntimeError):
    pass


class Cancelled(SimulationError):
    """A deck that was stopped or never started because another deck of the same bench failed."""


def worker_count(text=None):
    """WORKERS, or the whole number in MOSAIC_SPICE_WORKERS when it is set."""
    text = os.environ.get(WORKERS_VARIABLE, "") if text is None else text
    if not text.strip():
        return WORKERS
    if not re.fullmatch(r"\s*\d+\s*", text) or int(text) < 1:
        raise ValueError(f"{WORKERS_VARIABLE} = {text!r} is not a worker count of 1 or more")
    return int(text)


# SLOTS

class Pool:
    """ngspice slots shared by a simulator and its forks. A free slot goes to the waiting deck of the lowest rank,
    and among equal ranks to the one that asked first."""

    def __init__(self, count, root):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"worker count {count!r} is not 1 or more")
        self.count = count
        self.root = Path(root)
        self.runs = []  # one dict a finished deck: deck, cpu_s, wall_s
        self.most = 0   # most decks that ran at once
        self.stop_on_failure = True  # False lets the other decks run on, for studies that record each outcome
        self._free = count
        self._waiting = []  # (rank, order, ticket)
        self._order = itertools.count()
        self._running = set()
        self._failed = False
        self._changed = threading.Condition()

    @contextlib.contextmanager
    def slot(self, name, rank=()):
        entry = (tuple(rank), next(self._order), object())
        with self._changed:
            self._waiting.append(entry)
            self._changed.wait_for(lambda: self._failed or (self._free > 0 and min(self._waiting) is entry))
            self._waiting.remove(entry)
            self._changed.notify_all()
            if self._failed:
                raise Cancelled(f"{name}: not run, because another deck failed")
            self._free -= 1
            self.most = max(self.most, self.count - self._free)
        try:
            yield
        except Cancelled:
            raise
        except BaseException:
            # Mark the failure before the slot is given back, or a waiting deck takes the slot first.
            if self.stop_on_failure:
                self.fail()
            raise
        finally:
            with self._changed:
                self._free += 1
                self._changed.notify_all()

    def start(self, argv, folder, stdout, stderr):
        with self._changed:
            if self._failed:
                raise Cancelled(f"{argv[-1]}: not run, because another deck failed")
            process = subprocess.Popen(argv, cwd=folder, stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr)
            self._running.add(process)
        return process

    def finish(self, process, deck, cpu_s, wall_s):
        with self._changed:
            self._running.discard(process)
            self.runs.append({"deck": os.path.relpath(deck, self.root), "cpu_s": cpu_s, "wall_s": wall_s})

    def fail(self):
        """Stops every running deck and refuses the waiting ones."""
        with self._changed:
            self._failed = True
            for process in self._running:
                with contextlib.suppress(ProcessLookupError):
                    process.kill()
            self._changed.notify_all()

    @property
    def failed(self):
        return self._failed

    def cpu_s(self, prefix=""):
        return sum(run["cpu_s"] for run in self.runs if run["deck"].startswith(prefix))


def launch(pool, deck, minutes):
    """ngspice -b on one deck in its folder. Returns (return code, stdout, stderr, CPU seconds of the process)."""
    folder = deck.parent
    out, err = deck.with_suffix(".stdout"), deck.with_suffix(".stderr")
    with open(out, "w") as stdout, open(err, "w") as stderr:
        started = time.monotonic()
        process = pool.start(["ngspice", "-b", deck.name], folder, stdout, stderr)
        expired = threading.Event()

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(minutes * 60, expire)
        timer.daemon = True
        timer.start()
        try:
            # wait4 rather than wait, for the CPU time of this one child while other decks run beside it
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    pool.finish(process, deck, cpu_s, time.monotonic() - started)
    text = out.read_text(errors="replace"), err.read_text(errors="replace")
    out.unlink()
    err.unlink()
    if expired.is_set():
        raise SimulationError(f"{deck.stem}: ngspice did not finish in {minutes} minutes")
    return process.returncode, *text, cpu_s


# SIMULATOR

class Simulator:
    """One corner's simulator. header and netlist are files that signoff wrote, or our own for work outside it."""

    def __init__(self, folder, header=None, netlist=None, corner=None, workers=None, pool=None, rank=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header or os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"]).resolve()
        self.corner = corner or os.environ.get("SIGNOFF_CORNER", "tt_025C_1v80")
        self.params = _params(self.header.read_text())
        self.pool = pool or Pool(worker_count() if workers is None else workers, self.folder)
        self.rank = tuple(rank)
        if "SPICE_USERINIT_DIR" not in os.environ:
            (self.folder / ".spiceinit").write_text(START_UP)

    @property
    def vdd(self):
        return self.params["vdd"]

    @property
    def vddq(self):
        return self.params.get("vddq", self.vdd)

    def fork(self, name, rank=None):
        """The same corner in the run folder name below this one, sharing this simulator's slots. rank is added
        below this simulator's own rank."""
        if not re.fullmatch(r"[\w.-]+", name) or name in (".", ".."):
            raise ValueError(f"run folder {name!r} is not a plain name")
        return Simulator(self.folder / name, self.header, self.netlist, self.corner, pool=self.pool,
                         rank=self.rank + ((rank,) if rank is not None else ()))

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
        # The outcome is read while the slot is held, so that a failure stops the batch before another deck starts.
        with self.pool.slot(name, self.rank):
            code, stdout, stderr, _ = launch(self.pool, deck, minutes)
            output = stdout + stderr
            log.write_text(output)
            if self.pool.failed and code < 0:
                raise Cancelled(f"{name}: stopped, because another deck failed")
            failed = [line for line in output.splitlines() if ERRORS.match(line)
                      and not any(re.search(rf"\b{re.escape(m)}\b", line, re.I) for m in may_fail)]
            if code != 0 or failed:
                raise SimulationError(f"{name}: ngspice failed ({failed[:2] or code}); see {log}\n{_tail(output)}")
            values = {}
            for line in stdout.splitlines():
                match = VALUE.match(line)
                if match:
                    values[match[1].lower()] = float(match[2])
            waves = {}
            if vectors:
                if not data.exists():
                    raise SimulationError(f"{name}: no waveform file was written; see {log}\n{_tail(output)}")
                table = np.loadtxt(data, ndmin=2)
                waves["time"] = table[:, 0]
                for index, vector in enumerate(vectors):
                    waves[vector] = table[:, 2 * index + 1]
        return values, waves

    # SIDE BY SIDE

    def side_by_side(self, tasks):
        """{name: function(simulator)}, each task in its own thread and its own run folder below this one, with
        this simulator's slots. Returns {name: result}. An earlier task's decks take a free slot before a later
        task's, so the longest chain of decks goes first. Once a task fails, the running decks are stopped and the
        waiting ones refused, and the first error is raised when every task has ended."""
        results, errors = {}, []

        def work(index, name, function):
            try:
                results[name] = function(self.fork(name, index))
            except BaseException as error:
                errors.append(error)
                if self.pool.stop_on_failure:
                    self.pool.fail()

        threads = [threading.Thread(target=work, args=(index, *task), name=f"deck {task[0]}", daemon=True)
                   for index, task in enumerate(tasks.items())]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if errors:
            raise next((error for error in errors if not isinstance(error, Cancelled)), errors[0])
        return {name: results[name] for name in tasks}

    def run_many(self, decks):
        """Independent decks side by side, each a dict of run's arguments (name, body, vectors, may_fail, minutes),
        each in a run folder of its own name. Returns [(values, waves)] in the order given."""
        names = [deck["name"] for deck in decks]
        if len(set(names)) < len(names):
            raise ValueError(f"deck names repeat: {names}")
        found = self.side_by_side({deck["name"]: (lambda sim, deck=deck: sim.run(**deck)) for deck in decks})
        return [found[name] for name in names]


def _tail(output, lines=20):
    kept = output.rstrip().splitlines()[-lines:]
    return "\n".join("    " + line for line in kept) if kept else "    (the log is empty)"


def _params(text):
    found = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([-+\d.eE]+)\s*$", text):
        found[name.lower()] = float(value)
    return found


def standalone(folder, corner="tt_025C_1v80", workers=None):
    """A simulator outside signoff, for plots and review runs: the kit's combined library and every file in cells/."""
    process, temp, vdd = _corner(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    header = folder / "header.spice"
    header.write_text("\n".join([f".lib {library} {process}", f".temp {temp}", f".param vdd={vdd}", f".param vddq={vdd}", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")) if path.name not in LEVELS))
    return Simulator(folder, header, netlist, corner, workers=workers)


def _corner(name):
    match = re.fullmatch(r"(tt|ss|ff)_(n?\d+)C_(\d)v(\d+)", name)
    if not match:
        raise ValueError(f"corner {name!r} is not of the form tt_025C_1v80")
    temp = -int(match[2][1:]) if match[2].startswith("n") else int(match[2])
    return match[1], temp, float(f"{match[3]}.{match[4]}")
