import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from model.plant import LANES, SLICERS, position_fields, trim_expected
from tests.logic.bench import (ENABLE, ROOT, Host, drive_slices, drive_zq, load_case, make_plant, reset)

CASE = load_case()
MODEL = CASE["model"]
STROBE = (MODEL["strobe"]["coarse"], MODEL["strobe"]["fine_even"], MODEL["strobe"]["fine_odd"])
VREF = [MODEL["strobe"]["vref"]] * LANES
OUT = Path(os.environ.get("LOGIC_OUT", "build/logic/bench"))
PLANTED_OFFSETS = os.environ.get("LOGIC_PLANTED_OFFSETS", "1") != "0"  # 0 when the lane bench takes the codes
MARKER = CASE["plant"]["marker"]
RESULTS = {}


def model_range(name, model=MODEL):
    """The span of a code over the model's adaptation runs (one per seed)."""
    values = [run["final"][name] for run in model["adapt"]]
    assert values, "the case holds none of the model's adaptation runs (written with --seeds 0)"
    return min(values), max(values)


def error_code(dlev, h1):
    return min(127, dlev + (6 * h1 + 5) // 10)


async def start_plant(dut, plant, strobe=True):
    await reset(dut, strobe)
    cocotb.start_soon(drive_zq(dut, plant))
    if strobe:
        cocotb.start_soon(drive_slices(dut, plant))


# WHOLE SEQUENCE

@cocotb.test()
async def full_sequence(dut):
    """Every phase from reset: ZQ, read check, offset, codes, alignment, adaptation of each lane, PRBS7."""
    rng = np.random.default_rng(11)
    positions = [int(p) for p in rng.integers(0, 16, LANES)]
    offsets = [{name: float(rng.uniform(-20e-3, 20e-3)) for name in SLICERS} for _ in range(LANES)]
    if not PLANTED_OFFSETS:
        # The schematic lane has no mismatch, so its trims must come from slicers without offsets.
        offsets = [{} for _ in range(LANES)]
    plant = make_plant(CASE, positions, offsets, seed=12)
    await start_plant(dut, plant)
    host = Host(dut, plant, strobe=STROBE, vref=VREF)
    state = await host.run()
    found = await host.lanes()
    RESULTS["full"] = {"state": state, "found": found, "offsets": offsets, "positions": positions,
                       "violations": plant.violations, "served": host.log}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "codes.json").write_text(json.dumps({"termination": found["termination"], "lanes": found["lanes"],
                                                "state": state}, indent=1))
    dut._log.info("full sequence: %s, served %s", state, host.log)
    dut._log.info("phase changes (ns, phase, lane): %s", host.steps)
    assert state["done"] and not state["flags"], f"sequence ended as {state}"
    assert not plant.violations, f"slice misused: {plant.violations}"


def full():
    if "full" not in RESULTS:
        raise AssertionError("the full sequence gave no result")
    return RESULTS["full"]


@cocotb.test()
async def codes_termination(dut):
    """The ZQ search ends within one code of the model's termination code."""
    found = full()["found"]["termination"]
    assert abs(found - MODEL["termination"]) <= 1, f"termination code {found}, model {MODEL['termination']}"


