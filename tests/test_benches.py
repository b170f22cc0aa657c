# Bench measurement tests

import importlib.util
import math
import os
import random
import re
import shutil
import subprocess
import sys

import pytest

REPO_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(REPO_ROOT, "benches")
STANDINS = os.path.join(REPO_ROOT, "tests", "cases", "bench_standins")
READ_PATH = os.path.join(STANDINS, "read_path.sp")
SENSE = os.path.join(STANDINS, "sense.sp")
BIST_CORE = os.path.join(STANDINS, "bist_core.sp")

sys.path.insert(0, BENCHES)
spec = importlib.util.spec_from_file_location("read_gen", os.path.join(BENCHES, "read_gen.py"))
read_gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(read_gen)
serom_gen = read_gen.serom_gen

VDD = 1.2
NS = 1e-9
EDGE = 0.05 * NS
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
STIMULUS_NODES = ["stim_dout0", "stim_dout1", "stim_dout2", "stim_dout3", "stim_supply",
                  "stim_lclk", "stim_wlen", "stim_pclk", "stim_latn", "stim_wl15", "stim_sn1",
                  "stim_so1", "stim_bitline", "stim_keeper"]


# Deck preparation and runs

def standin_deck(bench_text, includes, extra_lines, replacements=()):
    lines = bench_text.splitlines()
    kept = [lines[0], ""]
    kept += [f".include {path}" for path in includes]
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


