import numpy as np
import pytest
from scipy import special

from model import lane_model as model
from model.lane_model import UI

V_LOW, V_HIGH = 0.88, 1.80
SWING = V_HIGH - V_LOW
VREF_V = 0.3 * 1.8 * (0.60 + 0.25 * np.arange(64) / 63)
MID_STROBE = {"coarse": 0, "fine_even": 0, "fine_odd": 0, "vref": 0}


# SYNTHETIC LANES

def tail_table():
    """One-pole tails, tau = 1.0 ns x 1.15^code, h2 of 40 mV at the longest tau."""
    longest = 1e-9 * 1.15 ** 15
    table = {}
    for code in range(16):
        tau = 1e-9 * 1.15 ** code
        pole = np.exp(-UI / tau)
        h2 = 0.040 * tau * (1 - pole) / (longest * (1 - np.exp(-UI / longest)))
        table[code] = list(h2 * pole ** np.arange(11))
    return table


def settling_table():
    """Realised tails of a DAC pulse that starts 700 ps after the sampling edge, so h2 is caught settling."""
    longest = 1e-9 * 1.15 ** 15
    scale = 0.040 / (longest * (1 - np.exp(-550e-12 / longest)))
    t = np.arange(2, 13) * UI
    table = {}
    for code in range(16):
        tau = 1e-9 * 1.15 ** code
        charged = 1 - np.exp(-np.clip(t - 700e-12, 0, UI) / tau)
        table[code] = list(scale * tau * charged * np.exp(-np.clip(t - 700e-12 - UI, 0, None) / tau))
    return table


def lane_from_cursors(cursors, instant=1.5 * UI, dt=UI / 16, table=None, **options):
    """A lane with ideal pad steps whose slicer input is y(n) = sum_j cursors[j] d(n-j) at the instant."""
    cumulative = 2 * np.cumsum(cursors) / SWING
    t = np.arange(int((instant + (len(cursors) + 2) * UI) / dt)) * dt
    knots = instant + np.arange(-1, len(cursors)) * UI
    step = np.interp(t, knots, np.concatenate([[0.0], cumulative]), left=0.0)
    settings = dict(coarse_delay_s=[instant], strobe_ref_s=0.0)
    settings.update(options)
    vref = np.full(64, 0.3 * (V_LOW + V_HIGH) / 2)
    return model.Lane({"dt": dt, "v": [SWING, SWING]}, {"dt": dt, "v": [-SWING, -SWING]}, V_LOW, V_HIGH,
                      {"dt": dt, "v": list(step)}, table or tail_table(), vref, 0.3, **settings)


def tail_channel(h0, h1, amp, pole, count=80, table=None):
    taps = model.extend_tail((table or tail_table())[pole], count)
    return np.concatenate([[h0, h1], amp / 63 * taps])


# PAD AND FRONT END

def test_sampled_edges_match_waveform():
    dt = UI / 32
    t = np.arange(0, 30 * UI, dt)
    echo = np.exp(-0.5 * ((t - 13 * UI) / 150e-12) ** 2)
    rise = SWING * (1 - np.exp(-t / 200e-12) + 0.04 * echo)
    fall = -SWING * (1 - np.exp(-t / 260e-12) - 0.03 * echo)
    step = 0.5 * (1 - np.exp(-np.arange(0, 10 * UI, dt) / 150e-12))
    lane = model.Lane({"dt": dt, "v": list(rise)}, {"dt": dt, "v": list(fall)}, V_LOW, V_HIGH,
                      {"dt": dt, "v": list(step)}, tail_table(), VREF_V, 0.3)
    bits = model.prbs(7, 200, seed=5)
    instant = 2.3 * UI
    sampled = lane.sample(bits, instant, 30)
    time, y = lane.input_waveform(bits, 30)
    assert np.allclose(sampled, np.interp(instant + np.arange(200) * UI, time, y), atol=1e-9)
    time, pad = lane.pad_waveform(bits)
    assert pad[-1] == pytest.approx(V_HIGH if bits[-1] else V_LOW, abs=1e-6)


def test_prbs7_period_and_balance():
    bits = model.prbs(7, 254, seed=1)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_tail_extends_geometrically():
    taps = model.extend_tail(list(0.01 * 0.8 ** np.arange(11)))
    assert len(taps) == model.TAIL_TAPS
    assert np.allclose(taps, 0.01 * 0.8 ** np.arange(model.TAIL_TAPS))


# DFE

def test_speculative_first_tap_removes_errors():
    lane = lane_from_cursors([0.12, 0.14, 0.01])
    bits = model.prbs(15, 4000, seed=3)
    y = lane.sample_phases(bits, MID_STROBE)
    sent = 2.0 * bits - 1
    noise = 1e-3 * np.random.default_rng(4).standard_normal(len(bits))
    plain = model.plain_slicer(y + noise)
    decided, _ = model.dfe(y, lane.h1(58), lane.tail(0, 8), noise=noise, history=sent[0])
    assert np.sum(plain[10:] != sent[10:]) > 500
    assert np.sum(decided[10:] != sent[10:]) == 0


