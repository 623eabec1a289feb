import json
import re
from pathlib import Path

import numpy as np
import pytest

from model.blocks import sumnode

ROOT = Path(__file__).resolve().parent.parent


def waves_for(taps):
    """Copy a flat at 0.45 V, copy b lowered by 2*h_k over the bit k after the flipped bit."""
    time = np.arange(0, sumnode.edge(sumnode.FLIP_BIT + 14), 5e-12)
    step = np.zeros_like(time)
    for k, h in enumerate(taps, start=2):
        centre = sumnode.edge(sumnode.FLIP_BIT + k)
        step[np.abs(time - centre) < sumnode.UI / 2] = 2 * h
    flat = np.full_like(time, 0.45)
    return {"time": time, "v(opa)": flat, "v(ona)": flat, "v(opb)": flat - step / 2, "v(onb)": flat + step / 2}


# TAP READING

def test_known_taps():
    taps = [0.040 * 0.8 ** k for k in range(11)]
    assert sumnode.tail_samples(waves_for(taps)) == pytest.approx(taps, abs=1e-9)


def test_sign_follows_the_decision():
    waves = waves_for([0.02] * 11)
    waves["v(opb)"], waves["v(onb)"] = waves["v(onb)"], waves["v(opb)"]
    assert sumnode.tail_samples(waves) == pytest.approx([-0.02] * 11, abs=1e-9)


def test_unequal_taps_keep_their_order():
    taps = [0.01 * (k + 1) for k in range(11)]
    assert sumnode.tail_samples(waves_for(taps)) == pytest.approx(taps, abs=1e-9)
    assert sumnode.tail_samples(waves_for(taps[::-1])) == pytest.approx(taps[::-1], abs=1e-9)


def test_missing_wave_fails():
    waves = waves_for([0.01] * 11)
    del waves["v(onb)"]
    with pytest.raises(KeyError):
        sumnode.tail_samples(waves)


# DECISION TIMING

def transitions(line):
    """(time, level) pairs of a PWL source line, evaluated for dac_cross_ps."""
    def value(text, cross_ps):
        text = text.strip("{}").replace("dac_cross_ps", str(cross_ps))
        return eval(text.replace("{vdd}", "1"), {"vdd": 1.0})
    points = re.search(r"pwl\((.*)\)", line)[1].split()
    return lambda cross_ps: [(value(points[i], cross_ps), value(points[i + 1], cross_ps))
                             for i in range(0, len(points), 2)]


def test_decisions_cross_at_the_parameter_after_their_edge():
    line = next(text for text in sumnode.decision_sources("a") if text.startswith("vsrc_pa"))
    points = transitions(line)(600)
    centres = [(points[i][0] + points[i + 1][0]) / 2 for i in range(1, len(points), 2)]
    expected = [sumnode.edge(k) + 600e-12 - sumnode.SOURCE_LAG for k in range(1, len(centres) + 1)]
    assert centres == pytest.approx(expected, abs=1e-15)
    later = transitions(line)(700)
    assert later[1][0] - points[1][0] == pytest.approx(100e-12, abs=1e-15)


def test_decision_pair_is_complementary_and_flipped_copy_differs_at_one_bit():
    patterns = sumnode.patterns()
    assert [a != b for a, b in zip(patterns["a"], patterns["b"])].count(True) == 1
    assert patterns["b"][sumnode.FLIP_BIT] == 1 and patterns["a"][sumnode.FLIP_BIT] == 0
    p, n = (text for text in sumnode.decision_sources("b"))
    high = [level for _, level in transitions(p)(450)]
    low = [level for _, level in transitions(n)(450)]
    assert [a + b for a, b in zip(high, low)] == [1] * len(high)


def test_tail_deck_holds_its_code_and_runs_past_the_last_tap():
    deck = sumnode.tail_deck(5, 600e-12)
    assert re.search(r"^xsuma .* hi vss hi vss ib_prea", deck, re.M)
    assert "xsumb" in deck and "xsumc" not in deck
    stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M)[1])
    assert stop > sumnode.edge(sumnode.FLIP_BIT + 12)