def run_ngspice(folder, name, text):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the bench cannot run"
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write("set num_threads=1\n")
    deck = os.path.join(folder, name)
    with open(deck, "w", encoding="ascii") as handle:
        handle.write(text)
    print(f"running ngspice on {deck}")
    result = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True,
                            check=False, timeout=600)
    with open(deck + ".log", "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = match.group(2)
    return figures, result


def figure(run, name):
    figures, result = run
    assert name in figures, f"{name} missing from the ngspice output:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    try:
        value = float(figures[name])
    except ValueError:
        pytest.fail(f"{name} is not a number: {figures[name]!r}")
    print(f"{name} = {value}")
    return value


def bench_text(name):
    with open(os.path.join(BENCHES, name), encoding="ascii") as handle:
        return handle.read()


# Waveforms

def number(value):
    return f"{value:.6g}"


def pwl_source(name, node, initial, changes, edge=EDGE):
    # Each change is centred on its time, so the 50% crossing of a full swing falls exactly there
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        assert time - edge / 2 > points[-1][0], f"{name}: changes overlap near {time}"
        points += [(time - edge / 2, level), (time + edge / 2, new)]
        level = new
    text = " ".join(f"{number(time)} {number(value)}" for time, value in points)
    return f"V{name} {node} 0 PWL({text})"


def stimulus(sources):
    lines = []
    for node in STIMULUS_NODES:
        if node in sources:
            initial, changes = sources[node]
            lines.append(pwl_source(node, node, initial, changes))
        else:
            lines.append(f"V{node} {node} 0 0")
    return lines


def level_at(initial, changes, time):
    level = initial
    for change_time, new in sorted(changes):
        if change_time <= time:
            level = new
    return level


def plant_pulse(wave, time, level, width=0.2 * NS):
    # Put a short pulse at one sample time and return to the level that was there
    initial, changes = wave
    back = level_at(initial, changes, time)
    for change_time, _ in changes:
        assert abs(change_time - time) > width, "the planted pulse overlaps a transition"
    return initial, changes + [(time - width / 2, level), (time + width / 2, back)]


# access bench
# CLK rises (50%) at 4.05 ns + 8 ns k and falls at 8.05 ns + 8 ns k. The bench reads
# F after rises 1, 2, 4, 6 and 8, and 0 after rises 0, 3, 5, 7 and 9.

ACCESS_WORDS = [0, 1, 1, 0, 1, 0, 1, 0, 1, 0]
ACCESS_OTHER_DELAY = 1.9 * NS


def clock_rise(k):
    return (4.05 + 8 * k) * NS


def clock_fall(k):
    return (8.05 + 8 * k) * NS


def access_outputs(rise1, rise4, margin):
    # Give rises 1, 4 and 8 their planted delays and every other read a longer one, so a
    # measure on the wrong edge shows
    waves = {}
    for bit in range(4):
        changes = []
        previous = 0
        for k, word in enumerate(ACCESS_WORDS):
            delay = {1: rise1, 4: rise4, 8: margin}.get(k, [ACCESS_OTHER_DELAY] * 4)[bit]
            if word != previous:
                changes.append((clock_rise(k) + delay, VDD * word))
            previous = word
        waves[f"stim_dout{bit}"] = (0.0, changes)
    return waves


def clocked_wave(rise_delay, fall_delay, rise_level=VDD, fall_level=0.0):
    changes = []
    for k in range(len(ACCESS_WORDS)):
        changes.append((clock_rise(k) + rise_delay, rise_level))
        changes.append((clock_fall(k) + fall_delay, fall_level))
    return fall_level, changes


INNER_TIMING = {
    # node: (delay after the rise, delay after the fall), all in ns
    "stim_lclk": (0.08, 0.10),
    "stim_wlen": (0.30, 0.25),
    "stim_pclk": (0.12, 0.45),
    "stim_wl15": (0.50, 0.35),
    "stim_so1": (1.05, 0.80),
}


def access_inner(timing=INNER_TIMING, latch_open=0.60, sense_fall=0.90):
    waves = {}
    for node, (rise_delay, fall_delay) in timing.items():
        waves[node] = clocked_wave(rise_delay * NS, fall_delay * NS)
    # LATN is high while the input latches are transparent, SN1 falls on each read
    waves["stim_latn"] = clocked_wave(0.05 * NS, latch_open * NS, rise_level=0.0, fall_level=VDD)
    waves["stim_sn1"] = clocked_wave(sense_fall * NS, 0.70 * NS, rise_level=0.0, fall_level=VDD)
    return waves


MISSION_DELAYS = [1.10 * NS, 1.30 * NS, 1.20 * NS, 1.00 * NS]
SETUP_DELAYS = [1.05 * NS, 1.15 * NS, 1.25 * NS, 1.00 * NS]
MARGIN_DELAYS = [1.50 * NS, 1.60 * NS, 1.70 * NS, 1.40 * NS]


def run_access(folder, rise1=MISSION_DELAYS, rise4=SETUP_DELAYS, margin=MARGIN_DELAYS,
               outputs=None, inner=None):
    waves = access_inner() if inner is None else inner
    waves.update(access_outputs(rise1, rise4, margin) if outputs is None else outputs)
    text = standin_deck(bench_text("access.sp"), [READ_PATH], stimulus(waves))
    return run_ngspice(folder, "access.sp", text)


def test_access_takes_the_slowest_bit(tmp_path):
    run = run_access(tmp_path)
    assert figure(run, "access_ns") == pytest.approx(1.30, abs=0.005)
    assert figure(run, "access_margin_ns") == pytest.approx(1.70, abs=0.005)
    assert figure(run, "check_errors") == 0


def test_access_worst_in_the_other_order(tmp_path):
    # Move the slowest mission bit to the setup read (rise 4) and the slowest margin bit to bit 3
    rise1 = [1.20 * NS, 1.00 * NS, 1.10 * NS, 1.25 * NS]
    rise4 = [1.45 * NS, 1.10 * NS, 1.00 * NS, 1.20 * NS]
    margin = [1.40 * NS, 1.50 * NS, 1.60 * NS, 1.75 * NS]
    run = run_access(tmp_path, rise1, rise4, margin)
    assert figure(run, "access_ns") == pytest.approx(1.45, abs=0.005)
    assert figure(run, "access_margin_ns") == pytest.approx(1.75, abs=0.005)
    assert figure(run, "check_errors") == 0


def test_access_beyond_the_limit_is_reported(tmp_path):
    rise1 = [1.10 * NS, 3.40 * NS, 1.20 * NS, 1.00 * NS]
    run = run_access(tmp_path, rise1=rise1)
    assert figure(run, "access_ns") == pytest.approx(3.40, abs=0.005)


def test_output_that_never_rises_fails_access(tmp_path):
    outputs = access_outputs(MISSION_DELAYS, SETUP_DELAYS, MARGIN_DELAYS)
    outputs["stim_dout2"] = (0.0, [])
    run = run_access(tmp_path, outputs=outputs)
    assert figure(run, "access_ns") > 3.0
    assert figure(run, "access_margin_ns") > 3.0
    # bit 2 is low at both samples of the five F reads
    assert figure(run, "check_errors") == 10


def test_one_sample_wrong_at_the_late_check(tmp_path):
    outputs = access_outputs(MISSION_DELAYS, SETUP_DELAYS, MARGIN_DELAYS)
    late_check_rise6 = clock_rise(7) - 0.2 * NS
    outputs["stim_dout2"] = plant_pulse(outputs["stim_dout2"], late_check_rise6, 0.0)
    run = run_access(tmp_path, outputs=outputs)
    assert figure(run, "check_errors") == 1


def test_sample_thresholds_are_70_and_30_percent(tmp_path):
    outputs = access_outputs(MISSION_DELAYS, SETUP_DELAYS, MARGIN_DELAYS)
    # a 1 at 0.65 VDD and a 0 at 0.35 VDD are wrong, 0.75 VDD and 0.25 VDD are right
    plants = [
        ("stim_dout2", clock_rise(7) - 0.2 * NS, 0.65 * VDD),
        ("stim_dout3", clock_rise(4) - 0.2 * NS, 0.35 * VDD),
        ("stim_dout0", clock_fall(1), 0.75 * VDD),
        ("stim_dout1", clock_fall(5), 0.25 * VDD),
    ]
    for node, time, level in plants:
        outputs[node] = plant_pulse(outputs[node], time, level)
    run = run_access(tmp_path, outputs=outputs)
    assert figure(run, "check_errors") == 2


def test_stage_and_skew_figures_match_planted_delays(tmp_path):
    run = run_access(tmp_path)
    expected = {
        "stage_wlen_ns": 0.30,
        "stage_wordline_ns": 0.20,
        "stage_bitline_ns": 0.40,
        "stage_sense_ns": 0.15,
        "stage_dout_ns": 0.25,
        "skew_lclk_ns": 0.10,
        "skew_wlen_ns": 0.15,
        "skew_precharge_ns": 0.20,
        "skew_latch_open_ns": 0.35,
    }
    for name, value in expected.items():
        assert figure(run, name) == pytest.approx(value, abs=0.005), name


def test_falling_edge_out_of_order_gives_negative_skews(tmp_path):
    # WLEN falls before LCLK, and the input latches open before precharge starts
    timing = dict(INNER_TIMING, stim_wlen=(0.30, 0.04))
    run = run_access(tmp_path, inner=access_inner(timing, latch_open=0.30))
    assert figure(run, "skew_wlen_ns") == pytest.approx(-0.06, abs=0.005)
    assert figure(run, "skew_precharge_ns") == pytest.approx(0.41, abs=0.005)
    assert figure(run, "skew_latch_open_ns") == pytest.approx(0.26, abs=0.005)


def test_missing_sense_fall_fails_the_bitline_stage(tmp_path):
    inner = access_inner()
    inner["stim_sn1"] = (VDD, [])
    run = run_access(tmp_path, inner=inner)
    assert figure(run, "stage_bitline_ns") > 8.0


SKEW_PRESET_BUG = ("the falling-edge times are preset to 1e3, 2e3, 3e3 and 4e3 s in edge order, "
                   "so an edge that never comes prints a huge positive skew, which passes a "
                   "minimum-skew check")


@pytest.mark.xfail(strict=True, reason=SKEW_PRESET_BUG)
@pytest.mark.parametrize("node, skew", [
    ("stim_lclk", "skew_lclk_ns"),
    ("stim_wlen", "skew_wlen_ns"),
    ("stim_pclk", "skew_precharge_ns"),
    ("stim_latn", "skew_latch_open_ns"),
])
def test_missing_falling_edge_event_fails_its_skew(tmp_path, node, skew):
    inner = access_inner()
    held = VDD if node != "stim_latn" else 0.0
    inner[node] = (held, [])
    run = run_access(tmp_path, inner=inner)
    assert figure(run, skew) <= 0.0
