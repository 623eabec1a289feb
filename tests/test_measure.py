import math

import numpy as np
import pytest

from model.measure import (agreement_pct, align, centre_distance_ui, energy_pj_per_bit, error_pairing, eye,
                           nearest_edges, rising_edges, sampled_eye, stream_delay)

UI = 625e-12
STEP = UI / 200


def prbs7(count, seed=0x7F):
    state = seed
    out = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


# SYNTHETIC NRZ

def trapezoid(bits, amplitude=0.2, edge=0.4 * UI, delay=0.0):
    """Levels of +-amplitude with linear edges of length edge centred on the bit boundaries. One guard bit
    of the first and last level is added at each end."""
    levels = amplitude * (2 * np.asarray(bits, dtype=float) - 1)
    levels = np.concatenate(([levels[0]], levels, [levels[-1]]))
    corners_t, corners_y = [], []
    for index, level in enumerate(levels):
        start = (index - 1) * UI + delay
        corners_t += [start + edge / 2, start + UI - edge / 2]
        corners_y += [level, level]
    grid = np.arange(-UI, (len(bits) + 1) * UI, STEP)
    return grid, np.interp(grid, corners_t, corners_y)


def triangle_eye(bits, previous, peak, reach, amplitude=0.2, post=0.0, rounded=False):
    """Every bit sampled on the scan grid only: y = (2b - 1) * a triangle (or a cosine arch) in phase plus a
    first post-cursor post * (2 previous - 1). The shape peaks at phase peak and reaches zero at +-reach from
    it, wrapping across the UI boundary."""
    count = round(UI / STEP)
    phases = STEP * np.arange(count)
    distance = np.abs((phases - peak + UI / 2) % UI - UI / 2)
    shape = amplitude * (1 - distance / reach)
    if rounded:
        shape = amplitude * np.cos(np.pi / 2 * distance / reach)
    signs = 2 * np.asarray(bits, dtype=float) - 1
    cursor = post * (2 * np.asarray(previous, dtype=float) - 1)
    time = UI * np.arange(len(bits))[:, None] + phases[None, :]
    return time.ravel(), (signs[:, None] * shape[None, :] + cursor[:, None]).ravel()


BITS = prbs7(254)
PREVIOUS = [BITS[-1]] + BITS[:-1]


def scan(time, y, h1=0.0, t_first=0.0):
    return eye(time, y, UI, t_first, BITS, PREVIOUS, h1, STEP)


# EYE

def test_eye_trapezoid_height_centre_width():
    time, y = trapezoid(BITS)
    result = scan(time, y)
    assert result["height_v"] == pytest.approx(0.4, abs=1e-9)
    assert result["centre_s"] == pytest.approx(0.5 * UI, abs=1e-15)
    assert result["width_ui"] == pytest.approx(1.0, abs=1e-9)
    assert result["bits"] == 254
    assert len(result["phase_s"]) == len(result["height_by_phase_v"]) == 200
    # early edge, 4 A p / edge
    assert result["height_by_phase_v"][10] == pytest.approx(4 * 0.2 * 10 * STEP / (0.4 * UI), abs=1e-9)


def test_eye_shift_moves_centre():
    time, y = trapezoid(BITS)
    early = scan(time, y, t_first=0.0)["centre_s"]
    advanced = scan(*trapezoid(BITS, delay=-0.2 * UI))["centre_s"]
    assert (early - advanced) / UI == pytest.approx(0.2, abs=1e-9)
    delayed = scan(*trapezoid(BITS, delay=0.2 * UI))["centre_s"]
    assert (delayed - early) / UI == pytest.approx(0.2, abs=0.005)


def test_eye_h1_sign_matters():
    time, y = triangle_eye(BITS, PREVIOUS, peak=0.5 * UI, reach=0.5 * UI, post=0.05)

    # the right h1 cancels the post-cursor, none leaves it, the wrong sign doubles it
    for h1, height, width in ((0.05, 0.4, 1.0), (0.0, 0.3, 0.75), (-0.05, 0.2, 0.5)):
        result = scan(time, y, h1=h1)
        assert result["height_v"] == pytest.approx(height, abs=1e-9)
        assert result["width_ui"] == pytest.approx(width, abs=1e-9)
        assert result["centre_s"] / UI == pytest.approx(0.5, abs=1e-9)


