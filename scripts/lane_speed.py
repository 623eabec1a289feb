import argparse
import json
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import lane_bench, lane_codes, measure, stimulus  # noqa: E402
from model import ngspice  # noqa: E402
from model.ngspice import ROOT, SimulationError, Simulator  # noqa: E402

FOLDER = ROOT / "build/lane_speed"
UI = lane_bench.UI

# SOLVER SETTINGS
# Each entry is laid over lane_bench.SOLVER, so every one names its own step cap (None: the print step). The
# reference is the tightest, and the others change one thing at a time from the setting of the last landing.
SETTINGS = {
    "reference": {"options": "klu reltol=1e-4", "step": 2.5e-12, "max_step": None},
    "tight_abs": {"options": "klu reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16", "step": 2.5e-12, "max_step": None},
    "landing": {"options": "klu", "step": 5e-12, "max_step": None},
    "max_10p": {"options": "klu", "step": 5e-12, "max_step": 10e-12},
    "max_20p": {"options": "klu", "step": 5e-12, "max_step": 20e-12},
    "gear": {"options": "klu method=gear maxord=2", "step": 5e-12, "max_step": 20e-12},
    "bypass": {"options": "klu bypass=1", "step": 5e-12, "max_step": 20e-12},
    "bypass_reltol_2e-3": {"options": "klu bypass=1 reltol=2e-3", "step": 5e-12, "max_step": 20e-12},
    "bypass_trtol_14": {"options": "klu bypass=1 trtol=14", "step": 5e-12, "max_step": 20e-12},
    "bypass_max_10p": {"options": "klu bypass=1", "step": 5e-12, "max_step": 10e-12},
    "bypass_itl4_25": {"options": "klu bypass=1 itl4=25", "step": 5e-12, "max_step": 20e-12},
    "bypass_landing": {"options": "klu bypass=1", "step": 5e-12, "max_step": None},
    "reltol_2e-3_max_10p": {"options": "klu reltol=2e-3", "step": 5e-12, "max_step": 10e-12},
    "bypass_max_10p_repeat": {"options": "klu bypass=1", "step": 5e-12, "max_step": 10e-12},
    "rshunt_max_10p": {"options": "klu rshunt=1e12", "step": 5e-12, "max_step": 10e-12},
    "bypass_rshunt_max_10p": {"options": "klu bypass=1 rshunt=1e12", "step": 5e-12, "max_step": 10e-12},
    "bench": {},
    "reference_10p": {"options": "klu rshunt=1e12 reltol=1e-4", "step": 5e-12, "max_step": 10e-12},
    "sparse": {"options": "rshunt=1e12", "step": 5e-12, "max_step": 10e-12},
    "bypass_after_op": {"after_op": "bypass=1"},
}


# RUN FOLDERS

def corner_folder(corner):
    return FOLDER / corner


def corner_name(folder):
    """The corner of a snapshot, from the header's first line as signoff writes it (* tt_025C_1v80)."""
    return (corner_folder(folder) / "header.spice").read_text().split("\n", 1)[0].lstrip("* ").strip()


def simulator(corner, name, workers):
    # The snapshot holds the levels above the leaves too, so a cell edited meanwhile changes no setting's run.
    ngspice.LEVELS = ()
    folder = corner_folder(corner)
    return Simulator(folder / name, folder / "header.spice", folder / "cells.spice", corner_name(corner), workers=workers)