# ADAPTATION

@pytest.mark.parametrize("amp, pole, seed, run, after_exit", [(40, 5, 1, 4 * 65536, "amplitude"),
                                                              (20, 11, 2, 2 * 65536, "hold"),
                                                              (30, 14, 3, 2 * 65536, "hold")])
def test_adaptation_finds_planted_tail(amp, pole, seed, run, after_exit):
    lane = lane_from_cursors(tail_channel(0.30, 0.05, amp, pole))
    bits = model.prbs(15, run, seed=seed * 97 + 5)
    result = model.adapt(lane, bits, MID_STROBE, seed=seed, total_ui=run, after_exit=after_exit)
    final = result["final"]
    assert abs(final["amp"] - amp) <= 1 and abs(final["pole"] - pole) <= 1
    assert result["tail_settle_ui"] < 65536
    assert result["done_ui"] is not None and result["done_ui"] < 65536
    assert final["dlev"] in (74, 75, 76) and final["h1"] in (20, 21, 22)
    assert result["errors"] == 0
    trajectory = result["trajectory"]
    late = np.array(trajectory["ui"]) >= 65536
    assert np.all(np.abs(np.array(trajectory["amp"])[late] - amp) <= 1)
    assert np.all(np.abs(np.array(trajectory["pole"])[late] - pole) <= 1)


@pytest.mark.parametrize("seed", range(8))
def test_adaptation_with_settling_table_over_seeds(seed):
    table = settling_table()
    lane = lane_from_cursors(tail_channel(0.30, 0.05, 45, 8, table=table), table=table)
    bits = model.prbs(15, 2 * 65536, seed=seed * 31 + 7)
    start = {"amp": 32, "pole": 8} if seed % 2 else {"amp": 31, "pole": 7}
    result = model.adapt(lane, bits, MID_STROBE, start=start, seed=seed, total_ui=2 * 65536)
    assert abs(result["final"]["amp"] - 45) <= 1 and abs(result["final"]["pole"] - 8) <= 1
    assert result["tail_settle_ui"] < 65536


def test_adaptation_without_tail_leaves_amplitude_near_zero():
    lane = lane_from_cursors([0.30, 0.05])
    bits = model.prbs(15, 65536, seed=11)
    result = model.adapt(lane, bits, MID_STROBE, seed=5, total_ui=65536)
    assert result["final"]["amp"] <= 1
    assert result["tail_settle_ui"] < 65536


def test_lane_from_characterisation_dicts():
    dt = UI / 16
    pad = {"rise": {"dt": dt, "v": [SWING] * 4}, "fall": {"dt": dt, "v": [-SWING] * 4},
           "v_low": V_LOW, "v_high": V_HIGH}
    frontend = {"vref_v": list(VREF_V), "attenuation": 0.3, "thr_step_v": {"h1": 2.4e-3, "err": 4e-3},
                "thr_offset_v": {"h1": 0.0, "err": 0.0}}
    sumnode = {"preamp_gain": 1.7, "tail": {"dt": UI, "codes": tail_table()}, "tail_offset_v": 0.002}
    strobe = {"coarse_delay_s": list(300e-12 + 60e-12 * np.arange(16)), "fine_even_s": list(4e-12 * np.arange(32)),
              "fine_odd_s": list(4e-12 * np.arange(32)), "clk180_skew_s": 5e-12}
    lane = model.Lane.from_blocks(pad, {"dt": dt, "v": [0.5] * 8}, frontend, sumnode, {"sampling_delay_s": 40e-12},
                                  strobe)
    assert lane.instant("odd", 2, 3) == pytest.approx(420e-12 + 12e-12 + 40e-12 + 5e-12)
    y = lane.sample([1, 1, 1, 0, 0], 100e-12, 10)
    assert y[1] == pytest.approx(0.5 * (V_HIGH - lane.vref_pad(10)) + 0.002)
    assert y[4] == pytest.approx(0.5 * (V_LOW - lane.vref_pad(10)) + 0.002)


# EYE