def test_eye_h1_sign_on_trapezoid():
    time, y = trapezoid(BITS)
    positive = scan(time, y, h1=0.05)
    negative = scan(time, y, h1=-0.05)

    # after a 1 a threshold of +h1 opens the early edge and closes the late one, -h1 closes both
    assert positive["height_v"] == pytest.approx(0.3, abs=1e-9)
    assert positive["centre_s"] / UI == pytest.approx(0.45, abs=1e-9)
    assert positive["height_by_phase_v"][0] == pytest.approx(0.1, abs=1e-9)
    assert negative["height_v"] == pytest.approx(0.3, abs=1e-9)
    assert negative["centre_s"] / UI == pytest.approx(0.5, abs=1e-9)
    assert negative["width_ui"] == pytest.approx(0.90, abs=1e-9)


def test_eye_wraps_across_ui_boundary():
    for peak in (0.9, 0.05):
        time, y = triangle_eye(BITS, PREVIOUS, peak=peak * UI, reach=0.25 * UI, rounded=True)
        result = eye(time, y, UI, 0.0, BITS, PREVIOUS, 0.0, STEP)
        assert result["height_v"] == pytest.approx(0.4, abs=1e-9)
        assert result["centre_s"] / UI == pytest.approx(peak, abs=1e-9)
        assert result["width_ui"] == pytest.approx(0.5, abs=1e-9)


def test_eye_closed():
    time, y = trapezoid(BITS)
    result = scan(time, -y)
    assert result["height_v"] < 0
    assert result["width_ui"] == 0.0


def test_eye_rejects_bad_input():
    time, y = trapezoid(BITS)
    bad_y = y.copy()
    bad_y[5] = np.nan
    cases = [
        dict(time=None),
        dict(time=[]),
        dict(y=bad_y),
        dict(y=y[:-1]),
        dict(y=np.vstack([y, y])),
        dict(time=time[::-1]),
        dict(ui=0.0),
        dict(ui="625p"),
        dict(step=UI / 3.5),
        dict(h1=math.nan),
        dict(bits=BITS[:-1] + [2]),
        dict(bits=[str(b) for b in BITS]),
        dict(previous=PREVIOUS[:-1]),
        dict(bits=[1] * len(BITS)),
        dict(t_first=1.5 * UI),
        dict(t_first=-1.5 * UI),
    ]
    for change in cases:
        arguments = dict(time=time, y=y, ui=UI, t_first=0.0, bits=BITS, previous=PREVIOUS, h1=0.0, step=STEP)
        arguments.update(change)
        with pytest.raises(ValueError):
            eye(**arguments)


# ALIGNMENT

def test_align_known_shift_with_planted_errors():
    sent = prbs7(200)
    received = [1, 0, 1] + sent
    for index in (20, 77, 150):
        received[index] ^= 1
    assert align(sent, received, 10) == (3, 200, 3)


def test_align_tie_takes_smallest_shift():
    sent = [0, 1] * 100
    received = [1] + sent
    shift, compared, errors = align(sent, received, 6)
    assert (shift, errors) == (1, 0)
    assert compared == 200


def test_align_never_matches_inverted_stream():
    sent = prbs7(254)
    received = [0, 0] + [1 - bit for bit in sent]
    shift, compared, errors = align(sent, received, 8)
    assert errors > 0.4 * compared


def test_align_refuses_short_overlap():
    sent = prbs7(100)
    with pytest.raises(ValueError):
        align(sent, sent, 50, minimum=64)
    assert align(sent, sent, 30, minimum=64)[:2] == (0, 100)


def test_align_rejects_bad_input():
    sent = prbs7(200)
    for arguments in [
        (None, sent, 4),
        ([], sent, 4),
        (sent, [], 4),
        (sent[:-1] + [math.nan], sent, 4),
        (sent[:-1] + [2], sent, 4),
        (sent, [[0, 1]] * 100, 4),
        (sent, "0101" * 50, 4),
        (sent, sent, -1),
        (sent, sent, 2.5),
    ]:
        with pytest.raises(ValueError):
            align(*arguments)


# ENERGY

def supplies(count=11):
    time = np.linspace(0, 10e-9, count)
    ones = np.ones(count)
    return time, 5e-3 * ones, 12e-3 * ones, 10e-3 * ones


def test_energy_constant_currents():
    time, core, io, legs = supplies()
    energy = energy_pj_per_bit(time, core, 1.8, io, 1.8, legs, 1.6e9, 1e-9, 9e-9)
    assert energy == pytest.approx((1.8 * 5e-3 + 1.8 * 2e-3) / 1.6e9 * 1e12, rel=1e-12)
    assert energy == pytest.approx(7.875, rel=1e-12)


