import re
import sys
import tomllib
from pathlib import Path

import pytest

from model import ngspice
from model.ngspice import SimulationError, Simulator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import termination  # noqa: E402

LEAVES = ("preamp", "taildac", "tailpole")
SCHEMATIC = ["cells/preamp.spice", "cells/taildac.spice", "cells/tailpole.spice", "cells/sumnode.spice"]
CONFIGS = ("lane", "crossed", "sumnode")

# Inner nets of the summing node that its top cell labels, as paths below a sumnode instance
LABELLED = {"polep", "polen", "xtaildac.src5a", "xtaildac.src5b"}
SCHEMATIC_ONLY = {"sumnode_op"}


def config(name):
    return tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())


def rows(name):
    found = config(name).get("spec", [])
    include = config(name).get("include")
    if include:
        found += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    return found


def deck_benches():
    """(configuration, bench name, deck text) of every deck bench."""
    return [(name, bench["name"], (ROOT / bench["deck"]).read_text())
            for name in CONFIGS for bench in config(name).get("bench", []) if "deck" in bench]


def netlist_lines(text):
    """Lines of a deck outside its control section, continuation lines joined."""
    lines, control = [], False
    for line in text.replace("\n+", " ").splitlines():
        word = line.split()[0].lower() if line.split() else ""
        control = word == ".control" or (control and word != ".endc")
        if not control and word and not word.startswith("*"):
            lines.append(line.split(";")[0])
    return lines


def sumnode_instances(text):
    return {line.split()[0].lower() for line in netlist_lines(text) if line.split()[-1].lower() == "sumnode"}


def inner_references(text):
    """(instance, path) of every name that reaches below a sumnode instance, probes and connections alike."""
    instances = sumnode_instances(text)
    found = re.findall(r"(?<![\w.@])(x\w+)\.([\w.]+)", text.lower())
    return {(instance, path) for instance, path in found if instance in instances}


# CONFIGURATIONS

@pytest.mark.parametrize("name", CONFIGS)
def test_summing_node_is_one_cell_with_its_four_files(name):
    cells = {cell["name"]: cell for cell in config(name)["cell"]}
    assert cells["sumnode"]["schematic"] == SCHEMATIC
    assert not set(LEAVES) & set(cells)


@pytest.mark.parametrize("name", CONFIGS)
def test_command_benches_list_the_summing_node_not_its_leaves(name):
    for bench in config(name).get("bench", []):
        listed = bench.get("cell", [])
        listed = [listed] if isinstance(listed, str) else listed
        assert not set(LEAVES) & set(listed), bench["name"]


def test_summing_node_configuration_signs_off_the_drawn_cell():
    settings = config("sumnode")
    assert settings["include"] == "signoff/sumnode.limits.toml"
    assert {cell["name"]: cell.get("layout") for cell in settings["cell"]}["sumnode"] == "build/layout/sumnode.gds"
    assert [row["figure"] for row in rows("sumnode")] == ["sumnode_ac.gain_800m"]


def test_crossed_corners_keep_the_schematic():
    assert "layout" not in {cell["name"]: cell for cell in config("crossed")["cell"]}["sumnode"]


# BENCHES

def leaves_used(text):
    return {line.split()[-1].lower() for line in netlist_lines(text) if line.lower().startswith("x")} & set(LEAVES)


def test_no_bench_instantiates_a_leaf_alone():
    decks = [(name, bench, text) for name, bench, text in deck_benches()]
    decks += [("lane", "termination", termination.PAD_AC_DECK), ("lane", "termination", termination.PAD_DC_DECK)]
    for name, bench, text in decks:
        assert not leaves_used(text), f"{name}:{bench}"


def test_benches_reach_only_ports_and_labelled_nets():
    for name, bench, text in deck_benches():
        if bench in SCHEMATIC_ONLY:
            continue
        assert "@m." not in text.lower(), f"{name}:{bench} reads a device"
        unlabelled = {path for _, path in inner_references(text)} - LABELLED
        assert not unlabelled, f"{name}:{bench} reaches {unlabelled}"


