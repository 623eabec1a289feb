import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from model import channel as model

ROOT = Path(__file__).resolve().parent.parent
UI = 625e-12
EDGE = 50e-12
START = 100e-12
STEP = 1e-12
STOP = 25e-9

# SPICE against the FFT of S21
PEAK_TOLERANCE = 0.03         # of the FFT peak
RMS_TOLERANCE = 0.02          # of the FFT peak, over 20 UI from 2 UI before the peak
PEAK_TIME_TOLERANCE = 20e-12


@pytest.fixture(scope="module")
def nominal():
    return model.Channel.from_dict(model.PARAMETERS)


def test_insertion_loss_at_800_mhz(nominal):
    assert model.insertion_loss_db(nominal)[0] == pytest.approx(6.0, abs=0.1)


def test_roughness_is_the_fitted_value(nominal):
    fitted = model.fit_roughness(nominal)
    assert fitted >= 1
    assert nominal.roughness == pytest.approx(fitted, abs=1e-3)


def test_dc_resistance_of_half_ounce_line(nominal):
    # 600 mm of 75 um x 17.4 um copper is 7.93 ohm, the package adds 0.46 ohm
    assert model.resistance_dc(nominal) == pytest.approx(8.39, abs=0.05)
    s21 = model.s_parameters(model.abcd(nominal, np.array([0.0])), 50)[0, 1, 0]
    assert abs(s21) == pytest.approx(100 / (100 + model.resistance_dc(nominal)), rel=1e-6)


def test_loss_grows_with_roughness_and_falls_with_thicker_copper(nominal):
    base = model.insertion_loss_db(nominal)[0]
    assert model.insertion_loss_db(nominal.replace(roughness=1.5))[0] > base + 0.5
    assert model.insertion_loss_db(nominal.replace(board_copper=model.OUNCE))[0] < base - 0.3


def test_stripline_is_50_ohm(nominal):
    board, package, _ = nominal.lines()
    omega = 2 * math.pi * nominal.reference_frequency
    for line in (board, package):
        impedance = math.sqrt(line.inductance / (model.MU0 * model.EPS0 * line.permittivity(omega).real / line.inductance))
        assert impedance == pytest.approx(50, rel=1e-3)


