#!/usr/bin/env python3
"""serom logic bench and reset test"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "logic"

DEFAULT_CONTENT = "content/serom.hex"
DEAD_ROW_CONTENT = "tests/cases/logic_dead_row.hex"
DEAD_ROW = 8

# Icarus starts its complaints with one of these words. A complaint voids the run even
# where the bench counts the same fault, so a missing content file is never a pass.
COMPLAINT = re.compile(r"^\s*(\w+ )?(warning|error|fatal|sorry|internal error)\b", re.IGNORECASE)


class RunError(Exception):
    pass


def figure(lines, name):
    """Return the one integer printed as 'name = N', or raise RunError."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for match in map(pattern.match, lines) if match]
    if len(values) != 1:
        raise RunError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise RunError(f"'{name}' is not a count: {values[0]}")
    return int(values[0])


def complaints(lines):
    """Simulator warnings and errors among the output lines."""
    return [line for line in lines if COMPLAINT.match(line)]


def run(command, label, quiet=False):
    """Run a command from the project root, echo its output and return its lines."""
    print(f"[{label}] {' '.join(str(part) for part in command)}", flush=True)
    try:
        process = subprocess.Popen([str(part) for part in command], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise RunError(f"{label}: cannot start {command[0]}: {error}")
    lines = []
    for line in process.stdout:
        line = line.rstrip("\n")
        lines.append(line)
        if not quiet and not re.match(r"^\w+\s*=", line):
            print(f"[{label}]   {line}", flush=True)
    status = process.wait()
    if status != 0:
        raise RunError(f"{label}: exit status {status}")
    return lines


def compile_bench(image, sources, include, label):
    image.unlink(missing_ok=True)
    lines = run(["iverilog", "-g2012", "-Wall", "-I", include, "-o", image, *sources], label)
    if lines:
        raise RunError(f"{label}: the compiler printed {len(lines)} lines, expected none")
    if not image.is_file():
        raise RunError(f"{label}: no image written")


def simulate(image, plusargs, label, name):
    lines = run(["vvp", "-n", image, *plusargs], label)
    bad = complaints(lines)
    if bad:
        raise RunError(f"{label}: simulator complaint: {bad[0]}")
    value = figure(lines, name)
    print(f"[{label}] {name}: {value}", flush=True)
    return value


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    dead_row_include = BUILD / "dead_row"
    bench = ["rtl/serom_bist.sv", "rtl/serom_macro.sv", "tests/logic/serom_tb.sv"]
    reset = ["rtl/serom_bist.sv", "tests/logic/serom_reset_tb.sv"]

    # Generate the expected signature of the dead-row content
    (dead_row_include / "serom_expected.svh").unlink(missing_ok=True)
    run([sys.executable, "rom/serom_gen.py", DEAD_ROW_CONTENT, "--out", dead_row_include], "generate")
    if not (dead_row_include / "serom_expected.svh").is_file():
        raise RunError("generate: no serom_expected.svh written")

    # Compile the bench once per content, and the reset test
    compile_bench(BUILD / "serom_tb.vvp", bench, "rom", "compile default")
    compile_bench(BUILD / "serom_tb_dead_row.vvp", bench, dead_row_include, "compile dead row")
    compile_bench(BUILD / "serom_reset_tb.vvp", reset, "rom", "compile reset")

    # Run the benches
    failures = simulate(BUILD / "serom_tb.vvp", [f"+serom_content={ROOT / DEFAULT_CONTENT}"],
                        "bench default", "failures")
    failures += simulate(BUILD / "serom_tb_dead_row.vvp",
                         [f"+serom_content={ROOT / DEAD_ROW_CONTENT}", f"+dead_row={DEAD_ROW}"],
                         "bench dead row", "failures")
    reset_unknown = simulate(BUILD / "serom_reset_tb.vvp", [], "reset", "reset_unknown")

    print(f"failures = {failures}")
    print(f"reset_unknown = {reset_unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        print(f"logic run failed: {error}", file=sys.stderr)
        sys.exit(1)
