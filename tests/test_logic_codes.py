import importlib.util
import json
import re
import sys
from pathlib import Path

import pytest

from model import lane_bench, logic_codes
from model.logic_codes import LogicError

ROOT = Path(__file__).resolve().parents[1]

LANE0 = {"h1": 19, "dlev": 33, "err_code": 44, "amp": 16, "pole": 3, "trim_ep": 41, "trim_em": 21, "trim_op": 43,
         "trim_om": 42, "trim_err": 20}
LANE1 = {"h1": 20, "dlev": 32, "err_code": 45, "amp": 17, "pole": 2, "trim_ep": 29, "trim_em": 35, "trim_op": 30,
         "trim_om": 28, "trim_err": 38}


def output(failures=0, termination=26, drop=(), extra=()):
    """Text as run_logic.py --codes prints it, for two lanes."""
    lines = [f"case_full_sequence = {0 if failures else 1}", f"code_termination = {termination}"]
    for lane, codes in enumerate((LANE0, LANE1)):
        lines += [f"code_lane{lane}_{name} = {value}" for name, value in codes.items()]
    lines += [*extra, f"failures = {failures}"]
    return "\n".join(line for line in lines if line.split(" = ")[0] not in drop) + "\n"


def model_choice():
    codes = {"termination": 27, "vref": 34, "coarse": 8, "fine_even": 10, "fine_odd": 14, "h1": 14, "err": 48,
             "amp": 9, "pole": 8}
    model_codes = {"vref": 34, "coarse": 8, "fine_even": 10, "fine_odd": 14, "shift": 2, "h1": 14, "dlev": 40,
                   "amp": 9, "pole": 8}
    figures = {"tail_settle_ui": 43068, **{f"code_{name}": value for name, value in codes.items()},
               "code_dlev": 40, "code_shift": 2}
    return {"codes": codes, "model_codes": model_codes, "figures": figures, "instants": {"even": 1e-10}}


def instance_codes(line):
    """The codes read back from the lane's instance line, LSB first as lane_instance ties them."""
    tokens = line.split()[11:]
    widths = [("termination", 6), ("vref", 6), ("coarse", 4), ("fine_even", 5), ("fine_odd", 5), ("h1", 6),
              ("err", 7), ("amp", 6), ("pole", 4), *((name, 6) for name in logic_codes.TRIMS)]
    found = {}
    for name, width in widths:
        bits, tokens = tokens[:width], tokens[width:]
        found[name] = sum(1 << index for index, bit in enumerate(bits) if bit == "vdd")
    return found


# PARSING

def test_parse_reads_lane_zero():
    found = logic_codes.parse(output())
    assert found == dict(LANE0, termination=26)


def test_parse_takes_the_lane_asked_for():
    found = logic_codes.parse(output(), lane=1)
    assert found == dict(LANE1, termination=26)


@pytest.mark.parametrize("line", ["code_lane0_trim_err", "code_lane0_h1", "code_termination", "failures"])
def test_a_missing_line_fails(line):
    with pytest.raises(LogicError, match=line if line != "failures" else "no failures line"):
        logic_codes.parse(output(drop=(line,)))


def test_failures_fail_with_the_case_named():
    with pytest.raises(LogicError, match=r"1 failures \(full_sequence\)"):
        logic_codes.parse(output(failures=1))


@pytest.mark.parametrize("line", ["code_lane0_h1 = nineteen", "Traceback (most recent call last):",
                                  "code_lane0_amp = 16.5", "failures=0"])
def test_a_garbled_line_fails(line):
    with pytest.raises(LogicError, match="not a figure"):
        logic_codes.parse(output(extra=(line,)))


def test_a_repeated_line_fails():
    with pytest.raises(LogicError, match="twice"):
        logic_codes.parse(output(extra=("code_lane0_h1 = 5",)))


def test_empty_output_fails():
    with pytest.raises(LogicError):
        logic_codes.parse("")


