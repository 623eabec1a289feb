import numpy as np
import pytest

from model.plant import (LANES, SLICERS, TERMINATION_ON_ERROR_V, BytePlant, position_fields, trim_expected)
from tests.logic import run_logic

QUIET = {"cal": 0, "term_en_b": 0, "cal_force": 0, "coarse": 0, "fine_even": 0, "fine_odd": 0, "vref": [32] * LANES,
         "trim": [[32] * 5 for _ in range(LANES)], "h1": [0] * LANES, "err_code": [0] * LANES, "amp": [0] * LANES,
         "pole": [0] * LANES}


def case(level_v=0.1, ohm=None, taps=40, tau_s=1e-12):
    """A stated model with a flat tail table, a constant slicer input, a termination falling from 80 to 30 ohm and
    threshold DACs that settle within a picosecond unless tau_s says otherwise."""
    ohm = list(np.linspace(80.0, 30.0, 64)) if ohm is None else ohm
    sample = int(round(level_v / 1e-4))
    return {"plant": {
        "termination_ohm": ohm, "h1_step_v": 2.4e-3, "err_step_v": 4e-3,
        "tail_v": {str(pole): [0.0] * taps for pole in range(16)}, "shift": 0, "marker": 0xF50C,
        "sample_step_v": 1e-4, "threshold_tau_s": {name: {"up": tau_s, "down": tau_s} for name in ("h1", "err")},
        "samples": [{"coarse": 0, "fine_even": 0, "fine_odd": 0, "vref": 32, "ones": [sample, sample]}]}}


def ones_fraction(plant, codes, steps=64):
    """Fraction of ones in each lane's even, odd and error words."""
    counts = np.zeros((3, LANES))
    for _ in range(steps + plant.latency + 1):
        words = plant.step(codes)
    for _ in range(steps):
        words = plant.step(codes)
        counts += [[bin(word).count("1") for word in group] for group in words]
    return counts / (4 * steps)


def with_codes(**changes):
    codes = {key: (list(value) if isinstance(value, list) else value) for key, value in QUIET.items()}
    codes["trim"] = [list(row) for row in QUIET["trim"]]
    codes.update(changes)
    return codes


# ZQ COMPARATOR

def test_zq_comparator_switches_where_the_replica_passes_the_resistor():
    plant = BytePlant(case(), [0] * LANES)
    ohm = np.linspace(80.0, 30.0, 64)
    first = int(np.argmax(4 * ohm < 200.0))
    assert plant.zq_cmp(first - 1) == 0 and plant.zq_cmp(first) == 1
    assert 4 * ohm[first - 1] >= 200.0 > 4 * ohm[first]


@pytest.mark.parametrize("zq_ohm, answer", [(100.0, 0), (400.0, 1)])
def test_zq_out_of_range_resistor_gives_one_answer_at_every_code(zq_ohm, answer):
    plant = BytePlant(case(), [0] * LANES, zq_ohm=zq_ohm)
    assert {plant.zq_cmp(code) for code in range(64)} == {answer}


def test_zq_code_outside_the_table_fails():
    with pytest.raises(ValueError):
        BytePlant(case(), [0] * LANES).zq_cmp(64)


# SLICERS DURING OFFSET CALIBRATION

def test_trim_cancels_a_planted_offset_of_either_sign():
    assert trim_expected(30e-3) == pytest.approx(12.0)
    assert trim_expected(-30e-3) == pytest.approx(52.0)


def test_forced_slicer_follows_its_own_offset_and_trim():
    offsets = [{"ep": 30e-3, "em": -30e-3, "op": -30e-3, "om": 30e-3} for _ in range(LANES)]
    plant = BytePlant(case(), [0] * LANES, offsets, noise_v=1e-3)
    trims = [[32] * 5 for _ in range(LANES)]
    assert ones_fraction(plant, with_codes(cal=1, term_en_b=1, cal_force=1, trim=trims))[0].min() > 0.99
    assert ones_fraction(plant, with_codes(cal=1, term_en_b=1, cal_force=2, trim=trims))[0].max() < 0.01
    assert ones_fraction(plant, with_codes(cal=1, term_en_b=1, cal_force=4, trim=trims))[1].max() < 0.01
    assert ones_fraction(plant, with_codes(cal=1, term_en_b=1, cal_force=8, trim=trims))[1].min() > 0.99

    # A trim two steps past the cancelling code flips the decision, one at the cancelling code splits it.
    low = [[10, 32, 32, 32, 32] for _ in range(LANES)]
    high = [[14, 32, 32, 32, 32] for _ in range(LANES)]
    middle = [[12, 32, 32, 32, 32] for _ in range(LANES)]
    assert ones_fraction(plant, with_codes(cal=1, term_en_b=1, cal_force=1, trim=low))[0].max() < 0.05
    assert ones_fraction(plant, with_codes(cal=1, term_en_b=1, cal_force=1, trim=high))[0].min() > 0.95
    split = ones_fraction(plant, with_codes(cal=1, term_en_b=1, cal_force=1, trim=middle), steps=256)[0]
    assert np.all((split > 0.3) & (split < 0.7))


