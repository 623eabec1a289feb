import numpy as np
import pytest
from scipy import special

from model import lane_codes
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
    """A lane with ideal pad steps whose slicer input is y(n) = sum_j cursors[j] d(n-j) at the instant. It is
    linear between sampling instants, so strobe jitter would read as the slope's noise, and its adaptation
    runs without jitter."""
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
    result = model.adapt(lane, bits, MID_STROBE, seed=seed, total_ui=run, after_exit=after_exit, jitter_s=0.0)
    final = result["final"]
    assert abs(final["amp"] - amp) <= 1 and abs(final["pole"] - pole) <= 1
    assert result["tail_settle_ui"] < 65536
    assert result["done_ui"] is not None and result["done_ui"] < 65536
    # h0 + h1 = 350 mV is 87.5 error codes, set by the logic as dLev plus 0.6 of the h1 code. One error code is
    # 1.7 h1 codes, so the error slicer resolves the planted 50 mV (20.8 codes) to within two h1 codes.
    assert 86 <= model.error_code(final["dlev"], final["h1"]) <= 89 and 19 <= final["h1"] <= 22
    assert result["errors"] == 0
    # A pole one code off the planted one moves the best amplitude by about a code, so the late codes are held
    # to the run's own final ones, as the DR-6 run judges them.
    trajectory = result["trajectory"]
    late = np.array(trajectory["ui"]) >= 65536
    assert np.all(np.abs(np.array(trajectory["amp"])[late] - final["amp"]) <= 1)
    assert np.all(np.abs(np.array(trajectory["pole"])[late] - final["pole"]) <= 1)


@pytest.mark.parametrize("seed", range(8))
def test_adaptation_with_settling_table_over_seeds(seed):
    table = settling_table()
    lane = lane_from_cursors(tail_channel(0.30, 0.05, 45, 8, table=table), table=table)
    bits = model.prbs(15, 2 * 65536, seed=seed * 31 + 7)
    start = {"amp": 32, "pole": 8} if seed % 2 else {"amp": 31, "pole": 7}
    result = model.adapt(lane, bits, MID_STROBE, start=start, seed=seed, total_ui=2 * 65536, jitter_s=0.0)
    assert abs(result["final"]["amp"] - 45) <= 1 and abs(result["final"]["pole"] - 8) <= 1
    assert result["tail_settle_ui"] < 65536


def test_adaptation_without_tail_leaves_amplitude_near_zero():
    lane = lane_from_cursors([0.30, 0.05])
    bits = model.prbs(15, 65536, seed=11)
    result = model.adapt(lane, bits, MID_STROBE, seed=5, total_ui=65536, jitter_s=0.0)
    assert result["final"]["amp"] <= 1
    assert result["tail_settle_ui"] < 65536


def test_lane_from_characterisation_dicts():
    dt = UI / 16
    pad = {"rise": {"dt": dt, "v": [SWING] * 4}, "fall": {"dt": dt, "v": [-SWING] * 4},
           "v_low": V_LOW, "v_high": V_HIGH}
    tau = {"h1": {"up": 4e-9, "down": 5e-9}, "err": {"up": 3e-9, "down": 6e-9}}
    frontend = {"vref_v": list(VREF_V), "attenuation": 0.3, "thr_step_v": {"h1": 2.4e-3, "err": 4e-3},
                "thr_offset_v": {"h1": 0.0, "err": 0.0}, "thr_tau_s": tau}
    sumnode = {"preamp_gain": 1.7, "tail": {"dt": UI, "codes": tail_table()}, "tail_offset_v": 0.002}
    strobe = {"coarse_delay_s": list(300e-12 + 60e-12 * np.arange(16)), "fine_even_s": list(4e-12 * np.arange(32)),
              "fine_odd_s": list(4e-12 * np.arange(32)), "clk180_skew_s": 5e-12}
    slicer = {"sampling_delay_s": 40e-12, "threshold_gain": 1.1}
    lane = model.Lane.from_blocks(pad, {"dt": dt, "v": [0.5] * 8}, frontend, sumnode, slicer, strobe, offset_v=0.003)
    assert lane.instant("odd", 2, 3) == pytest.approx(420e-12 + 12e-12 + 40e-12 + 5e-12)
    y = lane.sample([1, 1, 1, 0, 0], 100e-12, 10)
    # The front end's measured offset already holds the summing node's, which is not added again.
    assert y[1] == pytest.approx(0.5 * (V_HIGH - lane.vref_pad(10)) + 0.003)
    assert y[4] == pytest.approx(0.5 * (V_LOW - lane.vref_pad(10)) + 0.003)
    assert lane.h1(10) == pytest.approx(1.1 * 24e-3)
    assert lane.threshold_tau_s == tau
    del frontend["thr_tau_s"]
    with pytest.raises(ValueError, match="settling"):
        model.Lane.from_blocks(pad, {"dt": dt, "v": [0.5] * 8}, frontend, sumnode, slicer, strobe)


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


