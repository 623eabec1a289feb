import numpy as np
import pytest

from model import lane_bench, lane_codes, ngspice, stimulus
from model.ngspice import SimulationError, Simulator

WORD = 5e-9


def clock_and_words(words, step=10e-12, first=2e-9):
    """A 200 MHz clock and four data lines per path that change at each rising edge."""
    time = np.arange(0, first + (len(words["e"]) + 1) * WORD, step)
    waves = {"v(clk200)": np.where(((time - first) % WORD < WORD / 2) & (time >= first), 1.8, 0.0)}
    index = np.clip(((time - first) // WORD).astype(int), -1, None)
    for path, rows in words.items():
        rows = np.asarray(rows)
        for bit in range(4):
            level = np.where(index >= 0, rows[np.clip(index, 0, len(rows) - 1), bit], 0)
            waves[f"v(q{path}{bit})"] = 1.8 * level
    return time, waves


def test_words_read_mid_word():
    even = [[1, 0, 0, 1], [0, 1, 1, 0], [1, 1, 0, 0]]
    odd = [[0, 0, 1, 1], [1, 0, 1, 0], [0, 1, 0, 1]]
    error = [[1, 1, 1, 1], [0, 0, 0, 0], [1, 0, 1, 0]]
    time, waves = clock_and_words({"e": even, "o": odd, "x": error})
    found = lane_bench.words(time, waves)
    assert found["e"][:3].tolist() == even
    assert found["o"][:3].tolist() == odd
    assert found["x"][:3].tolist() == error


def test_words_need_a_running_clock():
    time = np.arange(0, 20e-9, 10e-12)
    waves = {name: np.zeros_like(time) for name in lane_bench.LANE_VECTORS}
    with pytest.raises(SimulationError):
        lane_bench.words(time, waves)


def test_interleave_orders():
    even = np.array([[1, 1, 1, 1]])
    odd = np.array([[0, 0, 0, 0]])
    assert lane_bench.interleave(even, odd, False).tolist() == [1, 0, 1, 0, 1, 0, 1, 0]
    assert lane_bench.interleave(even, odd, True).tolist() == [0, 1, 0, 1, 0, 1, 0, 1]


def test_compare_finds_order_and_shift():
    sent = stimulus.prbs7(200)
    delay = 13
    stream = [1] * delay + sent
    stream = stream[: len(stream) // 8 * 8]
    rows = np.array(stream).reshape(-1, 8)
    # The odd stream leads in the received order, so even holds the later bit of each pair.
    found = {"o": rows[:, 0::2], "e": rows[:, 1::2]}
    odd_first, shift, compared, errors = lane_bench.compare_bits(sent, found)
    assert odd_first is True
    assert shift == delay
    assert errors == 0
    assert compared == len(stream) - delay


def test_compare_counts_a_planted_error():
    sent = stimulus.prbs7(200)
    stream = [1] * 6 + sent
    stream[60] ^= 1
    stream = stream[: len(stream) // 8 * 8]
    rows = np.array(stream).reshape(-1, 8)
    odd_first, shift, compared, errors = lane_bench.compare_bits(sent, {"e": rows[:, 0::2], "o": rows[:, 1::2]})
    assert (odd_first, shift, errors) == (False, 6, 1)


def test_error_samples_sit_on_even_places():
    found = {"x": np.array([[1, 0, 1, 0], [1, 1, 0, 0], [0, 0, 0, 1], [1, 1, 1, 1], [0, 1, 0, 1], [1, 0, 0, 1]])}
    samples, places = lane_bench.error_samples(found, odd_first=False, shift=4, count=30)
    assert places.tolist() == list(range(lane_bench.SKIP_BITS, 30, 2))
    assert samples[0] == found["x"].reshape(-1)[(lane_bench.SKIP_BITS + 4) // 2]
    samples, places = lane_bench.error_samples(found, odd_first=True, shift=4, count=30)
    assert places[0] % 2 == 1


def test_code_ties_are_lsb_first():
    assert lane_bench.ties(6, 4) == "0 vdd vdd 0"
    assert lane_bench.ties(1, 3) == "vdd 0 0"
    with pytest.raises(ValueError):
        lane_bench.ties(16, 4)
    with pytest.raises(ValueError):
        lane_bench.ties(-1, 4)


def test_lane_instance_has_every_port():
    codes = {"termination": 27, "vref": 36, "coarse": 4, "fine_even": 8, "fine_odd": 8, "h1": 20, "err": 80,
             "amp": 20, "pole": 8}
    line = lane_bench.lane_instance(codes).split()
    ports = open(lane_bench.ROOT / "cells/lane.spice").read().split(".ends")[0]
    names = " ".join(row.lstrip("+") for row in ports.split("\n") if row.startswith((".subckt", "+"))).split()[2:]
    assert len(line) - 2 == len(names)
    with pytest.raises(KeyError):
        lane_bench.lane_instance({key: value for key, value in codes.items() if key != "pole"})


# SOLVER SETTINGS

def test_lane_deck_carries_the_solver_settings():
    codes = {"termination": 27, "vref": 36, "coarse": 4, "fine_even": 8, "fine_odd": 8, "h1": 20, "err": 80,
             "amp": 20, "pole": 8}
    bits = stimulus.prbs7(16)
    deck = lane_bench.lane_deck(bits, codes, 30e-9)
    assert f".tran {lane_bench.SOLVER['step']} 3e-08" in deck
    assert f".options {lane_bench.SOLVER['options']}" in deck
    # Simulator.run keeps only the written vectors by putting its save line before a bare run line.
    assert "\nrun\n" in deck
    loose = lane_bench.lane_deck(bits, codes, 30e-9, {"options": "klu reltol=2e-3", "max_step": 2e-11,
                                                      "linearize": False})
    assert f".tran {lane_bench.SOLVER['step']} 3e-08 0 2e-11" in loose and ".options klu reltol=2e-3" in loose
    assert "linearize" not in loose


def test_options_after_the_operating_point_wait_for_the_first_step():
    codes = {"termination": 27, "vref": 36, "coarse": 4, "fine_even": 8, "fine_odd": 8, "h1": 20, "err": 80,
             "amp": 20, "pole": 8}
    deck = lane_bench.lane_deck(stimulus.prbs7(16), codes, 30e-9, {"after_op": "bypass=1"})
    netlist, control = deck.split(".control\n")
    assert control.splitlines()[:6] == ["stop when time gt 1e-12", "run", "delete all", "option bypass=1", "resume",
                                        "linearize"]
    assert "bypass" not in netlist
    assert deck.count("\nrun\n") == 1


RC_DECK = """v1 in 0 pulse(0 1 0 10p 10p 1 2)
r1 in out 1k
c1 out 0 1p
.tran 10p 5n"""


@pytest.mark.parametrize("linearize", [False, True])
def test_an_option_set_after_the_operating_point_reaches_the_transient(tmp_path, monkeypatch, linearize):
    monkeypatch.setattr(ngspice, "LEVELS", ())
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    sim = Simulator(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", "tt_025C_1v80", workers=1)
    found = {}
    for name, after_op in (("plain", None), ("tight", "reltol=1e-6")):
        control = lane_bench.transient_control({"after_op": after_op, "linearize": linearize})
        _, waves = sim.run(name, "\n".join([RC_DECK, *control]), ["v(out)"])
        assert waves["time"][-1] == pytest.approx(5e-9)
        assert waves["v(out)"][-1] == pytest.approx(1 - np.exp(-5), abs=2e-3)
        found[name] = len(waves["time"])
    if linearize:
        assert found["tight"] == found["plain"] == 501
    else:
        assert found["tight"] > found["plain"]


def test_the_run_ends_a_set_tail_after_the_last_bit():
    assert lane_bench.lane_stop(10, 2, 1e-9) == pytest.approx(lane_bench.DATA_START + 12 * lane_bench.UI + 1e-9)
    assert lane_bench.lane_stop() == pytest.approx(lane_bench.DATA_START + (lane_bench.PATTERN_BITS + lane_bench.TAIL_UI)
                                                   * lane_bench.UI + lane_bench.TAIL_S)
    assert lane_bench.lane_stop(tail_ui=0, tail_s=0) < lane_bench.lane_stop()


# CHARACTERISATION SIDE BY SIDE

def fake_blocks(monkeypatch, seen, broken=None):
    def block(name, result):
        def characterise(sim):
            seen[name] = sim
            if name == broken:
                raise SimulationError(f"{name}: planted")
            return result
        return characterise

    monkeypatch.setattr(lane_codes.frontend, "characterise", block("frontend", {"termination_code": 27}))
    monkeypatch.setattr(lane_codes.sumnode, "characterise", block("sumnode", {"preamp_gain": 3.0}))
    monkeypatch.setattr(lane_codes.slicer, "characterise", block("slicer", {"sampling_delay_s": 5e-11}))
    monkeypatch.setattr(lane_codes.strobe, "characterise", block("strobe", {"clk180_skew_s": 2e-11}))
    monkeypatch.setattr(lane_codes.frontend, "settling", block("thresholds", {"err": {"up": 3e-9, "down": 4e-9}}))

    def edges(sim, code):
        seen["edges"] = (sim, code)
        return {"rise": 1}, {"dt": 5e-12}, 0.01, 0.87, 0.48, {}

    monkeypatch.setattr(lane_codes, "edges_and_step", edges)


def test_characterise_runs_each_block_in_its_own_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    sim = Simulator(tmp_path / "work", tmp_path / "header.spice", tmp_path / "cells.spice", workers=2)
    seen = {}
    fake_blocks(monkeypatch, seen)
    data = lane_codes.characterise(sim)
    assert data["blocks"]["sumnode"] == {"preamp_gain": 3.0}
    assert data["blocks"]["slicer"] == {"sampling_delay_s": 5e-11}
    assert data["blocks"]["strobe"] == {"clk180_skew_s": 2e-11}
    assert data["blocks"]["frontend"] == {"termination_code": 27, "thr_tau_s": {"err": {"up": 3e-9, "down": 4e-9}}}
    assert (data["y_low"], data["low"], data["gain"]) == (0.01, 0.87, 0.48)
    folders = {name: seen[name].folder for name in ("frontend", "sumnode", "slicer", "strobe", "thresholds")}
    assert len(set(folders.values())) == 5
    assert all(folder.parent == sim.folder for folder in folders.values())
    assert all(seen[name].pool is sim.pool for name in folders)
    # The pad edges run at the front end's own termination code, in its folder.
    assert seen["edges"][0] is seen["frontend"] and seen["edges"][1] == 27


def test_a_failed_block_fails_the_characterisation(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    sim = Simulator(tmp_path / "work", tmp_path / "header.spice", tmp_path / "cells.spice", workers=2)
    fake_blocks(monkeypatch, {}, broken="slicer")
    with pytest.raises(SimulationError, match="slicer: planted"):
        lane_codes.characterise(sim)