def planted_eye_lane(front_delay):
    """Raised-cosine pad edges one UI long, a pure-delay front end of gain 0.5, strobe steps of 60 and 4 ps."""
    dt = UI / 64
    t = np.arange(0, 2 * UI, dt)
    ramp = np.where(t < UI, 0.5 - 0.5 * np.cos(np.pi * t / UI), 1.0)
    step = np.where(np.arange(0, 1.2e-9, dt) >= front_delay - dt / 2, 0.5, 0.0)
    return model.Lane({"dt": dt, "v": list(SWING * ramp)}, {"dt": dt, "v": list(-SWING * ramp)}, V_LOW, V_HIGH,
                      {"dt": dt, "v": list(step)}, tail_table(), VREF_V, 0.3, sampling_delay_s=50e-12,
                      coarse_delay_s=300e-12 + 60e-12 * np.arange(16), fine_even_s=4e-12 * np.arange(32),
                      fine_odd_s=4e-12 * np.arange(32), clk180_skew_s=20e-12, strobe_ref_s=0.0)


def test_eye_scan_finds_planted_centre():
    front_delay = 10 * UI / 64
    lane = planted_eye_lane(front_delay)
    centre = UI + front_delay
    bits = np.tile(model.prbs(7, 127, seed=1), 3)
    taps = {"amp": 0, "pole": 8, "h1": 0}
    scan = model.eye_scan(lane, bits, taps)
    codes = dict(taps, **scan["codes"])
    assert codes["shift"] == 0
    for phase in ("even", "odd"):
        assert abs(lane.instant(phase, codes["coarse"], codes["fine_" + phase]) - centre) <= 4e-12
    assert abs(codes["fine_even"] - codes["fine_odd"] - 5) <= 1
    assert abs(lane.vref_pad(codes["vref"]) - (V_LOW + V_HIGH) / 2) <= 0.005
    found = model.eye(lane, bits, codes)
    assert found["height_v"] == pytest.approx(0.5 * SWING, rel=1e-3)
    assert found["width_ui"] > 0.95


def test_eye_scan_takes_the_earlier_bit_when_its_eye_is_central():
    front_delay = 70 * UI / 64
    lane = planted_eye_lane(front_delay)
    bits = np.tile(model.prbs(7, 127, seed=1), 3)
    taps = {"amp": 0, "pole": 8, "h1": 0}
    codes = dict(taps, **model.eye_scan(lane, bits, taps)["codes"])
    assert codes["shift"] == -1
    assert abs(lane.instant("even", codes["coarse"], codes["fine_even"]) - front_delay) <= 4e-12
    assert model.eye(lane, bits, codes)["width_ui"] > 0.95


# TIMING MARGIN

@pytest.mark.parametrize("slope, noise, jitter", [(0.5e9, 1e-3, 8e-12), (2e9, 1e-3, 8e-12), (0.2e9, 2e-3, 5e-12)])
def test_bathtub_matches_gaussian_edges(slope, noise, jitter):
    offsets = np.linspace(-UI, UI, 513)
    left, right = -150e-12, 170e-12
    tent = slope * np.minimum(offsets - left, right - offsets)
    tub = model.bathtub(offsets, np.tile(tent, (16, 1)), noise, jitter, ber=1e-12)
    spread = np.hypot(jitter, noise / slope)
    expected = (right - left) - 2 * -special.ndtri(1e-12) * spread
    assert tub["width_s"] == pytest.approx(expected, rel=0.02)


def test_timing_margin_of_clean_eye():
    lane = planted_eye_lane(10 * UI / 64)
    bits = np.tile(model.prbs(7, 127, seed=1), 3)
    taps = {"amp": 0, "pole": 8, "h1": 0}
    codes = dict(taps, **model.eye_scan(lane, bits, taps)["codes"])
    margin = model.timing_margin(lane, bits, codes)
    assert 0.5 < margin["width_ui"] < 0.95
    assert margin["even"]["ber"].min() < 1e-30


def test_chunked_decisions_match_the_plain_dfe():
    lane = lane_from_cursors(tail_channel(0.12, 0.14, 40, 6))
    bits = model.prbs(15, 3000, seed=9)
    sent = 2.0 * bits - 1
    y = lane.sample_phases(bits, MID_STROBE) + 60e-3 * np.random.default_rng(2).standard_normal(len(bits))
    coefficients = lane.tail(36, 6)
    taps = len(coefficients)
    d = np.concatenate([np.full(taps + 2, sent[0]), np.zeros(len(bits))])
    d[taps + 2:2 * taps + 2] = sent[:taps]
    for begin in range(taps, len(bits), 32):
        model.equalise_chunk(y, d, sent, begin, min(begin + 32, len(bits)), coefficients, lane.h1(50))
    reference = np.concatenate([np.full(taps + 2, sent[0]), sent[:taps], np.zeros(len(bits) - taps)])
    for n in range(taps, len(bits)):
        here = n + taps + 2
        y_eq = y[n] - np.dot(coefficients, reference[here - 2:here - 2 - taps:-1])
        reference[here] = 1.0 if y_eq - lane.h1(50) * reference[here - 1] > 0 else -1.0
    assert np.sum(reference[taps + 2:] != sent) > 10
    assert np.array_equal(d, reference)