# CHARACTERISATION

class FakeSimulator:
    """Returns taps of 1 mV x (code + 1) x 0.9^k for each code's deck."""

    def __init__(self, static=None, corner="ss_125C_1v71"):
        self.static = {"preamp_gain": 1.6, "tail_offset_v": 1e-4} if static is None else static
        self.corner = corner
        self.names = []
        self.bodies = []

    def run_many(self, decks):
        self.names = [deck["name"] for deck in decks]
        self.bodies = [deck["body"] for deck in decks]
        found = []
        for deck in decks:
            if deck["name"] == "sumnode_static":
                found.append((self.static, {}))
            else:
                code = int(deck["name"].rsplit("_", 1)[1])
                found.append(({}, waves_for([1e-3 * (code + 1) * 0.9 ** k for k in range(11)])))
        return found


def test_characterise_runs_the_simulated_codes_and_fills_in_the_rest():
    sim = FakeSimulator()
    data = sumnode.characterise(sim)
    expected = ["sumnode_static"] + [f"sumnode_tail_{code}" for code in sumnode.SIMULATED_CODES]
    assert sim.names == expected
    assert sorted(data["tail"]["codes"]) == list(sumnode.POLE_CODES)
    assert data["tail"]["simulated"] == list(sumnode.SIMULATED_CODES)
    for code in (0, 7, 15):
        assert data["tail"]["codes"][code][0] == pytest.approx(1e-3 * (code + 1), abs=1e-9)
        assert data["tail"]["codes"][code][4] == pytest.approx(1e-3 * (code + 1) * 0.9 ** 4, abs=1e-9)
    assert data["tail_per_amp_code"][15] == pytest.approx(16e-3 / 63, rel=1e-6)
    assert data["tail_per_amp_code"][7] == pytest.approx(8e-3 / 63, rel=1e-6)
    assert data["preamp_gain"] == 1.6


def test_characterise_takes_the_latest_crossing_of_its_corner():
    for corner, crossing in (("ss_125C_1v71", "731.0"), ("ff_n40C_1v89", "427.0"), ("tt_025C_1v80", "559.0")):
        sim = FakeSimulator(corner=corner)
        sumnode.characterise(sim)
        assert all(f".param dac_cross_ps = {crossing}\n" in body for body in sim.bodies[1:])
    sim = FakeSimulator()
    sumnode.characterise(sim, dac_cross=600e-12)
    assert ".param dac_cross_ps = 600.0\n" in sim.bodies[1]


def test_latest_cross_by_supply():
    assert sumnode.latest_cross("ss_n40C_1v71") == pytest.approx(731e-12)
    assert sumnode.latest_cross("tt_025C_1v80") == pytest.approx(559e-12)
    assert sumnode.latest_cross("ff_125C_1v89_rchigh") == pytest.approx(427e-12)
    with pytest.raises((KeyError, TypeError)):
        sumnode.latest_cross("tt_025C_2v50")
    with pytest.raises((KeyError, TypeError)):
        sumnode.latest_cross("nokit_typical")


def test_bench_crossing_follows_the_supply():
    found = re.search(r"^\.param dac_cross_ps = \{vdd < (\S+) \? (\d+) : \(vdd < (\S+) \? (\d+) : (\d+)\)\}$",
                      sumnode.bench_text(), re.M)
    first, low, second, middle, high = (float(value) for value in found.groups())

    def crossing(vdd):
        return low if vdd < first else middle if vdd < second else high

    for vdd in (1.71, 1.8, 1.89):
        corner = {1.71: "ss_125C_1v71", 1.8: "tt_025C_1v80", 1.89: "ff_n40C_1v89"}[vdd]
        assert crossing(vdd) * 1e-12 == pytest.approx(sumnode.latest_cross(corner))


def test_characterise_without_a_static_figure_fails():
    with pytest.raises(KeyError):
        sumnode.characterise(FakeSimulator(static={"preamp_gain": 1.6}))


# TAIL TABLE

def cubic_taps(code):
    """Unequal taps, each a cubic in the code, which the spline must give back exactly."""
    return [1e-3 * (40 + k + (3 - k) * code + 0.2 * code ** 2 - 0.01 * (k + 1) * code ** 3) for k in range(11)]


