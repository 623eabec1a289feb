import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("offset", ROOT / "benches/blocks/offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

LEVELS = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0]


def log(codes, flips, fallback=None):
    """A run log: final codes, and each slicer deciding 1 from the sweep level with index flips[slicer] on."""
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "sweep_gain = 0.0329"]
    for slicer, code in codes.items():
        lines.append(f"final_{slicer}_code = {code}")
    for index, level in enumerate(LEVELS):
        lines.append(f"sweep{index}_mv = {level:g}")
        for slicer in offset.SLICERS:
            lines.append(f"sweep{index}_{slicer} = {int(index >= flips[slicer])}")
    for slicer, (low, high) in (fallback or {}).items():
        lines += [f"fallback_{slicer}_low_mv = {low:g}", f"fallback_{slicer}_high_mv = {high:g}"]
    return "\n".join(lines) + "\n"


MID = {slicer: 32 for slicer in offset.SLICERS}
AT_ZERO = {slicer: 4 for slicer in offset.SLICERS}  # first 1 at +1 mV, last 0 at 0 mV


# KNOWN ANSWERS

def test_bracket_is_last_zero_and_next_level():
    assert offset.bracket(LEVELS, [0, 0, 0, 0, 0, 1, 1]) == (1.0, 2.0)
    assert offset.bracket(LEVELS, [0, 1, 1, 1, 1, 1, 1]) == (-3.0, -2.0)


def test_bracket_takes_the_last_zero_when_decisions_chatter():
    assert offset.bracket(LEVELS, [0, 0, 1, 1, 0, 0, 1]) == (2.0, 3.0)


def test_unbracketed_sweep_gives_none():
    assert offset.bracket(LEVELS, [1] * 7) is None
    assert offset.bracket(LEVELS, [0] * 7) is None
    assert offset.bracket(LEVELS, [1] + [0] * 5 + [1]) is None


def test_residual_is_the_larger_end_of_the_bracket():
    assert offset.residual_mv(1.5, 2.0) == 2.0
    assert offset.residual_mv(-1.0, -0.5) == 1.0
    assert offset.residual_mv(-0.5, 0.0) == 0.5


def test_untrimmed_moves_back_by_the_code_distance():
    # A higher code lowers the threshold: at code 13 the threshold is +1.75 mV, so at 32 it is 19 steps lower.
    assert offset.untrimmed_mv(13, 1.5, 2.0) == pytest.approx(abs(1.75 - 19 * 1.5))
    assert offset.untrimmed_mv(45, -0.5, 0.0) == pytest.approx(13 * 1.5 - 0.25)
    assert offset.untrimmed_mv(32, 0.0, 0.5) == pytest.approx(0.25)


def test_figures_from_a_log():
    codes = dict(MID, ep=13, om=40)
    flips = dict(AT_ZERO, ep=6, om=2)  # ep in (2, 3], om in (-2, -1]
    rows, worst = offset.figures(offset.values(log(codes, flips)))
    assert rows["ep"]["residual_mv"] == 3.0
    assert rows["om"]["residual_mv"] == 2.0
    assert rows["em"]["residual_mv"] == 1.0
    assert worst["trimmed_mv"] == 3.0
    assert worst["untrimmed_mv"] == pytest.approx(abs(2.5 + (13 - 32) * 1.5))


def test_levels_scaled_by_the_measured_gain():
    # The deck prints each level as its drive times the measured share, so the levels are not round.
    scaled = [round(level * 1.0123, 6) for level in LEVELS]
    text = log(MID, dict(AT_ZERO, op=5))
    for level, value in zip(LEVELS, scaled):
        text = text.replace(f"_mv = {level:g}\n", f"_mv = {value:g}\n")
    rows, worst = offset.figures(offset.values(text))
    assert rows["op"]["residual_mv"] == pytest.approx(2 * 1.0123, abs=1e-6)
    assert rows["ep"]["residual_mv"] == pytest.approx(1 * 1.0123, abs=1e-6)
    assert worst["trimmed_mv"] == pytest.approx(2 * 1.0123, abs=1e-6)


def test_fallback_search_replaces_the_sweep():
    codes = dict(MID, err=63)
    flips = dict(AT_ZERO, err=7)  # err never decides 1 in the sweep
    rows, worst = offset.figures(offset.values(log(codes, flips, {"err": (13.5, 14.0)})))
    assert rows["err"]["residual_mv"] == 14.0
    assert worst["trimmed_mv"] == 14.0


