import importlib.util
from pathlib import Path

import numpy as np
import pytest

SOURCE = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "termination.py"
spec = importlib.util.spec_from_file_location("termination_bench", SOURCE)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

BenchError = bench.BenchError
VDD = 1.8


# ZQ SEARCH
def pin_volts(ohm, vddq=VDD):
    return vddq * 200 / (200 + ohm)


def search_values(trip, vddq=VDD, stronger=lambda code, trip: code > trip):
    """What the ZQ deck prints for a replica whose resistance falls by 3 ohm a code and crosses 200 ohm just
    above code `trip`, with the logic's search and bracket run on it."""
    def ohm(code):
        return 200.5 - 3.0 * (code - trip)

    values = {"zq_vdd_v": VDD, "zq_vddq_v": vddq}
    code, run = 0, 0
    trials = []
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        high = stronger(trial, trip)
        trials.append((trial, high))
        if not high:
            code = trial
    trials.append((code, stronger(code, trip)))
    if code < 63:
        trials.append((code + 1, stronger(code + 1, trip)))
    for run, (trial, high) in enumerate(trials):
        values[f"zq_code_run{run}"] = float(trial)
        values[f"zq_cmp_v_run{run}"] = VDD if high else 1e-6
        values[f"zq_pin_v_run{run}"] = pin_volts(ohm(trial), vddq)
    values["zq_code"] = float(code)
    return values


def test_search_finds_the_last_code_weaker_than_the_resistor():
    code, replica, above = bench.check_search(search_values(28))
    assert code == 28
    assert replica == pytest.approx(200.5, abs=1e-9)
    assert above == pytest.approx(197.5, abs=1e-9)


def test_search_at_both_ends_of_the_range():
    assert bench.check_search(search_values(0))[0] == 0
    assert bench.check_search(search_values(62))[0] == 62


def test_replica_resistance_from_the_pin():
    assert bench.replica_ohm(0.9, 1.8) == pytest.approx(200)
    assert bench.replica_ohm(1.2, 1.8) == pytest.approx(100)
    with pytest.raises(BenchError):
        bench.replica_ohm(1.9, 1.8)


def test_search_with_inverted_comparator_fails():
    with pytest.raises(BenchError, match="bracket"):
        bench.check_search(search_values(28, stronger=lambda code, trip: code <= trip))


def test_code_63_is_out_of_range():
    with pytest.raises(BenchError, match="out of range"):
        bench.check_search(search_values(70))


def test_resistor_below_the_range_fails_the_bracket():
    with pytest.raises(BenchError, match="bracket"):
        bench.check_search(search_values(-5))


def test_bracket_that_disagrees_with_the_search_fails():
    values = search_values(28)
    values["zq_cmp_v_run6"] = VDD
    with pytest.raises(BenchError, match="bracket failed: cmp is 1"):
        bench.check_search(values)
    values = search_values(28)
    values["zq_cmp_v_run7"] = 0.0
    with pytest.raises(BenchError, match="bracket failed: cmp is 0"):
        bench.check_search(values)


def test_search_run_otherwise_than_the_logic_fails():
    values = search_values(28)
    values["zq_code_run2"] = 20.0
    with pytest.raises(BenchError, match="step 2"):
        bench.check_search(values)
    values = search_values(28)
    values["zq_code"] = 29.0
    with pytest.raises(BenchError, match="reports code 29"):
        bench.check_search(values)


def test_missing_or_garbled_search_fails():
    values = search_values(28)
    del values["zq_cmp_v_run3"]
    with pytest.raises(BenchError, match="not run"):
        bench.check_search(values)
    values = search_values(28)
    del values["zq_code"]
    with pytest.raises(BenchError, match="zq_code"):
        bench.check_search(values)
    values = search_values(28)
    values["zq_cmp_v_run1"] = 0.9
    with pytest.raises(BenchError, match="no logic level"):
        bench.check_search(values)