# CODES IN THE DECK AND THE MODEL

def test_deck_takes_each_code_from_its_source():
    chosen = logic_codes.merge(model_choice(), dict(LANE0, termination=26))
    expected = {"termination": 26, "vref": 34, "coarse": 8, "fine_even": 10, "fine_odd": 14, "h1": 19, "err": 44,
                "amp": 16, "pole": 3, "trim_ep": 41, "trim_em": 21, "trim_op": 43, "trim_om": 42, "trim_err": 20}
    assert chosen["codes"] == expected
    assert instance_codes(lane_bench.lane_instance(chosen["codes"])) == expected


def test_model_side_uses_the_logic_taps():
    chosen = logic_codes.merge(model_choice(), dict(LANE0, termination=26))
    assert chosen["model_codes"] == {"vref": 34, "coarse": 8, "fine_even": 10, "fine_odd": 14, "shift": 2,
                                     "h1": 19, "dlev": 33, "amp": 16, "pole": 3}
    assert chosen["instants"] == {"even": 1e-10}


def test_figures_keep_the_model_choice_apart():
    figures = logic_codes.merge(model_choice(), dict(LANE0, termination=26))["figures"]
    assert (figures["code_h1"], figures["model_code_h1"]) == (19, 14)
    assert (figures["code_err"], figures["model_code_err"]) == (44, 48)
    assert (figures["code_dlev"], figures["model_code_dlev"]) == (33, 40)
    assert (figures["code_termination"], figures["model_code_termination"]) == (26, 27)
    assert figures["code_trim_om"] == 42
    assert figures["code_vref"] == 34 and "model_code_vref" not in figures
    assert figures["tail_settle_ui"] == 43068


def test_sources_name_every_code_once():
    chosen = logic_codes.merge(model_choice(), dict(LANE0, termination=26))
    record = logic_codes.record(chosen)
    assert set(record) == {*chosen["codes"], "dlev", "shift"}
    assert record["trim_ep"] == {"code": 41, "source": "logic, offset calibration of lane 0"}
    assert record["termination"]["source"] == "logic, ZQ search"
    assert record["vref"]["source"] == "model, eye scan"
    assert record["dlev"] == {"code": 33, "source": "logic, adaptation of lane 0"}
    lines = logic_codes.source_lines(chosen)
    assert len(lines) == len(record)
    # signoff reads any 'name = value' line as a figure
    assert not any("=" in line for line in lines)


def test_model_mode_sources_are_the_model():
    record = logic_codes.record(model_choice())
    assert {entry["source"].split(",")[0] for entry in record.values()} == {"model"}
    assert record["h1"]["code"] == 14 and record["dlev"]["code"] == 40


# LOGIC RUN

def stubs(tmp_path, runner_text, runner_exit=0, write_case=True):
    writer = tmp_path / "writer.py"
    writer.write_text("import sys\n" + ("open(sys.argv[sys.argv.index('--out') + 1], 'w').write('{}')\n"
                                        if write_case else ""))
    runner = tmp_path / "runner.py"
    runner.write_text("import os, sys\n"
                      "open(os.path.join(os.environ['TMP_STUB'], 'dir.txt'), 'w').write(os.environ['SIGNOFF_DIR'])\n"
                      f"sys.stdout.write({runner_text!r})\nsys.exit({runner_exit})\n")
    return {"writer": str(writer), "runner": str(runner)}


def test_find_runs_both_steps(tmp_path, monkeypatch):
    monkeypatch.setenv("TMP_STUB", str(tmp_path))
    folder = tmp_path / "logic"
    codes, cpu_s = logic_codes.find(tmp_path / "data.json", "tt_025C_1v80", folder, python=sys.executable,
                                    **stubs(tmp_path, output()))
    assert codes == dict(LANE0, termination=26)
    assert cpu_s >= 0
    assert (tmp_path / "dir.txt").read_text() == str(folder / "run")
    assert json.loads((folder / "codes.json").read_text()) == codes
    assert re.search(r"failures = 0", (folder / "run_logic.log").read_text())


