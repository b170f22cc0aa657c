# Bench measurement tests

import importlib.util
import math
import os
import random
import re
import shutil
import subprocess

import pytest

REPO_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(REPO_ROOT, "benches")
STANDINS = os.path.join(REPO_ROOT, "tests", "cases", "bench_standins")
READ_PATH = os.path.join(STANDINS, "read_path.sp")
SENSE = os.path.join(STANDINS, "sense.sp")
BIST_CORE = os.path.join(STANDINS, "bist_core.sp")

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
                            check=False)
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
    tail = result.stdout[-3000:] + result.stderr[-3000:]
    assert name in figures, f"{name} missing from the ngspice output:\n{tail}"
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


def stimulus(sources):
    lines = []
    for node in STIMULUS_NODES:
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


# read bench
# Rise k reads word order[k], and DOUT is sampled at the falling edge and 0.2 ns before
# the next rise.

READ_DELAY = 1.2 * NS
DEFAULT_CONTENT = os.path.join(REPO_ROOT, "content", "serom.hex")


def default_words():
    return serom_gen.read_content(DEFAULT_CONTENT)


def read_outputs(words, delay=READ_DELAY):
    waves = {}
    for bit in range(4):
        changes = []
        previous = 0
        for k, address in enumerate(read_gen.read_order()):
            value = words[address] >> bit & 1
            if value != previous:
                changes.append((clock_rise(k) + delay, VDD * value))
            previous = value
        waves[f"stim_dout{bit}"] = (0.0, changes)
    return waves


def late_check(k):
    return clock_rise(k + 1) - 0.2 * NS


def run_read(folder, outputs, supply=None, deck_text=None):
    waves = dict(outputs)
    if supply is not None:
        waves["stim_supply"] = supply
    text = bench_text("read.sp") if deck_text is None else deck_text
    return run_ngspice(folder, "read.sp", standin_deck(text, [READ_PATH], stimulus(waves)))


def test_read_of_the_default_content_has_no_errors(tmp_path):
    run = run_read(tmp_path, read_outputs(default_words()))
    assert figure(run, "errors") == 0


def test_read_counts_a_word_wrong_only_at_the_late_check(tmp_path):
    words = default_words()
    outputs = read_outputs(words)
    k = 37
    bit = 1
    node = f"stim_dout{bit}"
    wrong = VDD * (1 - (words[read_gen.read_order()[k]] >> bit & 1))
    outputs[node] = plant_pulse(outputs[node], late_check(k), wrong)
    run = run_read(tmp_path, outputs)
    assert figure(run, "errors") == 1


def test_read_counts_words_not_bits(tmp_path):
    # two bits of word 10 wrong at both samples, and one bit of word 50 at the fall only
    words = list(default_words())
    order = read_gen.read_order()
    played = list(words)
    played[order[10]] ^= 0b0101
    outputs = read_outputs(played)
    k = 50
    wrong = VDD * (1 - (words[order[k]] >> 3 & 1))
    outputs["stim_dout3"] = plant_pulse(outputs["stim_dout3"], clock_fall(k), wrong)
    run = run_read(tmp_path, outputs)
    assert figure(run, "errors") == 2


def test_read_sample_thresholds_are_70_and_30_percent(tmp_path):
    words = default_words()
    order = read_gen.read_order()
    outputs = read_outputs(words)
    # a 1 at 0.65 VDD and a 0 at 0.35 VDD are wrong, 0.75 VDD and 0.25 VDD are right
    plants = {0.65: 1, 0.35: 0, 0.75: 1, 0.25: 0}
    bit = 0
    cycles = iter(range(4, 64))
    for fraction, value in plants.items():
        k = next(k for k in cycles if words[order[k]] >> bit & 1 == value)
        node = f"stim_dout{bit}"
        outputs[node] = plant_pulse(outputs[node], late_check(k), fraction * VDD)
    run = run_read(tmp_path, outputs)
    assert figure(run, "errors") == 2


def test_read_output_stuck_at_half_supply_fails_every_word(tmp_path):
    outputs = {f"stim_dout{bit}": (VDD / 2, []) for bit in range(4)}
    run = run_read(tmp_path, outputs)
    assert figure(run, "errors") == 64


def test_read_deck_follows_its_content(tmp_path):
    generator = random.Random(2024)
    words = [generator.randrange(16) for _ in range(64)]
    deck_text = read_gen.deck(words, "a test content")
    print("right content")
    run = run_read(tmp_path / "right", read_outputs(words), deck_text=deck_text)
    assert figure(run, "errors") == 0
    print("default content played against the test content")
    order = read_gen.read_order()
    differing = sum(1 for address in order if words[address] != default_words()[address])
    assert differing > 10
    run = run_read(tmp_path / "wrong", read_outputs(default_words()), deck_text=deck_text)
    assert figure(run, "errors") == differing


@pytest.mark.parametrize("current_ua, power_mw", [(100.0, 0.12), (50.0, 0.06)])
def test_read_power_of_a_constant_load(tmp_path, current_ua, power_mw):
    run = run_read(tmp_path, read_outputs(default_words()), supply=(current_ua * 1e-6, []))
    assert figure(run, "power_mw") == pytest.approx(power_mw, rel=0.01)