def test_energy_subtracts_termination():
    time, core, io, legs = supplies()
    with_legs = energy_pj_per_bit(time, core, 1.8, io, 1.8, legs, 1.6e9, 0.0, 10e-9)
    without = energy_pj_per_bit(time, core, 1.8, io, 1.8, 0 * legs, 1.6e9, 0.0, 10e-9)
    assert without - with_legs == pytest.approx(1.8 * 10e-3 / 1.6e9 * 1e12, rel=1e-12)
    with pytest.raises(ValueError):
        energy_pj_per_bit(time, core, 1.8, legs, 1.8, io, 1.6e9, 0.0, 10e-9)


def test_energy_window_average():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    core = np.array([0.0, 0.0, 4e-3, 4e-3, 4e-3])
    zero = np.zeros(5)
    # from 1.5 ns to 3.5 ns: ramp 2..4 mA for 0.5 ns, then 4 mA for 1.5 ns
    mean = (0.5 * 3e-3 + 1.5 * 4e-3) / 2.0
    energy = energy_pj_per_bit(time, core, 1.8, zero, 1.8, zero, 1.6e9, 1.5e-9, 3.5e-9)
    assert energy == pytest.approx(1.8 * mean / 1.6e9 * 1e12, rel=1e-12)


def test_energy_rejects_bad_input():
    time, core, io, legs = supplies()
    nan = core.copy()
    nan[3] = np.nan
    good = dict(time=time, i_vdd=core, vdd=1.8, i_vddq=io, vddq=1.8, i_term=legs, bitrate=1.6e9,
                t_start=0.0, t_stop=10e-9)
    for change in [
        dict(time=None),
        dict(i_vdd=[]),
        dict(i_vdd=nan),
        dict(i_vddq=io[:-1]),
        dict(i_term=np.vstack([legs, legs])),
        dict(i_vdd=-core),
        dict(vdd=0.0),
        dict(vddq=None),
        dict(bitrate=math.inf),
        dict(t_start=-1e-9),
        dict(t_stop=11e-9),
        dict(t_start=5e-9, t_stop=5e-9),
        dict(i_vdd=0 * core, i_vddq=legs),
    ]:
        arguments = dict(good)
        arguments.update(change)
        with pytest.raises(ValueError):
            energy_pj_per_bit(**arguments)


# AGREEMENT AND CENTRE

def test_agreement_both_orders():
    assert agreement_pct(10.0, 12.0) == pytest.approx(100 * 2 / 12, rel=1e-12)
    assert agreement_pct(12.0, 10.0) == pytest.approx(20.0, rel=1e-12)
    assert agreement_pct(0.1, 0.1) == 0.0


def test_agreement_rejects_bad_input():
    for arguments in [(0.1, 0.0), (0.1, -0.05), (math.nan, 0.1), (0.1, None), ("0.1", 0.1), ([0.1], 0.1)]:
        with pytest.raises(ValueError):
            agreement_pct(*arguments)


def test_centre_distance_wraps():
    assert centre_distance_ui(0.55 * UI, 0.5 * UI, UI) == pytest.approx(0.05, abs=1e-12)
    assert centre_distance_ui(0.45 * UI, 0.5 * UI, UI) == pytest.approx(0.05, abs=1e-12)
    assert centre_distance_ui(0.98 * UI, 0.03 * UI, UI) == pytest.approx(0.05, abs=1e-12)
    assert centre_distance_ui(0.02 * UI, 0.97 * UI, UI) == pytest.approx(0.05, abs=1e-12)
    assert centre_distance_ui(7.3 * UI, 0.0, UI) == pytest.approx(0.3, abs=1e-9)
    assert centre_distance_ui(0.5 * UI, 0.0, UI) == pytest.approx(0.5, abs=1e-12)


def test_centre_distance_rejects_bad_input():
    for arguments in [(None, 0.0, UI), (0.0, math.nan, UI), (0.0, 0.0, 0.0), (0.0, 0.0, "UI"), ((), 0.0, UI)]:
        with pytest.raises(ValueError):
            centre_distance_ui(*arguments)


# ERROR PAIRING