# LOGIC'S ARITHMETIC

def test_error_code_rounds_h1_onto_the_error_grid():
    assert model.error_code(40, 20) == 52
    assert model.error_code(40, 21) == 53          # 12.6 rounds up
    assert model.error_code(40, 21, pattern=-1) == 27
    assert model.error_code(5, 21, pattern=-1) == 0
    assert model.error_code(120, 63) == model.DLEV_MAX


def test_dead_zone_is_the_logics_table():
    assert [model.dead_zone_votes(2 ** size) for size in range(4, 10)] == [9, 12, 17, 23, 33, 46]


def test_pole_weights_of_a_geometric_tail():
    # for t_k = h p^k the filtered tail is h (m + 1) p^m, largest at m = 1 for p = 0.6
    weights = model.pole_weights(0.02 * 0.6 ** np.arange(40))
    kernel = (np.arange(24) + 1) * 0.6 ** np.arange(24)
    assert list(weights) == list(np.round(7 * kernel / kernel.max()).astype(int))
    assert weights[1] == 7 and weights[0] == 6
    assert model.pole_weights(np.zeros(11)).sum() == 0


def test_repeat_period_and_rotation():
    bits = model.prbs(7, 127 * 3, seed=5)
    assert model.repeat_period(bits) == 127
    assert model.repeat_period(bits[:200]) is None
    assert model.repeat_period(np.random.default_rng(1).integers(0, 2, 600)) is None
    key, turn = model._canonical(bits[:127])
    rolled_key, rolled_turn = model._canonical(np.roll(bits[:127], 40))
    assert key == rolled_key and (rolled_turn - turn) % 127 == 40


# SWITCHED-LINE PATH

class SuperposedPad:
    """A pad model that superposes a lane's own edges, so the dense path has the edge path's answer."""

    def __init__(self, lane):
        self.lane = lane

    def waveform(self, bits, idle=None, periodic=False, step=UI / 128):
        bits = np.asarray(bits)
        if periodic:
            repeated = np.tile(bits, 4)
            t, v = self.lane.pad_waveform(repeated, step, idle=repeated[0])
            grid = np.arange(len(bits) * 128) * step
            return grid, np.interp(grid + 3 * len(bits) * UI, t, v)
        t, v = self.lane.pad_waveform(bits, step, idle)
        return t - UI / 2, np.interp(t - UI / 2, t, v, left=v[0])


def test_dense_path_matches_superposed_edges():
    dt = UI / 128
    t = np.arange(0, 12 * UI, dt)
    rise = SWING * (1 - np.exp(-t / 150e-12))
    fall = -SWING * (1 - np.exp(-t / 200e-12))
    step = 0.5 * (1 - np.exp(-np.arange(0, 8 * UI, dt) / 120e-12))
    edges = ({"dt": dt, "v": list(rise)}, {"dt": dt, "v": list(fall)}, V_LOW, V_HIGH, {"dt": dt, "v": list(step)},
             tail_table(), VREF_V, 0.3)
    plain = model.Lane(*edges)
    dense = model.Lane(*edges, pad_model=SuperposedPad(plain))
    transient = model.prbs(7, 300, seed=9)
    instant = 1.7 * UI
    assert np.allclose(dense.sample(transient, instant, 20, idle=1), plain.sample(transient, instant, 20, idle=1),
                       atol=5e-4)
    periodic = np.tile(model.prbs(7, 127, seed=3), 3)
    steady = plain.sample(np.tile(periodic, 3), instant, 20)[2 * len(periodic):]
    rotated = np.roll(periodic, 17)
    steady_rotated = plain.sample(np.tile(rotated, 3), instant, 20)[2 * len(rotated):]
    # The last bit of a plain list has no successor, which the steady state has, so it is left out.
    assert np.allclose(dense.sample(periodic, instant, 20)[:-1], steady[:-1], atol=5e-4)
    assert np.allclose(dense.sample(rotated, instant, 20)[:-1], steady_rotated[:-1], atol=5e-4)


