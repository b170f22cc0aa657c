# Bench measurement tests

import importlib.util
import inspect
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
READ_GEN = os.path.join(BENCHES, "read_gen.py")
STANDINS = os.path.join(REPO_ROOT, "tests", "cases", "bench_standins")
READ_PATH = os.path.join(STANDINS, "read_path.sp")
SENSE = os.path.join(STANDINS, "sense.sp")
BIST_CORE = os.path.join(STANDINS, "bist_core.sp")
ARRAY_STANDIN = os.path.join(STANDINS, "array.sp")
DEFAULT_CONTENT = os.path.join(REPO_ROOT, "content", "serom.hex")

spec = importlib.util.spec_from_file_location("read_gen", READ_GEN)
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
ARRAY_STIMULUS_NODES = ["stim_bl8", "stim_bl9", "stim_bl10", "stim_bitline", "stim_keeper"]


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
                            check=False)
    with open(deck + ".log", "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = match.group(2)
    return figures, result


def figure(run, name, quiet=False):
    figures, result = run
    tail = result.stdout[-3000:] + result.stderr[-3000:]
    assert name in figures, f"{name} missing from the ngspice output:\n{tail}"
    try:
        value = float(figures[name])
    except ValueError:
        pytest.fail(f"{name} is not a number: {figures[name]!r}")
    if not quiet:
        print(f"{name} = {value}")
    return value


def bench_text(name):
    with open(os.path.join(BENCHES, name), encoding="ascii") as handle:
        return handle.read()


def default_words():
    return serom_gen.read_content(DEFAULT_CONTENT)


# Waveforms

def number(value):
    return f"{value:.6g}"


def pwl_source(name, node, initial, changes, tail=(), edge=EDGE):
    # Each change is centred on its time, so the 50% crossing of a full swing falls exactly
    # there. Tail points follow as they are, for ramps.
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        assert time - edge / 2 > points[-1][0], f"{name}: changes overlap near {time}"
        points += [(time - edge / 2, level), (time + edge / 2, new)]
        level = new
    for time, new in tail:
        assert time > points[-1][0], f"{name}: tail point at {time} out of order"
        points.append((time, new))
    text = " ".join(f"{number(time)} {number(value)}" for time, value in points)
    return f"V{name} {node} 0 PWL({text})"


def stimulus(sources, nodes=STIMULUS_NODES):
    lines = []
    for node in nodes:
        if node in sources:
            lines.append(pwl_source(node, node, *sources[node]))
        else:
            lines.append(f"V{node} {node} 0 0")
    return lines


def level_at(initial, changes, time):
    level = initial
    for change_time, new in sorted(changes):
        if change_time <= time:
            level = new
    return level


def plant_pulse(wave, time, level, width=0.1 * NS):
    # Put a short pulse at one sample time and return to the level that was there
    initial, changes = wave
    back = level_at(initial, changes, time)
    for change_time, _ in changes:
        assert abs(change_time - time) > width, "the planted pulse overlaps a transition"
    return initial, changes + [(time - width / 2, level), (time + width / 2, back)]


# Deck stimulus read back
# The bench's own control block is swapped for one that reads its sources, so a test can
# check that the stimulus agrees with what the measurement expects.

def sampled_sources(folder, text, nodes, times, clock_fall_after=None):
    # Keep the bench's transient, read each source at each time
    head, rest = text.split("\n.control\n", 1)
    tail = rest.split("\n.endc\n", 1)[1]
    tran = re.search(r"^tran .*$", rest, re.MULTILINE)
    assert tran, "the bench runs no transient"
    control = [tran.group(0)]
    for index, time in enumerate(times):
        for node in nodes:
            name = f"sample{index}_{node}"
            control += [f"let {name} = {VDD / 2}",
                        f"meas tran {name} FIND v({node}) AT={number(time)}",
                        f'echo "{name} = $&{name}"']
    if clock_fall_after is not None:
        control += ["let clock_fall = -1",
                    f"meas tran clock_fall WHEN v(clk_src)={VDD / 2} FALL=1 TD={number(clock_fall_after)}",
                    'echo "clock_fall = $&clock_fall"']
    deck = head + "\n.control\n" + "\n".join(control) + "\n.endc\n" + tail
    run = run_ngspice(folder, "sources.sp", deck)

    # Decode each sample, refusing a level between the thresholds
    levels = []
    for index in range(len(times)):
        row = {}
        for node in nodes:
            value = figure(run, f"sample{index}_{node}", quiet=True)
            assert value < 0.3 * VDD or value > 0.7 * VDD, \
                f"{node} sits at {value} V at {times[index]}, neither low nor high"
            row[node] = int(value > VDD / 2)
        levels.append(row)
    clock_fall = figure(run, "clock_fall") if clock_fall_after is not None else None
    return levels, clock_fall


def address_of(row):
    return sum(row[f"a{bit}_src"] << bit for bit in range(6))


# access bench
# CLK rises (50%) at 4.05 ns + 8 ns k and falls at 8.05 ns + 8 ns k. Every bit of DOUT
# holds ACCESS_WORDS[k] after rise k, where cycles 10 and 12 are idle and keep the word
# before them. Access is taken on the 0 to F reads at rises 1, 4, 6, 8 and 11 in mission
# mode and at rise 14 in margin mode.

ACCESS_WORDS = [0, 1, 1, 0, 1, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0]
MISSION_READS = [1, 4, 6, 8, 11]
MARGIN_READ = 14
IDLE_CYCLES = [10, 12]
FALL_DELAY = 1.9 * NS

ACCESS_DELAYS = {
    # rise: delays of DOUT0 to DOUT3 in ns
    1: [1.10, 1.30, 1.20, 1.00],
    4: [1.05, 1.15, 1.25, 1.00],
    6: [1.12, 1.02, 1.08, 1.18],
    8: [1.22, 1.06, 1.14, 1.04],
    11: [1.16, 1.24, 1.01, 1.09],
    14: [1.50, 1.60, 1.70, 1.40],
}


def clock_rise(k):
    return (4.05 + 8 * k) * NS


def clock_fall(k):
    return (8.05 + 8 * k) * NS


def access_outputs(delays=ACCESS_DELAYS):
    # Give every 0 to F read its own delays and every F to 0 read a longer one
    waves = {}
    for bit in range(4):
        changes = []
        previous = 0
        for k, word in enumerate(ACCESS_WORDS):
            if word > previous:
                changes.append((clock_rise(k) + delays[k][bit] * NS, VDD))
            elif word < previous:
                changes.append((clock_rise(k) + FALL_DELAY, 0.0))
            previous = word
        waves[f"stim_dout{bit}"] = (0.0, changes)
    return waves


def delays_with(rise, bit, delay_ns, base=ACCESS_DELAYS):
    delays = {k: list(values) for k, values in base.items()}
    delays[rise][bit] = delay_ns
    return delays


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


def run_access(folder, delays=ACCESS_DELAYS, outputs=None, inner=None):
    waves = access_inner() if inner is None else inner
    waves.update(access_outputs(delays) if outputs is None else outputs)
    text = standin_deck(bench_text("access.sp"), [READ_PATH], stimulus(waves))
    return run_ngspice(folder, "access.sp", text)


def test_access_stimulus_agrees_with_the_measurement(tmp_path):
    # Read the address, EN and TM_MARGIN sources at every rise and replay the default
    # content, holding DOUT through a cycle with EN low
    nodes = [f"a{bit}_src" for bit in range(6)] + ["en_src", "tm_src"]
    times = [clock_rise(k) for k in range(len(ACCESS_WORDS))]
    text = standin_deck(bench_text("access.sp"), [READ_PATH], stimulus({}))
    levels, _ = sampled_sources(tmp_path, text, nodes, times)
    words = default_words()
    held = None
    replayed = []
    for k, row in enumerate(levels):
        if row["en_src"]:
            held = words[address_of(row)]
            assert held in (0, 15), f"rise {k} reads word {address_of(row)} = {held:X}"
        print(f"rise {k}: address {address_of(row)}, EN {row['en_src']}, TM {row['tm_src']},"
              f" DOUT {held:X}")
        replayed.append(1 if held == 15 else 0)
    assert [k for k, row in enumerate(levels) if not row["en_src"]] == IDLE_CYCLES
    assert [k for k, row in enumerate(levels) if row["tm_src"]] == [14, 15]
    assert replayed == ACCESS_WORDS

    # the deck's own list of expected words for rises 1 to 15
    listed = re.search(r"^compose expected values ([01 ]+)$", bench_text("access.sp"), re.MULTILINE)
    assert listed, "the access bench has no expected list"
    assert [int(value) for value in listed.group(1).split()] == ACCESS_WORDS[1:]

    # every measured read is a 0 to F read in its own mode
    for k in MISSION_READS + [MARGIN_READ]:
        assert (replayed[k - 1], replayed[k]) == (0, 1), f"rise {k} is not a 0 to F read"
        assert levels[k]["tm_src"] == (k == MARGIN_READ)


def test_access_takes_the_slowest_bit(tmp_path):
    run = run_access(tmp_path)
    assert figure(run, "access_ns") == pytest.approx(1.30, abs=0.005)
    assert figure(run, "access_margin_ns") == pytest.approx(1.70, abs=0.005)
    assert figure(run, "check_errors") == 0


@pytest.mark.parametrize("rise, bit, delay_ns", [
    (1, 0, 1.41),
    (4, 3, 1.44),
    (6, 2, 1.47),
    (8, 1, 1.52),
    (11, 0, 1.56),
])
def test_access_takes_the_slowest_read(tmp_path, rise, bit, delay_ns):
    # The slowest mission read moves through every measured rise in turn
    run = run_access(tmp_path, delays_with(rise, bit, delay_ns))
    assert figure(run, "access_ns") == pytest.approx(delay_ns, abs=0.005)
    assert figure(run, "access_margin_ns") == pytest.approx(1.70, abs=0.005)
    assert figure(run, "check_errors") == 0


def test_access_margin_worst_on_another_bit(tmp_path):
    run = run_access(tmp_path, delays_with(MARGIN_READ, 3, 1.75))
    assert figure(run, "access_ns") == pytest.approx(1.30, abs=0.005)
    assert figure(run, "access_margin_ns") == pytest.approx(1.75, abs=0.005)


def test_access_margin_faster_than_mission(tmp_path):
    # A margin read below every mission read must not lift or take the mission figure
    delays = dict(ACCESS_DELAYS)
    delays[MARGIN_READ] = [1.05, 1.10, 1.08, 1.02]
    run = run_access(tmp_path, delays)
    assert figure(run, "access_ns") == pytest.approx(1.30, abs=0.005)
    assert figure(run, "access_margin_ns") == pytest.approx(1.10, abs=0.005)


def test_access_beyond_the_limit_is_reported(tmp_path):
    run = run_access(tmp_path, delays_with(1, 1, 3.40))
    assert figure(run, "access_ns") == pytest.approx(3.40, abs=0.005)
    assert figure(run, "check_errors") == 0


def test_output_that_never_rises_fails_access(tmp_path):
    outputs = access_outputs()
    outputs["stim_dout2"] = (0.0, [])
    run = run_access(tmp_path, outputs=outputs)
    assert figure(run, "access_ns") > 3.0
    assert figure(run, "access_margin_ns") > 3.0
    # bit 2 is low at both samples of the eight cycles that hold F
    assert figure(run, "check_errors") == 16


def test_access_output_stuck_at_half_supply_fails_every_sample(tmp_path):
    outputs = {f"stim_dout{bit}": (VDD / 2, []) for bit in range(4)}
    run = run_access(tmp_path, outputs=outputs)
    assert figure(run, "access_ns") > 3.0
    assert figure(run, "access_margin_ns") > 3.0
    # both samples of every bit in each of the 15 checked cycles
    assert figure(run, "check_errors") == 120


def test_missing_read_after_the_idle_cycle(tmp_path):
    # DOUT2 stays low through the rise-11 read, so the measure finds its rise at rise 14
    outputs = access_outputs()
    initial, changes = outputs["stim_dout2"]
    outputs["stim_dout2"] = (initial, [change for change in changes
                                       if not clock_rise(11) < change[0] < clock_rise(12)])
    run = run_access(tmp_path, outputs=outputs)
    assert figure(run, "access_ns") == pytest.approx(24.0 + 1.70, abs=0.005)
    # both samples of cycles 11 and 12
    assert figure(run, "check_errors") == 4


def test_one_sample_wrong_at_the_late_check(tmp_path):
    outputs = access_outputs()
    late_check_rise6 = clock_rise(7) - 0.2 * NS
    outputs["stim_dout2"] = plant_pulse(outputs["stim_dout2"], late_check_rise6, 0.0)
    run = run_access(tmp_path, outputs=outputs)
    assert figure(run, "check_errors") == 1


def test_output_that_moves_while_idle_at_cycle_10(tmp_path):
    # DOUT2 goes high after rise 10 and back before the late check, so only the sample at
    # the fall of the idle cycle sees it
    outputs = access_outputs()
    initial, changes = outputs["stim_dout2"]
    changes = changes + [(clock_rise(10) + 1.2 * NS, VDD), (clock_rise(10) + 6.0 * NS, 0.0)]
    outputs["stim_dout2"] = (initial, changes)
    run = run_access(tmp_path, outputs=outputs)
    assert figure(run, "check_errors") == 1
    assert figure(run, "access_ns") == pytest.approx(1.30, abs=0.005)


def test_output_that_moves_while_idle_at_cycle_12(tmp_path):
    # DOUT0 drops the held F during idle cycle 12 instead of at the rise-13 read
    outputs = access_outputs()
    initial, changes = outputs["stim_dout0"]
    fall13 = clock_rise(13) + FALL_DELAY
    assert (fall13, 0.0) in changes
    changes = [change for change in changes if change != (fall13, 0.0)]
    outputs["stim_dout0"] = (initial, changes + [(clock_rise(12) + FALL_DELAY, 0.0)])
    run = run_access(tmp_path, outputs=outputs)
    assert figure(run, "check_errors") == 2
    assert figure(run, "access_ns") == pytest.approx(1.30, abs=0.005)


def test_sample_thresholds_are_70_and_30_percent(tmp_path):
    outputs = access_outputs()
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


@pytest.mark.parametrize("node", [
    "stim_lclk",
    "stim_wlen",
    "stim_pclk",
    "stim_latn",
])
def test_missing_falling_edge_event_breaks_the_order(tmp_path, node):
    # Hold one clock net, so its falling-edge event never comes
    inner = access_inner()
    inner[node] = (0.0 if node == "stim_latn" else VDD, [])
    run = run_access(tmp_path, inner=inner)
    skews = [figure(run, name) for name in
             ("skew_lclk_ns", "skew_wlen_ns", "skew_precharge_ns", "skew_latch_open_ns")]
    assert min(skews) <= 0.0


# read, margin and short margin decks
# Cycle k reads word order[k] at rise k. The read deck samples DOUT at the CLK fall 4.0 ns
# after the rise, the margin decks sample the held DOUT 1.0 ns after the fall 1.9 ns after
# the rise, and every deck samples again 0.2 ns before the next rise.

READ_DELAY = 1.2 * NS
READ_HIGH = 4.0 * NS
MARGIN_HIGH = 1.9 * NS
STROBE_AFTER_FALL = 1.0 * NS
KINDS = ["read", "margin", "short"]
COMMITTED = {"read": "read.sp", "margin": "margin.sp", "short": "margin_short.sp"}
ORDERS = {"read": read_gen.read_order, "margin": read_gen.margin_order,
          "short": read_gen.short_order}


def clock_high(kind):
    return READ_HIGH if kind == "read" else MARGIN_HIGH


def first_check(kind, k, high=None):
    high = clock_high(kind) if high is None else high
    return clock_rise(k) + high + (0.0 if kind == "read" else STROBE_AFTER_FALL)


def late_check(k):
    return clock_rise(k + 1) - 0.2 * NS


def read_outputs(words, order, delay=READ_DELAY, arrivals=None):
    # arrivals gives one change, keyed by cycle and bit, its own delay
    arrivals = {} if arrivals is None else dict(arrivals)
    waves = {}
    for bit in range(4):
        changes = []
        previous = 0
        for k, address in enumerate(order):
            value = words[address] >> bit & 1
            if value != previous:
                changes.append((clock_rise(k) + arrivals.pop((k, bit), delay), VDD * value))
            previous = value
        waves[f"stim_dout{bit}"] = (0.0, changes)
    assert not arrivals, f"no DOUT change at {sorted(arrivals)}"
    return waves


def rising_cycle(words, order, bit, first=1):
    # First cycle from which the bit goes from 0 to 1
    return next(k for k in range(max(first, 1), len(order))
                if words[order[k]] >> bit & 1 and not words[order[k - 1]] >> bit & 1)


def run_read(folder, kind, outputs, supply=None, deck_text=None):
    waves = dict(outputs)
    if supply is not None:
        waves["stim_supply"] = supply
    text = bench_text(COMMITTED[kind]) if deck_text is None else deck_text
    return run_ngspice(folder, COMMITTED[kind], standin_deck(text, [READ_PATH], stimulus(waves)))


@pytest.mark.parametrize("kind", KINDS)
def test_deck_stimulus_follows_its_order(tmp_path, kind):
    # Read the address, EN and TM_MARGIN sources of the committed deck at every rise, and
    # the first CLK fall
    words = default_words()
    order = ORDERS[kind](words)
    print(f"{kind} order has {len(order)} reads")
    nodes = [f"a{bit}_src" for bit in range(6)] + ["en_src", "tm_src"]
    times = [clock_rise(k) for k in range(len(order))]
    text = standin_deck(bench_text(COMMITTED[kind]), [READ_PATH], stimulus({}))
    levels, fall = sampled_sources(tmp_path, text, nodes, times, clock_fall_after=4.5 * NS)
    assert [address_of(row) for row in levels] == order
    assert all(row["en_src"] for row in levels)
    assert all(row["tm_src"] == (kind != "read") for row in levels)
    assert fall == pytest.approx(clock_rise(0) + clock_high(kind), abs=2e-12)


@pytest.mark.parametrize("kind", KINDS)
def test_deck_of_the_default_content_has_no_errors(tmp_path, kind):
    words = default_words()
    run = run_read(tmp_path, kind, read_outputs(words, ORDERS[kind](words)))
    assert figure(run, "errors") == 0


@pytest.mark.parametrize("kind", KINDS)
def test_output_stuck_at_half_supply_fails_every_read(tmp_path, kind):
    outputs = {f"stim_dout{bit}": (VDD / 2, []) for bit in range(4)}
    run = run_read(tmp_path, kind, outputs)
    assert figure(run, "errors") == len(ORDERS[kind](default_words()))


@pytest.mark.parametrize("kind, errors", [("read", 1), ("margin", 0), ("short", 0)])
def test_one_that_arrives_after_the_fall(tmp_path, kind, errors):
    # A 1 that is still low at the CLK fall and right 0.5 ns later is held right in the
    # margin decks, and wrong in the read deck, which samples at the fall
    words = default_words()
    order = ORDERS[kind](words)
    bit = 2
    k = rising_cycle(words, order, bit, first=64 if kind == "margin" else 1)
    print(f"bit {bit} of word {order[k]} at cycle {k} arrives 0.5 ns after the fall")
    arrival = clock_high(kind) + 0.5 * NS
    run = run_read(tmp_path, kind, read_outputs(words, order, arrivals={(k, bit): arrival}))
    assert figure(run, "errors") == errors


@pytest.mark.parametrize("kind, errors", [("read", 0), ("margin", 1), ("short", 1)])
def test_one_lost_1_ns_after_the_fall(tmp_path, kind, errors):
    # A 1 that is right at the fall and low 1.0 ns later is wrong in the margin decks
    words = default_words()
    order = ORDERS[kind](words)
    bit = 1
    k = next(k for k in range(3, len(order)) if words[order[k]] >> bit & 1)
    print(f"bit {bit} of word {order[k]} at cycle {k} is low 1.0 ns after the fall")
    outputs = read_outputs(words, order)
    node = f"stim_dout{bit}"
    fall = clock_rise(k) + clock_high(kind)
    outputs[node] = plant_pulse(outputs[node], fall + STROBE_AFTER_FALL, 0.0)
    run = run_read(tmp_path, kind, outputs)
    assert figure(run, "errors") == errors


@pytest.mark.parametrize("kind", KINDS)
def test_word_wrong_only_at_the_late_check(tmp_path, kind):
    words = default_words()
    order = ORDERS[kind](words)
    k = {"read": 37, "margin": 101, "short": 4}[kind]
    bit = 1
    outputs = read_outputs(words, order)
    node = f"stim_dout{bit}"
    wrong = VDD * (1 - (words[order[k]] >> bit & 1))
    outputs[node] = plant_pulse(outputs[node], late_check(k), wrong)
    run = run_read(tmp_path, kind, outputs)
    assert figure(run, "errors") == 1


def test_read_counts_words_not_bits(tmp_path):
    # two bits of word 10 wrong at both samples, and one bit of word 50 at the fall only
    words = default_words()
    order = read_gen.read_order()
    played = list(words)
    played[order[10]] ^= 0b0101
    outputs = read_outputs(played, order)
    k = 50
    wrong = VDD * (1 - (words[order[k]] >> 3 & 1))
    outputs["stim_dout3"] = plant_pulse(outputs["stim_dout3"], clock_fall(k), wrong)
    run = run_read(tmp_path, "read", outputs)
    assert figure(run, "errors") == 2


def test_read_sample_thresholds_are_70_and_30_percent(tmp_path):
    words = default_words()
    order = read_gen.read_order()
    outputs = read_outputs(words, order)
    # a 1 at 0.65 VDD and a 0 at 0.35 VDD are wrong, 0.75 VDD and 0.25 VDD are right
    plants = {0.65: 1, 0.35: 0, 0.75: 1, 0.25: 0}
    bit = 0
    cycles = iter(range(4, 64))
    for fraction, value in plants.items():
        k = next(k for k in cycles if words[order[k]] >> bit & 1 == value)
        node = f"stim_dout{bit}"
        outputs[node] = plant_pulse(outputs[node], late_check(k), fraction * VDD)
    run = run_read(tmp_path, "read", outputs)
    assert figure(run, "errors") == 2


@pytest.mark.parametrize("kind", ["read", "margin"])
def test_deck_follows_its_content(tmp_path, kind):
    generator = random.Random(2024)
    words = [generator.randrange(16) for _ in range(64)]
    order = ORDERS[kind](words)
    deck_text = read_gen.deck(words, "a test content", kind)
    print(f"right content, {len(order)} reads")
    run = run_read(tmp_path / "right", kind, read_outputs(words, order), deck_text=deck_text)
    assert figure(run, "errors") == 0
    print("default content played against the test content")
    differing = sum(1 for address in order if words[address] != default_words()[address])
    assert differing > 10
    run = run_read(tmp_path / "wrong", kind, read_outputs(default_words(), order),
                   deck_text=deck_text)
    assert figure(run, "errors") == differing


def test_margin_strobe_follows_the_clock_high_time(tmp_path):
    # With --high 2.5 the strobe moves to 3.5 ns, so a 1 that arrives 3.3 ns after the rise
    # is right there and wrong in the committed 1.9 ns deck
    words = default_words()
    order = read_gen.short_order(words)
    deck = tmp_path / "margin_short_2p5.sp"
    result = subprocess.run([sys.executable, READ_GEN, DEFAULT_CONTENT, "--short", "--high", "2.5",
                             "--out", str(deck)], capture_output=True, text=True, check=False)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    outputs = read_outputs(words, order, arrivals={(1, 3): 3.3 * NS})
    print("CLK high 2.5 ns")
    run = run_read(tmp_path / "high", "short", outputs, deck_text=deck.read_text())
    assert figure(run, "errors") == 0
    print("CLK high 1.9 ns")
    run = run_read(tmp_path / "committed", "short", outputs)
    assert figure(run, "errors") == 1


def test_margin_decks_print_no_power():
    for kind in ("margin", "short"):
        text = bench_text(COMMITTED[kind])
        assert "power_mw" not in text
        assert "i(VDD)" not in text
    assert 'echo "power_mw = $&power_mw"' in bench_text("read.sp")


@pytest.mark.parametrize("current_ua, power_mw", [(100.0, 0.12), (50.0, 0.06)])
def test_read_power_of_a_constant_load(tmp_path, current_ua, power_mw):
    words = default_words()
    run = run_read(tmp_path, "read", read_outputs(words, read_gen.read_order()),
                   supply=(current_ua * 1e-6, []))
    assert figure(run, "power_mw") == pytest.approx(power_mw, rel=0.01)


def test_read_power_ignores_current_before_the_first_rise(tmp_path):
    # 1 mA until 3.5 ns, then 50 uA for the 64 reads
    words = default_words()
    supply = (1e-3, [(3.5 * NS, 50e-6)])
    run = run_read(tmp_path, "read", read_outputs(words, read_gen.read_order()), supply=supply)
    assert figure(run, "power_mw") == pytest.approx(0.06, rel=0.01)


# read orders of the bench writer

def reads_needed(words):
    # Every word after a 1 and after a 0 on each bit, where the content holds that value
    return {(address, bit, value)
            for bit in range(4)
            for value in (0, 1) if any(word >> bit & 1 == value for word in words)
            for address in range(64)}


def reads_done(words, order):
    return {(order[k], bit, words[order[k - 1]] >> bit & 1)
            for k in range(1, len(order)) for bit in range(4)}


def limited_order(words):
    # Count the passes of the writer's loop, and stop it once it has made more than two
    # per missing read, because every pass either covers a read or sets one up
    source, first_line = inspect.getsourcelines(read_gen.margin_order)
    loops = [first_line + index for index, line in enumerate(source)
             if line.lstrip().startswith("while ")]
    assert len(loops) == 1, "margin_order no longer has exactly one while loop"
    missing = read_gen.history_needs(words) - read_gen.history_covered(words, list(range(64)))
    limit = 2 * len(missing) + 1
    passes = 0

    def local_trace(frame, event, argument):
        nonlocal passes
        if event == "line" and frame.f_lineno == loops[0]:
            passes += 1
            if passes > limit:
                raise RuntimeError(f"margin_order made more than {limit - 1} passes")
        return local_trace

    def global_trace(frame, event, argument):
        return local_trace if frame.f_code is read_gen.margin_order.__code__ else None

    previous = sys.gettrace()
    sys.settrace(global_trace)
    try:
        order = read_gen.margin_order(words)
    finally:
        sys.settrace(previous)
    print(f"{len(order)} reads from {passes} loop passes, {len(missing)} reads missing after"
          " address order")
    return order


def check_margin_order(words):
    order = limited_order(words)
    assert order[:64] == list(range(64))
    needed = reads_needed(words)
    assert read_gen.history_needs(words) == needed
    missing = needed - reads_done(words, order)
    assert not missing, f"never read: {sorted(missing)[:8]}"
    return order


def test_margin_order_of_the_default_content():
    order = check_margin_order(default_words())
    assert len(order) == 166


@pytest.mark.parametrize("seed", [1, 7, 2024])
def test_margin_order_of_random_contents(seed):
    generator = random.Random(seed)
    check_margin_order([generator.randrange(16) for _ in range(64)])


def test_margin_order_without_a_0_on_bit_0():
    # No word holds a 0 on bit 0, so no read after a 0 can be asked for there
    generator = random.Random(5)
    words = [generator.randrange(16) | 1 for _ in range(64)]
    needed = read_gen.history_needs(words)
    assert not any(bit == 0 and value == 0 for _, bit, value in needed)
    assert all((address, 0, 1) in needed for address in range(64))
    check_margin_order(words)


def test_short_order_of_the_default_content():
    assert read_gen.short_order(default_words()) == [0, 63, 62, 63, 0, 63]


def test_margin_and_short_exclude_each_other(tmp_path):
    deck = tmp_path / "both.sp"
    result = subprocess.run([sys.executable, READ_GEN, DEFAULT_CONTENT, "--margin", "--short",
                             "--out", str(deck)], capture_output=True, text=True, check=False)
    print(result.stdout + result.stderr)
    assert result.returncode == 2
    assert "exclude" in result.stderr
    assert not deck.exists()


# droop bench
# CLK rises (50%) at 4.05 ns, droop runs from the level 0.1 ns before the rise to the
# level 10 ns after it, and the overshoot is the highest level in those 10 ns above the
# first. A bitline of serom_core sits halfway between stim_bitline and stim_keeper, NBL9
# of the bare path follows stim_bitline alone.

DROOP_VDD = 1.32
DROOP_RISE = 4.05 * NS
DROOP_END = 14.05 * NS


def droop_wave(peak, final, precharged=DROOP_VDD, spikes=False):
    # Step to the peak just after the rise, then ramp to the final level at the window end.
    # The spikes sit before the start sample and after the window end, where they must not
    # count.
    changes = [(DROOP_RISE + 0.1 * NS, peak)]
    tail = [(DROOP_END, final)]
    if spikes:
        changes += [(2.0 * NS, 1.6), (2.2 * NS, precharged)]
        tail += [(14.3 * NS, final), (14.35 * NS, 1.6), (14.45 * NS, 1.6), (14.5 * NS, final)]
    return precharged, changes, tail + [(14.9 * NS, final)]


def run_droop(folder, bitline, keeper, standin=READ_PATH, replacements=()):
    # Hold DOUT2 at 0.1 V through the window end, then step it to 0.3 V
    dout = (0.1, [(14.5 * NS, 0.3)])
    waves = {"stim_bitline": bitline, "stim_keeper": keeper, "stim_dout2": dout}
    text = standin_deck(bench_text("droop.sp"), [standin], stimulus(waves), replacements)
    return run_ngspice(folder, "droop.sp", text)


def check_droop(run, droop, bare_droop, overshoot, bare_overshoot):
    assert figure(run, "droop_mv") == pytest.approx(droop, abs=1.0)
    assert figure(run, "droop_nokeeper_mv") == pytest.approx(bare_droop, abs=1.0)
    assert figure(run, "overshoot_mv") == pytest.approx(overshoot, abs=1.0)
    assert figure(run, "overshoot_nokeeper_mv") == pytest.approx(bare_overshoot, abs=1.0)


def test_droop_overshoot_is_not_droop(tmp_path):
    # bare 1.32 V, 1.40 V after the rise, 1.30 V at the end, and the core halfway to the
    # flat 1.32 V keeper source, so the keeper halves both figures
    bitline = droop_wave(1.40, 1.30, spikes=True)
    keeper = droop_wave(DROOP_VDD, DROOP_VDD)
    run = run_droop(tmp_path, bitline, keeper)
    check_droop(run, droop=10.0, bare_droop=20.0, overshoot=40.0, bare_overshoot=80.0)
    assert figure(run, "dout_end_v") == pytest.approx(0.1, abs=1e-3)
    assert figure(run, "dout_nokeeper_end_v") == pytest.approx(0.1, abs=1e-3)


def test_droop_with_keeper_above_bare(tmp_path):
    # core 1.32 V, then 1.425 V, then 1.25 V, bare as before
    bitline = droop_wave(1.40, 1.30, spikes=True)
    keeper = droop_wave(1.45, 1.20)
    run = run_droop(tmp_path, bitline, keeper)
    check_droop(run, droop=70.0, bare_droop=20.0, overshoot=105.0, bare_overshoot=80.0)


def test_droop_counts_a_fall_at_the_rise(tmp_path):
    # The bitline drops to 1.25 V 0.1 ns after the rise and stays there
    bitline = droop_wave(1.25, 1.25)
    keeper = droop_wave(DROOP_VDD, DROOP_VDD)
    run = run_droop(tmp_path, bitline, keeper)
    check_droop(run, droop=35.0, bare_droop=70.0, overshoot=0.0, bare_overshoot=0.0)


def test_droop_can_be_negative(tmp_path):
    # Precharged to 1.30 V, lifted to 1.36 V at the rise, and still at 1.34 V at the end.
    # The core sits at 1.31 V, 1.34 V and 1.33 V.
    bitline = droop_wave(1.36, 1.34, precharged=1.30)
    keeper = droop_wave(DROOP_VDD, DROOP_VDD)
    run = run_droop(tmp_path, bitline, keeper)
    check_droop(run, droop=-20.0, bare_droop=-40.0, overshoot=30.0, bare_overshoot=60.0)


def renamed_core_bitline(folder):
    # Wire bitline 9 of the stand-in core to another net name, so xcore.bl9 does not exist
    with open(READ_PATH, encoding="ascii") as handle:
        text = handle.read()
    core, rest = text.split(".ends serom_core", 1)
    core = core.replace(" BL9 ", " BITLINE9 ")
    assert "BITLINE9" in core
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "read_path_renamed.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(core + ".ends serom_core" + rest)
    return path


def test_droop_of_a_missing_bitline_fails(tmp_path):
    standin = renamed_core_bitline(tmp_path / "standin")
    bitline = droop_wave(1.40, 1.30)
    keeper = droop_wave(DROOP_VDD, DROOP_VDD)
    run = run_droop(tmp_path, bitline, keeper, standin=standin)
    assert figure(run, "droop_nokeeper_mv") == pytest.approx(20.0, abs=1.0)
    assert figure(run, "overshoot_nokeeper_mv") == pytest.approx(80.0, abs=1.0)
    assert figure(run, "droop_mv") > 100.0
    assert figure(run, "overshoot_mv") < -100.0


def test_droop_without_a_clock_edge_fails(tmp_path):
    # Hold CLK low, so the rise that starts the window never comes
    clock = "VCLK CLK_SRC 0 PWL(0 0 4n 0 4.1n {vdd} 14.5n {vdd} 14.6n 0)"
    bitline = droop_wave(1.40, 1.30)
    keeper = droop_wave(DROOP_VDD, DROOP_VDD)
    run = run_droop(tmp_path, bitline, keeper, replacements=[(clock, "VCLK CLK_SRC 0 0")])
    assert figure(run, "droop_mv") > 100.0
    assert figure(run, "droop_nokeeper_mv") > 100.0


# array bench
# PCLK rises (50%) at 2.05 ns. Droop and dip run from the level 0.1 ns before the rise to
# 10 ns after it, the overshoot is the highest level up to 1 ns after the rise, and BL8
# and BL10 are read at the window end. Each bitline of the stand-in follows its own
# stimulus, lifted by the stim_keeper level of its keeper.

ARRAY_VDD = 1.32
ARRAY_RISE = 2.05 * NS
ARRAY_START = ARRAY_RISE - 0.1 * NS
ARRAY_COUPLE_END = ARRAY_RISE + 1.0 * NS
ARRAY_END = ARRAY_RISE + 10.0 * NS
PRECHARGED_AT = 0.5 * NS


def array_bitline(changes, tail=(), precharged=ARRAY_VDD):
    # Charge from 0 V to the precharged level well before the start sample
    return 0.0, [(PRECHARGED_AT, precharged)] + list(changes), list(tail)


def array_neighbour(final, fall=3.0 * NS):
    changes = [(PRECHARGED_AT, ARRAY_VDD)]
    if final != ARRAY_VDD:
        changes.append((fall, final))
    return 0.0, changes


def simple_droop(droop_v, precharged=ARRAY_VDD):
    # Step down at 6 ns and hold through the window end
    return array_bitline([(6.0 * NS, precharged - droop_v)], precharged=precharged)


def run_array(folder, bitline, left=None, right=None, keeper=None, replacements=()):
    waves = {"stim_bl9": bitline,
             "stim_bl8": array_neighbour(0.1) if left is None else left,
             "stim_bl10": array_neighbour(0.2) if right is None else right,
             "stim_bitline": array_neighbour(ARRAY_VDD)}
    if keeper is not None:
        waves["stim_keeper"] = keeper
    text = standin_deck(bench_text("array.sp"), [ARRAY_STANDIN],
                        stimulus(waves, ARRAY_STIMULUS_NODES), replacements)
    return run_ngspice(folder, "array.sp", text)


def check_array(run, droop, overshoot, dip, left=0.1, right=0.2):
    assert figure(run, "droop_mv") == pytest.approx(droop, abs=1.0)
    assert figure(run, "overshoot_mv") == pytest.approx(overshoot, abs=1.0)
    assert figure(run, "dip_mv") == pytest.approx(dip, abs=1.0)
    assert figure(run, "neighbour_left_v") == pytest.approx(left, abs=1e-3)
    assert figure(run, "neighbour_right_v") == pytest.approx(right, abs=1e-3)


def test_array_droop_overshoot_and_dip(tmp_path):
    # 1.36 V just after the rise, 1.25 V at 6 ns, then 1.31 V ramping to 1.29 V at the
    # window end. The spikes before the start sample, after the overshoot window and
    # after the window end must not count.
    changes = [(1.0 * NS, 1.60), (1.2 * NS, ARRAY_VDD), (1.4 * NS, 1.00), (1.6 * NS, ARRAY_VDD),
               (ARRAY_RISE + 0.05 * NS, 1.36), (2.6 * NS, ARRAY_VDD),
               (3.2 * NS, 1.50), (3.3 * NS, ARRAY_VDD),
               (6.0 * NS, 1.25), (6.5 * NS, 1.31)]
    tail = [(ARRAY_END, 1.29), (12.3 * NS, 1.29), (12.35 * NS, 1.00), (12.45 * NS, 1.00),
            (12.5 * NS, 1.60), (12.6 * NS, 1.60), (12.65 * NS, 1.29)]
    run = run_array(tmp_path, array_bitline(changes, tail))
    check_array(run, droop=30.0, overshoot=40.0, dip=70.0)


def test_array_overshoot_is_not_droop(tmp_path):
    # 1.40 V just after the rise, ramping down to 1.31 V at the window end
    bitline = array_bitline([(ARRAY_RISE + 0.05 * NS, 1.40)], [(ARRAY_END, 1.31)])
    run = run_array(tmp_path, bitline)
    check_array(run, droop=10.0, overshoot=80.0, dip=10.0)


@pytest.mark.parametrize("order", ["deeper first", "deeper second"])
def test_array_takes_the_highest_and_lowest_level(tmp_path, order):
    # Two bumps in the overshoot window and two dips later, 1.30 V at the end
    bumps = [1.35, 1.38] if order == "deeper second" else [1.38, 1.35]
    dips = [1.27, 1.24] if order == "deeper second" else [1.24, 1.27]
    changes = [(2.3 * NS, bumps[0]), (2.4 * NS, ARRAY_VDD),
               (2.8 * NS, bumps[1]), (2.9 * NS, ARRAY_VDD),
               (4.0 * NS, dips[0]), (4.5 * NS, 1.31),
               (8.0 * NS, dips[1]), (8.5 * NS, 1.31),
               (10.0 * NS, 1.30)]
    run = run_array(tmp_path, array_bitline(changes))
    check_array(run, droop=20.0, overshoot=60.0, dip=80.0)


@pytest.mark.parametrize("precharged, droop", [(0.30, 1000.0), (1.17, 1000.0), (1.21, 20.0)])
def test_array_bitline_that_never_precharges(tmp_path, precharged, droop):
    # 90% of 1.32 V is 1.188 V, so only the last level counts as precharged
    run = run_array(tmp_path, simple_droop(0.02, precharged=precharged))
    check_array(run, droop=droop, overshoot=0.0, dip=20.0)


@pytest.mark.parametrize("left, right, droop", [
    (ARRAY_VDD, 0.10, 1000.0),
    (0.10, ARRAY_VDD, 1000.0),
    (0.70, 0.10, 1000.0),
    (0.10, 0.70, 1000.0),
    (0.62, 0.62, 30.0),
])
def test_array_neighbour_that_never_falls(tmp_path, left, right, droop):
    # Half of 1.32 V is 0.66 V, so a neighbour at 0.70 V has not fallen
    run = run_array(tmp_path, simple_droop(0.03), left=array_neighbour(left),
                    right=array_neighbour(right))
    check_array(run, droop=droop, overshoot=0.0, dip=30.0, left=left, right=right)


def test_array_keeper_on_every_probed_bitline(tmp_path):
    # Every keeper sinks 20 uA from 6 ns, which lowers each bitline by 20 mV
    keeper = (0.0, [(6.0 * NS, -0.02)])
    run = run_array(tmp_path, array_bitline([]), keeper=keeper)
    check_array(run, droop=20.0, overshoot=0.0, dip=20.0, left=0.08, right=0.18)


def test_array_missing_bitline_fails(tmp_path):
    # Rename BL9 in the netlist, so v(BL9) is not in the run
    renamed = [("BL8 BL9 BL10", "BL8 BITLINE9 BL10"),
               ("XK9 BL9 VDD VSS", "XK9 BITLINE9 VDD VSS")]
    run = run_array(tmp_path, simple_droop(0.03), replacements=renamed)
    assert figure(run, "droop_mv") > 100.0
    assert figure(run, "overshoot_mv") < -100.0
    assert figure(run, "dip_mv") > 100.0
    assert figure(run, "neighbour_left_v") == pytest.approx(0.1, abs=1e-3)
    assert figure(run, "neighbour_right_v") == pytest.approx(0.2, abs=1e-3)


def test_array_without_a_precharge_edge_fails(tmp_path):
    # Hold PCLK low, so the rise that starts the window never comes
    clock = "VPCLK PCLK_SRC 0 PWL(0 0 2n 0 2.1n {vdd} 14n {vdd} 14.1n 0)"
    run = run_array(tmp_path, simple_droop(0.03), replacements=[(clock, "VPCLK PCLK_SRC 0 0")])
    assert figure(run, "droop_mv") > 100.0


# trip bench

def sense_output(sense, trip, gain, offset, supply=VDD):
    return offset + 0.5 * supply * (1 - math.tanh(gain * (sense - trip)))


def switching_threshold(trip, gain, offset=0.0, supply=VDD):
    # Bisect SO(SN) = SN, the crossing the bench looks for
    low, high = 0.0, supply
    for _ in range(60):
        middle = (low + high) / 2
        if sense_output(middle, trip, gain, offset, supply) > middle:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def run_trip(folder, mission, margin, gain=1000.0, mission_offset=0.0, margin_offset=0.0):
    params = [
        f".param sense_mission_trip={mission} sense_margin_trip={margin} sense_gain={gain}",
        f".param sense_mission_offset={mission_offset} sense_margin_offset={margin_offset}",
    ]
    text = standin_deck(bench_text("trip.sp"), [SENSE], params)
    return run_ngspice(folder, "trip.sp", text)


@pytest.mark.parametrize("mission, margin", [(0.66, 0.50), (0.56, 0.49)])
def test_trip_points_match_the_planted_levels(tmp_path, mission, margin):
    run = run_trip(tmp_path, mission, margin)
    mission_crossing = switching_threshold(mission, 1000.0)
    margin_crossing = switching_threshold(margin, 1000.0)
    assert figure(run, "trip_mv") == pytest.approx(mission_crossing * 1e3, abs=1.0)
    assert figure(run, "trip_ratio") == pytest.approx(mission_crossing / VDD, abs=1e-3)
    assert figure(run, "trip_margin_mv") == pytest.approx(margin_crossing * 1e3, abs=1.0)
    gap = (mission_crossing - margin_crossing) * 1e3
    assert figure(run, "margin_gap_mv") == pytest.approx(gap, abs=1.0)


def test_trip_is_taken_where_output_equals_input(tmp_path):
    # With a soft gain of 5 per volt the crossing sits well away from the planted level
    run = run_trip(tmp_path, 0.66, 0.50, gain=5.0)
    mission_crossing = switching_threshold(0.66, 5.0)
    assert abs(mission_crossing - 0.66) > 0.01
    assert figure(run, "trip_mv") == pytest.approx(mission_crossing * 1e3, abs=1.0)
    assert figure(run, "margin_gap_mv") == pytest.approx(
        (mission_crossing - switching_threshold(0.50, 5.0)) * 1e3, abs=1.0)


def test_margin_above_mission_gives_a_negative_gap(tmp_path):
    run = run_trip(tmp_path, 0.60, 0.65)
    assert figure(run, "margin_gap_mv") == pytest.approx(-50.0, abs=1.0)


def test_mission_output_that_never_crosses_fails(tmp_path):
    # Offset SO by -1.3 V, so it stays below every SN of the sweep
    run = run_trip(tmp_path, 0.66, 0.50, mission_offset=-1.3)
    assert figure(run, "trip_ratio") < 0.45
    assert figure(run, "margin_gap_mv") < 60.0


def test_margin_output_that_never_crosses_fails(tmp_path):
    run = run_trip(tmp_path, 0.66, 0.50, margin_offset=-1.3)
    assert figure(run, "trip_ratio") == pytest.approx(0.55, abs=1e-3)
    assert figure(run, "margin_gap_mv") < 60.0


# bist bench
# The image is compiled here from the project's own RTL, so the test does not rely on
# an earlier build. It expects the signature of the default content.

@pytest.fixture(scope="module")
def bist_image(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH, so the self-test image cannot be built"
    image = tmp_path_factory.mktemp("bist_image") / "serom_bist.vvp"
    print(f"compiling {image}")
    subprocess.run([iverilog, "-g2012", "-I", "rom", "-o", str(image), "rtl/serom_bist.sv"],
                   cwd=REPO_ROOT, check=True)
    return str(image)


def content_subcircuit(words, half=None):
    # half=(address, bit) puts that one bit at VDD/2
    lines = [".subckt standin_content ADDRESS WORD0 WORD1 WORD2 WORD3 VDD VSS"]
    for bit in range(4):
        points = []
        for address, word in enumerate(words):
            level = 0.5 if half == (address, bit) else word >> bit & 1
            points += [f"{address - 0.4:g},{level}", f"{address + 0.4:g},{level}"]
        expression = "V = V(VDD,VSS)*pwl(V(ADDRESS,VSS), " + ", ".join(points) + ")"
        lines.append(read_gen.wrap(f"Bword{bit} WORD{bit} VSS", expression))
    lines.append(".ends standin_content")
    return lines


def run_bist(folder, image, words, half=None):
    replacements = [("$ROOT/build/rtl/serom_bist.vvp", image)]
    content = content_subcircuit(words, half)
    text = standin_deck(bench_text("bist.sp"), [BIST_CORE], content, replacements)
    return run_ngspice(folder, "bist.sp", text)


def test_bist_passes_the_default_content(tmp_path, bist_image):
    words = default_words()
    run = run_bist(tmp_path, bist_image, words)
    assert figure(run, "signature_ok") == 1
    assert figure(run, "bist_sig") == serom_gen.misr_signature(words)


def test_bist_fails_one_flipped_bit(tmp_path, bist_image):
    words = list(default_words())
    words[37] ^= 0b0001
    run = run_bist(tmp_path, bist_image, words)
    assert figure(run, "signature_ok") == 0
    assert figure(run, "bist_sig") == serom_gen.misr_signature(words)


def test_bist_output_at_half_supply_fails(tmp_path, bist_image):
    # DOUT bit 2 of word 5 sits at VDD/2, so the MISR takes an X
    run = run_bist(tmp_path, bist_image, default_words(), half=(5, 2))
    assert figure(run, "signature_ok") == 0
    assert figure(run, "bist_sig") == -1