def test_error_pairing():
    rng = np.random.default_rng(7)
    bits = np.array(prbs7(100))
    previous = np.concatenate(([bits[-1]], bits[:-1]))
    y = 0.2 * (2 * bits - 1) + rng.uniform(-0.08, 0.08, bits.size)
    threshold = 0.2
    errors = (y - threshold > 0).astype(int)
    errors[[4, 40]] ^= 1

    result = error_pairing(errors, bits, previous, y, threshold)
    assert result["compared"] == 100
    assert result["mismatches"] == 2
    assert np.array_equal(result["expected"] ^ np.isin(np.arange(100), [4, 40]), errors)
    assert sum(count for count, _ in result["by_pattern"].values()) == 100
    assert sum(wrong for _, wrong in result["by_pattern"].values()) == 2
    assert min(result["shifted"][-1][1], result["shifted"][1][1]) > 10

    # a threshold of the wrong sign pairs badly
    assert error_pairing(errors, bits, previous, y, -threshold)["mismatches"] > 20


def test_error_pairing_rejects_bad_input():
    bits = prbs7(20)
    y = np.linspace(-0.2, 0.2, 20)
    for arguments in [
        ([], bits, bits, y, 0.1),
        (bits, bits[:-1], bits, y, 0.1),
        (bits, bits, bits, y[:-1], 0.1),
        (bits, bits, None, y, 0.1),
        (bits, bits, bits, np.where(y > 0, np.nan, y), 0.1),
        (bits, bits, bits, y, math.nan),
        (bits, bits, bits, y, np.ones(3)),
        ([3] * 20, bits, bits, y, 0.1),
    ]:
        with pytest.raises(ValueError):
            error_pairing(*arguments)


# SAMPLING INSTANTS

def square_clock(period, first, count, step=1e-12, rise=40e-12):
    """A 0 to 1.8 V clock with linear edges whose rising 50 % points sit at first + k period."""
    time = np.arange(0, first + (count + 1) * period, step)
    phase = (time - first + rise / 2) % period
    high = np.clip(phase / rise, 0, 1) * (phase < period / 2) + np.clip((period / 2 + rise - phase) / rise, 0, 1) * (phase >= period / 2)
    return time, 1.8 * high * (time > first - rise / 2)


def test_rising_edges_known_times():
    time, clock = square_clock(1.25e-9, 2.0e-9, 6)
    edges = rising_edges(time, clock, 0.9)
    assert edges[:6] == pytest.approx(2.0e-9 + 1.25e-9 * np.arange(6), abs=0.2e-12)
    # a falling threshold crossing is never taken for a rising one
    assert np.all(np.diff(edges) > 1e-9)


def test_rising_edges_refuse_a_dead_clock():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        rising_edges(time, np.zeros_like(time), 0.9)
    with pytest.raises(ValueError):
        rising_edges(time, np.full_like(time, np.nan), 0.9)
    with pytest.raises(ValueError):
        rising_edges(time, np.zeros(5), 0.9)


def test_nearest_edges_pick_either_side():
    edges = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    found = nearest_edges(edges, np.array([1.3, 2.6, 3.9]) * 1e-9, 1e-9)
    assert found == pytest.approx(np.array([1.0, 3.0, 4.0]) * 1e-9)
    found = nearest_edges(edges, np.array([3.9, 1.3]) * 1e-9, 1e-9)
    assert found == pytest.approx(np.array([4.0, 1.0]) * 1e-9)


def test_nearest_edges_refuse_a_missing_edge():
    edges = np.array([1.0, 2.0, 5.0]) * 1e-9
    with pytest.raises(ValueError):
        nearest_edges(edges, np.array([3.5]) * 1e-9, 1e-9)
    with pytest.raises(ValueError):
        nearest_edges(edges, [np.nan], 1e-9)
    with pytest.raises(ValueError):
        nearest_edges(edges, [1e-9], 0.0)


def test_sampled_eye_levels_and_offset():
    time = np.arange(8) * 1e-9
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    y = np.array([0.30, -0.10, 0.20, 0.35, -0.25, -0.15, 0.25, -0.20])
    found = sampled_eye(time, y, time, bits, 0.0)
    assert found["upper_v"] == pytest.approx(0.20)
    assert found["lower_v"] == pytest.approx(0.10)
    assert found["height_v"] == pytest.approx(0.30)
    assert found["offset_v"] == pytest.approx(0.05)
    # the mirror image sits below the thresholds' centre by as much
    mirrored = sampled_eye(time, -y, time, [1 - b for b in bits], 0.0)
    assert mirrored["height_v"] == pytest.approx(0.30)
    assert mirrored["offset_v"] == pytest.approx(-0.05)