def test_compression_follows_the_measured_transfer():
    lane = lane_from_cursors([0.12, 0.02], compression={"linear": [-0.3, 0.0, 0.3], "real": [-0.25, 0.0, 0.25]})
    linear = lane_from_cursors([0.12, 0.02])
    bits = model.prbs(7, 200, seed=2)
    y, y_linear = lane.sample(bits, 1.5 * UI, 0), linear.sample(bits, 1.5 * UI, 0)
    assert np.allclose(y, np.where(np.abs(y_linear) <= 0.3, y_linear * 0.25 / 0.3, y), atol=1e-12)
    assert lane.compress(np.array([0.6]))[0] == pytest.approx(0.5)


def test_start_phases_all_settle():
    lane = lane_from_cursors(tail_channel(0.30, 0.05, 40, 5))
    bits = model.prbs(15, 65536, seed=21)
    for phase in range(4):
        result = model.adapt(lane, bits, MID_STROBE, seed=phase, total_ui=65536, phase=phase, jitter_s=0.0)
        assert abs(result["final"]["amp"] - 40) <= 1 and abs(result["final"]["pole"] - 5) <= 1
        assert result["done_ui"] is not None


@pytest.mark.parametrize("seed", range(4))
def test_refinement_sets_h1_after_a_small_tail(seed):
    """A small long tail (amplitude 4 at pole 12) under the mid-code start leaves the acquired h1 loose; the
    refinement after the tail exit puts it back on the planted 22 mV (8.3 codes of 2.64 mV)."""
    table = tail_table()
    lane = lane_from_cursors(tail_channel(0.17, 0.022, 4, 12, table=table), table=table, threshold_gain=1.1)
    bits = model.prbs(15, 3 * 65536, seed=seed * 13 + 1)
    result = model.adapt(lane, bits, MID_STROBE, seed=seed, total_ui=3 * 65536, jitter_s=0.0)
    assert result["done_ui"] is not None and result["done_ui"] > result["tail_exit_ui"]
    assert abs(result["final"]["h1"] - 0.022 / (1.1 * 2.4e-3)) <= 2


def test_vote_blocks_grow_on_still_blocks_only_with_grow():
    growing, plain = model.Vote(10, 63, grow=True), model.Vote(10, 63)
    for vote in (growing, plain):
        for _ in range(16 + 32 + 64):
            vote.add(0)
    assert growing.block == 128 and plain.block == 16
    assert growing.code == plain.code == 10 and (growing.still, plain.still) == (3, 7)
    # a decisive block still moves the code, in the vote's direction
    for _ in range(128):
        growing.add(-1)
    assert growing.code == 9


def test_still_blocks_at_the_longest_are_counted_in_a_row():
    vote = model.Vote(8, 15, block=512, grow=True)
    for _ in range(2 * 512):
        vote.add(0)
    assert vote.still_longest == 2
    for _ in range(512):
        vote.add(1)
    assert vote.code == 9 and vote.still_longest == 0
    short = model.Vote(8, 15, block=256, longest=512)
    for _ in range(256):
        short.add(0)
    assert short.still_longest == 0


# STROBE PATH AND CHARACTERISATION TABLES

def test_strobe_phases_of_settled_clocks():
    period = lane_codes.PERIOD
    time = np.arange(0, lane_codes.START_S + (2 * lane_codes.STROBE_CYCLES + 1) * UI, 1e-12)

    def clock(first):
        phase = (time - first) % period
        return np.where(phase < period / 2, 1.8, 0.0)

    found = lane_codes.strobe_phases(time, clock(lane_codes.START_S + 5.2e-9), clock(lane_codes.START_S + 5.8e-9), 1.8)
    assert found["clk0"] == pytest.approx(5.2e-9 % period, abs=2e-12)
    assert found["clk180"] == pytest.approx((5.8e-9 - UI) % period, abs=2e-12)
    drifting = clock(lane_codes.START_S + 5.2e-9) * (time < 30e-9) + clock(lane_codes.START_S + 5.3e-9) * (time >= 30e-9)
    with pytest.raises(ValueError):
        lane_codes.strobe_phases(time, drifting, clock(lane_codes.START_S + 5.8e-9), 1.8)


def test_unwrap_and_circular_mean():
    period = lane_codes.PERIOD
    assert lane_codes.unwrap_near(0.2e-9, 5.3e-9) == pytest.approx(5.2e-9)
    assert lane_codes.unwrap_near(1.2e-9, 5.05e-9) == pytest.approx(4.95e-9)
    assert lane_codes.circular_mean([1.24e-9, 0.02e-9], period) == pytest.approx(0.005e-9, abs=1e-15)
    assert lane_codes.circular_mean([0.02e-9, 1.24e-9], period) == pytest.approx(0.005e-9, abs=1e-15)


