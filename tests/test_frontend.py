import numpy as np
import pytest

from model import ngspice
from model.blocks import frontend

VDDQ = 1.8


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frontend")
    return frontend.characterise(ngspice.standalone(folder, "tt_025C_1v80"))


def test_termination_covers_its_range(tables):
    ohm = np.array(tables["termination_ohm"])
    assert len(ohm) == 64
    assert np.all(np.diff(ohm) < 0)
    assert ohm[0] > 72 and ohm[-1] < 38


def test_termination_code_is_within_one_percent(tables):
    code = tables["termination_code"]
    assert tables["termination_ohm"][code] == pytest.approx(50, rel=0.01)


def test_vref_spans_its_pad_range(tables):
    vref = np.array(tables["vref_v"])
    pad = vref / tables["attenuation"] / VDDQ
    assert np.all(np.diff(vref) > 0)
    assert pad[0] == pytest.approx(0.60, abs=0.004)
    assert pad[-1] == pytest.approx(0.85, abs=0.004)
    assert np.max(np.diff(pad)) < 0.006


def test_attenuation(tables):
    assert tables["attenuation"] == pytest.approx(0.30, abs=0.01)


def test_threshold_steps(tables):
    assert tables["thr_step_v"]["h1"] == pytest.approx(2.4e-3, rel=0.02)
    assert tables["thr_step_v"]["err"] == pytest.approx(4e-3, rel=0.02)
    assert abs(tables["thr_offset_v"]["h1"]) < 0.5 * 2.4e-3
    assert abs(tables["thr_offset_v"]["err"]) < 0.5 * 4e-3


# THRESHOLD SETTLING

def exponential_steps(tau_up, tau_down, start=0.10, target=0.19, dt=0.1e-9):
    time = np.arange(0, frontend.SETTLING_AT_S + 60e-9, dt)
    after = np.clip(time - frontend.SETTLING_AT_S, 0, None)
    up = target + (start - target) * np.exp(-after / tau_up)
    down = start + (target - start) * np.exp(-after / tau_down)
    return time, {"up": up, "down": down}


@pytest.mark.parametrize("tau_up, tau_down", [(4e-9, 9e-9), (9e-9, 4e-9)])
def test_settling_reads_each_direction_of_first_order_steps(tau_up, tau_down):
    time, steps = exponential_steps(tau_up, tau_down)
    found = frontend.settling_from(time, steps, "err")
    assert found["up"] == pytest.approx(tau_up, abs=0.05e-9)
    assert found["down"] == pytest.approx(tau_down, abs=0.05e-9)


def test_settling_of_a_step_that_stays_short_of_its_target_fails():
    time, steps = exponential_steps(4e-9, 4e-9)
    steps["up"] = 0.10 + 0.5 * (steps["up"] - 0.10)
    with pytest.raises(ValueError, match="stepping up"):
        frontend.settling_from(time, steps, "err")


def test_settling_of_copies_that_start_the_wrong_way_round_fails():
    time, steps = exponential_steps(4e-9, 4e-9)
    with pytest.raises(ValueError, match="starts beyond"):
        frontend.settling_from(time, {"up": steps["down"], "down": steps["up"]}, "h1")


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_settling_of_a_garbled_waveform_fails(garble):
    time, steps = exponential_steps(4e-9, 4e-9)
    if garble == "nan":
        steps["down"][100] = np.nan
    else:
        steps["down"] = steps["down"][:-5]
    with pytest.raises(ValueError, match="no usable waveform"):
        frontend.settling_from(time, steps, "h1")


def test_settling_deck_steps_each_copy_between_its_codes():
    deck = frontend.settling_deck("err")
    low, high = frontend.SETTLING_CODES["err"]
    for tag, start, target in frontend.settling_copies("err"):
        sources = {line.split()[0][len(f"xb_{tag}"):]: line.split()[1] for line in deck.splitlines()
                   if line.startswith(f"xb_{tag}")}
        assert len(sources) == 7
        begin = sum(1 << int(bit) for bit, source in sources.items() if source in ("vdd", "fall"))
        end = sum(1 << int(bit) for bit, source in sources.items() if source in ("vdd", "rise"))
        assert (begin, end) == (start, target)
    assert {start for _, start, _ in frontend.settling_copies("err")} == {low, high}
    slicers = [line for line in deck.splitlines() if line.endswith(" slicer")]
    assert len(slicers) == 2 and all(" ck0 " in line for line in slicers)
    held = [line for line in frontend.settling_deck("h1").splitlines() if line.endswith(" slicer")]
    assert len(held) == 8 and all(line.split()[5] == "0" for line in held)