def test_tail_table_follows_a_cubic_and_keeps_the_simulated_codes():
    simulated = {code: cubic_taps(code) for code in sumnode.SIMULATED_CODES}
    simulated[6] = [value + 1e-9 for value in simulated[6]]
    table = sumnode.tail_table(simulated)
    assert sorted(table) == list(sumnode.POLE_CODES)
    assert table[6] == simulated[6]
    for code in (1, 7, 11, 14):
        assert table[code] == pytest.approx(cubic_taps(code), abs=1e-8)


def test_tail_table_keeps_each_code_in_its_place():
    rising = {code: [1e-3 * code ** 2] * 11 for code in sumnode.SIMULATED_CODES}
    falling = {code: [1e-3 * (15 - code) ** 2] * 11 for code in sumnode.SIMULATED_CODES}
    assert sumnode.tail_table(rising)[4][0] == pytest.approx(16e-3)
    assert sumnode.tail_table(falling)[4][0] == pytest.approx(121e-3)


@pytest.mark.parametrize("codes", [(0, 3, 6, 9, 12), (3, 6, 9, 12, 15), (0, 7, 15)])
def test_tail_table_that_would_extrapolate_fails(codes):
    with pytest.raises(ValueError):
        sumnode.tail_table({code: cubic_taps(code) for code in codes})


def test_tail_table_with_garbled_taps_fails():
    simulated = {code: cubic_taps(code) for code in sumnode.SIMULATED_CODES}
    simulated[9] = simulated[9][:10]
    with pytest.raises(ValueError):
        sumnode.tail_table(simulated)
    simulated[9] = cubic_taps(9)[:10] + [float("nan")]
    with pytest.raises(ValueError):
        sumnode.tail_table(simulated)


TAIL_CASES = sorted((ROOT / "tests" / "cases").glob("sumnode_tail_*.json"))


def test_tail_cases_are_there():
    assert {path.stem for path in TAIL_CASES} >= {"sumnode_tail_tt_025C_1v80", "sumnode_tail_ss_n40C_1v71",
                                                  "sumnode_tail_ff_n40C_1v89"}


@pytest.mark.parametrize("path", TAIL_CASES, ids=lambda path: path.stem)
def test_interpolated_codes_match_their_own_decks(path):
    """Every code of the case ran a deck of its own on the extracted summing node. The codes that the model
    interpolates must come within 1 % of their own h2."""
    case = json.loads(path.read_text())
    assert (case["tail_reltol"], case["tail_max_step_s"]) == (sumnode.TAIL_RELTOL, sumnode.TAIL_MAX_STEP)
    own = {int(code): taps for code, taps in case["codes"].items()}
    assert sorted(own) == list(sumnode.POLE_CODES)
    table = sumnode.tail_table({code: own[code] for code in sumnode.SIMULATED_CODES})
    for code in set(sumnode.POLE_CODES) - set(sumnode.SIMULATED_CODES):
        error = np.abs(np.subtract(table[code], own[code]))
        assert error.max() < 0.01 * own[code][0], f"code {code}: {error.max() * 1e3:.3f} mV"


# BENCH

def test_committed_bench_is_the_generated_one():
    assert (ROOT / sumnode.BENCH).read_text() == sumnode.bench_text()


def test_committed_range_bench_is_the_generated_one():
    assert (ROOT / sumnode.RANGE_BENCH).read_text() == sumnode.range_bench_text()


def test_range_bench_measures_h2_two_ui_after_the_flipped_bit():
    text = sumnode.range_bench_text()
    h2 = float(re.search(r"h2_longest_mv find tail at=(\S+)", text)[1])
    h3 = float(re.search(r"h3_longest_mv find tail at=(\S+)", text)[1])
    assert h2 == pytest.approx(sumnode.edge(sumnode.FLIP_BIT + 2))
    assert h3 - h2 == pytest.approx(sumnode.UI)
    assert all(f"vpc{bit} pc{bit} 0 {{vdd}}" in text for bit in range(4))
