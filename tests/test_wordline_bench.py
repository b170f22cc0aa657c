# Wordline bench measurement tests

import os
import re
import shutil
import subprocess

import pytest

REPO_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(REPO_ROOT, "benches", "wordline.sp")
STANDIN = os.path.join(REPO_ROOT, "tests", "cases", "bench_standins", "wordline.sp")

VDD = 1.2
NS = 1e-9
ROWS = 16
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Row r's window starts at 1 ns + 4 ns r, and WLEN is at 50% 1.2 ns into it and
# falls through 50% 2.8 ns into it, as the bench's own sources make them.
WLEN_RISE = 1.2 * NS
WLEN_FALL = 2.8 * NS
FAILED = 1e3


def window(row):
    return 1 * NS + 4 * NS * row


# Deck preparation and runs

def standin_deck(extra_lines, replacements=()):
    # Keep the bench's netlist and control block, with the stand-ins in place of
    # the kit models and the drawn blocks
    with open(BENCH, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    kept = [lines[0], "", f".include {STANDIN}"]
    for line in lines[1:]:
        keyword = line.strip().lower()
        if keyword.startswith(".include") or keyword.startswith(".lib"):
            continue
        if keyword.startswith(".control"):
            kept += ["", "* stand-in stimulus"] + list(extra_lines) + [""]
        kept.append(line)
    text = "\n".join(kept) + "\n"
    for old, new in replacements:
        assert old in text, f"the bench no longer contains {old!r}"
        text = text.replace(old, new)
    return text


def run_deck(folder, text):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the bench cannot run"
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write("set num_threads=1\n")
    deck = os.path.join(folder, "wordline.sp")
    with open(deck, "w", encoding="ascii") as handle:
        handle.write(text)
    print(f"running ngspice on {deck}")
    result = subprocess.run([ngspice, "-b", "wordline.sp"], cwd=folder, capture_output=True,
                            text=True, check=False)
    with open(deck + ".log", "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    for name in ("rise_ns", "delay_ns", "slowest_row", "errors"):
        assert name in figures, f"{name} missing from the ngspice output:\n{result.stdout[-3000:]}"
        print(f"{name} = {figures[name]}")
    return figures


# Wordline waveforms

def ramp_points(start_level, end_level, centre, full):
    # A straight edge centred on its time, so its 50% crossing falls exactly there and
    # its 10% to 90% rise is 0.8 of its full length
    return [(centre - full / 2, start_level), (centre + full / 2, end_level)]


def pulse(row_window, full=0.1 * NS, delay=0.1 * NS, width=None):
    # One rise after WLEN in the given window and a fall after WLEN falls
    start = window(row_window)
    rise_at = start + WLEN_RISE + delay
    fall_at = start + (WLEN_FALL + 0.1 * NS if width is None else WLEN_RISE + delay + width)
    return ramp_points(0, VDD, rise_at, full) + ramp_points(VDD, 0, fall_at, 0.1 * NS)


def source(row, points, initial=0.0):
    points = sorted(points)
    text = " ".join(f"{time:.6g} {level:.6g}" for time, level in [(0.0, initial)] + points)
    return f"Vstim_wl{row} stim_wl{row} 0 PWL({text})"


def stimulus(changes=None):
    # Every row fires once in its own window with a 0.08 ns rise, 0.1 ns after WLEN,
    # unless the case gives the row its own points
    changes = changes or {}
    lines = []
    for row in range(ROWS):
        initial, points = changes.get(row, (0.0, pulse(row)))
        lines.append(source(row, points, initial))
    return lines


# Known answers

def test_known_rise_reads_back(tmp_path):
    # Row 9 rises over a 0.25 ns ramp (0.20 ns from 10% to 90%) and 0.15 ns after WLEN
    slow = pulse(9, full=0.25 * NS, delay=0.15 * NS)
    figures = run_deck(tmp_path, standin_deck(stimulus({9: (0.0, slow)})))
    assert figures["errors"] == 0
    assert figures["rise_ns"] == pytest.approx(0.200, abs=0.002)
    assert figures["delay_ns"] == pytest.approx(0.150, abs=0.002)
    assert figures["slowest_row"] == 9


def test_every_row_at_the_same_rise(tmp_path):
    figures = run_deck(tmp_path, standin_deck(stimulus()))
    assert figures["errors"] == 0
    assert figures["rise_ns"] == pytest.approx(0.080, abs=0.002)
    assert figures["delay_ns"] == pytest.approx(0.100, abs=0.002)


def test_last_row_is_measured(tmp_path):
    slow = pulse(15, full=0.3 * NS, delay=0.2 * NS)
    figures = run_deck(tmp_path, standin_deck(stimulus({15: (0.0, slow)})))
    assert figures["rise_ns"] == pytest.approx(0.240, abs=0.002)
    assert figures["delay_ns"] == pytest.approx(0.200, abs=0.002)
    assert figures["slowest_row"] == 15


# Wrong edges must fail the row

WRONG_EDGES = {
    # WL5 sits high and falls in its window
    "inverted": (VDD, ramp_points(VDD, 0, window(5) + 1.3 * NS, 0.1 * NS)
                 + ramp_points(0, VDD, window(5) + 2.9 * NS, 0.1 * NS)),
    # WL5 fires in row 6's window
    "wrong window": (0.0, pulse(6)),
    # WL5 fires in its own window and again in row 6's
    "fires twice": (0.0, pulse(5) + pulse(6)),
    # WL5 rises with the address, before WLEN
    "before WLEN": (0.0, ramp_points(0, VDD, window(5) + 0.3 * NS, 0.1 * NS)
                    + ramp_points(VDD, 0, window(5) + 2.9 * NS, 0.1 * NS)),
    # WL5 rises and never falls
    "stays high": (0.0, ramp_points(0, VDD, window(5) + 1.3 * NS, 0.1 * NS)),
    # WL5 reaches 90% only after WLEN has fallen
    "after WLEN falls": (0.0, ramp_points(0, VDD, window(5) + 2.9 * NS, 0.2 * NS)
                         + ramp_points(VDD, 0, window(5) + 3.2 * NS, 0.1 * NS)),
    # WL5 stops halfway
    "half swing": (0.0, ramp_points(0, 0.6, window(5) + 1.3 * NS, 0.1 * NS)
                   + ramp_points(0.6, 0, window(5) + 2.9 * NS, 0.1 * NS)),
}


@pytest.mark.parametrize("case", sorted(WRONG_EDGES))
def test_wrong_edge_fails(tmp_path, case):
    figures = run_deck(tmp_path, standin_deck(stimulus({5: WRONG_EDGES[case]})))
    assert figures["errors"] >= 1
    assert figures["rise_ns"] == FAILED


# Missing wordlines must fail the row

def test_wordline_that_never_rises_fails(tmp_path):
    figures = run_deck(tmp_path, standin_deck(stimulus({12: (0.0, [])})))
    assert figures["errors"] >= 1
    assert figures["rise_ns"] == FAILED


def test_missing_node_fails(tmp_path):
    # WL12 of the column and the array is renamed, so the node that the bench measures
    # does not exist
    renamed = [("WL11 WL12 WL13", "WL11 WLX WL13")]
    figures = run_deck(tmp_path, standin_deck(stimulus(), renamed))
    assert figures["errors"] >= 1
    assert figures["rise_ns"] == FAILED
