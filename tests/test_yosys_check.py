import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "rtl"))

import yosys_check  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rtl"
CLEAN_END = "End of script. Logfile hash: 0\n"


def run(tmp_path, source, top, yosys="yosys"):
    return yosys_check.check(yosys, [source], top, tmp_path / "yosys.log", tmp_path / "netlist.json")


def fake_yosys(tmp_path, text, status=0):
    script = tmp_path / "fake_yosys"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\nexit {status}\n")
    script.chmod(0o755)
    return str(script)


# TOOL AND LOG

def test_missing_yosys_fails(tmp_path):
    assert run(tmp_path, CASES / "clean.sv", "clean_case", yosys="nokit-yosys") == [
        "yosys not found (nokit-yosys)"]


def test_yosys_error_fails(tmp_path):
    problems = run(tmp_path, CASES / "clean.sv", "clean_case", fake_yosys(tmp_path, CLEAN_END, status=1))
    assert problems == ["yosys exited with 1"]


def test_log_without_normal_end_fails(tmp_path):
    problems = run(tmp_path, CASES / "clean.sv", "clean_case", fake_yosys(tmp_path, "5. Executing CHECK pass\n"))
    assert problems == ["log lacks 'End of script.'"]


def test_yosys_warning_fails(tmp_path):
    text = "Warning: Replacing memory \\store with list of registers.\n" + CLEAN_END
    problems = run(tmp_path, CASES / "clean.sv", "clean_case", fake_yosys(tmp_path, text))
    assert problems == ["warning: Warning: Replacing memory \\store with list of registers."]


def test_missing_netlist_fails(tmp_path):
    problems = run(tmp_path, CASES / "clean.sv", "clean_case", fake_yosys(tmp_path, CLEAN_END))
    assert len(problems) == 1 and problems[0].startswith("netlist of clean_case unreadable")


def test_warning_pattern_skips_names_and_zero_totals():
    log = "Build succeeded: 0 errors, 0 warnings\nChecking module warning_case...\nWarnings: 2 unique messages\n"
    assert yosys_check.warnings_in(log) == ["Warnings: 2 unique messages"]


# DESIGNS WITH A KNOWN ANSWER

def test_clean_design_passes(tmp_path):
    assert run(tmp_path, CASES / "clean.sv", "clean_case") == []


def test_latch_fails(tmp_path):
    problems = run(tmp_path, CASES / "latch.sv", "latch_case")
    assert len(problems) == 1 and problems[0].startswith("latch: ")


def test_undriven_output_bit_fails(tmp_path):
    assert run(tmp_path, CASES / "undriven.sv", "undriven_case") == ["undriven output: pair[1]"]


def test_slang_warning_fails(tmp_path):
    problems = run(tmp_path, CASES / "overflow.sv", "overflow_case")
    assert any("vector literal too large" in problem for problem in problems)
    assert "warning: Build succeeded: 0 errors, 1 warning" in problems
