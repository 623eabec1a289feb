import importlib.util

import pytest

from model import lane_bench
from model.ngspice import ROOT

spec = importlib.util.spec_from_file_location("lane_speed", ROOT / "scripts/lane_speed.py")
lane_speed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane_speed)


def run_words(shift, flips=()):
    words = {path: [[0, 1, 0, 1] for _ in range(6)] for path in "eox"}
    for path, word, bit in flips:
        words[path][word][bit] ^= 1
    return {"shift": shift, "words": words}


def test_words_off_counts_data_words_only():
    base = run_words(20)
    assert lane_speed.words_off(base, run_words(20)) == 0
    assert lane_speed.words_off(base, run_words(20, [("x", 3, 1)])) == 1
    assert lane_speed.words_off(base, run_words(20, [("e", 2, 0), ("o", 5, 3)])) == 2
    # words before the first data word hold the start-up
    assert lane_speed.words_off(base, run_words(20, [("e", 1, 0), ("x", 0, 2)])) == 0


def test_words_off_is_the_same_in_both_orders():
    one, other = run_words(16), run_words(16, [("x", 2, 1), ("e", 4, 2), ("o", 5, 0)])
    assert lane_speed.words_off(one, other) == lane_speed.words_off(other, one) == 3


def test_words_off_needs_every_path():
    broken = run_words(16)
    del broken["words"]["x"]
    with pytest.raises(KeyError):
        lane_speed.words_off(run_words(16), broken)


def test_a_setting_names_its_own_tail(monkeypatch):
    monkeypatch.setitem(lane_speed.SETTINGS, "short", {"tail_ui": 8, "tail_s": 1e-9})
    assert lane_speed.stop_of("short") == pytest.approx(lane_bench.DATA_START + 144 * lane_bench.UI + 1e-9)
    assert lane_speed.stop_of("bench") == pytest.approx(lane_bench.lane_stop())