# COMPARATOR TRIP POINT
def test_trip_point_lies_between_the_closest_decisions():
    steps = [(-0.01, 0), (0.01, 1), (0.0, 1), (-0.005, 0), (-0.0025, 1)]
    assert bench.trip_point(steps) == pytest.approx(-0.00375)
    assert bench.trip_point(list(reversed(steps))) == pytest.approx(-0.00375)


def test_trip_point_with_swapped_or_one_sided_decisions_fails():
    with pytest.raises(BenchError):
        bench.trip_point([(-0.01, 1), (0.01, 0)])
    with pytest.raises(BenchError):
        bench.trip_point([(-0.01, 0), (0.01, 0)])


# PAD RESISTANCE
def linear_sweep(ohm, shunt, vddq=VDD, points=120):
    volts = np.linspace(0.4 * vddq, vddq + 0.05, points)
    return volts, (vddq - volts) / ohm - volts / shunt


def test_linear_pad_is_termination_in_parallel_with_its_load():
    volts, amps = linear_sweep(50.0, 10e3)
    open_level, levels, ohm = bench.pad_resistance(volts, amps, VDD)
    assert open_level == pytest.approx(VDD * 10e3 / (10e3 + 50), abs=1e-9)
    assert levels[0] == pytest.approx(0.49 * VDD)
    assert np.allclose(ohm, 50 * 10e3 / 10050, rtol=1e-6)

    volts, amps = linear_sweep(100.0, 1e9)
    assert np.allclose(bench.pad_resistance(volts, amps, VDD)[2], 100, rtol=1e-6)


def test_sweep_order_does_not_matter():
    volts, amps = linear_sweep(47.0, 5e3)
    forward = bench.pad_resistance(volts, amps, VDD)[2]
    backward = bench.pad_resistance(volts[::-1], amps[::-1], VDD)[2]
    assert np.allclose(forward, backward)


def nonlinear_sweep(low_ohm, high_ohm):
    """A termination whose chord resistance to VDDQ runs linearly in pad voltage from low_ohm at 0.49 VDDQ to
    high_ohm at VDDQ."""
    volts = np.linspace(0.4 * VDD, VDD + 0.05, 400)
    share = (volts / VDD - 0.49) / 0.51
    return volts, (VDD - volts) / (low_ohm + share * (high_ohm - low_ohm))


@pytest.mark.parametrize("low_ohm, high_ohm", [(50.0, 46.0), (46.0, 50.0), (53.0, 49.0), (49.0, 53.0)])
def test_worst_level_is_found_at_either_end(low_ohm, high_ohm):
    open_level, levels, ohm = bench.pad_resistance(*nonlinear_sweep(low_ohm, high_ohm), VDD)
    assert open_level == pytest.approx(VDD, abs=1e-6)
    assert ohm[0] == pytest.approx(low_ohm, rel=1e-3)
    assert ohm[-1] == pytest.approx(high_ohm, rel=2e-3)
    expected = low_ohm if abs(low_ohm - 50) > abs(high_ohm - 50) else high_ohm
    assert bench.worst_resistance(ohm) == pytest.approx(expected, rel=2e-3)


def test_worst_resistance_takes_the_largest_deviation_in_both_orders():
    assert bench.worst_resistance([49.0, 53.0]) == 53.0
    assert bench.worst_resistance([53.0, 49.0]) == 53.0
    assert bench.worst_resistance([47.0, 52.0]) == 47.0
    assert bench.worst_resistance([52.0, 47.0]) == 47.0


def test_garbled_or_short_sweeps_fail():
    volts, amps = linear_sweep(50.0, 10e3)
    with pytest.raises(BenchError):
        bench.pad_resistance([], [], VDD)
    garbled = amps.copy()
    garbled[10] = np.nan
    with pytest.raises(BenchError):
        bench.pad_resistance(volts, garbled, VDD)
    with pytest.raises(BenchError, match="span"):
        bench.pad_resistance(volts[volts < 1.5], amps[volts < 1.5], VDD)
    with pytest.raises(BenchError, match="span"):
        bench.pad_resistance(volts[volts > 0.9], amps[volts > 0.9], VDD)
    with pytest.raises(BenchError, match="fall"):
        bench.pad_resistance(volts, -amps, VDD)


