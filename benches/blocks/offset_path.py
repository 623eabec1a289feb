import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.lane_bench import UI, far_end, words
from model.lane_codes import ties
from model.ngspice import ROOT, SimulationError, Simulator

SLICERS = ("ep", "em", "op", "om", "err")
MID_CODE = 32
# The strobe starts at 1 ns and the 200 MHz clock's first edge comes at 11 to 12.5 ns (tt_025C_1v80), so the word
# read half a word after its fourth edge holds decisions from a running clock only.
STOP = 30.5e-9
FIRST_WORD = 2
FIRST_READ = 20e-9

# Each pass forces one branch on each phase through dfe_select, so the even and odd demultiplexers carry one
# slicer each. The error slicer has its own demultiplexer and is read in the first pass.
PASSES = ({"forces": (1, 0, 1, 0), "paths": {"ep": "e", "op": "o", "err": "x"}},
          {"forces": (0, 1, 0, 1), "paths": {"em": "e", "om": "o"}})
# Strobe, VREF and termination codes for the clock and the DC path. The DQ termination is off (en_b high) and the
# strobe legs keep theirs on code 27. VREF 26 is the model's choice at tt_025C_1v80.
CODES = {"termination": 27, "vref": 26, "coarse": 8, "fine_even": 16, "fine_odd": 16, "pole": 8}
VECTORS = [*(f"v(q{path}{index})" for path in "eox" for index in range(4)), "v(clk200)",
           "v(xlane.dq_att)", "v(xlane.vref)", "v(dq)"]


# DECK

def instance(trims, forces, codes=CODES):
    """The lane in calibration: cal and en_b high, h1, dLev and the tail amplitude at zero."""
    return " ".join([
        "xlane dq dqs_t dqs_c vdd vddq vddq_term 0 0 vdd vdd",
        ties(codes["termination"], 6), ties(codes["vref"], 6),
        ties(codes["coarse"], 4), ties(codes["fine_even"], 5), ties(codes["fine_odd"], 5),
        ties(0, 6), ties(0, 7), ties(0, 6), ties(codes["pole"], 4),
        *(ties(trims[slicer], 6) for slicer in SLICERS),
        " ".join("vdd" if force else "0" for force in forces),
        "qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 qx0 qx1 qx2 qx3 clk200 lane",
    ])


def deck(trims, forces, stop=STOP):
    # The DQ driver stays off for the whole run, as in a continuous all-ones read.
    idle = [1] * int(np.ceil(stop / UI))
    # The shunt lets gmin stepping through the threshold DACs' common-mode loops, as in the offset bench.
    return "\n".join([far_end(idle, stop), instance(trims, forces), ".options klu noopiter rshunt=1e12",
                      f".tran 5p {stop:.4g} 0 20p", ".control", "run", "linearize", "$WRDATA", ".endc"])


# DECISIONS

def ones(word):
    bits = np.asarray(word)
    if bits.shape != (4,) or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{word!r} is not a word of four decisions")
    return int(bits.sum())


def search(measure, slicers):
    """The logic's trim search for several slicers at once. measure(codes) gives each slicer's count of ones in a
    word at those codes. Six steps of successive approximation from the MSB clear a bit when more than half are
    ones; a seventh measures the code beside the last one tried (one lower after a majority of ones, else one
    higher, 63 stays), and the code whose count lies nearer half is kept, the last one tried on a tie.
    Two of four ones leave a bit set, as the logic's count of more than half clears it. Returns the codes and
    every step as (codes, counts)."""
    code = {slicer: 0 for slicer in slicers}
    steps = []

    def counted(tried):
        found = measure(tried)
        for slicer in slicers:
            if found[slicer] not in range(5):
                raise ValueError(f"slicer {slicer}: {found[slicer]!r} is not a count of ones in a word")
        steps.append((tried, found))
        return found

    for bit in (32, 16, 8, 4, 2, 1):
        tried = {slicer: code[slicer] + bit for slicer in slicers}
        found = counted(tried)
        for slicer in slicers:
            if found[slicer] <= 2:
                code[slicer] = tried[slicer]
    last, last_found = steps[-1]
    beside = {slicer: min(63, last[slicer] + (-1 if last_found[slicer] > 2 else 1)) for slicer in slicers}
    found = counted(beside)
    final = {slicer: beside[slicer] if abs(found[slicer] - 2) < abs(last_found[slicer] - 2) else last[slicer]
             for slicer in slicers}
    return final, steps


def bracketed(code, steps, slicer):
    """Whether the search saw the final code and one of its neighbours on opposite sides of half, the two counts
    that put the threshold within one step of that code."""
    seen = {}
    for tried, found in steps:
        seen[tried[slicer]] = found[slicer]
    here = seen.get(code)
    if here is None:
        return False
    return any(other is not None and (other > 2) != (here > 2) for other in (seen.get(code - 1), seen.get(code + 1)))


# RUN

def last_word(time, waves, path):
    """The last word of a path, which must be at least the third one and read after FIRST_READ."""
    found = words(time, waves)[path]
    clock = waves["v(clk200)"]
    half = 0.5 * clock.max()
    rising = time[np.flatnonzero((clock[:-1] < half) & (clock[1:] >= half))]
    reads = rising + 2.5e-9
    reads = reads[reads < time[-1]]
    if len(found) <= FIRST_WORD or reads[-1] < FIRST_READ:
        raise SimulationError(f"path {path}: {len(found)} words, the last read at {reads[-1] * 1e9:.1f} ns")
    return found[-1]


def main(folder):
    sim = Simulator(Path(folder) / "work", workers=1)
    trims = {slicer: MID_CODE for slicer in SLICERS}
    results = {}
    for number, chosen in enumerate(PASSES):
        paths = chosen["paths"]

        def measure(tried, number=number, chosen=chosen):
            nonlocal trims
            trims = dict(trims, **tried)
            name = f"pass{number}_" + "_".join(f"{slicer}{trims[slicer]}" for slicer in paths)
            _, waves = sim.run(name, deck(trims, chosen["forces"]), VECTORS, minutes=60)
            counts = {}
            for slicer, path in paths.items():
                word = last_word(waves["time"], waves, path)
                counts[slicer] = ones(word)
                print(f"{name}_{slicer}_ones = {counts[slicer]}")
            short = np.mean(waves["v(xlane.dq_att)"] - waves["v(xlane.vref)"])
            print(f"{name}_short_uv = {short * 1e6:.3f}")
            return counts

        code, steps = search(measure, list(paths))
        trims = dict(trims, **code)
        for slicer in paths:
            results[slicer] = (code[slicer], bracketed(code[slicer], steps, slicer))
    for slicer, (code, ok) in results.items():
        print(f"path_{slicer}_code = {code}")
        print(f"path_{slicer}_bracketed = {int(ok)}")
    # A code within one of 100000 means that calibration trimmed in less than one step.
    print(f"path_beyond_one_step = {sum(abs(code - MID_CODE) > 1 for code, _ in results.values())}")
    print(f"path_not_bracketed = {sum(not ok for _, ok in results.values())}")
    print(f"path_cpu_s = {sim.pool.cpu_s():.0f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", ROOT / "build/offset_path"))
    except (SimulationError, ValueError) as error:
        sys.exit(f"offset_path: {error}")
