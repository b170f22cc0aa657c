# serom read-path model bench

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rom"))

import serom_gen
import serom_model as model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

# word of the worst-case read, read after word 0 as in the access bench
READ_WORD = 63
CELL_COUNTS = (1, 8, 16)
TRIP_SAMPLES = 20
# a weak cell drawn longer, as the planted weak cell of the margin screen
WEAK_CELL_LENGTH_UM = 2.0
MARGIN_NOISE_OFFSET = 0.010
ACCESS_LIMIT_NS = 3.0
# clock period of the benches, for the failure rate against the CLK high time
BENCH_PERIOD_NS = 8.0
NGSPICE_TIMEOUT_S = 900
MODES = ("mission", "margin")
DECODER_FIGURES = ["wlen_ns", "wordline_ns", "wordline_rise_ns", "precharge_off_ns", "latch_close_ns", "precharge_on_ns"]
# The screen's weak cell is the one that misses the access limit first over the mission
# temperatures, searched by its threshold shift as a fraction of VDD.
MISSION_TEMPS = (-40.0, 125.0)
COARSE_SHIFTS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
FINE_SHIFTS = 4
SHIFT_STOP_NS = 12.0
# kit mismatch library and its threshold coefficient for sg13_lv_nmos, in V um
KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
NMOS_THRESHOLD_PARAMETER = "sg13g2_lv_nmos_delvto_mm"
# devices of rom_coltree on the path of word 3, gated by S0 and by S1
TREE_PASSES = {"pass1": "XMA3", "pass2": "XMB1"}


def say(text):
    print(text, flush=True)


# run folder