def test_find_writes_the_case_without_the_model_adaptation(tmp_path, monkeypatch):
    monkeypatch.setenv("TMP_STUB", str(tmp_path))
    steps = stubs(tmp_path, output())
    Path(steps["writer"]).write_text("import json, os, sys\n"
                                     "open(os.path.join(os.environ['TMP_STUB'], 'argv.json'), 'w')"
                                     ".write(json.dumps(sys.argv))\n"
                                     "open(sys.argv[sys.argv.index('--out') + 1], 'w').write('{}')\n")
    logic_codes.find(tmp_path / "data.json", "ss_125C_1v71", tmp_path / "logic", python=sys.executable, **steps)
    argv = json.loads((tmp_path / "argv.json").read_text())
    assert argv[argv.index("--seeds") + 1] == "0"
    assert argv[argv.index("--corner") + 1] == "ss_125C_1v71"
    assert "--strobe" not in argv

    strobe = {"coarse": 7, "fine_even": 27, "fine_odd": 31, "vref": 33, "shift": 2}
    logic_codes.find(tmp_path / "data.json", "ss_125C_1v71", tmp_path / "logic", strobe=strobe,
                     python=sys.executable, **steps)
    argv = json.loads((tmp_path / "argv.json").read_text())
    assert json.loads(argv[argv.index("--strobe") + 1]) == strobe


def test_strobe_of_the_model_choice():
    assert logic_codes.strobe_of(model_choice()) == {"coarse": 8, "fine_even": 10, "fine_odd": 14, "vref": 34,
                                                     "shift": 2}


# CASE WRITER'S GIVEN CODES

