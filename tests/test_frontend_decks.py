import re
import shutil

import numpy as np
import pytest

from model import lane_codes, ngspice

UI = lane_codes.UI


def pwl_pairs(text):
    body = re.search(r"pwl\(([^)]*)\)", text.replace("\n+", " "))[1]
    numbers = [float(value) for value in body.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


# RAMPS

def test_ramp_puts_every_level_on_an_even_corner():
    levels = [0.3, 0.5, 0.4, 1.9]
    times, values = pwl_pairs(lane_codes.ramp(levels))
    assert values.tolist() == levels
    assert times == pytest.approx([0, lane_codes.RAMP_S / 3, 2 * lane_codes.RAMP_S / 3, lane_codes.RAMP_S], rel=1e-6)
    assert lane_codes.ramp_tran(4).split()[1:] == [f"{lane_codes.RAMP_S / 3:.6g}", f"{lane_codes.RAMP_S:.6g}", "0",
                                                   f"{lane_codes.RAMP_MAX_STEP:.6g}"]


def test_table_levels():
    pad = lane_codes.pad_levels(1.8)
    assert len(pad) == 56 and pad[0] == pytest.approx(0.81) and pad[-1] == pytest.approx(1.8)
    source = lane_codes.transfer_levels()
    assert len(source) == 81 and source[0] == 0.3 and source[-1] == 1.9 and source[1] == 0.32


def test_on_ramp_reads_each_vector_at_the_corners():
    times = lane_codes.ramp_times(3)
    time = np.sort(np.concatenate([times, times[:-1] + 1e-7]))
    waves = {"time": time, "v(a)": 2.0 * time / lane_codes.RAMP_S, "v(b)": 1.0 - time / lane_codes.RAMP_S}
    a, b = lane_codes.on_ramp(waves, 3, ["v(a)", "v(b)"])
    assert a == pytest.approx([0.0, 1.0, 2.0])
    assert b == pytest.approx([1.0, 0.5, 0.0])
    b, a = lane_codes.on_ramp(waves, 3, ["v(b)", "v(a)"])
    assert a == pytest.approx([0.0, 1.0, 2.0])


def test_on_ramp_refuses_a_short_or_garbled_transient():
    time = np.linspace(0, lane_codes.RAMP_S / 2, 5)
    with pytest.raises(ValueError, match="ended before"):
        lane_codes.on_ramp({"time": time, "v(a)": time}, 3, ["v(a)"])
    time = np.linspace(0, lane_codes.RAMP_S, 5)
    with pytest.raises(ValueError, match="finite"):
        lane_codes.on_ramp({"time": time, "v(a)": np.where(time > 0, np.nan, 0.0)}, 3, ["v(a)"])
    with pytest.raises(KeyError):
        lane_codes.on_ramp({"time": time}, 3, ["v(a)"])


def test_pad_load_takes_the_current_into_the_pad_and_the_differential_output():
    class Canned:
        vddq = 1.8

        def run_many(self, decks):
            assert [deck["name"] for deck in decks] == ["frontend_load", "frontend_transfer"]
            load_times = lane_codes.ramp_times(56)
            transfer_times = lane_codes.ramp_times(81)
            values = {f"load_{name}_{k}": float(k + 1) for name in ("f", "g", "c", "hr", "hi") for k in range(3)}
            load = {"time": load_times, "v(cpad_in)": np.array(lane_codes.pad_levels(1.8)) - 0.01,
                    "i(vpadc)": -0.02 * np.ones(56)}
            transfer = {"time": transfer_times, "v(b_in)": np.array(lane_codes.transfer_levels()),
                        "v(bsum_p)": np.full(81, 0.6), "v(bsum_n)": np.full(81, 0.5)}
            return [(values, load), ({}, transfer)]

    load, transfer = lane_codes.pad_load(Canned(), 27)
    assert load["dc_i"] == pytest.approx([0.02] * 56)
    assert load["dc_v"][0] == pytest.approx(0.80) and load["dc_v"][-1] == pytest.approx(1.79)
    assert load["frequency"] == [1.0, 2.0, 3.0]
    assert transfer["y"] == pytest.approx([0.1] * 81)
    assert transfer["v"][-1] == pytest.approx(1.9)


# PAD EDGES

def pad_wave(high=1.77, low=0.87, tail=0.005):
    """A pad that falls 4 ns after the fall's launch and rises 4 ns after the rise's, each with a slow tail."""
    time = np.arange(0, lane_codes.EDGES_STOP_S + 1e-12, lane_codes.STEP)
    t_fall = lane_codes.START_S + lane_codes.IDLE_UI * UI + 4e-9
    t_rise = t_fall + lane_codes.EDGE_UI * UI
    swing = high - low
    after_fall = np.clip(time - t_fall, 0, None)
    fallen = high - (swing - tail) * (1 - np.exp(-after_fall / 100e-12)) - tail * (1 - np.exp(-after_fall / 20e-9))
    before_rise = float(np.interp(t_rise, time, fallen))
    after_rise = np.clip(time - t_rise, 0, None)
    wave = np.where(time < t_rise, fallen, before_rise + (high - before_rise) * (1 - np.exp(-after_rise / 100e-12)))
    return {"time": time, "v(dq_in)": wave}, before_rise


def test_pad_edges_take_the_dc_levels_and_each_edge_from_its_own_start():
    waves, before_rise = pad_wave()
    edges = lane_codes.pad_edges({"pad_dc_high": 1.77, "pad_dc_low": 0.865}, waves)
    assert (edges["v_high"], edges["v_low"]) == (1.77, 0.865)
    fall, rise = np.array(edges["fall"]["v"]), np.array(edges["rise"]["v"])
    assert fall[0] == pytest.approx(0.0, abs=1e-5) and rise[0] == pytest.approx(0.0, abs=1e-5)
    assert fall[-1] == pytest.approx(-0.9 + 0.005 * np.exp(-(len(fall) * lane_codes.STEP - 4e-9) / 20e-9), abs=2e-3)
    launch = lane_codes.START_S + (lane_codes.IDLE_UI + lane_codes.EDGE_UI) * UI - lane_codes.STEP
    start = float(np.interp(launch, waves["time"], waves["v(dq_in)"]))
    assert before_rise < start < 0.88
    assert rise[-1] == pytest.approx(1.77 - start, abs=1e-6)
    assert fall.min() < -0.85 and rise.max() > 0.85
    assert edges["fall"]["dt"] == edges["rise"]["dt"] == lane_codes.STEP


def test_pad_edges_refuse_a_missing_level_or_a_short_transient():
    waves, _ = pad_wave()
    with pytest.raises(ValueError, match="pad_dc_low"):
        lane_codes.pad_edges({"pad_dc_high": 1.77}, waves)
    short = {name: wave[: len(wave) // 2] for name, wave in waves.items()}
    with pytest.raises(ValueError, match="ended before"):
        lane_codes.pad_edges({"pad_dc_high": 1.77, "pad_dc_low": 0.865}, short)


# FRONT-END STEP

def test_step_source_has_a_corner_every_step_over_the_ramp_and_after_it():
    times, values = pwl_pairs(lane_codes.step_source(1.8))
    assert values[0] == values[1] == pytest.approx(0.882)
    assert times[1] == pytest.approx(lane_codes.STEP_AT_S)
    assert np.diff(times[1:]) == pytest.approx(lane_codes.STEP, rel=1e-3)
    assert times[-1] == pytest.approx(lane_codes.STEP_AT_S + lane_codes.STEP_RAMP + lane_codes.STEP_DENSE_S, rel=1e-6)
    ramp = times <= lane_codes.STEP_AT_S + lane_codes.STEP_RAMP + 1e-15
    assert values[ramp][-1] == pytest.approx(1.8) and np.all(np.diff(values[ramp][1:]) > 0)
    assert np.all(values[~ramp] == pytest.approx(1.8))


# RAMP AGAINST A DC SWEEP

def test_ramped_transfer_matches_a_dc_sweep(tmp_path):
    """The schematic front end's transfer from the ramp against an operating point at three of its levels."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    sim = ngspice.standalone(tmp_path, "tt_025C_1v80", workers=1)
    _, waves = sim.run("ramp", lane_codes.transfer_deck(27, sim.vddq), lane_codes.TRANSFER_VECTORS)
    v, p, n = lane_codes.on_ramp(waves, len(lane_codes.transfer_levels()), lane_codes.TRANSFER_VECTORS)
    picked = [15, 40, 65]
    sources = [lane_codes.transfer_levels()[index] for index in picked]
    sweep = lane_codes.transfer_deck(27, sim.vddq).split(".control")[0]
    sweep = re.sub(r"(?m)^vstep src 0 pwl\([^)]*\)", "vstep src 0 dc 0", sweep.replace("\n+", " "))
    sweep = re.sub(r"(?m)^\.tran .*$", "", sweep)
    control = ["dc vstep " + " ".join(f"{level}" for level in (sources[0], sources[-1], sources[1] - sources[0]))]
    control += ["let out = v(bsum_p) - v(bsum_n)", "let k = 0", "while k < length(out)", "  let point = out[k]",
                '  echo "dc_y_$&k = $&point"', "  let k = k + 1", "end"]
    values, _ = sim.run("sweep", sweep + "\n.control\n" + "\n".join(control) + "\n.endc")
    y = lane_codes.indexed(values, "dc_y")
    assert len(y) == 3
    assert np.abs((p - n)[picked] - np.array(y)) == pytest.approx(0.0, abs=5e-4)
