import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
RTL = ["dq_pkg.sv", "dq_pole_weights_pkg.sv", "dq_sync.sv", "dq_reset_sync.sv", "dq_vote.sv", "dq_prbs_gen.sv",
       "dq_prbs_check.sv", "dq_gearbox.sv", "dq_zq_cal.sv", "dq_offset_cal.sv", "dq_adapt.sv", "dq_rd_control.sv",
       "dq_sequencer.sv", "dq_apb_regs.sv", "dq_byte.sv"]
CASES = ["full_sequence", "codes_termination", "codes_trims", "codes_dfe", "adaptation_exit", "prbs_error_free",
         "planted_tail", "tail_limit", "zq_resistor_too_low", "zq_resistor_too_high", "offset_planted_pair",
         "align_positions_0_to_7", "align_positions_8_to_15", "read_without_strobe", "read_with_toggling_dq"]
VOTE_CASES = ["vote_acquisition_rules", "vote_tail_rules", "vote_full_words", "vote_amplitude_rules", "vote_tail_grow",
              "vote_refine_rules", "vote_state_by_word"]
FIGURE = re.compile(r"^(reset_\w+) = (\d+)$", re.M)


def sources():
    return [ROOT / "rtl" / name for name in RTL]


TOP = "tb_byte"
MODULES = ["tests.logic.logic_cases", "tests.logic.vote_cases"]
# Explicit compiler flags, so that nothing from the environment (a -march=native among them) reaches the model's
# C++. The design goes through the compiler as one file without precompiled headers, which builds it in about
# two thirds of the time, and only the design is optimised: the run time is nearly all the plant in Python.
MAKE_FLAGS = ["OPT=", "OPT_FAST=-O1", "OPT_SLOW=-O0", "OPT_GLOBAL=-O0", "CFLAGS=", "CXXFLAGS=", "USER_CPPFLAGS=",
              "USER_LDFLAGS=", "VM_PARALLEL_BUILDS=0", "VM_TRACE=0"]
BUILD_MINUTES = 10


def verilator_commands(build):
    """The Verilator and make commands that build tb_byte's model into build, on one core."""
    from cocotb_tools import config

    library = config.libs_dir
    verilate = ["verilator", "-cc", "--exe", "-Mdir", str(build), "--top-module", TOP, "--prefix", "Vtop", "-o", TOP,
                "--vpi", "--public-flat-rw", "--timing", "--timescale", "1ns/1ps",
                "-LDFLAGS", f"-Wl,-rpath,{library} -L{library} -lcocotbvpi_verilator",
                str(config.share_dir / "lib" / "verilator" / "verilator.cpp"), *map(str, sources()),
                str(ROOT / "tests/logic/tb_byte.sv")]
    compile_model = ["make", "-j", "1", "-C", str(build), "-f", "Vtop.mk", *MAKE_FLAGS]
    return [verilate, compile_model]


def verilator_build(folder):
    """Builds the model once for every case of the run; the log keeps both steps' output."""
    build = folder / f"sim_{TOP}"
    if build.exists():
        shutil.rmtree(build)
    log = folder / "build.log"
    text = []
    for command in verilator_commands(build):
        text.append("$ " + " ".join(command))
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_MINUTES * 60)
        except subprocess.TimeoutExpired:
            log.write_text("\n".join(text) + f"\nran past {BUILD_MINUTES} minutes\n")
            raise RuntimeError(f"the Verilator build ran past {BUILD_MINUTES} minutes; see {log}") from None
        text.append(done.stdout + done.stderr)
        log.write_text("\n".join(text))
        if done.returncode:
            raise RuntimeError(f"the Verilator build failed in {command[0]}; see {log}")
    if not (build / TOP).exists():
        raise RuntimeError(f"the Verilator build left no model; see {log}")
    return build


def cocotb_cases(folder, model, modules, only=None, planted_offsets=True):
    """Runs the cases of the modules in one Verilator simulation; returns {case: passed} from the results file."""
    from cocotb_tools.runner import get_runner

    build = verilator_build(folder)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    environment = {"LOGIC_MODEL": str(model), "LOGIC_OUT": str(folder), "OMP_NUM_THREADS": "1",
                   "OPENBLAS_NUM_THREADS": "1", "LOGIC_PLANTED_OFFSETS": "1" if planted_offsets else "0"}
    get_runner("verilator").test(test_module=modules, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=build,
                                 test_dir=folder, results_xml=str(results), extra_env=environment, testcase=only,
                                 log_file=folder / "cases.log")
    return read_results(results)


def read_results(path):
    """{case: passed} from cocotb's results file; a failed, errored or skipped case has not passed."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"cocotb wrote no results at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuntimeError(f"the results file {path} cannot be read: {error}") from error
    passed = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise RuntimeError(f"a case in {path} has no name")
        passed[name] = not any(child.tag in ("failure", "error", "skipped") for child in case)
    return passed


def count_failures(passed, expected):
    """Failed cases among those expected; a case that did not run counts as failed, and an unknown one stops."""
    unknown = sorted(set(passed) - set(expected))
    if unknown:
        raise RuntimeError(f"cases outside the bench's list ran: {unknown}")
    return sum(0 if passed.get(case) else 1 for case in expected)


def reset_figures(text):
    """The reset test's two figures from its output."""
    figures = {name: int(value) for name, value in FIGURE.findall(text)}
    if set(figures) != {"reset_checks", "reset_unknown_outputs"} or figures["reset_checks"] == 0:
        raise RuntimeError("the reset test gave no verdict")
    return figures


def reset_test(folder):
    """Compiles and runs the reset test; returns its figures."""
    binary = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources()),
                               str(ROOT / "tests/logic/tb_reset.sv")], capture_output=True, text=True)
    (folder / "reset_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"the reset test did not compile; see {folder / 'reset_build.log'}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"the reset test stopped; see {folder / 'reset.log'}")
    return reset_figures(ran.stdout)


def main():
    parser = argparse.ArgumentParser(description="Cases of the byte logic around a stated model, and the reset "
                                                 "test. Prints failures, the case count and the codes found.")
    parser.add_argument("--model", default=str(ROOT / "tests/cases/logic_model_tt.json"),
                        help="stated model written by scripts/write_logic_case.py")
    parser.add_argument("--codes", action="store_true", help="run the full sequence alone and print its codes")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = Path(args.model).resolve()
    if not model.exists():
        raise RuntimeError(f"no model parameters at {model}")

    (folder / "codes.json").unlink(missing_ok=True)
    if args.codes:
        expected = ["full_sequence"]
        passed = cocotb_cases(folder, model, MODULES[:1], only=expected, planted_offsets=False)
    else:
        expected = CASES + VOTE_CASES
        passed = cocotb_cases(folder, model, MODULES)
    failures = count_failures(passed, expected)
    for case in expected:
        print(f"case_{case} = {1 if passed.get(case) else 0}")

    if not args.codes:
        figures = reset_test(folder)
        for name, value in figures.items():
            print(f"{name} = {value}")
        failures += 1 if figures["reset_unknown_outputs"] else 0
        print(f"cases = {len(expected) + 1}")

    codes = folder / "codes.json"
    if codes.exists():
        found = json.loads(codes.read_text())
        print(f"code_termination = {found['termination']}")
        for lane, values in enumerate(found["lanes"]):
            for name in ("h1", "dlev", "err_code", "amp", "pole"):
                print(f"code_lane{lane}_{name} = {values[name]}")
            for slicer, trim in zip(("ep", "em", "op", "om", "err"), values["trim"]):
                print(f"code_lane{lane}_trim_{slicer} = {trim}")
    elif args.codes:
        failures += 1
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
