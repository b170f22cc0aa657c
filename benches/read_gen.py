#!/usr/bin/env python3
# serom read bench writer

import argparse
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rom"))
import serom_gen  # noqa: E402

PERIOD_NS = 8.0
FIRST_RISE_NS = 4.05
CHANGE_AFTER_RISE_NS = 0.1
EDGE_NS = 0.1
LATE_CHECK_NS = 0.2
READ_HIGH_NS = 4.0
# Margin read CLK high time: the shortest that still holds every healthy word of the
# extracted array at slow, 1.08 V, 125 C (1.6 ns) plus a 0.3 ns guard band, judged on
# the held DOUT
MARGIN_HIGH_NS = 1.9
# Tester strobe in a margin read, after the output latch has closed
STROBE_AFTER_FALL_NS = 1.0
# The short margin deck reads the last word after its address neighbour and after the
# word with the fewest ones, as a tester reading in address order and a worst-case
# pattern would
SHORT_TARGET = 63
LEVEL = {0: "0", 1: "{vdd}"}

# every leaf schematic, netlisted by make into build/xschem
CELLS = sorted(os.path.splitext(os.path.basename(path))[0]
               for path in glob.glob(os.path.join(ROOT, "xschem", "*.sch")))
BLOCKS = ["rom/rom_array.spice", "spice/rom_wlcolumn.spice", "spice/rom_slice.spice",
          "spice/rom_control.spice", "spice/serom_datapath.spice",
          "spice/serom_core.spice"]


def read_order(words=None):
    # Alternate k and its complement, so every step toggles most address bits
    order = []
    for k in range(32):
        order += [k, 63 - k]
    return order


def history_needs(words):
    # Every word must be read after a word with a 1 and after one with a 0 on each bit,
    # where the content holds both values on that bit
    needs = set()
    for bit in range(4):
        values = {word >> bit & 1 for word in words}
        for address in range(len(words)):
            needs |= {(address, bit, value) for value in values}
    return needs


def history_covered(words, order):
    covered = set()
    for before, address in zip(order, order[1:]):
        covered |= {(address, bit, words[before] >> bit & 1) for bit in range(4)}
    return covered


def margin_order(words):
    # Read in address order first, then add the read that covers the most missing
    # history until every word has been read after a 1 and after a 0 on each bit
    order = list(range(len(words)))
    needs = history_needs(words) - history_covered(words, order)
    while needs:
        before = words[order[-1]]
        gains = [sum((address, bit, before >> bit & 1) in needs for bit in range(4))
                 for address in range(len(words))]
        best = max(gains)
        if best == 0:
            # Step to the word whose value as a predecessor serves the most missing reads
            serves = [sum((address, bit, words[step] >> bit & 1) in needs
                          for address in range(len(words)) for bit in range(4))
                      for step in range(len(words))]
            address = serves.index(max(serves))
        else:
            address = gains.index(best)
        needs -= {(address, bit, before >> bit & 1) for bit in range(4)}
        order.append(address)
    return order


def short_order(words):
    # Target after the emptiest word, after its address neighbour, and after the emptiest again
    emptiest = min(range(len(words)), key=lambda address: (bin(words[address]).count("1"), address))
    neighbour = SHORT_TARGET - 1
    return [emptiest, SHORT_TARGET, neighbour, SHORT_TARGET, emptiest, SHORT_TARGET]


def wrap(prefix, text, width=96):
    lines, line = [], prefix
    for token in text.split(" "):
        if len(line) + len(token) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + token
    lines.append(line)
    return "\n".join(lines)


