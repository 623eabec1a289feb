import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import dfe_select_dr10  # noqa: E402
import dfe_select_timing as timing  # noqa: E402
import slicer_threshold  # noqa: E402
from model.blocks import slicer  # noqa: E402

UI = timing.UI


# EDGES
def test_crossings_finds_each_edge_with_its_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert timing.crossings(time, wave, 1.0) == pytest.approx([0.5, 2.5])
    assert timing.crossings(time, wave, 1.0, 1) == pytest.approx([0.5])
    assert timing.crossings(time, wave, 1.0, -1) == pytest.approx([2.5])


def test_value_reads_the_level_at_an_instant():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 1.8, 1.8])
    assert timing.value(time, wave, 0.2, 0.9) == 0
    assert timing.value(time, wave, 0.8, 0.9) == 1


# SETUP TIME
def test_setup_time_interpolates_the_ten_percent_push_out():
    offsets = [20e-12, 60e-12, 100e-12, 200e-12]
    delays = [300e-12, 120e-12, 101e-12, 100e-12]
    # the limit is 110 ps, crossed halfway between the 120 ps and 101 ps replicas' offsets by delay
    expected = 100e-12 - (110 - 101) / (120 - 101) * 40e-12
    assert timing.setup_time(offsets, delays) == pytest.approx(expected)
    assert timing.setup_time(offsets[::-1], delays[::-1]) == pytest.approx(expected)


def test_setup_time_takes_the_next_replica_after_one_that_never_switched():
    assert timing.setup_time([20e-12, 60e-12], [np.inf, 100e-12]) == pytest.approx(60e-12)


def test_setup_time_with_every_replica_in_time_is_the_smallest_offset():
    assert timing.setup_time([20e-12, 60e-12], [105e-12, 100e-12]) == pytest.approx(20e-12)


# FULL-RATE STREAM
def test_transitions_split_delays_by_direction_and_count_glitches():
    edges = [0.0, UI, 2 * UI, 3 * UI]
    decisions = [0, 1, 1, 0, 0]
    moves = [500e-12, 3 * UI - UI + 700e-12]
    rise, fall, glitches = timing.transitions(edges, moves, decisions)
    assert rise == pytest.approx([500e-12])
    assert fall == pytest.approx([700e-12])
    assert glitches == 0


def test_transitions_count_a_missing_and_an_extra_transition():
    edges = [0.0, UI]
    decisions = [0, 1, 1]
    rise, fall, glitches = timing.transitions(edges, [UI + 500e-12], decisions)
    assert (rise, fall, glitches) == ([], [], 2)


# DR-10 DECK
def test_dr10_sources_follow_the_measured_delay():
    text = dfe_select_dr10.deck_sources()
    assert "+dly}" in text
    assert text.count("pwl(") == 2


# SLICER MODEL
def test_sampling_delay_is_returned_inside_the_span():
    assert slicer.sampling_from({"delay": 80e-12, "reach": 0.45}) == pytest.approx(80e-12)


@pytest.mark.parametrize("reach", [0.0, 1.0])
def test_sampling_search_at_an_end_of_its_span_fails(reach):
    with pytest.raises(RuntimeError):
        slicer.sampling_from({"delay": 80e-12, "reach": reach})


def test_sampling_without_its_figures_fails():
    with pytest.raises(KeyError):
        slicer.sampling_from({"delay": 80e-12})


def test_clk_to_q_takes_the_worst_edge_in_either_order():
    assert slicer.clk_to_q_from({"d2": 300e-12, "d3": 250e-12, "d4": 280e-12}) == pytest.approx(300e-12)
    assert slicer.clk_to_q_from({"d2": 250e-12, "d3": 300e-12, "d4": 280e-12}) == pytest.approx(300e-12)


@pytest.mark.parametrize("bad", [-10e-12, 2e-9])
def test_clk_to_q_outside_a_period_fails(bad):
    with pytest.raises(RuntimeError):
        slicer.clk_to_q_from({"d2": bad, "d3": 250e-12, "d4": 280e-12})


# THRESHOLD BENCH
def synthetic(step_of, offset=0.0):
    """Thresholds and DAC outputs for every case, with a threshold step per common mode from step_of."""
    thresholds, references = [], []
    for label, cm, dac, code, trim, _ in slicer_threshold.cases():
        if dac:
            dac_step = slicer_threshold.DACS[dac][0]
            thresholds.append(offset + code * step_of(dac, cm))
            references.append(code * dac_step)
        else:
            thresholds.append(offset + 1.5e-3 * (32 - trim))
            references.append(0.0)
    return np.array(thresholds), np.array(references)


def test_threshold_judge_known_answer():
    thresholds, references = synthetic(lambda dac, cm: 1.05 * slicer_threshold.DACS[dac][0])
    found = slicer_threshold.judge(thresholds, references)
    assert found["h1_step_mv"] == pytest.approx(2.52)
    assert found["err_step_mv"] == pytest.approx(4.2)
    assert found["h1_threshold_gain"] == pytest.approx(1.05)
    assert found["err_worst_steps"] == pytest.approx(0.0, abs=1e-9)
    assert found["trim_step_mv"] == pytest.approx(1.5)
    assert found["trim_up_mv"] == pytest.approx(48.0)
    assert found["trim_down_mv"] == pytest.approx(46.5)


@pytest.mark.parametrize("low, high", [(0.98, 1.02), (1.02, 0.98)])
def test_threshold_judge_catches_a_common_mode_gain_in_either_direction(low, high):
    def step_of(dac, cm):
        factor = {0.40: low, 0.45: 1.0, 0.50: high}[cm]
        return factor * slicer_threshold.DACS[dac][0]
    found = slicer_threshold.judge(*synthetic(step_of))
    # 2 % of 127 codes is 2.5 error steps
    assert found["err_worst_steps"] == pytest.approx(0.02 * 127, rel=1e-6)
    assert found["err_cm_shift_mv"] == pytest.approx(0.04 * 127 * 4.0, rel=1e-6)


def test_threshold_judge_fails_at_the_edge_of_its_search():
    thresholds, references = synthetic(lambda dac, cm: slicer_threshold.DACS[dac][0])
    thresholds[3] += slicer_threshold.WINDOW
    with pytest.raises(ValueError):
        slicer_threshold.judge(thresholds, references)


class FakeSimulator:
    """Answers the two decks of the threshold bench with fixed numbers, leaving out those in missing."""

    def __init__(self, missing=()):
        self.missing = set(missing)

    def run(self, name, body, minutes=30):
        count = len(slicer_threshold.cases())
        if name.endswith("_dac"):
            values = {**{f"p{k}": 0.46 for k in range(count)}, **{f"n{k}": 0.44 for k in range(count)}}
        else:
            values = {f"t{k}": 0.001 * k for k in range(count)}
        return {key: number for key, number in values.items() if key not in self.missing}, {}


def test_threshold_measure_reads_both_decks():
    thresholds, references = slicer_threshold.measure(FakeSimulator())
    assert thresholds[5] == pytest.approx(0.005)
    assert references[0] == pytest.approx(0.02)
    assert references[-1] == pytest.approx(0.0)


@pytest.mark.parametrize("missing", ["t3", "p0"])
def test_threshold_measure_with_a_missing_value_fails(missing):
    with pytest.raises(KeyError):
        slicer_threshold.measure(FakeSimulator([missing]))