def test_termination_chord_from_its_supply_current():
    volts = np.linspace(0.5, 1.8, 27)
    supply = (1.8 - volts) / 50
    assert bench.termination_ohm(volts, supply, 1.8, 0.9) == pytest.approx(50)
    assert bench.termination_ohm(volts[::-1], supply[::-1], 1.8, 0.9) == pytest.approx(50)


# RETURN LOSS
FREQUENCY = np.logspace(7, 9, 81)


def parallel_rc(ohm, farad, frequency=FREQUENCY):
    return ohm / (1 + 2j * np.pi * frequency * ohm * farad)


def test_return_loss_of_a_plain_resistor():
    assert bench.return_loss_db(FREQUENCY, np.full(FREQUENCY.size, 75.0 + 0j)) == pytest.approx(
        20 * np.log10(0.2), abs=1e-9)
    assert bench.return_loss_db(FREQUENCY, np.full(FREQUENCY.size, 25.0 + 0j)) == pytest.approx(
        20 * np.log10(1 / 3), abs=1e-9)


def test_return_loss_is_taken_at_the_band_edge_not_beyond():
    impedance = parallel_rc(50.0, 430e-15)
    z = parallel_rc(50.0, 430e-15, np.array([800e6]))[0]
    expected = 20 * np.log10(abs((z - 50) / (z + 50)))
    assert bench.return_loss_db(FREQUENCY, impedance) == pytest.approx(expected, abs=0.05)
    assert expected > bench.return_loss_db(FREQUENCY, parallel_rc(50.0, 215e-15)) + 5


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_return_loss_in_band_in_both_orders(reverse):
    # A mismatch that peaks at one end of the band and fades to nothing at the other.
    shape = np.clip((np.log10(FREQUENCY) - 7) / (np.log10(800e6) - 7), 0, 1)
    if reverse:
        shape = 1 - shape
    impedance = 50 + 20 * shape + 0j
    assert bench.return_loss_db(FREQUENCY, impedance) == pytest.approx(20 * np.log10(20 / 120), abs=0.02)


def test_garbled_ac_fails():
    with pytest.raises(BenchError, match="band"):
        bench.return_loss_db(FREQUENCY[FREQUENCY < 5e8], np.full((FREQUENCY < 5e8).sum(), 60.0 + 0j))
    bad = np.full(FREQUENCY.size, 60.0 + 0j)
    bad[3] = np.nan
    with pytest.raises(BenchError):
        bench.return_loss_db(FREQUENCY, bad)
    with pytest.raises(BenchError, match="rise"):
        bench.return_loss_db(FREQUENCY[::-1], np.full(FREQUENCY.size, 60.0 + 0j))


# DATA FILES
def test_pad_impedance_from_a_written_table(tmp_path):
    path = tmp_path / "ac.txt"
    # 1 V at the pad and 20 mA out of the port: 50 ohm.
    rows = [f"{f:.6e} 1.0 0.0 -0.02 0.0" for f in (1e7, 1e8, 1e9)]
    path.write_text("frequency v(pad) v(pad) i(vport) i(vport)\n" + "\n".join(rows) + "\n")
    frequency, impedance = bench.pad_impedance(path)
    assert np.allclose(frequency, [1e7, 1e8, 1e9])
    assert np.allclose(impedance, 50)


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(BenchError):
        bench.pad_impedance(tmp_path / "none.txt")
    path = tmp_path / "short.txt"
    path.write_text("frequency v(pad) i(vport)\n1e7 1.0 -0.02\n1e8 1.0 -0.02\n")
    with pytest.raises(BenchError, match="columns"):
        bench.pad_impedance(path)
    path.write_text("frequency v(pad) v(pad) i(vport) i(vport)\n1e7 1.0 0.0 abc 0.0\n")
    with pytest.raises(BenchError):
        bench.pad_impedance(path)


def test_logic_levels():
    assert bench.logic_level(1.75, 1.8) == 1
    assert bench.logic_level(0.01, 1.8) == 0
    with pytest.raises(BenchError):
        bench.logic_level(0.9, 1.8)