def test_termination_left_on_during_calibration_shifts_every_slicer():
    plant = BytePlant(case(), [0] * LANES, noise_v=1e-3)
    step = TERMINATION_ON_ERROR_V / 1.5e-3
    cancel = [[int(round(32 - step))] + [32] * 4 for _ in range(LANES)]
    off = ones_fraction(plant, with_codes(cal=1, term_en_b=1, cal_force=1, trim=cancel))[0]
    on = ones_fraction(plant, with_codes(cal=1, term_en_b=0, cal_force=1, trim=cancel), steps=256)[0]
    assert off.max() < 0.01 and np.all((on > 0.2) & (on < 0.8))


def test_error_slicer_compares_with_its_code():
    plant = BytePlant(case(level_v=0.1), [0] * LANES, noise_v=1e-3)
    below = ones_fraction(plant, with_codes(err_code=[20] * LANES))[2]
    above = ones_fraction(plant, with_codes(err_code=[30] * LANES))[2]
    assert below.min() > 0.99 and above.max() < 0.01


# TAIL IN MISSION

def tail_plant(tap, volts):
    """A plant whose tail has one tap, d(b-2-tap), at full amplitude, and a constant slicer input of 100 mV."""
    stated = case(level_v=0.1)
    stated["plant"]["tail_v"]["0"][tap] = volts
    return BytePlant(stated, [0] * LANES, noise_v=1e-3)


def bits_of(plant, codes, steps=2):
    """Local bits of lane 0, in time order, from the words of the next steps."""
    found = []
    for _ in range(steps):
        even, odd, _ = plant.decide(codes)
        found += [(even[0] if bit % 2 == 0 else odd[0]) >> bit // 2 & 1 for bit in range(8)]
    return found


def test_tail_of_a_decision_two_bits_back():
    # 100 mV less 150 mV while d(b-2) is 1, more when it is 0: the bits run 0 0 1 1 from an idle line of ones.
    codes = with_codes(amp=[63] * LANES, pole=[0] * LANES)
    assert bits_of(tail_plant(0, 0.15), codes) == [0, 0, 1, 1] * 4
    assert bits_of(tail_plant(0, -0.15), codes) == [1] * 16


def test_tail_tap_further_back_and_amplitude_by_lane():
    # d(b-3) gives a period of six bits. Lane 1 at amplitude 0 has no tail at all.
    codes = with_codes(amp=[63, 0] + [63] * (LANES - 2), pole=[0] * LANES)
    plant = tail_plant(1, 0.15)
    assert bits_of(plant, codes, steps=3) == ([0, 0, 0, 1, 1, 1] * 4)[:24]
    assert plant.decide(codes)[0][1] == 15


def test_plant_notes_a_misused_slice():
    plant = BytePlant(case(), [0] * LANES)
    plant.step(with_codes(term_en_b=1))
    plant.step(with_codes(cal=1, term_en_b=1, cal_force=3))
    assert len(plant.violations) == 2


# START POSITIONS

def test_every_start_position_is_a_different_bit_offset():
    plant = BytePlant(case(), list(range(8)))
    other = BytePlant(case(), list(range(8, 16)))
    offsets = {int(base) % 16 for base in np.concatenate([plant.base, other.base])}
    assert offsets == set(range(16))
    assert list(plant.odd_first) == [0] * 8 and list(other.odd_first) == [1] * 8


@pytest.mark.parametrize("position", [-1, 16])
def test_start_position_outside_the_range_fails(position):
    with pytest.raises(ValueError):
        position_fields(position)


# GARBLED MODELS

def test_missing_samples_fail():
    plant = BytePlant(case(), [0] * LANES)
    plant.pattern = "prbs15"
    with pytest.raises(ValueError):
        plant.step(QUIET)


def test_short_tail_table_fails():
    with pytest.raises(ValueError):
        BytePlant(case(taps=11), [0] * LANES)


def test_unknown_slicer_fails():
    with pytest.raises(ValueError):
        BytePlant(case(), [0] * LANES, [{"eq": 1e-3}] + [{}] * (LANES - 1))
    assert SLICERS == ("ep", "em", "op", "om", "err")


# RESULTS OF THE BENCH

def test_results_count_failed_skipped_and_missing_cases(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                       '<testcase name="c"><skipped/></testcase></testsuite></testsuites>')
    passed = run_logic.read_results(results)
    assert passed == {"a": True, "b": False, "c": False}
    assert run_logic.count_failures(passed, ["a", "b", "c", "d"]) == 3
    with pytest.raises(RuntimeError):
        run_logic.count_failures(passed, ["a", "b"])


def test_garbled_or_missing_results_fail(tmp_path):
    garbled = tmp_path / "results.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(RuntimeError):
        run_logic.read_results(garbled)
    with pytest.raises(RuntimeError):
        run_logic.read_results(tmp_path / "none.xml")


def test_reset_figures_need_both_lines():
    assert run_logic.reset_figures("reset_checks = 88\nreset_unknown_outputs = 2\n") == \
        {"reset_checks": 88, "reset_unknown_outputs": 2}
    with pytest.raises(RuntimeError):
        run_logic.reset_figures("reset_checks = 88\n")
    with pytest.raises(RuntimeError):
        run_logic.reset_figures("reset_checks = 0\nreset_unknown_outputs = 0\n")


# VERILATOR BUILD

def test_build_sets_every_compiler_flag_and_one_job(tmp_path):
    verilate, compile_model = run_logic.verilator_commands(tmp_path / "sim")
    assert verilate[0] == "verilator" and "--top-module" in verilate and "tb_byte" in verilate
    assert verilate[-1].endswith("tests/logic/tb_byte.sv")
    assert compile_model[:3] == ["make", "-j", "1"]
    flags = dict(item.split("=", 1) for item in compile_model if "=" in item)
    assert {"OPT", "OPT_FAST", "OPT_SLOW", "OPT_GLOBAL", "CFLAGS", "CXXFLAGS"} <= set(flags)
    assert not any("march" in item or "native" in item for item in verilate + compile_model)


def test_a_failed_or_empty_build_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_logic, "verilator_commands", lambda build: [["true"], ["false"]])
    with pytest.raises(RuntimeError, match="failed in false"):
        run_logic.verilator_build(tmp_path)
    monkeypatch.setattr(run_logic, "verilator_commands", lambda build: [["true"]])
    with pytest.raises(RuntimeError, match="left no model"):
        run_logic.verilator_build(tmp_path)
    assert "$ true" in (tmp_path / "build.log").read_text()


