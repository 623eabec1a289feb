import re

import numpy as np
import pytest

from model import stimulus

UI = 625e-12
EDGE = 50e-12

# x^7 + x^6 + 1 from the all-ones state: the six zeros that follow the seven seed ones, then on
PRBS7_ALL_ONES = "00000010000011000010100011110010001011001110101001111101000011100010010011011010110111101100011010010111011100110010101011111110"


def points(text):
    numbers = [float(value) for value in re.findall(r"[-+]?\d[\d.]*(?:e[-+]?\d+)?", text.split("(", 1)[1])]
    return np.array(numbers).reshape(-1, 2)


def crossings(text, level=0.5):
    table = points(text)
    found = []
    for (t0, v0), (t1, v1) in zip(table[:-1], table[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), 1 if v1 > v0 else -1))
    return found


def test_prbs7_prefix_from_all_ones():
    bits = stimulus.prbs7(128)
    assert "".join(map(str, bits)) == PRBS7_ALL_ONES


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(3 * 127, seed=0x25)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127
    for period in (1, 7, 63):
        assert bits[:127] != bits[period:period + 127]


def test_prbs7_seeds_give_shifts_of_one_sequence():
    reference = "".join(map(str, stimulus.prbs7(254)))
    other = "".join(map(str, stimulus.prbs7(127, seed=0x41)))
    assert other in reference


@pytest.mark.parametrize("seed", [0, 128, -1, 1.0, "7f", True])
def test_prbs7_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed=seed)


def test_data_edges_at_bit_boundaries():
    start = 2e-9
    text = stimulus.data_pwl([1, 0, 0, 1, 0], UI, start, EDGE)
    # pad high before start, so the first 1 makes no edge; a 0 bit drives ctl to 1
    assert np.ravel(crossings(text)) == pytest.approx([start + UI, 1, start + 3 * UI, -1, start + 4 * UI, 1], rel=1e-9)
    table = points(text)
    assert table[0].tolist() == [0, 0]
    assert table[-1][1] == 1
    ramps = np.diff(table[:, 0])[np.abs(np.diff(table[:, 1])) > 0]
    assert ramps == pytest.approx(EDGE, rel=1e-9)


def test_data_starting_low_pulls_down_at_start():
    text = stimulus.data_pwl([0, 1], UI, 1e-9, EDGE)
    assert np.ravel(crossings(text)) == pytest.approx([1e-9, 1, 1e-9 + UI, -1], rel=1e-9)


def test_strobe_rises_at_even_bits_and_complement_mirrors():
    start = 1e-9
    true_text, complement_text = stimulus.strobe_pwl(6, UI, start, EDGE)
    # DQS_t pad rises when its ctl falls
    true_edges = crossings(true_text)
    assert [time for time, _ in true_edges] == pytest.approx([start + index * UI for index in range(6)], rel=1e-9)
    assert [direction for _, direction in true_edges] == [-1, 1, -1, 1, -1, 1]
    complement_edges = crossings(complement_text)
    assert [time for time, _ in complement_edges] == pytest.approx([time for time, _ in true_edges], rel=1e-9)
    assert [direction for _, direction in complement_edges] == [1, -1, 1, -1, 1, -1]
    assert points(true_text)[0][1] == 1 and points(complement_text)[0][1] == 0


def test_strobe_is_edge_aligned_with_data():
    start = 3e-9
    bits = stimulus.prbs7(20)
    data = [time for time, _ in crossings(stimulus.data_pwl(bits, UI, start, EDGE))]
    strobe = [time for time, _ in crossings(stimulus.strobe_pwl(20, UI, start, EDGE)[0])]
    for time in data:
        assert min(abs(np.array(strobe) - time)) < 1e-15


def test_source_lines():
    line = stimulus.pwl_source("vctl_dq", "ctl_dq", [0, 1], UI, 1e-9)
    assert line.startswith("vctl_dq ctl_dq 0 pwl(")
    lines = stimulus.strobe_sources(("vctl_t", "ctl_t"), ("vctl_c", "ctl_c"), UI, 1e-9, until=1e-9 + 8.5 * UI)
    assert lines[0].startswith("vctl_t ctl_t 0 pwl(") and lines[1].startswith("vctl_c ctl_c 0 pwl(")
    assert len(crossings(lines[0].split(" 0 ", 1)[1])) == 8


@pytest.mark.parametrize("arguments", [
    {"bits": [0, 2]},
    {"bits": [0, 0.5]},
    {"bits": [1, 0], "edge": UI},
    {"bits": [1, 0], "edge": -1e-12},
    {"bits": [1, 0], "start": 10e-12},
    {"bits": [1, 0], "ui": "625p"},
])
def test_bad_pwl_argument_fails(arguments):
    with pytest.raises(ValueError):
        stimulus.data_pwl(**{"ui": UI, "start": 1e-9, "edge": EDGE, **arguments})


def test_bad_strobe_argument_fails():
    with pytest.raises(ValueError):
        stimulus.strobe_pwl(0, UI, 1e-9, EDGE)
    with pytest.raises(ValueError):
        stimulus.strobe_sources(("a", "b"), ("c", "d"), UI, 1e-9)
