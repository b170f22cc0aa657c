"""Logic runner tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import run_logic  # noqa: E402


def test_figure_reads_its_count():
    lines = ["case healthy self-test", "  5 checks, 0 failed", "failures = 12", "reset_unknown = 3"]
    assert run_logic.figure(lines, "failures") == 12
    assert run_logic.figure(lines, "reset_unknown") == 3


@pytest.mark.parametrize("lines", [
    [],
    ["case healthy self-test"],
    ["failures = 0", "failures = 0"],
    ["failures = x"],
    ["failures = -1"],
    ["failures = 1.5"],
    ["failures ="],
])
def test_missing_or_garbled_figure_fails(lines):
    with pytest.raises(run_logic.RunError):
        run_logic.figure(lines, "failures")


def test_simulator_complaints_are_found():
    lines = [
        "ERROR: rtl/serom_macro.sv:37: $readmemh: Unable to open x.hex for reading.",
        "WARNING: tests/logic/serom_tb.sv:175: $readmemh(x.hex): Not enough words in the file",
        "VVP error: out of memory",
        "FAIL at 2616.100 ns: BIST_PASS low",
        "case every stored bit inverted, one at a time",
        "failures = 1",
    ]
    assert run_logic.complaints(lines) == lines[:3]


def copy_project(destination):
    for folder in ["rtl", "rom", "content", "tests/logic", "tests/cases"]:
        shutil.copytree(ROOT / folder, destination / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))


def run_copy(destination):
    return subprocess.run([sys.executable, "tests/logic/run_logic.py"], cwd=destination,
                          capture_output=True, text=True)


def test_bench_without_its_figure_fails(tmp_path):
    copy_project(tmp_path)
    bench = tmp_path / "tests/logic/serom_tb.sv"
    bench.write_text(bench.read_text().replace('$display("failures = %0d", failures);', ""))
    result = run_copy(tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_content_fails(tmp_path):
    copy_project(tmp_path)
    (tmp_path / "content/serom.hex").unlink()
    result = run_copy(tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "reset_unknown =" not in result.stdout