@cocotb.test()
async def codes_trims(dut):
    """Every trim of every lane within one step of the code that cancels its planted offset."""
    result = full()
    misses = []
    for lane in range(LANES):
        for index, name in enumerate(SLICERS):
            expected = trim_expected(result["offsets"][lane][name])
            found = result["found"]["lanes"][lane]["trim"][index]
            if abs(found - expected) > 1:
                misses.append(f"lane {lane} {name}: {found} against {expected:.2f}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def codes_dfe(dut):
    """h1, dLev, tail amplitude and pole of every lane within one step of the span of the model's adapted codes,
    and the error threshold code made from dLev and h1."""
    misses = []
    for lane, found in enumerate(full()["found"]["lanes"]):
        for name in ("h1", "dlev", "amp", "pole"):
            low, high = model_range(name)
            if not low - 1 <= found[name] <= high + 1:
                misses.append(f"lane {lane} {name} {found[name]} outside {low - 1}..{high + 1}")
        if found["err_code"] != error_code(found["dlev"], found["h1"]):
            misses.append(f"lane {lane} error code {found['err_code']}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def adaptation_exit(dut):
    """Adaptation of every lane ends by its exit rule, without the time-out (DR-6)."""
    state = full()["state"]
    assert "adapt_timeout" not in state["flags"] and state["done"], f"sequence ended as {state}"


@cocotb.test()
async def prbs_error_free(dut):
    """The PRBS7 check runs on every lane after adaptation and finds no error (DR-6)."""
    result = full()
    assert result["state"]["done"], f"sequence ended as {result['state']}"
    errors = [lane["prbs_errors"] for lane in result["found"]["lanes"]]
    assert "prbs" in result["served"] and errors == [0] * LANES, f"PRBS7 errors per lane {errors}"


# PLANTED TAIL

def assert_lanes_in_span(found, model):
    """Every lane's codes within one step of the model's span over its seeds, and PRBS7 without errors."""
    misses = []
    for lane, codes in enumerate(found["lanes"]):
        for name in ("h1", "dlev", "amp", "pole"):
            low, high = model_range(name, model)
            if not low - 1 <= codes[name] <= high + 1:
                misses.append(f"lane {lane} {name} {codes[name]} outside {low - 1}..{high + 1}")
        if codes["prbs_errors"]:
            misses.append(f"lane {lane}: {codes['prbs_errors']} PRBS7 errors")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def planted_tail(dut):
    """DR-6 with the pole off its rails: a lane whose channel tail is the realised tail at amplitude 30 and pole 10.
    Every lane adapts to within one step of the model's codes without a time-out, and PRBS7 runs error-free."""
    planted = load_case(ROOT / "tests/cases/logic_planted_tail.json")
    model = planted["model"]
    strobe = (model["strobe"]["coarse"], model["strobe"]["fine_even"], model["strobe"]["fine_odd"])
    rng = np.random.default_rng(41)
    plant = make_plant(planted, [int(p) for p in rng.integers(0, 16, LANES)], seed=42)
    await start_plant(dut, plant)
    host = Host(dut, plant, strobe=strobe, vref=[model["strobe"]["vref"]] * LANES)
    state = await host.run(enable=ENABLE["codes"] | ENABLE["align"] | ENABLE["adapt"] | ENABLE["prbs"])
    found = await host.lanes()
    dut._log.info("phase changes (ns, phase, lane): %s", host.steps)
    dut._log.info("planted tail: %s", [{key: codes[key] for key in ("h1", "dlev", "amp", "pole", "prbs_errors")}
                                       for codes in found["lanes"]])
    assert state["done"] and not state["flags"], f"sequence ended as {state}"
    assert_lanes_in_span(found, model)


# TAIL LIMIT

async def watch_tail_limit(engine, lane_of, seen):
    """(ns, lane, state) each time the engine's tail limit is reached."""
    while True:
        await RisingEdge(engine.tail_limit)
        await ReadOnly()
        seen.append((get_sim_time("ns"), int(lane_of.value), int(engine.state.value)))


@cocotb.test()
async def tail_limit(dut):
    """The termination sweep's lane with 40 ohm and the 6 mm stub at tt_025C_1v80, whose tail amplitude lies
    midway between codes 4 and 5. The tail of at least one lane ends on its limit, every lane ends its adaptation
    without the time-out, with codes within one step of the model's, and PRBS7 runs error-free."""
    case = load_case(ROOT / "tests/cases/logic_tail_limit.json")
    model = case["model"]
    strobe = (model["strobe"]["coarse"], model["strobe"]["fine_even"], model["strobe"]["fine_odd"])
    rng = np.random.default_rng(51)
    plant = make_plant(case, [int(p) for p in rng.integers(0, 16, LANES)], seed=52)
    await start_plant(dut, plant)
    seen = []
    engine = dut.dut.read_side.engine
    cocotb.start_soon(watch_tail_limit(engine, dut.dut.read_side.engine_lane, seen))
    host = Host(dut, plant, strobe=strobe, vref=[model["strobe"]["vref"]] * LANES)
    state = await host.run(enable=ENABLE["codes"] | ENABLE["align"] | ENABLE["adapt"] | ENABLE["prbs"])
    found = await host.lanes()
    dut._log.info("phase changes (ns, phase, lane): %s", host.steps)
    dut._log.info("tail limit reached (ns, lane, state): %s", seen)
    dut._log.info("tail limit case: %s", [{key: codes[key] for key in ("h1", "dlev", "amp", "pole", "prbs_errors")}
                                          for codes in found["lanes"]])
    assert state["done"] and not state["flags"], f"sequence ended as {state}"
    assert seen, "no lane's tail reached the limit"
    # TAIL is 4 and CHECK 5 in the engine's state encoding.
    assert all(entry[2] in (4, 5) for entry in seen), f"limit outside the tail: {seen}"
    assert_lanes_in_span(found, model)


# ZQ OUT OF RANGE

async def zq_out_of_range(dut, ohm):
    plant = make_plant(CASE, [0] * LANES, zq_ohm=ohm)
    await start_plant(dut, plant)
    host = Host(dut, plant, strobe=STROBE, vref=VREF)
    state = await host.run()
    restarts = (await host.lanes())["zq_restarts"]
    assert state["stopped"] and state["flags"] == ["zq_timeout"], f"sequence ended as {state}"
    assert state["phase"] == "stop" and host.log == [], f"phases after ZQ were served: {host.log}"
    assert restarts > 0, "the bracket check never restarted the search"


@cocotb.test()
async def zq_resistor_too_low(dut):
    """A 100 ohm ZQ resistor asks for 25 ohm, below the termination's range: the ZQ time-out flag stops it."""
    await zq_out_of_range(dut, 100.0)


@cocotb.test()
async def zq_resistor_too_high(dut):
    """A 400 ohm ZQ resistor asks for 100 ohm, above the termination's range."""
    await zq_out_of_range(dut, 400.0)


# OFFSET CALIBRATION

@cocotb.test()
async def offset_planted_pair(dut):
    """DR-3: +/-30 mV planted in the even pair of every lane (signs alternating by lane) from a random state of
    the speculative loop; each trim lands within one step of its offset."""
    rng = np.random.default_rng(23)
    offsets = []
    for lane in range(LANES):
        sign = 1 if lane % 2 == 0 else -1
        planted = {name: float(rng.uniform(-5e-3, 5e-3)) for name in SLICERS}
        planted.update(ep=sign * 30e-3, em=-sign * 30e-3)
        offsets.append(planted)
    plant = make_plant(CASE, [int(p) for p in rng.integers(0, 16, LANES)], offsets, seed=24)
    plant.ring[:, :plant.filled] = np.where(rng.random((LANES, plant.filled)) < 0.5, -1.0, 1.0)
    await start_plant(dut, plant)
    host = Host(dut, plant, strobe=STROBE, vref=VREF)
    state = await host.run(enable=ENABLE["read"] | ENABLE["offset"])
    found = await host.lanes()
    dut._log.info("planted pair: trims %s", [lane["trim"] for lane in found["lanes"]])
    assert state["done"] and not state["flags"], f"sequence ended as {state}"
    misses = []
    for lane in range(LANES):
        for index, name in enumerate(SLICERS):
            expected = trim_expected(offsets[lane][name])
            trim = found["lanes"][lane]["trim"][index]
            if abs(trim - expected) > 1:
                misses.append(f"lane {lane} {name}: {trim} against {expected:.2f}")
    assert not misses, "; ".join(misses)
    assert not plant.violations, f"slice misused: {plant.violations}"


# WORD ALIGNMENT

async def align_positions(dut, positions):
    plant = make_plant(CASE, positions, seed=31)
    await start_plant(dut, plant)
    host = Host(dut, plant, strobe=STROBE, vref=VREF)
    state = await host.run(enable=ENABLE["codes"] | ENABLE["align"])
    found = await host.lanes()
    assert state["done"] and not state["flags"], f"sequence ended as {state}"

    # Words on the word clock, read where it rises.
    words = []
    for _ in range(4):
        await FallingEdge(dut.word_clk)
        await ClockCycles(dut.word_clk, 1)
        await ReadOnly()
        value = int(dut.rd_word.value)
        words.append([(value >> 16 * lane) & 0xFFFF for lane in range(LANES)])
    dut._log.info("alignment: %s", [(position, found["lanes"][lane]["order"], found["lanes"][lane]["slip"])
                                    for lane, position in enumerate(positions)])
    misses = []
    for lane, position in enumerate(positions):
        link = found["lanes"][lane]
        seen = {word[lane] for word in words}
        if not link["aligned"] or seen != {MARKER}:
            misses.append(f"position {position} (lane {lane}): aligned {link['aligned']}, words "
                          + ", ".join(f"{word:04x}" for word in sorted(seen)))
        elif link["order"] != position_fields(position)[2]:
            misses.append(f"position {position} (lane {lane}): order {link['order']}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def align_positions_0_to_7(dut):
    """Second review, case 2: start positions 0 to 7 of the dividers and the gearbox, one a lane."""
    await align_positions(dut, list(range(8)))


@cocotb.test()
async def align_positions_8_to_15(dut):
    """Second review, case 2: start positions 8 to 15."""
    await align_positions(dut, list(range(8, 16)))


# READ HANDSHAKE

@cocotb.test()
async def read_without_strobe(dut):
    """Second review, case 3: the host confirms the all-ones read but no strobe runs."""
    plant = make_plant(CASE, [0] * LANES)
    await start_plant(dut, plant, strobe=False)
    host = Host(dut, plant, strobe=STROBE, vref=VREF)
    state = await host.run(enable=ENABLE["read"] | ENABLE["offset"])
    assert state["stopped"] and state["flags"] == ["no_strobe"], f"sequence ended as {state}"


@cocotb.test()
async def read_with_toggling_dq(dut):
    """Second review, case 3: the host confirms the all-ones read while DQ carries data."""
    plant = make_plant(CASE, [0] * LANES)
    await start_plant(dut, plant)
    host = Host(dut, plant, strobe=STROBE, vref=VREF, patterns={"read": "prbs7"})
    state = await host.run(enable=ENABLE["read"] | ENABLE["offset"])
    assert state["stopped"] and state["flags"] == ["dq_toggling"], f"sequence ended as {state}"
    assert not plant.cal_seen, "offset calibration started"