def test_read_power_ignores_current_before_the_first_rise(tmp_path):
    # 1 mA until 3.5 ns, then 50 uA for the 64 reads
    supply = (1e-3, [(3.5 * NS, 50e-6)])
    run = run_read(tmp_path, read_outputs(default_words()), supply=supply)
    assert figure(run, "power_mw") == pytest.approx(0.06, rel=0.01)


# margin read bench
# The margin deck samples DOUT when CLK falls 2.5 ns after each rise and 0.2 ns before
# the next rise.

MARGIN_DELAY = 2.0 * NS


def margin_fall(k):
    return clock_rise(k) + read_gen.MARGIN_HIGH_NS * NS


def test_margin_read_of_the_default_content_has_no_errors(tmp_path):
    deck_text = read_gen.deck(default_words(), "content/serom.hex", margin=True)
    run = run_read(tmp_path, read_outputs(default_words(), delay=MARGIN_DELAY), deck_text=deck_text)
    assert figure(run, "errors") == 0


def test_margin_read_samples_at_the_short_falling_edge(tmp_path):
    # A 1 that is still low at the 2.5 ns fall is wrong in margin mode only
    words = default_words()
    order = read_gen.read_order()
    k = next(k for k in range(10, 64) if words[order[k]] >> 2 & 1
             and not words[order[k - 1]] >> 2 & 1)
    outputs = read_outputs(words, delay=MARGIN_DELAY)
    outputs["stim_dout2"] = plant_pulse(outputs["stim_dout2"], margin_fall(k), 0.0)
    print("margin deck")
    margin_text = read_gen.deck(words, "content/serom.hex", margin=True)
    run = run_read(tmp_path / "margin", outputs, deck_text=margin_text)
    assert figure(run, "errors") == 1
    print("read deck, which samples 1.5 ns later")
    run = run_read(tmp_path / "read", outputs)
    assert figure(run, "errors") == 0


def test_margin_deck_holds_tm_margin_high_and_prints_no_power():
    text = read_gen.deck(default_words(), "content/serom.hex", margin=True)
    assert "VTM TM_SRC 0 {vdd}" in text
    assert "PULSE(0 {vdd} 4n 100p 100p 2.4n 8n)" in text
    assert "power_mw" not in text


# droop bench
# CLK rises (50%) at 4.05 ns and the window ends 10 ns later. A bitline of serom_core
# sits halfway between stim_bitline and stim_keeper, NBL9 of the bare path follows
# stim_bitline alone.

DROOP_VDD = 1.32
DROOP_RISE = 4.05 * NS
DROOP_END = 14.05 * NS


def droop_wave(peak, final, spike=None):
    # Step to the peak just after the rise, then ramp to the final level at the window end
    changes = [(DROOP_RISE + 0.1 * NS, peak)]
    if spike is not None:
        time, level = spike
        changes += [(time, level), (time + 0.2 * NS, DROOP_VDD)]
    return DROOP_VDD, changes, [(DROOP_END, final), (14.9 * NS, final)]


def run_droop(folder, bitline, keeper, standin=READ_PATH):
    # Hold DOUT2 at 0.1 V through the window end, then step it to 0.3 V
    dout = (0.1, [(14.5 * NS, 0.3)])
    waves = {"stim_bitline": bitline, "stim_keeper": keeper, "stim_dout2": dout}
    text = standin_deck(bench_text("droop.sp"), [standin], stimulus(waves))
    return run_ngspice(folder, "droop.sp", text)


def test_droop_with_keeper_below_bare(tmp_path):
    # bare 1.35 V to 1.30 V, core 1.335 V to 1.31 V with the keeper source flat at 1.32 V,
    # and a spike before the rise that must not count
    bitline = droop_wave(1.35, 1.30, spike=(2.0 * NS, 1.6))
    keeper = droop_wave(DROOP_VDD, DROOP_VDD)
    run = run_droop(tmp_path, bitline, keeper)
    assert figure(run, "droop_mv") == pytest.approx(25.0, abs=1.0)
    assert figure(run, "droop_nokeeper_mv") == pytest.approx(50.0, abs=1.0)
    assert figure(run, "dout_end_v") == pytest.approx(0.1, abs=1e-3)
    assert figure(run, "dout_nokeeper_end_v") == pytest.approx(0.1, abs=1e-3)


def test_droop_with_keeper_above_bare(tmp_path):
    # core bitline 1.40 V to 1.275 V, bare 1.35 V to 1.30 V
    bitline = droop_wave(1.35, 1.30)
    keeper = droop_wave(1.45, 1.25)
    run = run_droop(tmp_path, bitline, keeper)
    assert figure(run, "droop_mv") == pytest.approx(125.0, abs=1.0)
    assert figure(run, "droop_nokeeper_mv") == pytest.approx(50.0, abs=1.0)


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
    bitline = droop_wave(1.35, 1.30)
    keeper = droop_wave(DROOP_VDD, DROOP_VDD)
    run = run_droop(tmp_path, bitline, keeper, standin=standin)
    assert figure(run, "droop_nokeeper_mv") == pytest.approx(50.0, abs=1.0)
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
