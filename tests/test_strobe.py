import shutil

import numpy as np
import pytest

from model import ngspice
from model.blocks import strobe

FINE_STEP_MAX = 10e-12
PS = 1e-12
VDD = 1.8
PAD = 40e-12


# SYNTHETIC CLOCKS

def square(time, rises, width, edge=20e-12):
    """0 to VDD pulses of the given width, rising at each time in rises, with linear edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise + edge / 2) / edge, 0, 1) - np.clip((time - rise - width + edge / 2) / edge, 0, 1)
    return VDD * wave


def synthetic(codes, delay, skew, duty):
    """Waveforms of a deck whose code set N gives clk0 the delay delay[N] after the pad crossing, clk180 the skew
    skew[N] and clk0 the duty cycle duty[N], on the schedule that the decks use."""
    sets, stop = strobe.schedule(codes)
    starts = [start for start, _ in sets]
    time = np.arange(0, stop + 2 * strobe.PERIOD, 2 * PS)
    count = int(time[-1] / strobe.PERIOD) + 1
    rise0, fall0, rise180 = [], [], []
    for k in range(count):
        launch = PAD + k * strobe.PERIOD
        index = max(0, np.searchsorted(starts, launch + delay[0], side="right") - 1)
        rise = launch + delay[index]
        rise0.append(rise)
        fall0.append(duty[index])
        rise180.append(rise + strobe.UI + skew[index])
    clk0 = np.zeros_like(time)
    for rise, high in zip(rise0, fall0):
        clk0 += square(time, [rise], high * strobe.PERIOD)
    pad = [PAD + k * strobe.PERIOD for k in range(count)]
    return {
        "time": time,
        "v(pt)": square(time, pad, strobe.UI),
        "v(pc)": VDD - square(time, pad, strobe.UI),
        "v(k0)": clk0,
        "v(k180)": square(time, rise180, strobe.UI),
        "v(xdut.sel)": square(time, [rise - 350 * PS for rise in rise0], strobe.UI),
        "v(xdut.tap0)": square(time, [rise - 750 * PS for rise in rise0], strobe.UI),
    }


CODES = [(0, 0, 0), (1, 0, 0), (1, 5, 5)]
DELAY = [900 * PS, 970 * PS, 985 * PS]
SKEW = [20 * PS, 20 * PS, -15 * PS]
DUTY = [0.45, 0.55, 0.5]


def test_crossings_are_interpolated_and_one_sided():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert strobe.crossings(time, wave, 0.25, True) == pytest.approx([0.25])
    assert strobe.crossings(time, wave, 0.25, False) == pytest.approx([2.75])


@pytest.mark.parametrize("wave", [np.array([0.0, np.nan, 1.0]), np.array([0.0, 1.0])])
def test_crossings_refuse_a_garbled_wave(wave):
    with pytest.raises(ValueError):
        strobe.crossings(np.array([0.0, 1.0, 2.0]), wave, 0.5, True)


def test_delays_skews_and_duty_cycles_of_a_known_deck():
    waves = synthetic(CODES, DELAY, SKEW, DUTY)
    found = strobe.delays(strobe.edges(waves, CODES, VDD), CODES)
    assert [found[code]["delay"] for code in CODES] == pytest.approx(DELAY, abs=0.2 * PS)
    assert [found[code]["skew"] for code in CODES] == pytest.approx(SKEW, abs=0.2 * PS)
    assert [found[code]["duty"] for code in CODES] == pytest.approx(DUTY, abs=0.001)


def test_a_delay_of_more_than_a_period_is_unwrapped():
    delay = [900 * PS, 1600 * PS, 2300 * PS]
    codes = [(0, 0, 0), (8, 0, 0), (15, 0, 0)]
    found = strobe.delays(strobe.edges(synthetic(codes, delay, SKEW, DUTY), codes, VDD), codes)
    assert [found[code]["delay"] for code in codes] == pytest.approx(delay, abs=0.2 * PS)


def test_a_deck_without_clk180_fails():
    waves = synthetic(CODES, DELAY, SKEW, DUTY)
    del waves["v(k180)"]
    with pytest.raises(KeyError):
        strobe.edges(waves, CODES, VDD)


def test_a_stopped_clock_fails():
    waves = synthetic(CODES, DELAY, SKEW, DUTY)
    waves["v(k0)"] = np.where(waves["time"] > 15e-9, 0.0, waves["v(k0)"])
    with pytest.raises(ValueError):
        strobe.edges(waves, CODES, VDD)


# TABLES AND REVIEW

def made_tables(coarse_step, fine_step, duty=0.5):
    return {"coarse_delay_s": list(900 * PS + np.cumsum([0.0] + list(coarse_step))),
            "fine_even_s": list(np.cumsum([0.0] + list(fine_step))),
            "fine_odd_s": list(np.cumsum([0.0] + list(fine_step))),
            "duty_cycle": duty, "additivity_s": -0.5 * PS}


@pytest.mark.parametrize("steps", [[60 * PS] * 14 + [70 * PS], [70 * PS] + [60 * PS] * 14])
def test_review_finds_the_largest_and_smallest_tap_in_either_order(steps):
    figures = strobe.review(made_tables(steps, [3 * PS] * 31))
    assert figures["tap_max_s"] == pytest.approx(70 * PS)
    assert figures["tap_min_s"] == pytest.approx(60 * PS)
    assert figures["monotonic"] == 1
    assert figures["fine_over_tap"] == pytest.approx(93 / 70)


def test_review_flags_a_coarse_step_back():
    figures = strobe.review(made_tables([60 * PS] * 7 + [-5 * PS] + [60 * PS] * 7, [3 * PS] * 31))
    assert figures["monotonic"] == 0
    assert figures["tap_min_s"] == pytest.approx(-5 * PS)


@pytest.mark.parametrize("duty", [0.48, 0.52])
def test_review_takes_the_duty_error_either_side(duty):
    figures = strobe.review(made_tables([60 * PS] * 15, [3 * PS] * 31, duty))
    assert figures["duty_error_s"] == pytest.approx(25 * PS)
    assert figures["coarse_cover_margin_s"] == pytest.approx(900 * PS - strobe.UI - 25 * PS)
    assert figures["additivity_s"] == pytest.approx(0.5 * PS)


# CHARACTERISATION AT TT

@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("strobe")
    return strobe.characterise(ngspice.standalone(folder, "tt_025C_1v80"))


def test_table_sizes(tables):
    assert len(tables["coarse_delay_s"]) == 16
    assert len(tables["fine_even_s"]) == 32
    assert len(tables["fine_odd_s"]) == 32


def test_coarse_taps_are_monotonic(tables):
    assert np.all(np.diff(tables["coarse_delay_s"]) > 0)


@pytest.mark.parametrize("phase", ["fine_even_s", "fine_odd_s"])
def test_fine_trim_is_monotonic_and_fine(tables, phase):
    steps = np.diff(tables[phase])
    assert tables[phase][0] == 0
    assert np.all(steps > 0)
    assert np.max(steps) <= FINE_STEP_MAX


@pytest.mark.parametrize("phase", ["fine_even_s", "fine_odd_s"])
def test_no_gap_above_one_fine_step(tables, phase):
    fine = np.array(tables[phase])
    reach = np.sort(np.add.outer(tables["coarse_delay_s"], fine).ravel())
    assert np.max(np.diff(reach)) <= np.max(np.diff(fine))
    assert fine[-1] >= 1.2 * np.max(np.diff(tables["coarse_delay_s"]))


def test_coarse_range_covers_one_ui(tables):
    coarse = tables["coarse_delay_s"]
    duty_error = abs(tables["duty_cycle"] - 0.5) * strobe.PERIOD
    assert coarse[-1] - coarse[0] >= strobe.UI + duty_error


def test_clk180_is_one_ui_after_clk0(tables):
    assert abs(tables["clk180_skew_s"]) < 0.1 * strobe.UI