# WORST OF FIVE, IN BOTH ORDERS

@pytest.mark.parametrize("first, second", [("ep", "err"), ("err", "ep")])
def test_worst_slicer_is_found_in_either_place(first, second):
    flips = dict(AT_ZERO, **{first: 6, second: 5})  # first in (2, 3], second in (1, 2]
    _, worst = offset.figures(offset.values(log(MID, flips)))
    assert worst["trimmed_mv"] == 3.0
    codes = dict(MID, **{first: 20, second: 50})
    _, worst = offset.figures(offset.values(log(codes, AT_ZERO)))
    assert worst["untrimmed_mv"] == pytest.approx(18 * 1.5 + 0.5)
    codes = dict(MID, **{first: 50, second: 20})
    _, worst = offset.figures(offset.values(log(codes, AT_ZERO)))
    assert worst["untrimmed_mv"] == pytest.approx(18 * 1.5 + 0.5)


# MISSING OR GARBLED INPUT

def test_missing_final_code_fails():
    text = log(MID, AT_ZERO).replace("final_om_code = 32\n", "")
    with pytest.raises(offset.OffsetError, match="final_om_code"):
        offset.figures(offset.values(text))


def test_missing_sweep_decision_fails():
    text = log(MID, AT_ZERO).replace("sweep2_err = 0\n", "")
    with pytest.raises(offset.OffsetError, match="sweep2_err"):
        offset.figures(offset.values(text))


def test_unbracketed_slicer_without_fallback_fails():
    with pytest.raises(offset.OffsetError, match="not bracketed"):
        offset.figures(offset.values(log(MID, dict(AT_ZERO, op=0))))


def test_garbled_values_fail():
    with pytest.raises(offset.OffsetError, match="not a number"):
        offset.values("final_ep_code = 3x2\n")
    with pytest.raises(offset.OffsetError, match="not finite"):
        offset.values("sweep2_mv = nan\n")
    with pytest.raises(offset.OffsetError, match="printed twice"):
        offset.values("final_ep_code = 32\nfinal_ep_code = 31\n")
    with pytest.raises(offset.OffsetError, match="not a decision"):
        offset.figures(offset.values(log(MID, AT_ZERO).replace("sweep2_ep = 0", "sweep2_ep = 0.5")))


def test_empty_value_fails():
    # An ngspice error in the gain's expression leaves 'sweep_gain =' with nothing after it.
    text = log(MID, AT_ZERO).replace("sweep_gain = 0.0329", "sweep_gain =")
    with pytest.raises(offset.OffsetError, match="sweep_gain"):
        offset.values(text)


def test_missing_or_implausible_gain_fails():
    text = log(MID, AT_ZERO)
    with pytest.raises(offset.OffsetError, match="sweep_gain"):
        offset.figures(offset.values(text.replace("sweep_gain = 0.0329\n", "")))
    for gain in ("-0.0329", "0.00329", "0.329"):
        with pytest.raises(offset.OffsetError, match="outside"):
            offset.figures(offset.values(text.replace("sweep_gain = 0.0329", f"sweep_gain = {gain}")))


def test_sweep_with_a_level_missing_fails():
    lines = [line for line in log(MID, AT_ZERO).splitlines() if not line.startswith("sweep4_")]
    with pytest.raises(offset.OffsetError, match="numbered"):
        offset.figures(offset.values("\n".join(lines)))


def test_levels_that_do_not_rise_fail():
    text = log(MID, AT_ZERO).replace("sweep6_mv = 3", "sweep6_mv = 2")
    with pytest.raises(offset.OffsetError, match="do not rise"):
        offset.figures(offset.values(text))


def test_code_outside_six_bits_fails():
    with pytest.raises(offset.OffsetError, match="6-bit"):
        offset.figures(offset.values(log(dict(MID, ep=64), AT_ZERO)))


def test_missing_log_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="missing"):
        offset.main(tmp_path)


def test_empty_or_cut_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    with pytest.raises(offset.OffsetError):
        offset.main(tmp_path)
    text = log(MID, AT_ZERO)
    (tmp_path / "run.log").write_text(text[:text.index("sweep4_mv")])
    with pytest.raises(offset.OffsetError, match="sweep"):
        offset.main(tmp_path)


# SEARCH THROUGH THE LANE PATH

path_spec = importlib.util.spec_from_file_location("offset_path", ROOT / "benches/blocks/offset_path.py")
offset_path = importlib.util.module_from_spec(path_spec)
path_spec.loader.exec_module(offset_path)