def address_sources(order, period_ns=PERIOD_NS):
    lines = []
    for bit in range(6):
        changes = [(0.0, order[0] >> bit & 1)]
        for cycle, address in enumerate(order[1:]):
            time = FIRST_RISE_NS + period_ns * cycle + CHANGE_AFTER_RISE_NS
            changes.append((time, address >> bit & 1))
        level = changes[0][1]
        points = ["0", LEVEL[level]]
        for time, new in changes[1:]:
            if new == level:
                continue
            points += [f"{time - EDGE_NS / 2:.3f}n", LEVEL[level], f"{time + EDGE_NS / 2:.3f}n", LEVEL[new]]
            level = new
        text = " ".join(points)
        lines.append(wrap(f"VA{bit} A{bit}_SRC 0 PWL(", text) + " )")
        lines.append(f"RA{bit} A{bit}_SRC A{bit} 1k")
    return lines


def deck(words, content_name, kind="read", high_ns=None, period_ns=PERIOD_NS):
    margin = kind != "read"
    order = {"read": read_order, "margin": margin_order, "short": short_order}[kind](words)
    if high_ns is None:
        high_ns = MARGIN_HIGH_NS if margin else period_ns * READ_HIGH_NS / PERIOD_NS
    frequency = f"{1e3 / period_ns:g} MHz"
    cycles = len(order)
    stop_ns = FIRST_RISE_NS + period_ns * cycles + 0.5
    power_to_ns = FIRST_RISE_NS + period_ns * cycles
    title = {
        "read": f"serom read of all 64 words at {frequency}",
        "margin": f"serom margin read of all 64 words after a 1 and a 0 on every bit, CLK high {high_ns:g} ns",
        "short": f"serom short margin read of word {SHORT_TARGET}, CLK high {high_ns:g} ns",
    }[kind]
    if margin:
        first_check_ns = high_ns + STROBE_AFTER_FALL_NS
        check_text = (f"* count words wrong in the held DOUT, {STROBE_AFTER_FALL_NS:g} ns after the fall"
                      f" and {LATE_CHECK_NS:g} ns before the next rise")
    else:
        first_check_ns = high_ns
        check_text = f"* count words wrong at the falling edge or {LATE_CHECK_NS:g} ns before the next rise"
    late_offset_ns = period_ns - LATE_CHECK_NS - first_check_ns
    lines = [
        f"{title}, generated by benches/read_gen.py from {content_name}, do not edit",
        "",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
    ]
    lines += [f".include ../build/xschem/{cell}.spice" for cell in CELLS]
    lines += [f".include ../{block}" for block in BLOCKS]
    lines += [
        "",
        ".param vdd=1.2",
        "",
        "* supplies",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "",
        f"* clock, {frequency}, rise k at {FIRST_RISE_NS} ns + {period_ns:g} ns k (50%), high for {high_ns:g} ns",
        f"VCLK CLK_SRC 0 PULSE(0 {{vdd}} {FIRST_RISE_NS - EDGE_NS / 2:g}n {EDGE_NS * 1e3:g}p {EDGE_NS * 1e3:g}p"
        f" {high_ns - EDGE_NS:.3g}n {period_ns:g}n)",
        "RCLK CLK_SRC CLK 200",
        "",
        "* address order " + " ".join(str(address) for address in order[:12]) + " ...",
        "* Each address changes 0.1 ns after the rise that reads the one before it.",
    ]
    lines += address_sources(order, period_ns)
    lines += [
        "",
        "* enable high, " + ("margin mode" if margin else "mission mode"),
        "VEN EN_SRC 0 {vdd}",
        "REN EN_SRC EN 1k",
        "VTM TM_SRC 0 " + ("{vdd}" if margin else "0"),
        "RTM TM_SRC TM_MARGIN 1k",
        "",
        "* self-test inputs idle",
        "VBIST BIST_SRC 0 0",
        "RSEL BIST_SRC BIST_SEL 1k",
    ]
    lines += [f"RB{bit} BIST_SRC BIST_A{bit} 1k" for bit in range(6)]
    lines += [
        "",
        "* core and DOUT loads",
        "Xcore CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5",
        "+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS serom_core",
    ]
    lines += [f"CD{bit} DOUT{bit} 0 20f" for bit in range(4)]
    lines += [
        "",
        "* The figures here are words, power and the signature, not edge times, so the",
        "* relative tolerance is 1e-3, which runs these long decks about 2.5 times faster.",
        ".options method=gear reltol=1e-3 rshunt=1e12",
        "",
        ".control",
        "save v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(VDD)" + ("" if margin else " i(VDD)"),
        f"tran 100p {stop_ns:.2f}n",
        "",
        "let vsup = v(VDD)[0]",
        "let vhigh = 0.7*vsup",
        "let vlow = 0.3*vsup",
        "",
        "* expected DOUT bits in read order",
    ]
    for bit in range(4):
        bits = " ".join(str(words[address] >> bit & 1) for address in order)
        lines.append(wrap(f"compose want{bit} values", bits))
    lines += [
        "",
        check_text,
        "let errors = 0",
        "let cycle = 0",
        f"while cycle < {cycles}",
        "  let wrong = 0",
        "  foreach bit 0 1 2 3",
        "    let column = want$bit",
        "    let want = column[cycle]",
        "    foreach late 0 1",
        f"      let t_check = {FIRST_RISE_NS + first_check_ns:.2f}e-9 + {period_ns:g}e-9*cycle"
        f" + $late*{late_offset_ns:.2f}e-9",
        "      let level = 0.5*vsup",
        "      meas tran level FIND v(DOUT$bit) AT=$&t_check",
        "      if want > 0.5",
        "        if level < vhigh",
        "          let wrong = 1",
        "        end",
        "      else",
        "        if level > vlow",
        "          let wrong = 1",
        "        end",
        "      end",
        "    end",
        "  end",
        "  let errors = errors + wrong",
        "  let cycle = cycle + 1",
        "end",
        "",
    ]
    if not margin:
        lines += [
            "* average supply power over the 64 reads",
            "let supply_current = -1",
            f"meas tran supply_current AVG i(VDD) FROM={FIRST_RISE_NS}n TO={power_to_ns:.2f}n",
            "let power_mw = -supply_current*vsup*1e3",
            "",
        ]
    lines += ['echo "errors = $&errors"']
    if not margin:
        lines += ['echo "power_mw = $&power_mw"']
    lines += [
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the serom read or margin read bench for a content file.")
    parser.add_argument("content", help="hex content file")
    parser.add_argument("--out", default=os.path.join(ROOT, "benches", "read.sp"))
    parser.add_argument("--margin", action="store_true",
                        help="write the margin read bench (TM_MARGIN high, short CLK high time, every word"
                             " read after a 1 and after a 0 on each bit)")
    parser.add_argument("--short", action="store_true",
                        help=f"write the short margin read bench around word {SHORT_TARGET}")
    parser.add_argument("--high", type=float, help="CLK high time in ns, in place of the default")
    parser.add_argument("--period", type=float, default=PERIOD_NS,
                        help=f"clock period in ns, in place of {PERIOD_NS:g} ns, with a 50%% duty cycle in a read")
    arguments = parser.parse_args(argv)
    try:
        words = serom_gen.read_content(arguments.content)
    except serom_gen.ContentError as error:
        print(f"read_gen: error: {error}", file=sys.stderr)
        return 2
    if arguments.margin and arguments.short:
        print("read_gen: error: --margin and --short exclude each other", file=sys.stderr)
        return 2
    kind = "margin" if arguments.margin else "short" if arguments.short else "read"
    if not arguments.period > 2 * EDGE_NS:
        print(f"read_gen: error: a period of {arguments.period:g} ns leaves no clock pulse", file=sys.stderr)
        return 2
    text = deck(words, serom_gen.source_label(arguments.content), kind, arguments.high, arguments.period)
    with open(arguments.out, "w", encoding="ascii", newline="\n") as handle:
        handle.write(text)
    print(f"read_gen: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
