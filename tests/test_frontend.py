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
