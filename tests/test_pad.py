import numpy as np
import pytest

from model import pad
from model.channel import PARAMETERS, Channel, resistance_dc

UI = pad.UI


def lossless():
    """The board channel with its losses and stub made negligible, so wave arithmetic gives the answers."""
    return Channel.from_dict(PARAMETERS).replace(conductivity=1e14, board_df=1e-7, package_df=1e-7, roughness=1.0,
                                                 stub_length=1e-6)


def plateau(t, v, start, stop):
    """Mean of v over the middle of a window, clear of the edges."""
    inside = (t > start + 0.3 * (stop - start)) & (t < stop - 0.3 * (stop - start))
    return float(np.mean(v[inside]))


# DRIVER CONTROL

def test_control_ramps_are_centred_on_the_boundaries():
    t = np.array([-10e-12, 0.0, 10e-12, 30e-12, UI - 25e-12, UI, UI + 25e-12])
    control = pad.control_wave([0, 0, 1], t, idle=1)
    # a 0 bit pulls the pad down, so the control rises across the boundary from the idle 1 and stays up
    assert control == pytest.approx([0.3, 0.5, 0.7, 1.0, 1.0, 1.0, 1.0])
    falling = pad.control_wave([0, 1], np.array([UI - 10e-12, UI, UI + 10e-12]), idle=0)
    assert falling == pytest.approx([0.7, 0.5, 0.3])


def test_periodic_control_wraps():
    t = np.array([0.0, 2 * UI - 10e-12])
    assert pad.control_wave([0, 1], t, periodic=True) == pytest.approx([0.5, 0.3])


def test_recurrence_matches_a_loop():
    rng = np.random.default_rng(3)
    decay, drive = rng.uniform(0, 1, 300), rng.normal(size=300)
    expected, x = [], 0.7
    for a, b in zip(decay, drive):
        x = a * x + b
        expected.append(x)
    assert pad.recurrence(decay, drive, 0.7) == pytest.approx(expected, rel=1e-9, abs=1e-12)


# SWITCHED LINE

def test_settled_levels_follow_the_line_resistance():
    line = pad.SwitchedLine(pad.termination_load(50.0, 1e-18))
    series = pad.DRIVER_ON_OHM + resistance_dc(line.channel)
    high, low = line.levels()
    assert high == 1.0
    assert low == pytest.approx(series / (series + 50.0), rel=2e-3)
    t, v = line.waveform([1] * 4 + [0] * 140 + [1] * 4, idle=1)
    assert plateau(t, v, 120 * UI, 144 * UI) == pytest.approx(low, abs=2e-3)


def test_matched_fall_then_rise_on_a_lossless_line():
    line = pad.SwitchedLine(pad.termination_load(50.0, 1e-18), lossless(), near_capacitance=1e-18)
    t, v = line.waveform([1] * 4 + [0] * 30 + [1] * 30, idle=1)
    delay = 4.1e-9
    assert plateau(t, v, 0.0, 4 * UI + delay - 0.2e-9) == pytest.approx(1.0, abs=5e-3)
    # a 40 ohm pull-down against 50 ohm launches -5/9 of the open level
    assert plateau(t, v, 4 * UI + delay + 0.3e-9, 34 * UI + delay) == pytest.approx(4 / 9, abs=0.01)
    assert plateau(t, v, 34 * UI + delay + 0.3e-9, 64 * UI) == pytest.approx(1.0, abs=0.01)


def test_an_echo_follows_the_driver_state_when_it_returns():
    """A 100 ohm far end reflects a third of the launched -5/9. The pulse is shorter than the line's round trip,
    so its echo meets the driver already off (reflection +1) and returns in full: 1 - 5/27 * 4/3 = 0.753.
    Superposing edge responses that each keep their own driver state would read 1.03."""
    line = pad.SwitchedLine(pad.termination_load(100.0, 1e-18), lossless(), near_capacitance=1e-18)
    t, v = line.waveform([1] * 4 + [0] * 8 + [1] * 60, idle=1)
    step = t[1] - t[0]
    first = t[np.argmax(v < 0.6)]
    line_delay = first - 4 * UI
    trip = 2 * line_delay
    assert plateau(t, v, 4 * UI + line_delay, 12 * UI + line_delay) == pytest.approx(1 - 5 / 9 * 4 / 3, abs=0.01)
    echo = plateau(t, v, 4 * UI + line_delay + trip, 12 * UI + line_delay + trip)
    assert echo == pytest.approx(1 - 5 / 27 * 4 / 3, abs=0.01)
    assert step < 10e-12


