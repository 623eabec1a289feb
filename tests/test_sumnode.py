import numpy as np
import pytest

from model.blocks import sumnode


def waves_for(taps, code=3):
    """Copy a flat at 0.45 V, copy b lowered by 2*h_k over the bit k after the flipped bit."""
    time = np.arange(0, sumnode.edge(sumnode.FLIP_BIT + 14), 5e-12)
    step = np.zeros_like(time)
    for k, h in enumerate(taps, start=2):
        centre = sumnode.edge(sumnode.FLIP_BIT + k)
        step[np.abs(time - centre) < sumnode.UI / 2] = 2 * h
    flat = np.full_like(time, 0.45)
    return {"time": time, f"v(opa{code})": flat, f"v(ona{code})": flat,
            f"v(opb{code})": flat - step / 2, f"v(onb{code})": flat + step / 2}


def test_known_taps():
    taps = [0.040 * 0.8 ** k for k in range(11)]
    assert sumnode.tail_samples(waves_for(taps), 3) == pytest.approx(taps, abs=1e-9)


def test_sign_follows_the_decision():
    taps = [0.02] * 11
    waves = waves_for(taps)
    waves["v(opb3)"], waves["v(onb3)"] = waves["v(onb3)"], waves["v(opb3)"]
    assert sumnode.tail_samples(waves, 3) == pytest.approx([-0.02] * 11, abs=1e-9)


def test_unequal_taps_keep_their_order():
    taps = [0.01 * (k + 1) for k in range(11)]
    assert sumnode.tail_samples(waves_for(taps), 3) == pytest.approx(taps, abs=1e-9)
    assert sumnode.tail_samples(waves_for(taps[::-1]), 3) == pytest.approx(taps[::-1], abs=1e-9)


def test_missing_wave_fails():
    waves = waves_for([0.01] * 11)
    del waves["v(onb3)"]
    with pytest.raises(KeyError):
        sumnode.tail_samples(waves, 3)


def test_edges_are_one_ui_apart():
    assert sumnode.edge(5) - sumnode.edge(4) == pytest.approx(625e-12)
    body, stop = sumnode.tail_body(pole_codes=[0])
    assert stop > sumnode.edge(sumnode.FLIP_BIT + 12)
    assert "xsuma0" in body and "xsumb0" in body
