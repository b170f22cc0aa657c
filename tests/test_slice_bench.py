# Slice bench measurement tests

import math
import os
import re
import shutil
import subprocess

import pytest

REPO_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(REPO_ROOT, "benches", "slice.sp")
STANDIN = os.path.join(REPO_ROOT, "tests", "cases", "bench_standins", "slice.sp")

VDD = 1.2
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
MARGIN_DRIVE = "RSN_MARGIN SN_SRC xmargin.sn 1k"


def sense_output(sense, trip, gain, offset=0.0):
    return offset + 0.5 * VDD * (1 - math.tanh(gain * (sense - trip)))


def crossing(trip, gain):
    # Bisect SO(SN) = SN, the point that the bench reports
    low, high = 0.0, VDD
    for _ in range(60):
        middle = (low + high) / 2
        if sense_output(middle, trip, gain) > middle:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def standin_text(path, renames=()):
    with open(STANDIN, encoding="ascii") as handle:
        text = handle.read()
    for old, new in renames:
        text = re.sub(rf"\b{old}\b", new, text)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    return path


def run_bench(folder, trip=0.66, gain=1000.0, shift=0.2, so_offset=0.0, renames=(),
              replacements=()):
    # Swap the kit and cell includes for the stand-in and set its levels in front of the
    # control block, which is left exactly as the bench has it
    os.makedirs(folder, exist_ok=True)
    standin = standin_text(os.path.join(folder, "standin.sp"), renames)
    with open(BENCH, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    kept = [lines[0], "", f".include {standin}"]
    for line in lines[1:]:
        keyword = line.strip().lower()
        if keyword.startswith(".include") or keyword.startswith(".lib"):
            continue
        if keyword.startswith(".control"):
            kept += [f".param slice_trip={trip} slice_gain={gain}",
                     f".param slice_shift={shift} slice_so_offset={so_offset}", ""]
        kept.append(line)
    text = "\n".join(kept) + "\n"
    for old, new in replacements:
        assert old in text, f"the bench no longer contains {old!r}"
        text = text.replace(old, new)

    # Run ngspice on one thread
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the bench cannot run"
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write("set num_threads=1\n")
    with open(os.path.join(folder, "slice.sp"), "w", encoding="ascii") as handle:
        handle.write(text)
    print(f"running ngspice on {os.path.join(folder, 'slice.sp')}")
    result = subprocess.run([ngspice, "-b", "slice.sp"], cwd=folder, capture_output=True,
                            text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = match.group(2)
    return figures, result


def figure(run, name):
    figures, result = run
    assert name in figures, f"{name} missing from the ngspice output:\n{result.stdout[-3000:]}"
    value = float(figures[name])
    print(f"{name} = {value}")
    return value


@pytest.mark.parametrize("trip", [0.55, 0.66, 0.76])
def test_trip_of_the_planted_level(tmp_path, trip):
    run = run_bench(tmp_path, trip=trip)
    expected = crossing(trip, 1000.0)
    assert figure(run, "trip_mv") == pytest.approx(expected * 1e3, abs=1.0)
    assert figure(run, "trip_ratio") == pytest.approx(expected / VDD, abs=1e-3)


def test_margin_trip_and_gap(tmp_path):
    # margin mode trips 0.2 V lower, so the gap is that shift
    run = run_bench(tmp_path, trip=0.66, shift=0.2)
    assert figure(run, "trip_margin_mv") == pytest.approx(crossing(0.46, 1000.0) * 1e3, abs=1.0)
    gap = (crossing(0.66, 1000.0) - crossing(0.46, 1000.0)) * 1e3
    assert figure(run, "margin_gap_mv") == pytest.approx(gap, abs=1.5)


def test_margin_above_mission_gives_a_negative_gap(tmp_path):
    run = run_bench(tmp_path, trip=0.66, shift=-0.1)
    assert figure(run, "margin_gap_mv") < -90


def test_trip_is_taken_where_output_equals_input(tmp_path):
    # With a soft gain of 5 per volt the crossing sits well away from the planted level
    run = run_bench(tmp_path, trip=0.66, gain=5.0)
    expected = crossing(0.66, 5.0)
    assert abs(expected - 0.66) > 0.01
    assert figure(run, "trip_mv") == pytest.approx(expected * 1e3, abs=1.0)


def test_output_that_never_crosses_fails(tmp_path):
    # SO shifted by -1.3 V stays below SN over the whole sweep
    run = run_bench(tmp_path, so_offset=-1.3)
    assert figure(run, "trip_ratio") < 0.45


def test_exchanged_sn_and_so_fail(tmp_path):
    run = run_bench(tmp_path, renames=[("SN", "SWAP"), ("SO", "SN"), ("SWAP", "SO")])
    assert figure(run, "trip_ratio") < 0.45


def test_missing_sn_fails(tmp_path):
    # The stand-in names its sense node SENSE, so xdut.sn is not in the run
    run = run_bench(tmp_path, renames=[("SN", "SENSE")])
    assert figure(run, "trip_ratio") < 0.45


def test_undriven_margin_node_fails(tmp_path):
    # Without its drive the margin sense node never falls, so no margin trip is found
    run = run_bench(tmp_path, replacements=[(MARGIN_DRIVE, "RSN_MARGIN SN_SRC NOWHERE 1k")])
    assert figure(run, "margin_gap_mv") < 60