def planted(flip_codes, count=4):
    """A word of ones from each slicer's flip code upwards, as a slicer whose threshold falls with the code."""
    return lambda tried: {slicer: count * int(code >= flip_codes[slicer]) for slicer, code in tried.items()}


def test_ones_counts_a_word():
    assert offset_path.ones([1, 1, 1, 0]) == 3
    assert offset_path.ones([0, 0, 0, 0]) == 0


def test_garbled_word_fails():
    with pytest.raises(ValueError):
        offset_path.ones([1, 0, 1])
    with pytest.raises(ValueError):
        offset_path.ones([1, 0, 2, 0])


def test_search_keeps_the_last_code_tried_on_a_tie():
    flips = {"ep": 20, "op": 45, "err": 33}
    codes, steps = offset_path.search(planted(flips), list(flips))
    # The sixth step tries an odd code; both it and its neighbour give a whole word, so it stays.
    assert codes == {"ep": 19, "op": 45, "err": 33}
    assert [tried["ep"] for tried, _ in steps] == [32, 16, 24, 20, 18, 19, 20]
    assert [tried["op"] for tried, _ in steps] == [32, 48, 40, 44, 46, 45, 44]
    assert all(offset_path.bracketed(codes[slicer], steps, slicer) for slicer in flips)


def test_neighbour_nearer_half_is_kept():
    def measure(tried):
        # ep flips at 20, and code 20 itself gives two ones of four, exactly half.
        code = tried["ep"]
        return {"ep": 4 if code > 20 else 2 if code == 20 else 0}
    codes, steps = offset_path.search(measure, ["ep"])
    assert [tried["ep"] for tried, _ in steps] == [32, 16, 24, 20, 22, 21, 20]
    assert codes == {"ep": 20}


def test_two_ones_of_four_leave_the_bit_set():
    codes, steps = offset_path.search(lambda tried: {"ep": 2}, ["ep"])
    assert [tried["ep"] for tried, _ in steps][:6] == [32, 48, 56, 60, 62, 63]
    assert codes == {"ep": 63}


@pytest.mark.parametrize("flips", [{"ep": 9, "om": 58}, {"ep": 58, "om": 9}])
def test_search_keeps_slicers_apart_in_either_order(flips):
    codes, _ = offset_path.search(planted(flips), list(flips))
    assert codes == {slicer: flip - 1 + flip % 2 for slicer, flip in flips.items()}


def test_search_with_no_response_is_not_bracketed():
    # A slicer that never answers (no ones) runs to code 63, and one that always does to code 0 or 1.
    codes, steps = offset_path.search(lambda tried: {"ep": 0, "em": 4}, ["ep", "em"])
    assert codes == {"ep": 63, "em": 1}
    assert not offset_path.bracketed(codes["ep"], steps, "ep")
    assert not offset_path.bracketed(codes["em"], steps, "em")


def test_search_refuses_a_count_that_is_not_a_count():
    with pytest.raises(ValueError):
        offset_path.search(lambda tried: {"ep": 0.5}, ["ep"])
    with pytest.raises(ValueError):
        offset_path.search(lambda tried: {"ep": 5}, ["ep"])


def lane_words(rows, first=12.4e-9, stop=30.5e-9, step=10e-12):
    """A 200 MHz clock from first, and four data lines per path that change at each of its rising edges."""
    word = 5e-9
    time = np.arange(0, stop, step)
    index = np.floor((time - first) / word).astype(int)
    waves = {"v(clk200)": np.where((time >= first) & ((time - first) % word < word / 2), 1.8, 0.0)}
    for path in "eox":
        for bit in range(4):
            level = [rows[min(max(i, 0), len(rows) - 1)][bit] if i >= 0 else 0 for i in index]
            waves[f"v(q{path}{bit})"] = 1.8 * np.asarray(level, dtype=float)
    return time, waves


def test_last_word_is_read_after_the_fourth_edge():
    rows = [[0, 1, 0, 1], [1, 1, 1, 1], [0, 0, 1, 1], [1, 0, 0, 0]]
    time, waves = lane_words(rows)
    assert offset_path.last_word(time, waves, "e").tolist() == [1, 0, 0, 0]


def test_a_run_too_short_for_a_settled_word_fails():
    time, waves = lane_words([[1, 1, 1, 1]] * 4, stop=24.5e-9)
    with pytest.raises(offset_path.SimulationError):
        offset_path.last_word(time, waves, "o")