def snapshot(run, folder, tree=False):
    """The header of one `signoff sim` run folder (named after its corner) and a netlist, so that every setting
    simulates the same cells: the run's own, or with tree every cell in cells/ as it stands."""
    run, target = Path(run), corner_folder(folder)
    target.mkdir(parents=True, exist_ok=True)
    if (run / "header.spice").exists():
        header = (run / "header.spice").read_text()
    else:
        # a deck bench holds its header inline, up to the netlist's include
        lines = (run / "run.sp").read_text().splitlines()
        header = "\n".join([f"* {run.name}", *lines[1:lines.index(".include cells.spice")], ""])
    (target / "header.spice").write_text(header)
    if tree:
        leaves = [path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")) if path.name not in ngspice.LEVELS]
    else:
        leaves = [(run / "cells.spice").read_text()]
    levels = [(ROOT / "cells" / name).read_text() for name in ngspice.LEVELS]
    (target / "cells.spice").write_text("\n".join([*leaves, *levels]))


# CHARACTERISATION

def characterise(corner, workers):
    sim = simulator(corner, "characterisation", workers)
    started = time.monotonic()
    data = lane_codes.characterise(sim)
    wall = time.monotonic() - started
    (corner_folder(corner) / "characterisation.json").write_text(json.dumps(data))
    timing = {"workers": workers, "wall_s": wall, "cpu_s": sim.pool.cpu_s(), "most": sim.pool.most,
              "decks": sorted(sim.pool.runs, key=lambda run: -run["cpu_s"])}
    (corner_folder(corner) / f"characterisation_{workers}.json").write_text(json.dumps(timing, indent=1))
    for run in timing["decks"]:
        print(f"{run['deck']:48s} {run['cpu_s']:8.1f} CPU s")
    print(f"{'all decks':48s} {timing['cpu_s']:8.1f} CPU s, {wall:.1f} s wall with {workers} workers")


# LANE

def lane(corner, names, workers):
    sim = simulator(corner, "lane", workers)
    chosen = choose(corner, sim)
    bits = stimulus.prbs7(lane_bench.PATTERN_BITS)
    decks = [{"name": name, "body": _with_accounting(lane_bench.lane_deck(bits, chosen["codes"], stop_of(name), SETTINGS[name])),
              "vectors": lane_bench.LANE_VECTORS, "minutes": 240} for name in names]
    # A setting that fails is recorded as such, and the others run on.
    sim.pool.stop_on_failure = False
    found = sim.side_by_side({deck["name"]: (lambda run_sim, deck=deck: _attempt(run_sim, deck)) for deck in decks})
    for name, outcome in found.items():
        cpu = next(run["cpu_s"] for run in sim.pool.runs if run["deck"] == f"{name}/{name}.sp")
        if isinstance(outcome, SimulationError):
            result = {"setting": SETTINGS[name], "cpu_s": cpu, "failed": str(outcome)}
        else:
            log = (sim.folder / name / f"{name}.log").read_text()
            try:
                result = figures(outcome[1], bits, chosen, sim, stop_of(name))
            except (SimulationError, ValueError) as error:
                result = {"failed": f"no figures: {error}"}
            result.update(setting=SETTINGS[name], cpu_s=cpu, cpu_s_per_bit=cpu / lane_bench.PATTERN_BITS,
                          codes=chosen["codes"], **_statistics(log))
        (corner_folder(corner) / f"lane_{name}.json").write_text(json.dumps(result, indent=1))
        print(name, {key: value for key, value in result.items() if not isinstance(value, (list, dict))})


def choose(corner, sim):
    """The model's codes and sampling instants, kept beside the characterisation: every setting runs the same codes."""
    path = corner_folder(corner) / "chosen.json"
    if not path.exists():
        data = json.loads((corner_folder(corner) / "characterisation.json").read_text())
        chosen = lane_codes.choose(sim, data)
        path.write_text(json.dumps({key: chosen[key] for key in ("codes", "instants", "h1_step_v")}, indent=1))
    return json.loads(path.read_text())


def _attempt(sim, deck):
    try:
        return sim.run(**deck)
    except SimulationError as error:
        return error
    finally:
        # kept at once, so that a later failure in the batch loses no CPU figure
        runs = [run for run in sim.pool.runs if run["deck"].endswith(f"{deck['name']}/{deck['name']}.sp")]
        if runs:
            (sim.folder / "cpu.json").write_text(json.dumps(runs[-1]))


def rescore(corner, names):
    """Figures of lane runs already made, from their data files."""
    sim = simulator(corner, "lane", 1)
    chosen = choose(corner, sim)
    bits = stimulus.prbs7(lane_bench.PATTERN_BITS)
    for name in names:
        folder = sim.folder / name
        waves = read_waves(folder, name)
        try:
            result = figures(waves, bits, chosen, sim, stop_of(name))
        except (SimulationError, ValueError) as error:
            result = {"failed": f"no figures: {error}"}
        cpu = json.loads((folder / "cpu.json").read_text())["cpu_s"] if (folder / "cpu.json").exists() else None
        result.update(setting=SETTINGS[name], cpu_s=cpu, cpu_s_per_bit=cpu and cpu / lane_bench.PATTERN_BITS,
                      codes=chosen["codes"], **_statistics((folder / f"{name}.log").read_text()))
        (corner_folder(corner) / f"lane_{name}.json").write_text(json.dumps(result, indent=1))
        print(name, {key: value for key, value in result.items() if not isinstance(value, (list, dict))})


def stop_of(name):
    """The run's end: the bench's own, or the tail that the setting names (tail_ui and tail_s)."""
    setting = SETTINGS[name]
    return lane_bench.lane_stop(tail_ui=setting.get("tail_ui", lane_bench.TAIL_UI),
                                tail_s=setting.get("tail_s", lane_bench.TAIL_S))


def read_waves(folder, name):
    table = np.loadtxt(folder / f"{name}.data", ndmin=2)
    vectors = [line for line in (folder / f"{name}.sp").read_text().splitlines() if line.startswith("wrdata")][0].split()[2:]
    return {"time": table[:, 0], **{vector: table[:, 2 * index + 1] for index, vector in enumerate(vectors)}}


# SHORTER TAILS
# A run that had stopped earlier is the same run cut short, as long as no source changes before the cut, so the
# figures of shorter tails are taken from one finished run.

def tails(corner, name, candidates):
    sim = simulator(corner, "lane", 1)
    chosen = choose(corner, sim)
    bits = stimulus.prbs7(lane_bench.PATTERN_BITS)
    waves = read_waves(sim.folder / name, name)
    base = figures(waves, bits, chosen, sim, stop_of(name))
    rows = {}
    for tail_ui, tail_s in candidates:
        stop = lane_bench.lane_stop(tail_ui=tail_ui, tail_s=tail_s)
        if stop > waves["time"][-1] + 1e-13:
            raise SystemExit(f"{name} ends at {waves['time'][-1]} s, before a tail of {tail_ui} UI and {tail_s} s")
        kept = waves["time"] <= stop + 1e-15
        try:
            found = figures({key: value[kept] for key, value in waves.items()}, bits, chosen, sim, stop)
        except (SimulationError, ValueError) as error:
            found = {"failed": str(error)}
        found["decisions_off"] = words_off(base, found) if "failed" not in found else None
        row = {key: value for key, value in found.items() if key != "words"}
        row["stop_s"] = stop
        rows[f"{tail_ui} UI + {tail_s * 1e9:g} ns"] = row
        print(f"{tail_ui:3d} UI + {tail_s * 1e9:4.1f} ns:", row)
    (corner_folder(corner) / f"tails_{name}.json").write_text(json.dumps(rows, indent=1))


def words_off(base, result):
    """Words of every path that differ from the base's, from the first data word on and over the words both hold."""
    first = base["shift"] // 8
    words = min(len(base["words"]["e"]), len(result["words"]["e"]))
    return sum(int(np.sum(np.asarray(result["words"][path][first:words]) != np.asarray(base["words"][path][first:words])))
               for path in "eox")


STATISTICS = {"timepoints": "Transient timepoints", "iterations": "Transient iterations", "rejected": "Rejected timepoints",
              "load_s": "Transient load time", "factor_s": "Transient factor time", "solve_s": "Transient solve time",
              "trunc_s": "Transient trunc time"}


def _statistics(log):
    found = {}
    for name, label in STATISTICS.items():
        lines = [line for line in log.splitlines() if line.strip().startswith(label + " =")]
        found[name] = float(lines[-1].split("=")[-1]) if lines else None
    rows = [line for line in log.splitlines() if line.startswith("No. of Data Rows")]
    if found["timepoints"] is None and rows:
        found["timepoints"] = float(rows[-1].split(":")[-1])
    return found


def _with_accounting(deck):
    """ngspice prints its transient statistics from a control section only when asked."""
    return deck.replace(".options ", ".options acct ", 1).replace("\n.endc", "\nrusage all\n.endc", 1)


def figures(waves, bits, chosen, sim, stop):
    """The lane bench's bit, eye and energy figures, and the decisions that gave them."""
    time_axis = waves["time"]
    codes = chosen["codes"]
    found = lane_bench.words(time_axis, waves)
    odd_first, shift, compared, errors = lane_bench.compare_bits(bits, found)

    y = waves["v(xlane.sum_p)"] - waves["v(xlane.sum_n)"]
    sent = np.asarray(bits)
    previous = np.concatenate([[1], sent[:-1]])
    keep = slice(lane_bench.SKIP_BITS, lane_bench.PATTERN_BITS)
    t_first = lane_bench.DATA_START + lane_bench.SKIP_BITS * UI + chosen["instants"]["even"] - UI / 2
    h1 = codes["h1"] * chosen["h1_step_v"]
    eye = measure.eye(time_axis, y, UI, t_first, sent[keep], previous[keep], h1, UI / 125)

    window = (lane_bench.DATA_START + 8e-9, stop - 1e-9)
    i_vddq = -(waves["i(vddq)"] + waves["i(vterm)"])
    energy = measure.energy_pj_per_bit(time_axis, -waves["i(vdd)"], sim.vdd, i_vddq, sim.vddq, -waves["i(vterm)"],
                                       1 / UI, *window)
    return {"bits_compared": compared, "bit_errors": errors, "odd_first": int(odd_first), "shift": shift,
            "eye_height_mv": eye["height_v"] * 1e3, "eye_width_ui": eye["width_ui"], "energy_pj_per_bit": energy,
            "words": {path: found[path].tolist() for path in "eox"}}


# TIME STEPS
# Nodes of every block that switches each UI. The smallest steps are put down to the node that moves fastest there.
PROBES = ["v(dqs_t)", "v(xlane.dqst_att)", "v(xlane.xstrobe.ampt)", "v(xlane.xstrobe.acin)", "v(xlane.xstrobe.tap0)",
          "v(xlane.xstrobe.tap8)", "v(xlane.xstrobe.sel)", "v(xlane.clk0)", "v(xlane.clk180)", "v(xlane.clk400)",
          "v(clk200)", "v(dq)", "v(xlane.dq_in)", "v(xlane.sum_p)", "v(xlane.xs_ep.int_a)", "v(xlane.xs_ep.out_a)",
          "v(xlane.xs_ep.latp)", "v(xlane.ep)", "v(xlane.xs_err.out_a)", "v(xlane.d_even)", "v(xlane.d_full)",
          "v(xlane.xsum.polep)", "v(xlane.xsel.even_sel_n)", "v(qe0)"]


def steps(corner, name, count):
    sim = simulator(corner, "steps", 1)
    chosen = choose(corner, sim)
    bits = stimulus.prbs7(count)
    stop = lane_bench.DATA_START + (count + 4) * UI
    setting = dict(SETTINGS[name], linearize=False)
    body = _with_accounting(lane_bench.lane_deck(bits, chosen["codes"], stop, setting))
    _, waves = sim.run(name, body, PROBES, minutes=240)
    time_axis = waves["time"]
    step = np.diff(time_axis)
    cpu = sim.pool.runs[-1]["cpu_s"]
    print(f"{name}: {count} bits, {len(time_axis)} points, {cpu:.1f} CPU s, {cpu / count:.2f} CPU s a bit")
    print(_statistics((sim.folder / f"{name}.log").read_text()))
    for limit in (0.1e-12, 0.5e-12, 1e-12, 2e-12, 5e-12):
        print(f"steps under {limit * 1e12:.1f} ps: {np.mean(step < limit) * 100:.1f} %")
    slopes = {probe: np.abs(np.diff(waves[probe])) / step for probe in PROBES}
    small = step < np.percentile(step, 10)
    fastest = np.array([max(PROBES, key=lambda probe: slopes[probe][index] / (np.ptp(waves[probe]) or 1))
                        for index in np.flatnonzero(small)])
    print("node moving fastest, in swings a second, at the smallest tenth of the steps:")
    for probe, times in zip(*np.unique(fastest, return_counts=True)):
        print(f"  {probe:28s} {times}")
    clock = waves["v(xlane.clk0)"]
    half = 0.5 * clock.max()
    rising = time_axis[1:][(clock[:-1] < half) & (clock[1:] >= half)]
    after = [(instant - rising[rising <= instant][-1]) * 1e12 for instant in time_axis[1:][small] if np.any(rising <= instant)]
    histogram, edges = np.histogram(after, bins=np.arange(0, 1251, 50))
    print("smallest tenth of the steps, ps after clk0 rising:")
    for low, number in zip(edges, histogram):
        print(f"  {low:5.0f} {number}")


# COMPARISON

def compare(corner, reference, tolerance_pct):
    folder = corner_folder(corner)
    base = json.loads((folder / f"lane_{reference}.json").read_text())
    rows = []
    for path in sorted(folder.glob("lane_*.json")):
        result = json.loads(path.read_text())
        name = path.stem[len("lane_"):]
        log = folder / "lane" / name / f"{name}.log"
        if not result.get("timepoints") and log.exists():
            result.update(_statistics(log.read_text()))
        if "failed" in result:
            print(f"{name:12s} failed: {result['failed'][:100]}")
            continue
        # Words before the first data bit hold the start-up of the select and demultiplexers, so only the words
        # from the aligned data on are compared.
        differ = words_off(base, result)
        height = 100 * (result["eye_height_mv"] / base["eye_height_mv"] - 1)
        width = 100 * (result["eye_width_ui"] / base["eye_width_ui"] - 1)
        energy = 100 * (result["energy_pj_per_bit"] / base["energy_pj_per_bit"] - 1)
        within = differ == 0 and max(abs(height), abs(width), abs(energy)) <= tolerance_pct
        rows.append((result["cpu_s_per_bit"], name, result, differ, height, width, energy, within))
    print(f"{'setting':12s} {'CPU s/bit':>9s} {'points':>7s} {'errors':>6s} {'decisions off':>13s} "
          f"{'height mV':>9s} {'%':>6s} {'width UI':>8s} {'%':>6s} {'pJ/bit':>7s} {'%':>6s}  within")
    for cpu, name, result, differ, height, width, energy, within in sorted(rows, key=lambda row: row[0] or 0):
        print(f"{name:12s} {cpu or 0:9.2f} {result.get('timepoints') or 0:7.0f} {result['bit_errors']:6d} {differ:13d} "
              f"{result['eye_height_mv']:9.2f} {height:6.2f} {result['eye_width_ui']:8.4f} {width:6.2f} "
              f"{result['energy_pj_per_bit']:7.3f} {energy:6.2f}  {'yes' if within else 'no'}")


# WHOLE RUN
# Benches whose cost is planned, not measured here, in CPU seconds a run.
PLANNED = {"offset": 40, "termination": 60, "logic": 120}
OFFSET_SAMPLES = 20
CORNERS = ("tt_025C_1v80", "ss_125C_1v71", "ss_n40C_1v71", "ff_n40C_1v89")


def chain(decks):
    """CPU seconds of the longest block: decks in a block's own folder run one after another, and decks in run
    folders below it (run_many) side by side."""
    blocks = {}
    for run in decks:
        parts = run["deck"].split("/")
        block = blocks.setdefault(parts[0], {"serial": 0.0, "parallel": 0.0})
        if len(parts) == 2:
            block["serial"] += run["cpu_s"]
        else:
            block["parallel"] = max(block["parallel"], run["cpu_s"])
    return max(block["serial"] + block["parallel"] for block in blocks.values())


def measured(setting, folders):
    """CPU seconds and longest block of the characterisation, and CPU seconds of the lane transient, at each
    corner measured in the snapshot folders given, the largest standing in for a corner not measured. A later
    snapshot of a corner replaces an earlier one."""
    characterisation, transient = {}, {}
    for folder in folders:
        corner = corner_name(folder)
        timings = sorted(corner_folder(folder).glob("characterisation_*.json"), key=lambda path: path.stat().st_mtime)
        if timings:
            timing = json.loads(timings[-1].read_text())
            characterisation[corner] = (timing["cpu_s"], chain(timing["decks"]))
        lane_path = corner_folder(folder) / f"lane_{setting}.json"
        if lane_path.exists():
            transient[corner] = json.loads(lane_path.read_text())["cpu_s"]
    if not characterisation or not transient:
        raise SystemExit("no characterisation or lane run is recorded in those folders")
    return ({corner: characterisation.get(corner, max(characterisation.values())) for corner in CORNERS},
            {corner: transient.get(corner, max(transient.values())) for corner in CORNERS},
            sorted(characterisation), sorted(transient))


def characterisation_phases(cpu, longest, workers):
    """One worker carries the longest block while the others share the rest, and what is left runs on fewer."""
    if workers == 1:
        return [(cpu, 1)]
    share = (cpu - longest) / (workers - 1)
    if share <= longest:
        return [(workers * share, workers), (longest - share, 1)]
    return [(workers * longest, workers), (cpu - workers * longest, workers - 1)]


def jobs(characterisation, transient, choose_s, offset_corners, faults, workers):
    """signoff's bench runs in the order of the rows, each a list of phases (CPU seconds, processes side by side),
    and for each planted fault the runs of its row at every corner."""
    char = {corner: characterisation_phases(*characterisation[corner], workers) for corner in CORNERS}
    runs = {"lane": [("lane", [*char[c], (choose_s, 1), (transient[c], 1)]) for c in CORNERS],
            "offset": [("offset", [(PLANNED["offset"], 1)])] * (OFFSET_SAMPLES * offset_corners),
            "termination": [("termination", [(PLANNED["termination"], 1)])] * len(CORNERS),
            "model": [("model", [*char[c], (choose_s, 1)]) for c in CORNERS],
            "logic": [("logic", [(PLANNED["logic"], 1)])]}
    main = [run for name in ("lane", "offset", "termination", "model", "logic") for run in runs[name]]
    return main, [runs[name] for name in faults]


def schedule(queues, slots, cores):
    """Wall seconds for queues of bench runs, each queue with its own number of bench slots, all sharing the cores,
    and the longest wall of one run of each bench. Every process runs at full speed until more processes than
    cores run, and then at cores / processes."""
    waiting = [list(queue) for queue in queues]
    running = [[] for _ in queues]
    wall, longest = 0.0, {}
    while any(waiting) or any(running):
        for index, queue in enumerate(waiting):
            while queue and len(running[index]) < slots[index]:
                name, phases = queue.pop(0)
                running[index].append({"name": name, "start": wall, "phases": [list(phase) for phase in phases]})
        streams = sum(run["phases"][0][1] for group in running for run in group)
        speed = min(1.0, cores / streams)
        step = min(run["phases"][0][0] / (run["phases"][0][1] * speed) for group in running for run in group)
        wall += step
        for group in running:
            for run in list(group):
                run["phases"][0][0] -= step * run["phases"][0][1] * speed
                if run["phases"][0][0] <= 1e-9:
                    run["phases"].pop(0)
                if not run["phases"]:
                    group.remove(run)
                    longest[run["name"]] = max(longest.get(run["name"], 0.0), wall - run["start"])
    return wall, longest


def estimate(setting, choose_s, folders, faults, workers):
    characterisation, transient, from_char, from_lane = measured(setting, folders)
    print(f"characterisation measured at {', '.join(from_char)}; lane transient ({setting}) at {', '.join(from_lane)}")
    for corner in CORNERS:
        cpu, longest = characterisation[corner]
        print(f"  {corner}: characterisation {cpu:.0f} CPU s, longest block {longest:.0f} s, lane {transient[corner]:.0f} CPU s")
    for offset_corners in (1, len(CORNERS)):
        main, planted = jobs(characterisation, transient, choose_s, offset_corners, faults, workers)
        by_bench = {}
        for name, phases in main:
            by_bench[name] = by_bench.get(name, 0) + sum(cpu for cpu, _ in phases)
        fault_cpu = sum(cpu for runs in planted for _, phases in runs for cpu, _ in phases)
        print(f"offset samples at {offset_corners} corner(s), faults on {', '.join(faults)}: "
              f"{(sum(by_bench.values()) + fault_cpu) / 60:.0f} CPU minutes in all; "
              + ", ".join(f"{name} {value / 60:.0f}" for name, value in by_bench.items()) + f", faults {fault_cpu / 60:.0f}")
        for cores in (8, 2):
            first, longest = schedule([main], [cores], cores)
            second, _ = schedule(planted, [max(1, cores // len(planted))] * len(planted), cores)
            print(f"  {cores} cores: {first / 60:.0f} minutes of benches, then {second / 60:.0f} of faults, "
                  f"{(first + second) / 60:.0f} minutes wall; longest run "
                  + ", ".join(f"{name} {value / 60:.0f}" for name, value in longest.items()))


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    take = commands.add_parser("snapshot", help="copy a signoff run's header and netlist")
    take.add_argument("run")
    take.add_argument("folder")
    take.add_argument("--tree", action="store_true", help="every cell of cells/ in place of the run's netlist")
    char = commands.add_parser("characterise")
    char.add_argument("corner")
    char.add_argument("--workers", type=int, default=2)
    run = commands.add_parser("lane")
    run.add_argument("corner")
    run.add_argument("settings", nargs="+", choices=sorted(SETTINGS))
    run.add_argument("--workers", type=int, default=3)
    probe = commands.add_parser("steps")
    probe.add_argument("corner")
    probe.add_argument("setting", choices=sorted(SETTINGS))
    probe.add_argument("--bits", type=int, default=40)
    again = commands.add_parser("rescore")
    again.add_argument("corner")
    again.add_argument("settings", nargs="+", choices=sorted(SETTINGS))
    whole = commands.add_parser("estimate")
    whole.add_argument("setting", choices=sorted(SETTINGS))
    whole.add_argument("--choose-s", type=float, default=11.0, help="CPU seconds of the model's code choice")
    whole.add_argument("folders", nargs="+", help="snapshot folders under build/lane_speed, earliest first")
    whole.add_argument("--faults", default="model,termination,logic", help="the benches that the planted faults rerun")
    whole.add_argument("--workers", type=int, default=2)
    cut = commands.add_parser("tails", help="figures of shorter tails, cut from one finished run")
    cut.add_argument("corner")
    cut.add_argument("setting", choices=sorted(SETTINGS))
    cut.add_argument("tails", nargs="+", help="UI:ns after the last bit, such as 8:3")
    table = commands.add_parser("compare")
    table.add_argument("corner")
    table.add_argument("--reference", default="reference")
    table.add_argument("--tolerance-pct", type=float, default=1.0)
    args = parser.parse_args()
    if args.command == "snapshot":
        snapshot(args.run, args.folder, args.tree)
    elif args.command == "characterise":
        characterise(args.corner, args.workers)
    elif args.command == "rescore":
        rescore(args.corner, args.settings)
    elif args.command == "estimate":
        estimate(args.setting, args.choose_s, args.folders, args.faults.split(","), args.workers)
    elif args.command == "tails":
        tails(args.corner, args.setting, [(int(text.split(":")[0]), float(text.split(":")[1]) * 1e-9) for text in args.tails])
    elif args.command == "steps":
        steps(args.corner, args.setting, args.bits)
    elif args.command == "lane":
        lane(args.corner, args.settings, args.workers)
    else:
        compare(args.corner, args.reference, args.tolerance_pct)


if __name__ == "__main__":
    main()