def test_periodic_steady_state_matches_a_long_transient():
    line = pad.SwitchedLine(pad.termination_load(50.0, 380e-15))
    pattern = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1]
    t_period, period = line.waveform(pattern, periodic=True)
    t, v = line.waveform(pattern * 30, idle=1)
    later = np.interp(t_period + 25 * len(pattern) * UI, t, v)
    assert np.max(np.abs(later - period)) < 2e-4


def test_bad_bits_are_refused():
    line = pad.SwitchedLine(pad.termination_load(50.0, 380e-15))
    for bits in ([1], [0, 2, 1], [[0, 1], [1, 0]]):
        with pytest.raises(ValueError):
            line.waveform(bits)


# PAD MODEL

def test_pad_model_maps_the_line_onto_the_transistor_levels():
    line = pad.SwitchedLine(pad.termination_load(50.0, 380e-15))
    model = pad.PadModel(line, 0.87, 1.77)
    t, v = model.waveform([1] * 4 + [0] * 140 + [1] * 140, idle=1)
    assert plateau(t, v, 120 * UI, 144 * UI) == pytest.approx(0.87, abs=3e-3)
    assert plateau(t, v, 260 * UI, 284 * UI) == pytest.approx(1.77, abs=3e-3)
    # a changed line keeps the characterised mapping, so a larger termination swings further
    wide = pad.PadModel(pad.SwitchedLine(pad.termination_load(60.0, 380e-15)), 0.87, 1.77, levels=line.levels())
    t, v = wide.waveform([1] * 4 + [0] * 140, idle=1)
    assert plateau(t, v, 120 * UI, 144 * UI) < 0.87 - 0.05


def test_admittance_table_interpolates_and_holds():
    load = pad.admittance_load([1e6, 1e9, 1e10], [0.02, 0.02, 0.025], [380e-15, 350e-15, 300e-15])
    z = load(np.array([1e3, 1e9, 1e11]))
    assert z[0] == pytest.approx(1 / (0.02 + 2j * np.pi * 1e3 * 380e-15))
    assert z[1] == pytest.approx(1 / (0.02 + 2j * np.pi * 1e9 * 350e-15))
    assert z[2] == pytest.approx(1 / (0.025 + 2j * np.pi * 1e11 * 300e-15))


def test_bend_follows_a_termination_that_falls_with_voltage():
    """A termination of 52 ohm at the low level and 48 ohm at the high level, to 1.8 V. The chord between the
    levels is linear, so the real load, stiffer near the top, lifts the middle of the swing."""
    v = np.linspace(0.8, 1.8, 201)
    resistance = 52.0 - 4.0 * (v - 0.8)
    current = -(1.8 - v) / resistance
    line = pad.SwitchedLine(pad.termination_load(50.0, 380e-15))
    model = pad.PadModel(line, 0.9, 1.77, dc_load=(v, current))
    ends = model.bend(np.array([0.9, 1.77]))
    assert ends == pytest.approx([0.9, 1.77], abs=1e-9)
    middle = model.bend(np.array([1.5]))[0]

    # the same source voltage through 50 ohm into the chord and into the real load
    chord = np.interp([0.9, 1.77], v, current)
    source = 1.5 + 50.0 * (chord[0] + (1.5 - 0.9) * (chord[1] - chord[0]) / 0.87)
    solved = v[np.argmin(np.abs(v + 50.0 * current - source))]
    assert middle == pytest.approx(solved, abs=6e-3)
    assert middle > 1.5 + 1e-3
    linear = pad.PadModel(line, 0.9, 1.77, dc_load=(v, -(1.8 - v) / 50.0))
    assert linear.bend(np.array([1.2, 1.5])) == pytest.approx([1.2, 1.5], abs=1e-9)
