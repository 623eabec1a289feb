import shutil

import numpy as np
import pytest

from model import ngspice
from model.blocks import strobe

FINE_STEP_MAX = 10e-12


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not installed")
    folder = tmp_path_factory.mktemp("strobe")
    return strobe.characterise(ngspice.standalone(folder, "tt_025C_1v80"))


def test_table_sizes(tables):
    assert len(tables["coarse_delay_s"]) == 16
    assert len(tables["fine_even_s"]) == 32
    assert len(tables["fine_odd_s"]) == 32


# A listed miss (signoff/pending, dr7_coarse_monotonic): the NAND4 tap mux steps back at codes 3 to 4 and
# 11 to 12. It stays in, and turns into a failure once it passes, so the pending row is then removed.
@pytest.mark.xfail(strict=True, reason="tap mux delay depends on the stack position; listed in signoff/pending")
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