def _spice_pulse(folder, subcircuit):
    deck = folder / "pulse.sp"
    deck.write_text("\n".join([
        "* channel pulse between 50 ohm ports",
        f'.include "{subcircuit}"',
        f"vsource source 0 pwl(0 0 {START:g} 0 {START + EDGE:g} 2 {START + UI:g} 2 {START + UI + EDGE:g} 0)",
        "rsource source near 50",
        "cnear near 0 250f",
        "xchannel near far channel",
        "cfar far 0 250f",
        "rload far 0 50",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {STOP:g}",
        "wrdata pulse.data v(far)",
        ".endc",
        ".end",
        "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    table = np.loadtxt(folder / "pulse.data")
    return table[:, 0], table[:, 1]


def test_spice_pulse_matches_fft_of_s21(nominal, tmp_path):
    subcircuit = tmp_path / "channel.spice"
    subcircuit.write_text(model.spice_text(nominal))
    spice_time, spice_voltage = _spice_pulse(tmp_path, subcircuit)

    time, voltage = model.pulse_response(nominal, UI, EDGE, START, STEP, 200e-9)
    keep = time <= STOP
    time, voltage = time[keep], voltage[keep]
    spice = np.interp(time, spice_time, spice_voltage)

    peak = np.argmax(voltage)
    window = (time >= time[peak] - 2 * UI) & (time < time[peak] + 18 * UI)
    assert abs(spice.max() / voltage[peak] - 1) < PEAK_TOLERANCE
    assert abs(time[np.argmax(spice)] - time[peak]) < PEAK_TIME_TOLERANCE
    assert np.sqrt(np.mean((spice[window] - voltage[window]) ** 2)) < RMS_TOLERANCE * voltage[peak]


def test_pulse_response_of_a_known_line():
    # a lossless matched line delays the pulse and leaves it whole
    time = np.arange(4000) * STEP
    frequency = np.fft.rfftfreq(len(time), STEP)
    delay = 500e-12
    spectrum = model.pulse_spectrum(frequency, UI, EDGE, START) * np.exp(-2j * np.pi * frequency * delay) / STEP
    voltage = np.fft.irfft(spectrum, len(time))
    assert voltage[int(round((START + delay + EDGE + UI / 2) / STEP))] == pytest.approx(1, abs=0.01)
    assert abs(voltage[int(round((START + delay - 20e-12) / STEP))]) < 0.01
    crossing = START + delay + EDGE / 2
    assert voltage[int(round(crossing / STEP))] == pytest.approx(0.5, abs=0.02)


def test_touchstone_reads_back(nominal, tmp_path):
    written = model.write_touchstone(nominal, tmp_path / "channel.s2p")
    read = skrf.Network(str(written))
    frequency = model.touchstone_frequencies()
    source = model.s_parameters(model.abcd(nominal, frequency), 50)
    assert np.allclose(read.f, frequency, rtol=1e-12)
    assert np.allclose(read.s, source, rtol=1e-9, atol=1e-12)
    assert np.allclose(read.z0, 50)


def test_spice_subcircuit_has_no_end_caps(nominal):
    text = model.spice_text(nominal)
    assert ".subckt channel near far" in text
    elements = [line for line in text.splitlines() if line and line[0] in "rlct"]
    capacitors = [line for line in elements if line.startswith("c")]
    assert capacitors
    assert not [line for line in capacitors if {"near", "far"} & set(line.split()[1:3])]
    assert all("rel=10" in line for line in elements if line.startswith("t"))


@pytest.mark.parametrize("change", [
    {"board_dk": "4.3"},
    {"board_length": float("nan")},
    {"board_df": -0.025},
    {"roughness": 0.9},
    {"board_copper": 10e-6},
    {"via_antipad": 0.2e-3},
    {"board_lenght": 0.6},
])
def test_garbled_parameter_fails(change):
    with pytest.raises(ValueError):
        model.Channel.from_dict({**model.PARAMETERS, **change})


def test_missing_parameter_fails():
    values = dict(model.PARAMETERS)
    del values["pad_capacitance"]
    with pytest.raises(ValueError):
        model.Channel.from_dict(values)


@pytest.mark.parametrize("vddq", [1.8, 1.71])
def test_dram_driver_swing_and_edges(tmp_path, vddq):
    driver = ROOT / "benches/dram_driver.spice"
    deck = tmp_path / "driver.sp"
    deck.write_text("\n".join([
        "* dram driver into an ideal 50 ohm",
        f'.include "{driver}"',
        f"vq vq 0 {vddq}",
        "rload vq pad 50",
        "xdriver pad ctl 0 dram_driver",
        "vctl ctl 0 pwl(0 0 0.975n 0 1.025n 1 2.975n 1 3.025n 0)",
        ".control",
        "set num_threads=1",
        "tran 0.1p 5n",
        "wrdata driver.data v(pad)",
        ".endc",
        ".end",
        "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    table = np.loadtxt(tmp_path / "driver.data")
    time, pad = table[:, 0], table[:, 1]
    high = np.interp(0.9e-9, time, pad)
    low = np.interp(2.9e-9, time, pad)
    assert high == pytest.approx(vddq, abs=1e-3)
    assert high - low == pytest.approx(vddq / 1.8, abs=0.01)

    def crossing(level, falling, after):
        beyond = (pad < level) if falling else (pad > level)
        index = np.flatnonzero((time > after) & beyond)[0]
        fraction = (level - pad[index - 1]) / (pad[index] - pad[index - 1])
        return time[index - 1] + fraction * (time[index] - time[index - 1])

    level_80 = low + 0.8 * (high - low)
    level_20 = low + 0.2 * (high - low)
    fall = crossing(level_20, True, 1e-9) - crossing(level_80, True, 1e-9)
    rise = crossing(level_80, False, 3e-9) - crossing(level_20, False, 3e-9)
    assert 40e-12 < fall < 60e-12 and 40e-12 < rise < 60e-12
    assert (fall + rise) / 2 == pytest.approx(50e-12, abs=3e-12)