def test_indexed_tables_must_be_there():
    values = {"load_f_0": 1e6, "load_f_1": 1e7, "other_0": 3.0}
    assert lane_codes.indexed(values, "load_f") == [1e6, 1e7]
    with pytest.raises(ValueError):
        lane_codes.indexed(values, "other")
    with pytest.raises(ValueError):
        lane_codes.indexed(values, "load_g")


def test_settled_phase_extrapolates_a_geometric_approach():
    period = lane_codes.PERIOD
    k = np.arange(9)
    rising = 870e-12 - 6e-12 * 0.7 ** k
    assert lane_codes.settled_phase(rising) == pytest.approx(870e-12, abs=1e-15)
    falling = 812e-12 + 4e-12 * 0.7 ** k
    assert lane_codes.settled_phase(falling) == pytest.approx(812e-12, abs=1e-15)
    # across the period's wrap
    wrapped = (period - 1e-12 + 3e-12 * (1 - 0.6 ** k)) % period
    assert lane_codes.settled_phase(wrapped) == pytest.approx(2e-12, abs=1e-15)


def test_settled_phase_keeps_the_last_group_when_settled_or_not_shrinking():
    noise = 334.7e-12 + 0.03e-12 * np.array([1, -1, 0, -1, 1, 0, 1, 0, -1])
    assert lane_codes.settled_phase(noise) == pytest.approx(334.7e-12, abs=0.02e-12)
    growing = 500e-12 + 1e-12 * 1.5 ** np.arange(9)
    assert lane_codes.settled_phase(growing) == pytest.approx(np.mean(growing[6:]))
    with pytest.raises(ValueError):
        lane_codes.settled_phase(growing[:8])


# THRESHOLD SETTLING

def test_threshold_moves_first_order_with_the_time_constant_of_its_direction():
    dac = model.Threshold({"up": 2e-9, "down": 8e-9})
    assert list(dac.follow(0.10, [0.0, 1e-9], 5e-9)) == [0.10, 0.10]
    falling = dac.follow(0.02, [8e-9, 16e-9], 8e-9)
    assert falling == pytest.approx(0.02 + 0.08 * np.exp([-1.0, -2.0]))
    rising = dac.follow(0.10, [2e-9], 2e-9)
    start = 0.02 + 0.08 * np.exp(-1.0)
    assert rising[0] == pytest.approx(0.10 - (0.10 - start) * np.exp(-1.0))
    assert list(model.Threshold(None).follow(0.3, [1e-9], 5e-9)) == [0.3]
    at_once = model.Threshold(None)
    at_once.follow(0.1, [0.0], 5e-9)
    assert list(at_once.follow(0.3, [1e-9], 5e-9)) == [0.3]


def test_thresholds_of_several_dacs_move_each_in_its_own_direction():
    dacs = model.Threshold({"up": 2e-9, "down": 8e-9})
    dacs.follow(np.array([0.10, 0.02]), [0.0], 1e-9)
    levels = dacs.follow(np.array([0.02, 0.10]), [2e-9, 8e-9], 8e-9)
    assert levels[0] == pytest.approx(0.02 + 0.08 * np.exp([-0.25, -1.0]))
    assert levels[1] == pytest.approx(0.10 - 0.08 * np.exp([-1.0, -4.0]))
    assert dacs.level == pytest.approx([0.02 + 0.08 * np.exp(-1.0), 0.10 - 0.08 * np.exp(-4.0)])


@pytest.mark.parametrize("tau, low, high", [(None, 18, 20), (4e-9, 18, 20), (48.6e-9, 30, 63)])
def test_slow_error_threshold_trains_h1_high(tau, low, high):
    """h1 of 45 mV is 18.75 codes. A threshold that lags each pattern change still sits on the old side when the
    votes resume, and in both patterns that votes h1 up."""
    settling = None if tau is None else {name: {"up": tau, "down": tau} for name in ("h1", "err")}
    lane = lane_from_cursors([0.15, 0.045], threshold_tau_s=settling)
    bits = model.prbs(15, 3 * 65536, seed=5)
    result = model.adapt(lane, bits, MID_STROBE, seed=3, total_ui=3 * 65536, jitter_s=0.0)
    assert low <= result["final"]["h1"] <= high