def test_reference_finder_catches_an_unlabelled_net_and_a_device():
    text = "x1 a b sumnode\nxother a b slicer\n.control\nlet v = v(x1.xpreamp.sp) + v(x1.polep) + v(xother.q)\n.endc\n"
    assert inner_references(text) == {("x1", "xpreamp.sp"), ("x1", "polep")}
    assert inner_references(text.replace("x1 a b sumnode", "x1 a b preamp")) == set()


def test_schematic_only_benches_have_no_row_where_the_layout_is_simulated():
    for name in ("lane", "sumnode"):
        named = {row["figure"].split(".")[0] for row in rows(name)}
        assert not named & SCHEMATIC_ONLY, name


def printed(text):
    """Names that a deck prints as figures: echoed, or the result of a meas."""
    echoed = re.findall(r'(?m)^\s*echo\s+"(\w+)\s*=', text)
    measured = re.findall(r"(?mi)^\s*meas\s+\w+\s+(\w+)\s", text)
    return set(echoed) | set(measured)


@pytest.mark.parametrize("name", CONFIGS)
def test_every_summing_node_row_is_printed_by_its_bench(name):
    decks = {bench["name"]: (ROOT / bench["deck"]).read_text() for bench in config(name).get("bench", [])
             if "deck" in bench and "post" not in bench}
    for row in rows(name):
        bench, figure = row["figure"].split(".")
        if bench in decks and sumnode_instances(decks[bench]):
            assert figure in printed(decks[bench]), row["name"]


def test_operating_point_bench_prints_the_moved_figures():
    text = (ROOT / "benches/blocks/sumnode_op.sp").read_text()
    assert {"preamp_sat_margin", "gm_sat_margin", "tail_vsd_min", "gm_tail_vsd_min", "tail_vsd", "tail_margin",
            "preamp_ma", "dac_source_vdsat_v"} <= printed(text)
    assert not {"preamp_sat_margin", "gm_sat_margin", "tail_vsd_min"} & printed(
        (ROOT / "benches/blocks/sumnode_dr1.sp").read_text())


# GAIN MEASUREMENT OF SUMNODE_AC
# The bench's own control section runs on a linear stand-in: a gain g with one pole at 400 MHz, so that the
# 800 MHz figure is g / sqrt(5).

STAND_IN = """\
vinp inp 0 dc 0.4 ac 0.5
vinn inn 0 dc 0.4 ac 0.5 180
e1 drive 0 inp inn {gain}
r1 drive filtered 1k
c1 filtered 0 {farad}
e2 {positive} 0 filtered 0 0.5
e3 {negative} 0 filtered 0 -0.5
r2 {positive} 0 1k
r3 {negative} 0 1k
"""
POLE_FARAD = 1 / (2 * 3.141592653589793 * 1e3 * 400e6)


def control_section():
    text = (ROOT / "benches/blocks/sumnode_ac.sp").read_text()
    return text[text.index(".control"):]


@pytest.fixture
def run_gain(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "LEVELS", ())
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")

    def run(gain, positive="outp", negative="outn"):
        body = STAND_IN.format(gain=gain, farad=POLE_FARAD, positive=positive, negative=negative) + control_section()
        sim = Simulator(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", "tt_025C_1v80", workers=1)
        values, _ = sim.run("gain", body)
        return values
    return run


def test_gain_at_800_mhz_known_answer(run_gain):
    values = run_gain(2.0)
    assert values["gain_800m"] == pytest.approx(2.0 / 5 ** 0.5, rel=0.01)
    assert values["gain_dc"] == pytest.approx(2.0, rel=0.01)
    assert values["peaking_db"] == pytest.approx(-6.99, abs=0.05)


def test_swapped_outputs_give_a_negative_gain(run_gain):
    assert run_gain(2.0, positive="outn", negative="outp")["gain_800m"] == pytest.approx(-2.0 / 5 ** 0.5, rel=0.01)


def test_gain_without_an_output_fails(run_gain):
    with pytest.raises(SimulationError):
        run_gain(2.0, negative="elsewhere")