def test_sampled_eye_thresholds_per_bit():
    time = np.arange(4) * 1e-9
    found = sampled_eye(time, [0.30, 0.05, 0.25, -0.20], time, [1, 0, 1, 0], [0.1, 0.1, -0.1, -0.1])
    assert found["upper_v"] == pytest.approx(0.20)
    assert found["lower_v"] == pytest.approx(0.05)


def test_sampled_eye_rejects_bad_input():
    time = np.arange(4) * 1e-9
    y = [0.3, -0.3, 0.3, -0.3]
    bits = [1, 0, 1, 0]
    with pytest.raises(ValueError):
        sampled_eye(time, y, time, [1, 1, 1, 1], 0.0)
    with pytest.raises(ValueError):
        sampled_eye(time, y, time + 1e-9, bits, 0.0)
    with pytest.raises(ValueError):
        sampled_eye(time, y, time[:3], bits, 0.0)
    with pytest.raises(ValueError):
        sampled_eye(time, [0.3, np.nan, 0.3, -0.3], time, bits, 0.0)
    with pytest.raises(ValueError):
        sampled_eye(time, y, time, bits, [0.0, 0.0])
    with pytest.raises(ValueError):
        sampled_eye(time, y, time, [1, 0, 2, 0], 0.0)


def test_stream_delay_finds_a_planted_delay():
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, 60)
    instants = 2e-9 + np.arange(60) * UI + rng.normal(0, 3e-12, 60)
    time = np.arange(0, 2e-9 + 62 * UI, 2e-12)
    for planted in (130e-12, 840e-12):
        index = np.clip(np.searchsorted(instants + planted, time, side="right") - 1, 0, None)
        wave = np.where((bits[index] == 1) & (time >= instants[0] + planted), 1.8, 0.0)
        delay, agreement = stream_delay(time, wave, 0.9, instants, bits, 2 * UI, 2e-12)
        assert delay == pytest.approx(planted, abs=8e-12)
        assert agreement > 0.97
    # an inverted stream agrees worst at the right delay
    _, agreement = stream_delay(time, 1.8 - wave, 0.9, instants, bits, 2 * UI, 2e-12)
    assert agreement < 0.8


def test_stream_delay_rejects_bad_input():
    time = np.arange(0, 10e-9, 2e-12)
    instants = 1e-9 + np.arange(8) * UI
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    with pytest.raises(ValueError):
        stream_delay(time, np.zeros(5), 0.9, instants, bits, 2 * UI, 2e-12)
    with pytest.raises(ValueError):
        stream_delay(time, np.zeros_like(time), 0.9, instants[::-1], bits, 2 * UI, 2e-12)
    with pytest.raises(ValueError):
        stream_delay(time, np.zeros_like(time), 0.9, instants, bits[:-1], 2 * UI, 2e-12)
    with pytest.raises(ValueError):
        stream_delay(time, np.zeros_like(time), 0.9, instants + 20e-9, bits, 2 * UI, 2e-12)
    with pytest.raises(ValueError):
        stream_delay(time, np.zeros_like(time), 0.9, instants, bits, 0.0, 2e-12)


def test_eye_middle_of_a_lopsided_eye():
    """Heights rising over 0.4 UI and falling over 0.2 UI from a peak at 0.5 UI: the half-height span runs from
    0.3 to 0.6 UI, so its middle is 0.45 UI while the peak stays at 0.5 UI."""
    count = round(UI / STEP)
    phases = STEP * np.arange(count)
    shape = np.where(phases < 0.5 * UI, 1 - (0.5 * UI - phases) / (0.4 * UI), 1 - (phases - 0.5 * UI) / (0.2 * UI))
    shape = 0.2 * np.clip(shape, -1, 1)
    signs = 2 * np.asarray(BITS, dtype=float) - 1
    time = (UI * np.arange(len(BITS))[:, None] + phases[None, :]).ravel()
    y = (signs[:, None] * shape[None, :]).ravel()
    found = scan(time, y)
    assert found["centre_s"] == pytest.approx(0.5 * UI, abs=STEP)
    assert found["middle_s"] == pytest.approx(0.45 * UI, abs=STEP)
    mirrored = scan(time, (signs[:, None] * shape[::-1][None, :]).ravel())
    assert mirrored["middle_s"] == pytest.approx(UI - 0.45 * UI - STEP, abs=STEP)