def spiceinit():
    if "PDK_ROOT" not in os.environ:
        raise model.ModelError("PDK_ROOT is not set")
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise model.ModelError(f"missing model library {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def mismatch_header(header, seed):
    """The corner's header with mismatch model sections and another seed."""
    lines = []
    sections = 0
    for line in header.splitlines():
        match = re.match(r"^(\.lib\s+\S+\s+)(mos|res|cap|hbt)_(\w+?)\s*$", line)
        if match and not match.group(3).endswith("mismatch"):
            line = f"{match.group(1)}{match.group(2)}_{match.group(3)}_mismatch"
            sections += 1
        if re.match(r"^\.option\s", line):
            if "seed=" not in line:
                raise model.ModelError("the header's .option line has no seed")
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    if not any(re.match(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+_mismatch$", l) for l in lines):
        raise model.ModelError("the header names no low-voltage MOS corner")
    if sections == 0:
        raise model.ModelError("the header has no corner section to vary")
    return "\n".join(lines) + "\n"


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.folder.mkdir(parents=True, exist_ok=True)
        self.init = spiceinit()

    def run(self, block, names, params="", extra=None, header=None, tag=None):
        """Run one block deck in a folder of its own and return its figures."""
        where = self.folder / (tag or block)
        where.mkdir(parents=True, exist_ok=True)
        (where / ".spiceinit").write_text(self.init)
        (where / "header.spice").write_text(header or self.header)
        (where / "cells.spice").write_text(self.netlist)
        (where / "params.spice").write_text(params)
        for name, text in (extra or {}).items():
            (where / name).write_text(text)
        link = where / "root"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(ROOT)
        deck = where / f"{block}.sp"
        deck.write_text((DECKS / f"{block}.sp").read_text())
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=where, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT_S, env=dict(os.environ, HOME=str(where)))
        log = result.stdout + result.stderr
        (where / "run.log").write_text(log)
        if result.returncode != 0:
            raise model.ModelError(f"ngspice failed on {block} (exit {result.returncode}), see {where / 'run.log'}")
        errors = [line for line in log.splitlines() if re.match(r"^\s*Error", line)]
        if errors:
            raise model.ModelError(f"ngspice reported errors on {block}: {errors[0].strip()}")
        return model.read_figures(log, names)


def param_lines(values, control=()):
    """.param lines for the netlist and .csparam lines for the control block."""
    text = ".param " + " ".join(f"{k}={v:.6g}" for k, v in values.items()) + "\n"
    if control:
        text += ".csparam " + " ".join(f"{k}={values[k]:.6g}" for k in control) + "\n"
    return text


# drawn array

def cell_junction(netlist):
    """Mean bitline-side drain area and perimeter of the extracted cells."""
    areas, perimeters = [], []
    for line, words in model.subckt_lines(netlist, "rom_array"):
        if "sg13_lv_nmos" not in words:
            continue
        drain, source = words[1], words[3]
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        side = "d" if drain.startswith("BL") else "s" if source.startswith("BL") else None
        if side is None:
            continue
        if f"a{side}" not in params or f"p{side}" not in params:
            raise model.ModelError(f"cell device without its bitline junction: {line!r}")
        areas.append(model.spice_number(params[f"a{side}"]))
        perimeters.append(model.spice_number(params[f"p{side}"]))
    if not areas:
        raise model.ModelError("no cell device on a bitline in the extracted array")
    return sum(areas) / len(areas), sum(perimeters) / len(perimeters)


def net_capacitance(caps, net):
    """Every capacitor on one net of an extraction, each counted as to ground."""
    values = [value for pair, value in caps.items() if net in pair]
    if not values:
        raise model.ModelError(f"no capacitance on {net}")
    return sum(values)


def slice_wires(netlist):
    """Bitline stub and sense node wiring of the drawn slice, from its extraction.

    The model's tree block is built from the slice's schematic leaves, so the wiring
    that the drawing adds to BL0 and the sense node comes in as two capacitors.
    """
    caps = model.array_capacitances(netlist, "rom_slice")
    return net_capacitance(caps, "BL0"), net_capacitance(caps, "sn")


def select_wire_of(netlist, slices=4):
    """Wiring of one select line, from the drawn control block through every slice."""
    control = model.array_capacitances(netlist, "rom_control")
    each_slice = model.array_capacitances(netlist, "rom_slice")
    return net_capacitance(control, "S0") + slices * net_capacitance(each_slice, "S0")


def select_group(mode, wire, junction, sense_wire, select_wire, cells=16):
    """Four trees of one mode on shared select drivers, word 3 selected, every input falling.

    The selected input of tree 1 is the healthy reference and that of tree 0 the weak cell.
    """
    name = mode.upper()
    test_pin = "HI" if mode == "margin" else "LO"
    lines = [f"* select group, {mode} mode",
             f"XS0_{name} LO S0_{name} VDD VSS rom_inv",
             f"XS0B_{name} HI S0B_{name} VDD VSS rom_inv",
             f"XS1_{name} LO S1_{name} VDD VSS rom_inv",
             f"XS1B_{name} HI S1B_{name} VDD VSS rom_inv"]
    for select in ("S0", "S0B", "S1", "S1B"):
        lines.append(f"C{select}_{name} {select}_{name} VSS {select_wire:.4g}")
    text = "\n".join(lines) + "\n"
    for tree in range(4):
        inputs = []
        for index in range(4):
            if index == 3 and tree == 1:
                column = name
            elif index == 3 and tree == 0:
                column = f"WEAK_{name}"
            else:
                column = f"{name}_{tree}_{index}"
            length = f"{WEAK_CELL_LENGTH_UM}u" if column.startswith("WEAK") else serom_gen.CELL_L
            text += column_lines(column, cells, wire, junction, cell_length=length)
            inputs.append(f"BL_{column}")
        sense = name if tree == 1 else f"WEAK_{name}" if tree == 0 else f"{name}_{tree}"
        text += (f"XTREE_{sense} {' '.join(inputs)} S0_{name} S0B_{name} S1_{name} S1B_{name} PCLK SN_{sense} VDD VSS rom_coltree\n"
                 f"CSN_{sense} SN_{sense} VSS {sense_wire:.4g}\n"
                 f"XSENSE_{sense} SN_{sense} {test_pin} PCLK SO_{sense} VDD VSS rom_sense\n"
                 f"XLATCH_{sense} SO_{sense} LCLK DOUT_{sense} VDD VSS rom_latch\n"
                 f"CDOUT_{sense} DOUT_{sense} 0 20f\n")
    return text


def column_lines(name, cells, wire, junction, cell_length=serom_gen.CELL_L, gate="WL"):
    """A bitline of `cells` cells, the first on, with precharge, keeper and wire."""
    area, perimeter = junction
    width = serom_gen.CELL_W
    device = f"sg13_lv_nmos w={width} l={{length}} ad={area:.4g} pd={perimeter:.4g}"
    lines = [
        f"* bitline {name}, {cells} cells",
        f"XPRE_{name} BL_{name} PCLK VDD VDD sg13_lv_pmos w={serom_gen.PRECHARGE_W} l={serom_gen.PRECHARGE_L}",
        f"XKEEP_{name} BL_{name} VDD VSS rom_keeper",
        f"CWIRE_{name} BL_{name} VSS {wire:.4g}",
        f"XCELL_{name}_0 BL_{name} {gate} SRC_{name} VSS " + device.format(length=cell_length),
        f"VCELL_{name} SRC_{name} VSS 0",
    ]
    for index in range(1, cells):
        lines.append(f"XCELL_{name}_{index} BL_{name} VSS VSS VSS " + device.format(length=serom_gen.CELL_L))
    return "\n".join(lines) + "\n"


def shifted_group(group, mode, trees, wire, junction, sense_wire, select_wire, cells=16):
    """Four trees of one mode on shared select drivers, word 3 selected, every input falling.

    trees maps each tree's name to the threshold shifts in volts of its selected cell, its
    level-1 pass (gate S0) and its level-2 pass (gate S1).
    """
    if len(trees) != 4:
        raise model.ModelError(f"select group {group} needs four trees, not {len(trees)}")
    test_pin = "HI" if mode == "margin" else "LO"
    lines = [f"* select group {group}, {mode} mode"]
    for select, source in (("S0", "LO"), ("S0B", "HI"), ("S1", "LO"), ("S1B", "HI")):
        lines.append(f"X{select}_{group} {source} {select}_{group} VDD VSS rom_inv")
        lines.append(f"C{select}_{group} {select}_{group} VSS {select_wire:.4g}")
    text = "\n".join(lines) + "\n"
    for name, (cell, level1, level2) in trees.items():
        selects = {"S0": f"S0_{group}", "S0B": f"S0B_{group}", "S1": f"S1_{group}", "S1B": f"S1B_{group}"}

        # a threshold raised by the shift is a gate lowered by it
        gate = "WL"
        if cell:
            gate = f"WL_{name}"
            text += f"VSHIFT_{name} {gate} WL {-cell:.6g}\n"
        for select, shift in (("S0", level1), ("S1", level2)):
            if shift:
                text += f"VSHIFT_{select}_{name} {select}_{name} {selects[select]} {-shift:.6g}\n"
                selects[select] = f"{select}_{name}"

        inputs = []
        for index in range(4):
            column = name if index == 3 else f"{name}_{index}"
            text += column_lines(column, cells, wire, junction, gate=gate if index == 3 else "WL")
            inputs.append(f"BL_{column}")
        text += (f"XTREE_{name} {' '.join(inputs)} {selects['S0']} {selects['S0B']} {selects['S1']} {selects['S1B']}"
                 f" PCLK SN_{name} VDD VSS rom_coltree\n"
                 f"CSN_{name} SN_{name} VSS {sense_wire:.4g}\n"
                 f"XSENSE_{name} SN_{name} {test_pin} PCLK SO_{name} VDD VSS rom_sense\n"
                 f"XLATCH_{name} SO_{name} LCLK DOUT_{name} VDD VSS rom_latch\n"
                 f"CDOUT_{name} DOUT_{name} 0 20f\n")
    return text


def names_control(names, sloped=()):
    """Control lines that give the shift deck the trees to measure and those whose slope it needs."""
    return (".control\n"
            "set columns = ( " + " ".join(name.lower() for name in names) + " )\n"
            "set sloped = ( " + " ".join(name.lower() for name in sloped) + " )\n"
            ".endc\n")


def temperature_line(lines):
    """Index of the one .temp line of a header's lines."""
    found = [i for i, line in enumerate(lines) if re.match(r"^\.temp\s", line)]
    if len(found) != 1:
        raise model.ModelError("the header needs exactly one .temp line")
    return found[0]


def header_temperature(header):
    """Temperature of the corner's header."""
    lines = header.splitlines()
    words = lines[temperature_line(lines)].split()
    if len(words) != 2:
        raise model.ModelError("the header's .temp line needs exactly one value")
    return model.spice_number(words[1])


def kit_library():
    """Text of the kit's mismatch library of the low-voltage devices."""
    if "PDK_ROOT" not in os.environ:
        raise model.ModelError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / KIT_MISMATCH
    try:
        return path.read_text()
    except OSError as error:
        raise model.ModelError(f"cannot read {path}: {error.strerror}")


def temperature_header(header, temp):
    """The corner's header at another temperature."""
    lines = header.splitlines()
    lines[temperature_line(lines)] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def device_size(netlist, subckt, instance):
    """Width and length of one device of a subcircuit, in metres."""
    for line, words in model.subckt_lines(netlist, subckt):
        if words[0] != instance:
            continue
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise model.ModelError(f"{subckt} device {instance} has no w or l: {line!r}")
        return model.spice_number(params["w"]), model.spice_number(params["l"])
    raise model.ModelError(f"{subckt} has no device {instance}")


def threshold_sigmas(netlist, library):
    """Threshold sigma of the cell and of the two passes on the read path."""
    coefficient = model.kit_parameter(library, NMOS_THRESHOLD_PARAMETER)
    sizes = {"cell": (model.spice_number(serom_gen.CELL_W), model.spice_number(serom_gen.CELL_L))}
    for name, instance in TREE_PASSES.items():
        sizes[name] = device_size(netlist, "rom_coltree", instance)
    return {name: model.threshold_sigma(coefficient, *size) for name, size in sizes.items()}


def block_timing(decoder, vdd):
    """Edges of the block decks from the decoder block: the wordline reaches 50% at 2 ns."""
    t_wordline = 2e-9
    return {
        "t_wordline": t_wordline,
        "wordline_rise": decoder["wordline_rise_ns"] * 1e-9 / 0.8,
        "t_pclk": t_wordline - (decoder["wlen_ns"] + decoder["wordline_ns"] - decoder["precharge_off_ns"]) * 1e-9 - 0.05e-9,
        "vdd": vdd,
    }


def shift_block(runner, groups, timing, wires, levels=None, header=None, tag="shift"):
    """Run select groups of shifted trees; times in s from the wordline, None for a read that never finished.

    groups holds (group, mode, trees) as shifted_group takes them, wires the bitline wire,
    junction, sense node wire and select wire, levels the trip level of each tree whose
    sense node slope is wanted.
    """
    levels = levels or {}
    text, names = "", []
    for group, mode, trees in groups:
        text += shifted_group(group, mode, trees, *wires)
        names += list(trees)
    values = dict(timing, t_stop=timing["t_wordline"] + SHIFT_STOP_NS * 1e-9, slope_band=0.02)
    values.update({f"level_{name.lower()}": level for name, level in levels.items()})
    control = ["t_stop", "slope_band"] + [f"level_{name.lower()}" for name in levels]
    figure_names = [f"{kind}_{name.lower()}" for name in names for kind in ("needed_ns", "dout_ns")]
    figure_names += [f"slope_v_per_ns_{name.lower()}" for name in levels]
    printed = runner.run("shift", figure_names, param_lines(values, control), header=header, tag=tag,
                         extra={"columns.spice": text, "names.spice": names_control(names, list(levels))})
    result = {}
    for name in names:
        key = name.lower()
        result[name] = {kind: printed[f"{kind}_ns_{key}"] * 1e-9 if printed[f"{kind}_ns_{key}"] > 0 else None
                        for kind in ("needed", "dout")}
        if name in levels:
            slope = printed[f"slope_v_per_ns_{key}"]
            result[name]["slope"] = slope * 1e9 if slope > 0 else None
    return result


def weak_shift(runner, timing, wires, outside, vdd, header, tag):
    """Cell threshold shift at which a mission read of word 63 reaches the access limit.

    A coarse step over a fraction of VDD brackets the limit, and four shifts inside the
    bracket narrow it.
    """
    limit = ACCESS_LIMIT_NS * 1e-9

    def access(shifts, step):
        trees = {f"WEAK{index}": (shift, 0.0, 0.0) for index, shift in enumerate(shifts)}
        names = list(trees)
        groups = [(f"G{n}", "mission", {name: trees[name] for name in names[4 * n:4 * n + 4]})
                  for n in range(len(names) // 4)]
        result = shift_block(runner, groups, timing, wires, header=header, tag=f"{tag}_{step}")
        return [(trees[name][0], None if result[name]["dout"] is None else outside + result[name]["dout"])
                for name in names]

    coarse = access([fraction * vdd for fraction in COARSE_SHIFTS], "coarse")
    (low, _), (high, _) = model.bracket(coarse, limit)
    inside = [low + (high - low) * step / (FINE_SHIFTS + 1) for step in range(1, FINE_SHIFTS + 1)]
    fine = access(inside, "fine")
    points = [point for point in coarse if low <= point[0] <= high] + fine
    return model.shift_for_time(points, limit)


# model

def build(runner, vdd, netlist, words):
    figures = {}
    caps = model.array_capacitances(netlist)
    junction = cell_junction(netlist)
    stub, sense_wire = slice_wires(netlist)
    select_wire = select_wire_of(netlist)

    # columns of the read word, and the bitlines that fall with them
    row = READ_WORD >> 2
    active = {}
    for address in range(4 * row, 4 * row + 4):
        for bit in range(serom_gen.BITS):
            active[serom_gen.cell_position(address, bit)[1]] = bool(words[address] >> bit & 1)
    columns = {}
    for bit in range(serom_gen.BITS):
        if not words[READ_WORD] >> bit & 1:
            continue
        column = serom_gen.cell_position(READ_WORD, bit)[1]
        cells = sum(1 for address in range(serom_gen.WORDS)
                    if serom_gen.cell_position(address, bit)[1] == column and words[address] >> bit & 1)
        columns[bit] = (column, cells, model.bitline_wire(caps, column, active) + stub)
    if not columns:
        raise model.ModelError(f"word {READ_WORD} stores no 1, so it has no access time")
    reference_bit = max(columns, key=lambda b: columns[b][1])
    reference_wire = columns[reference_bit][2]
    say(f"model: read of word {READ_WORD}, bit columns {columns}")

    # clock path and decoder
    say("model: decoder block")
    decoder = runner.run("decoder", DECODER_FIGURES)
    figures.update({f"decoder_{k}": v for k, v in decoder.items()})

    # trip points and their mismatch
    say("model: trip block")
    trip = runner.run("trip", ["trip_mission", "trip_margin"])
    samples = {mode: [] for mode in MODES}
    for seed in range(1, TRIP_SAMPLES + 1):
        sample = runner.run("trip", ["trip_mission", "trip_margin"], tag=f"trip_seed_{seed}",
                            header=mismatch_header(runner.header, seed))
        for mode in MODES:
            samples[mode].append(sample[f"trip_{mode}"])
    say(f"model: {TRIP_SAMPLES} seeded trip runs")
    trip_sigma = {mode: model.sample_sigma(samples[mode]) for mode in MODES}

    # block timing
    timing = block_timing(decoder, vdd)
    t_wordline = timing["t_wordline"]

    # bitline against cell count
    say("model: bitline block")
    lines = "".join(column_lines(str(n), n, reference_wire, junction) for n in CELL_COUNTS)
    names = []
    for n in CELL_COUNTS:
        names += [f"start_ns_{n}", f"end_ns_{n}", f"current_ua_{n}"]
    values = dict(timing, level_end=trip["trip_mission"], t_stop=t_wordline + 3e-9)
    bitline = runner.run("bitline", names, param_lines(values, ("level_end", "t_stop")),
                         extra={"columns.spice": lines})
    capacitance, onset, current = {}, {}, {}
    for n in CELL_COUNTS:
        current[n] = bitline[f"current_ua_{n}"] * 1e-6
        capacitance[n] = model.discharge_capacitance(current[n], bitline[f"start_ns_{n}"] * 1e-9,
                                                     bitline[f"end_ns_{n}"] * 1e-9, 0.9 * vdd, trip["trip_mission"])
        onset[n] = bitline[f"start_ns_{n}"] * 1e-9 - model.discharge_time(capacitance[n], vdd, 0.9 * vdd, current[n])
    fixed, per_cell = model.fit_line(list(CELL_COUNTS), [capacitance[n] for n in CELL_COUNTS])
    cell_current = sum(current.values()) / len(current)
    cell_onset = sum(onset.values()) / len(onset)
    figures.update({"bitline_fixed_ff": fixed * 1e15, "bitline_per_cell_ff": per_cell * 1e15,
                    "cell_current_ua": cell_current * 1e6, "bitline_onset_ns": cell_onset * 1e9})
    for n in CELL_COUNTS:
        figures[f"bitline_slew_v_per_ns_{n}"] = current[n] / capacitance[n] * 1e-9

    # column tree, healthy and weak cell, both modes
    say("model: tree block")
    lines = "".join(select_group(mode, reference_wire, junction, sense_wire, select_wire) for mode in MODES)
    values = dict(timing, c_sense_wire=sense_wire, trip_mission=trip["trip_mission"],
                  trip_margin=trip["trip_margin"], slope_band=0.02,
                  t_wordline_off=t_wordline + 6.5e-9, t_precharge=t_wordline + 6.4e-9, t_stop=t_wordline + 11e-9)
    names = ["precharge_bitline_ns"]
    for kind in ("", "weak_"):
        for mode in MODES:
            names += [f"{name}_{kind}{mode}" for name in ("bitline_ns", "bitline_start_ns", "sense_node_ns",
                                                          "current_ua", "sense_ns", "latch_ns", "dout_ns",
                                                          "slope_v_per_ns")]
    control = ("trip_mission", "trip_margin", "slope_band", "t_stop")
    tree = runner.run("tree", names, param_lines(values, control), extra={"columns.spice": lines})
    tree_capacitance, tree_lag = {}, {}
    for mode in MODES:
        level = trip[f"trip_{mode}"]
        loaded = model.discharge_capacitance(tree[f"current_ua_{mode}"] * 1e-6, tree[f"bitline_start_ns_{mode}"] * 1e-9,
                                             tree[f"bitline_ns_{mode}"] * 1e-9, 0.9 * vdd, level)
        tree_capacitance[mode] = loaded - model.bitline_capacitance(max(CELL_COUNTS), fixed, per_cell)
        tree_lag[mode] = (tree[f"sense_node_ns_{mode}"] - tree[f"bitline_ns_{mode}"]) * 1e-9
        figures[f"tree_capacitance_ff_{mode}"] = tree_capacitance[mode] * 1e15
        figures[f"tree_delay_ns_{mode}"] = tree_lag[mode] * 1e9
        figures[f"sense_delay_ns_{mode}"] = tree[f"sense_ns_{mode}"]
        figures[f"dout_delay_ns_{mode}"] = tree[f"dout_ns_{mode}"]

    # noise at the trip point, over the band of one read
    say("model: noise block, an estimate")
    values = {"trip_mission": trip["trip_mission"], "trip_margin": trip["trip_margin"],
              "margin_offset": MARGIN_NOISE_OFFSET, "vdd": vdd}
    for mode in MODES:
        values[f"band_{mode}"] = 1 / (2 * tree[f"sense_ns_{mode}"] * 1e-9)
    noise = runner.run("noise", ["noise_uv_mission", "noise_uv_margin"],
                       param_lines(values, ("band_mission", "band_margin")))

    # access budget of each bit, and its failure rate against the clock
    wlen, wordline = decoder["wlen_ns"] * 1e-9, decoder["wordline_ns"] * 1e-9
    access, needed, sigma = {}, {}, {}
    for mode in MODES:
        trip_level = trip[f"trip_{mode}"]
        for bit, (column, cells, wire) in columns.items():
            load = model.bitline_capacitance(cells, fixed, per_cell) + (wire - reference_wire) + tree_capacitance[mode]
            sense_node = model.sense_node_time(cell_onset, load, vdd, trip_level, cell_current, tree_lag[mode])
            access[(mode, bit)] = model.access_time(wlen, wordline, sense_node,
                                                   (tree[f"sense_ns_{mode}"] + tree[f"dout_ns_{mode}"]) * 1e-9)
            needed[(mode, bit)] = wlen + wordline + sense_node + (tree[f"sense_ns_{mode}"] + tree[f"latch_ns_{mode}"]) * 1e-9
        sigma[mode] = model.timing_sigma(trip_sigma[mode], noise[f"noise_uv_{mode}"] * 1e-6,
                                         tree[f"slope_v_per_ns_{mode}"] * 1e9)
        figures[f"trip_{mode}_mv"] = trip_level * 1e3
        figures[f"trip_sigma_mv_{mode}"] = trip_sigma[mode] * 1e3
        figures[f"noise_mv_{mode}"] = noise[f"noise_uv_{mode}"] * 1e-3
        figures[f"timing_sigma_ps_{mode}"] = sigma[mode] * 1e12

    worst_bit, access_model = model.worst({b: access[("mission", b)] for b in columns})
    _, access_margin = model.worst({b: access[("margin", b)] for b in columns})
    latch_close = decoder["latch_close_ns"] * 1e-9
    precharge_tau = model.precharge_time_constant(tree["precharge_bitline_ns"] * 1e-9, 0.9 * vdd, vdd)
    precharge_delay = (decoder["precharge_on_ns"] - decoder["precharge_off_ns"]) * 1e-9

    slowest = {mode: model.worst({b: needed[(mode, b)] for b in columns})[1] for mode in MODES}

    def rate(mode, high, low):
        one = model.read_one_failure(high, slowest[mode], latch_close, sigma[mode])
        zero = model.read_zero_failure(low, precharge_delay, vdd, precharge_tau, trip[f"trip_{mode}"], trip_sigma[mode])
        return model.combined_failure(one, zero)

    curves = {}
    for mode in MODES:
        high_only = lambda t, m=mode: rate(m, t, BENCH_PERIOD_NS * 1e-9 - t)
        half_period = lambda period, m=mode: rate(m, period / 2, period / 2)
        figures[f"high_time_ns_{mode}"] = model.shortest_time(high_only, model.TARGET_FAILURE_RATE, 0, 6e-9) * 1e9
        figures[f"period_ns_{mode}"] = model.shortest_time(half_period, model.TARGET_FAILURE_RATE, 0.2e-9, 12e-9) * 1e9
        figures[f"high_time_half_ns_{mode}"] = (slowest[mode] - latch_close) * 1e9
        # 5 ps steps, because a read's timing spread is a few ps
        highs = [0.005 * i for i in range(10, 1201)]
        periods = [0.005 * i for i in range(40, 2401)]
        curves[mode] = {
            "high_ns": highs,
            "rate_high": [high_only(t * 1e-9) for t in highs],
            "period_ns": periods,
            "rate_period": [half_period(t * 1e-9) for t in periods],
        }

    # weak cell: the threshold shift at which a mission read first misses the access limit
    wires = (reference_wire, junction, sense_wire, select_wire)
    own_temp = header_temperature(runner.header)
    shifts = {}
    for temp in MISSION_TEMPS:
        label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
        say(f"model: weak cell search at {temp:g} C")
        if temp == own_temp:
            header, edges, outside = None, timing, wlen + wordline
        else:
            header = temperature_header(runner.header, temp)
            other = runner.run("decoder", DECODER_FIGURES, header=header, tag=f"decoder_{label}")
            edges = block_timing(other, vdd)
            outside = (other["wlen_ns"] + other["wordline_ns"]) * 1e-9
        shifts[temp] = weak_shift(runner, edges, wires, outside, vdd, header, f"weak_{label}")
        figures[f"weak_shift_mv_{label}"] = shifts[temp] * 1e3
    weak_temp, weak = model.weakest(shifts)

    # margin reads of a healthy and of the weak cell, each device raised by z sigma of the kit's mismatch
    say("model: shift block, margin reads with raised thresholds")
    z = model.gaussian_tail_inverse(model.TARGET_FAILURE_RATE)
    vt_sigma = threshold_sigmas(netlist, kit_library())
    raised = {name: z * value for name, value in vt_sigma.items()}
    groups = [("H", "margin", {"REF": (0.0, 0.0, 0.0), "CELL": (raised["cell"], 0.0, 0.0),
                               "PASS1": (0.0, raised["pass1"], 0.0), "PASS2": (0.0, 0.0, raised["pass2"])}),
              ("W", "margin", {"WEAK": (weak, 0.0, 0.0), "WEAK_PASS1": (weak, raised["pass1"], 0.0),
                               "WEAK_PASS2": (weak, 0.0, raised["pass2"]), "WEAK_REF": (0.0, 0.0, 0.0)})]
    reads = shift_block(runner, groups, timing, wires, {"WEAK": trip["trip_margin"]})
    unfinished = [name for name, read in reads.items() if read["needed"] is None]
    if unfinished or reads["WEAK"]["slope"] is None:
        raise model.ModelError(f"margin reads that did not finish in the shift block: {', '.join(unfinished) or 'WEAK'}")
    delays = {name: reads[name.upper()]["needed"] - reads["REF"]["needed"] for name in raised}
    weak_delays = {name: reads[f"WEAK_{name.upper()}"]["needed"] - reads["WEAK"]["needed"] for name in TREE_PASSES}
    healthy_sigma = model.mismatch_sigma(sigma["margin"], delays.values(), z)
    weak_trip_sigma = model.timing_sigma(trip_sigma["margin"], noise["noise_uv_margin"] * 1e-6, reads["WEAK"]["slope"])
    weak_sigma = model.mismatch_sigma(weak_trip_sigma, weak_delays.values(), z)
    healthy_needed = needed[("margin", reference_bit)]
    weak_needed = wlen + wordline + reads["WEAK"]["needed"]
    low, high = model.screen_window(healthy_needed, weak_needed, latch_close, healthy_sigma, weak_sigma,
                                    model.TARGET_FAILURE_RATE)
    for name in raised:
        figures[f"vt_sigma_mv_{name}"] = vt_sigma[name] * 1e3
        figures[f"screen_delay_ps_{name}"] = delays[name] * 1e12
    for name in TREE_PASSES:
        figures[f"screen_weak_delay_ps_{name}"] = weak_delays[name] * 1e12
    figures["weak_shift_mv"] = weak * 1e3
    figures["weak_temp_c"] = weak_temp
    figures["screen_sigma_ps_healthy"] = healthy_sigma * 1e12
    figures["screen_sigma_ps_weak"] = weak_sigma * 1e12
    figures["screen_high_half_ns"] = (healthy_needed - latch_close) * 1e9
    figures["screen_weak_half_ns"] = (weak_needed - latch_close) * 1e9
    figures["screen_high_min_ns"] = low * 1e9
    figures["screen_high_max_ns"] = high * 1e9
    figures["access_margin_model_ns"] = access_margin * 1e9
    for bit in columns:
        figures[f"access_model_ns_bit{bit}"] = access[("mission", bit)] * 1e9
    return access_model, worst_bit, figures, curves


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, OSError, ValueError) as error:
        say(f"model: cannot read the sign-off environment: {error}")
        return 2
    try:
        words = serom_gen.read_content(str(ROOT / "content" / "serom.hex"))
        runner = Runner(folder / "model", header, netlist)
        access_model, worst_bit, figures, curves = build(runner, vdd, netlist, words)

        say("model: worst-case read of the whole core, transistors")
        core = runner.run("core_read", [f"access_ns_bit{b}" for b in range(serom_gen.BITS)])
        transistor = {b: core[f"access_ns_bit{b}"] for b in range(serom_gen.BITS) if words[READ_WORD] >> b & 1}
        transistor_bit, access_transistor = model.worst(transistor)
    except (model.ModelError, serom_gen.ContentError, subprocess.TimeoutExpired, OSError) as error:
        say(f"model: {error}")
        return 1

    figures["access_model_ns"] = access_model * 1e9
    figures["access_transistor_ns"] = access_transistor
    figures["access_error_pct"] = model.error_pct(access_model * 1e9, access_transistor)
    figures["worst_bit_model"] = worst_bit
    figures["worst_bit_transistor"] = transistor_bit
    (folder / "model.json").write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""),
                                                   "vdd": vdd, "temp": os.environ.get("SIGNOFF_TEMP", ""),
                                                   "figures": figures, "curves": curves}, indent=1))
    for name in sorted(figures):
        say(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