def test_a_build_past_its_time_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_logic, "verilator_commands", lambda build: [["sleep", "5"]])
    monkeypatch.setattr(run_logic, "BUILD_MINUTES", 0.01)
    with pytest.raises(RuntimeError, match="ran past"):
        run_logic.verilator_build(tmp_path)


def test_a_missing_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        run_logic.verilator_build(tmp_path)


# THRESHOLD SETTLING

def error_ones_after_step(tau_s, steps=12):
    """Fraction of ones in lane 0's error word in each step after the error code falls from 60 to 40 with the
    slicer input at 200 mV, so the samples read one while the threshold is above 200 mV."""
    plant = BytePlant(case(level_v=0.2, tau_s=tau_s), [0] * LANES, noise_v=1e-4, latency=0)
    high, low = with_codes(err_code=[60] * LANES), with_codes(err_code=[40] * LANES)
    for _ in range(4):
        plant.step(high)
    return [bin(plant.step(low)[2][0]).count("1") / 4 for _ in range(steps)]


def test_error_threshold_crosses_the_input_after_its_time_constant():
    # From 240 mV to 160 mV the threshold reaches the 200 mV input after ln 2 = 0.69 time constants.
    assert error_ones_after_step(1e-12) == [1.0] * 12
    slow = error_ones_after_step(20e-9)
    crossed = next(index for index, value in enumerate(slow) if value == 1.0)
    assert 2 <= crossed <= 3 and slow[0] == 0.0       # 13.9 ns, the third 5 ns step


def test_error_threshold_takes_each_direction_own_time_constant():
    stated = case(level_v=0.2)
    stated["plant"]["threshold_tau_s"]["err"] = {"up": 2e-9, "down": 30e-9}
    plant = BytePlant(stated, [0] * LANES)
    targets = {"err": np.full(LANES, 0.24), "h1": np.zeros(LANES)}
    plant.thresholds(targets)
    falling = plant.thresholds(dict(targets, err=np.full(LANES, 0.16)))["err"][0]
    plant.dacs["err"].level = np.full(LANES, 0.16)
    rising = plant.thresholds(dict(targets, err=np.full(LANES, 0.24)))["err"][0]
    settled = dict(targets, err=np.full(LANES, 0.24))
    for _ in range(100):
        levels = plant.thresholds(settled)
    assert plant.thresholds(settled) is levels and levels["err"][3] == [0.24] * 8
    times = (np.arange(8) + 1) * 625e-12
    assert falling == pytest.approx(0.16 + 0.08 * np.exp(-times / 30e-9))
    assert rising == pytest.approx(0.24 - 0.08 * np.exp(-times / 2e-9))


def test_case_without_threshold_settling_fails():
    stated = case()
    del stated["plant"]["threshold_tau_s"]
    with pytest.raises(ValueError, match="threshold_tau_s"):
        BytePlant(stated, [0] * LANES)
