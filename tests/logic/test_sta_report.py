import subprocess
import sys

import pytest

from tests.logic.sta_report import ROOT, expected_names, read_slack


def report(values=None, drop=None):
    """A whole report with distinct values, so that a swapped stage, corner or clock shows."""
    lines = []
    for index, name in enumerate(expected_names()):
        if name == drop:
            continue
        value = (values or {}).get(name, f"{0.125 * index - 1.5:.3f}")
        lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def test_known_answer():
    figures = read_slack(report({"setup_slack_ns.repaired.slow.clk_rd": "-0.097",
                                 "setup_slack_ns.placed.slow.clk_rd": "-1.788",
                                 "cells.synthesised": "12880"}))
    assert figures["setup_slack_ns.repaired.slow.clk_rd"] == pytest.approx(-0.097)
    assert figures["setup_slack_ns.placed.slow.clk_rd"] == pytest.approx(-1.788)
    assert figures["cells.synthesised"] == 12880


def test_each_figure_keeps_its_own_value():
    figures = read_slack(report())
    values = [figures[name] for name in expected_names()]
    assert len(set(values)) == len(values)
    assert figures["hold_slack_ns.placed.slow.clk_rd"] != figures["setup_slack_ns.placed.slow.clk_rd"]
    assert figures["setup_slack_ns.repaired.fast.pclk"] != figures["setup_slack_ns.placed.fast.pclk"]


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="lacks hold_slack_ns.repaired.fast.pclk"):
        read_slack(report(drop="hold_slack_ns.repaired.fast.pclk"))


def test_clock_without_paths_fails():
    with pytest.raises(ValueError, match="no number"):
        read_slack(report({"setup_slack_ns.placed.slow.pclk": "none"}))


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="cannot be read"):
        read_slack(report() + "Error: sta.tcl, 68 Invalid method\n")


def test_empty_report_fails():
    with pytest.raises(ValueError, match="lacks"):
        read_slack("")


def test_missing_report_fails(tmp_path):
    ran = subprocess.run([sys.executable, str(ROOT / "tests/logic/sta_report.py"), "--report",
                          str(tmp_path / "slack.txt")], capture_output=True, text=True)
    assert ran.returncode == 1 and "no slack report" in ran.stderr