def writer():
    spec = importlib.util.spec_from_file_location("write_logic_case", ROOT / "scripts/write_logic_case.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_writer_takes_given_strobe_codes():
    text = '{"vref": 33, "coarse": 7, "fine_even": 27, "fine_odd": 31, "shift": 2}'
    assert writer().given_strobe(text) == {"coarse": 7, "fine_even": 27, "fine_odd": 31, "vref": 33, "shift": 2}


@pytest.mark.parametrize("text", ['{"vref": 33, "coarse": 7, "fine_even": 27, "fine_odd": 31}',
                                  '{"vref": 33, "coarse": 7, "fine_even": 27, "fine_odd": 31, "shift": 2, "h1": 9}',
                                  '{"vref": 33.5, "coarse": 7, "fine_even": 27, "fine_odd": 31, "shift": 2}',
                                  '{"vref": 33, "coarse": 7, "fine_even": 27, "fine_odd": 31, "shift": true}',
                                  '{"vref": 33, "coarse": 7,', "[7, 27, 31, 33, 2]", ""])
def test_writer_refuses_garbled_strobe_codes(text):
    with pytest.raises(ValueError, match="--strobe"):
        writer().given_strobe(text)


def test_find_fails_on_a_non_zero_exit(tmp_path, monkeypatch):
    monkeypatch.setenv("TMP_STUB", str(tmp_path))
    with pytest.raises(LogicError, match="exited with 1"):
        logic_codes.find(tmp_path / "data.json", "tt_025C_1v80", tmp_path / "logic", python=sys.executable,
                         **stubs(tmp_path, output(), runner_exit=1))


def test_find_fails_on_reported_failures(tmp_path, monkeypatch):
    monkeypatch.setenv("TMP_STUB", str(tmp_path))
    with pytest.raises(LogicError, match="failures"):
        logic_codes.find(tmp_path / "data.json", "tt_025C_1v80", tmp_path / "logic", python=sys.executable,
                         **stubs(tmp_path, output(failures=2)))


def test_find_fails_without_a_case(tmp_path, monkeypatch):
    monkeypatch.setenv("TMP_STUB", str(tmp_path))
    with pytest.raises(LogicError, match="no case"):
        logic_codes.find(tmp_path / "data.json", "tt_025C_1v80", tmp_path / "logic", python=sys.executable,
                         **stubs(tmp_path, output(), write_case=False))


# LANE BENCH WIRING

class Stop(Exception):
    pass


def bench(tmp_path, monkeypatch, mode, nice=None):
    """lane_bench.main with the characterisation, the model's choice and the logic faked, stopped at the deck."""
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_DIR", "")):
        monkeypatch.setenv(name, str(tmp_path / value))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_n40C_1v71")
    monkeypatch.setattr(lane_bench.lane_codes, "characterise", lambda sim: {"blocks": {}})
    monkeypatch.setattr(lane_bench.lane_codes, "choose", lambda sim, data: model_choice())
    asked = {}

    def find(characterisation, corner, folder, strobe=None):
        asked.update(characterisation=characterisation, corner=corner, folder=folder, strobe=strobe)
        return dict(LANE0, termination=26), 12.5

    def deck(bits, codes, stop):
        asked["deck"] = codes
        raise Stop

    monkeypatch.setattr(lane_bench.logic_codes, "find", find)
    monkeypatch.setattr(lane_bench, "lane_deck", deck)
    monkeypatch.setattr(lane_bench.os, "nice", nice or (lambda increment: asked.update(nice=increment)))
    if mode == "lane":
        with pytest.raises(Stop):
            lane_bench.main(mode)
    else:
        lane_bench.main(mode)
    return asked


def test_lane_mode_puts_the_logic_codes_in_the_deck(tmp_path, monkeypatch, capsys):
    asked = bench(tmp_path, monkeypatch, "lane")
    assert asked["corner"] == "ss_n40C_1v71"
    assert asked["characterisation"] == tmp_path / "characterisation.json"
    assert asked["folder"] == tmp_path / "logic"
    assert asked["strobe"] == {"coarse": 8, "fine_even": 10, "fine_odd": 14, "vref": 34, "shift": 2}
    assert asked["deck"]["h1"] == 19 and asked["deck"]["trim_err"] == 20 and asked["deck"]["vref"] == 34
    printed = capsys.readouterr().out.splitlines()
    assert printed.count("code_h1 = 19") == 1 and "model_code_h1 = 14" in printed
    assert not any(line.startswith("code_h1 = 14") for line in printed)
    assert "logic_cpu_s = 12.5" in printed
    assert "source of code_trim_om: logic, offset calibration of lane 0" in printed
    record = json.loads((tmp_path / "codes.json").read_text())
    assert record["err"] == {"code": 44, "source": "logic, err_code of lane 0"}


def test_model_mode_runs_no_logic(tmp_path, monkeypatch, capsys):
    asked = bench(tmp_path, monkeypatch, "model")
    assert asked == {}      # the model bench shares the lane's decks, so neither gives way
    printed = capsys.readouterr().out.splitlines()
    assert "code_h1 = 14" in printed and "source of code_h1: model, adaptation" in printed
    assert not any(line.startswith(("model_code_", "logic_cpu_s")) for line in printed)
    record = json.loads((tmp_path / "codes.json").read_text())
    assert record["termination"] == {"code": 27, "source": "model, front end's termination table"}


def test_the_lane_bench_runs_ahead_of_the_others(tmp_path, monkeypatch):
    assert bench(tmp_path, monkeypatch, "lane")["nice"] == lane_bench.LANE_PRIORITY < 0


def test_the_lane_bench_goes_on_where_it_may_not_raise_its_priority(tmp_path, monkeypatch, capsys):
    def refuse(increment):
        raise PermissionError("not permitted")

    asked = bench(tmp_path, monkeypatch, "lane", nice=refuse)
    assert asked["deck"]["h1"] == 19
    assert any(line.startswith("note: the lane bench runs at normal priority") for line in
               capsys.readouterr().out.splitlines())
