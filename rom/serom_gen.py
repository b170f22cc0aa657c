#!/usr/bin/env python3
# serom content generator

import argparse
import os
import sys

GENERATOR = "rom/serom_gen.py"
REPO_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

WORDS = 64
BITS = 4
ROWS = 16
COLUMNS = 16

# Cell 0.30u discharges a 16-cell bitline well inside the access budget at
# ss 125 C and still keeps the drain junction on each bitline small.
CELL_W = "0.30u"
CELL_L = "0.13u"

# Precharge 0.50u restores a bitline to 95% of VDD well within 1 ns at slow and fs.
PRECHARGE_W = "0.50u"
PRECHARGE_L = "0.13u"

# Layout of rom_array, in nm on the kit's 5 nm grid. A contact sits 0.14 um from
# the next gate, not at the 0.11 um minimum, so that a diffusion edge stops 0.07 um
# short of a wordline wherever a cell is left out.
CONTACT_HALF = 80
CONTACT_TO_GATE = 140
GATE_HALF = 65
GATE_OFFSET = CONTACT_HALF + CONTACT_TO_GATE + GATE_HALF
ROW_PITCH = 2 * GATE_OFFSET

# A grounded Metal2 shield runs between every two bitlines, so a bitline that holds its
# level is not pulled down by falling neighbours. Bitline, shield and two 0.21 um spaces
# set the column pitch.
COLUMN_PITCH = 820
ACTIVE_SPACE = 210
FIRST_COLUMN_X = 1340
BOTTOM_TIE_Y = 150
STRIP_HALF = 150
STRAP_HALF = 130
CELL_HALF_WIDTH = 150
PRECHARGE_HALF_WIDTH = 250
BITLINE_HALF = 100

# Drain pads of 0.31 um clear the 0.09 um2 Metal1 minimum area, and Magic's via1
# area is 5 nm wider each side than the 0.19 um cut.
PAD_HALF = 155
VIA_HALF = 100

# Wordline contacts sit far enough left of the dummy column to clear the ground straps.
GATE_CONTACT_INSET = 480
GATE_PAD_HALF = 150

WELL_ENCLOSURE = 310
WELL_TIE_ENCLOSURE = 240
WELL_GAP = 250

MISR_SEED = 0xFFFF
MISR_TAPS = 0x6801  # x^16 + x^14 + x^13 + x^11 + 1, Galois form
MISR_MASK = 0xFFFF


class ContentError(Exception):
    def __init__(self, path, line, message):
        self.path = path
        self.line = line
        self.message = message
        where = f"{path}, line {line}" if line is not None else path
        super().__init__(f"{where}: {message}")


def printable(text):
    return "".join(char if char.isprintable() else f"\\x{ord(char):02x}" for char in text)


def read_content(path):
    # Read the raw file
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise ContentError(path, None, "file not found") from None
    except OSError as error:
        raise ContentError(path, None, f"cannot read file ({error.strerror})") from None
    if not data:
        raise ContentError(path, 1, f"empty file, expected {WORDS} words")

    # Parse one hex digit per line
    words = []
    last_line = 0
    for number, raw in enumerate(data.splitlines(), start=1):
        last_line = number
        try:
            text = raw.decode("ascii")
        except UnicodeDecodeError:
            raise ContentError(path, number, "line is not ASCII text") from None
        text = text.split("//", 1)[0].strip()
        if not text:
            continue
        if text.startswith("@"):
            raise ContentError(
                path, number,
                f"address line '{printable(text)}' is not accepted, list the words in order from address 0")
        if len(text.split()) > 1:
            raise ContentError(path, number, f"'{printable(text)}' holds more than one word, put one word on a line")
        bad = [char for char in text if char not in "0123456789abcdefABCDEF"]
        if bad:
            context = f" in '{printable(text)}'" if len(text) > 1 else ""
            raise ContentError(path, number, f"'{printable(bad[0])}'{context} is not a hex digit")
        value = int(text, 16)
        if value > 0xF:
            raise ContentError(path, number, f"word '{text}' is above F, a word is one hex digit")
        if len(text) > 1:
            raise ContentError(path, number, f"word '{text}' has {len(text)} digits, a word is one hex digit")
        if len(words) == WORDS:
            raise ContentError(path, number, f"word {len(words) + 1} is one too many, expected exactly {WORDS} words")
        words.append(value)

    # Check the word count
    if len(words) != WORDS:
        raise ContentError(
            path, last_line,
            f"file ends after {len(words)} words, expected exactly {WORDS} words")
    return words


def cell_position(address, bit):
    row = address >> 2
    column = BITS * bit + (address & 3)
    return row, column


def misr_step(state, word):
    feedback = MISR_TAPS if state & 0x8000 else 0
    state = ((state << 1) & MISR_MASK) ^ feedback

    # Spread DOUT[b] onto bit 4b. The four words of a row then put their sixteen
    # cells on sixteen different powers of x, so an error confined to one row
    # can never cancel. With DOUT on bits 3..0, a dead row of 5 A 5 A would.
    for bit in range(BITS):
        if word >> bit & 1:
            state ^= 1 << (4 * bit)
    return state


def misr_signature(words):
    state = MISR_SEED
    for word in words:
        state = misr_step(state, word)
    return state


def rows_of(words):
    return [words[4 * row:4 * row + 4] for row in range(ROWS)]


def hex_words(words):
    return " ".join(f"{word:X}" for word in words)


def array_netlist(words, source_name):
    ports = ([f"WL{row}" for row in range(ROWS)]
             + [f"BL{column}" for column in range(COLUMNS)]
             + ["PCLK", "VDD", "VSS"])
    lines = [
        f"* rom_array: generated by {GENERATOR} from {source_name}, do not edit",
        "",
        f".subckt rom_array {' '.join(ports)}",
        "",
        f"* precharge PMOS {PRECHARGE_W}, restores a bitline to 95% of VDD within 1 ns at slow and fs",
    ]
    for column in range(COLUMNS):
        lines.append(
            f"XP{column} BL{column} PCLK VDD VDD sg13_lv_pmos "
            f"w={PRECHARGE_W} l={PRECHARGE_L} ng=1 m=1")

    # Place one cell for each stored 1
    lines += [
        "",
        f"* cell NMOS {CELL_W}, discharges a 16-cell bitline within the access budget at ss 125 C, small drain load",
    ]
    for row, row_words in enumerate(rows_of(words)):
        lines.append(f"* row {row}: {hex_words(row_words)}")
        cells = []
        for word_index, word in enumerate(row_words):
            for bit in range(BITS):
                if word >> bit & 1:
                    cells.append(cell_position(4 * row + word_index, bit)[1])
        for column in sorted(cells):
            lines.append(
                f"XC{row}_{column} BL{column} WL{row} VSS VSS sg13_lv_nmos "
                f"w={CELL_W} l={CELL_L} ng=1 m=1")

    lines += ["", ".ends rom_array"]
    return "\n".join(lines) + "\n"


def array_layout(words, source_name):
    def column_x(column):
        return FIRST_COLUMN_X + COLUMN_PITCH * column

    def source_y(pair):
        return BOTTOM_TIE_Y + 2 * ROW_PITCH * (pair + 1)

    def drain_y(site):
        return BOTTOM_TIE_Y + ROW_PITCH * (2 * site + 1)

    def gate_y(row):
        return source_y(row // 2) + (GATE_OFFSET if row % 2 else -GATE_OFFSET)

    def um(value):
        return f"{value / 1000:.3f}"

    lines = [
        f"# rom_array: generated by {GENERATOR} from {source_name}, do not edit",
        "",
        "proc rect {layer x1 y1 x2 y2} {",
        "    box values ${x1}um ${y1}um ${x2}um ${y2}um",
        "    paint $layer",
        "}",
        "",
        "proc pin {name layer x1 y1 x2 y2} {",
        "    box values ${x1}um ${y1}um ${x2}um ${y2}um",
        "    label $name c $layer",
        "    port make",
        "}",
        "",
        "drc off",
        "load rom_array",
    ]

    def rect(layer, x1, y1, x2, y2):
        lines.append(f"rect {layer} {um(x1)} {um(y1)} {um(x2)} {um(y2)}")

    def square(layer, x, y, half):
        rect(layer, x - half, y - half, x + half, y + half)

    def drain(contact, x, y):
        square(contact, x, y, CONTACT_HALF)
        square("metal1", x, y, PAD_HALF)
        square("via1", x, y, VIA_HALF)

    def gate_line(y):
        rect("poly", gate_pad_left, y - GATE_HALF, right, y + GATE_HALF)
        rect("poly", gate_pad_left, y - GATE_PAD_HALF, gate_pad_right, y + GATE_PAD_HALF)
        square("pc", gate_contact_x, y, CONTACT_HALF)
        rect("metal1", gate_pad_left, y - GATE_PAD_HALF, gate_pad_right, y + GATE_PAD_HALF)

    def pin(name, layer, x1, y1, x2, y2):
        lines.append(f"pin {name} {layer} {um(x1)} {um(y1)} {um(x2)} {um(y2)}")

    outer_columns = range(-1, COLUMNS + 1)
    left = column_x(-1) - STRIP_HALF
    right = column_x(COLUMNS) + STRIP_HALF
    gate_contact_x = column_x(-1) - GATE_CONTACT_INSET
    gate_pad_left = gate_contact_x - GATE_PAD_HALF
    gate_pad_right = gate_contact_x + GATE_PAD_HALF
    top_tie_y = source_y(ROWS // 2)
    ground_rows = [BOTTOM_TIE_Y] + [source_y(pair) for pair in range(ROWS // 2)] + [top_tie_y]
    precharge_drain_y = top_tie_y + 2 * STRIP_HALF + WELL_GAP + WELL_ENCLOSURE
    precharge_gate_y = precharge_drain_y + GATE_OFFSET
    precharge_source_y = precharge_drain_y + ROW_PITCH
    well_tie_y = precharge_source_y + 2 * STRIP_HALF + ACTIVE_SPACE
    bitline_bottom = BOTTOM_TIE_Y - STRIP_HALF
    bitline_top = precharge_drain_y + PAD_HALF

    lines += ["", "# N-well of the precharge row"]
    rect("nwell", left - WELL_ENCLOSURE, top_tie_y + STRIP_HALF + WELL_GAP,
         right + WELL_ENCLOSURE, well_tie_y + STRIP_HALF + WELL_TIE_ENCLOSURE)

    lines += ["", "# substrate ties below and above the array"]
    for y in (BOTTOM_TIE_Y, top_tie_y):
        rect("psd", left, y - STRIP_HALF, right, y + STRIP_HALF)
        for column in outer_columns:
            square("psc", column_x(column), y, CONTACT_HALF)

    lines += ["", "# shared ground diffusion of each row pair"]
    for pair in range(ROWS // 2):
        y = source_y(pair)
        rect("ndiff", left, y - STRIP_HALF, right, y + STRIP_HALF)
        for column in outer_columns:
            square("ndc", column_x(column), y, CONTACT_HALF)

    # Magic makes the transistor where a wordline's poly crosses a cell's diffusion
    lines += ["", "# cells, one for each stored 1"]
    sites = set()
    for row, row_words in enumerate(rows_of(words)):
        lines.append(f"# row {row}: {hex_words(row_words)}")
        columns = sorted(cell_position(4 * row + word_index, bit)[1]
                         for word_index, word in enumerate(row_words)
                         for bit in range(BITS) if word >> bit & 1)
        site = (row + 1) // 2
        source = source_y(row // 2)
        for column in columns:
            x = column_x(column)
            if row % 2:
                rect("ndiff", x - CELL_HALF_WIDTH, source + STRIP_HALF, x + CELL_HALF_WIDTH, drain_y(site) + STRIP_HALF)
            else:
                rect("ndiff", x - CELL_HALF_WIDTH, drain_y(site) - STRIP_HALF, x + CELL_HALF_WIDTH, source - STRIP_HALF)
            sites.add((site, column))

    # Rows 2k-1 and 2k share a drain contact
    lines += ["", "# drain contacts up to the bitlines"]
    for site, column in sorted(sites):
        drain("ndc", column_x(column), drain_y(site))

    lines += ["", "# wordlines, and a dummy gate line outside rows 0 and 15"]
    dummy_gates = (BOTTOM_TIE_Y + GATE_OFFSET, top_tie_y - GATE_OFFSET)
    for y in [dummy_gates[0]] + [gate_y(row) for row in range(ROWS)] + [dummy_gates[1]]:
        gate_line(y)
    rect("metal1", gate_pad_left, BOTTOM_TIE_Y - STRAP_HALF, left, dummy_gates[0])
    rect("metal1", gate_pad_left, dummy_gates[1], left, top_tie_y + STRAP_HALF)

    lines += ["", "# precharge PMOS, with a shared VDD diffusion and the well tie above it"]
    for column in range(COLUMNS):
        x = column_x(column)
        rect("pdiff", x - PRECHARGE_HALF_WIDTH, precharge_drain_y - STRIP_HALF,
             x + PRECHARGE_HALF_WIDTH, precharge_source_y - STRIP_HALF)
        drain("pdc", x, precharge_drain_y)
    rect("pdiff", left, precharge_source_y - STRIP_HALF, right, precharge_source_y + STRIP_HALF)
    rect("nsd", left, well_tie_y - STRIP_HALF, right, well_tie_y + STRIP_HALF)
    for column in outer_columns:
        square("pdc", column_x(column), precharge_source_y, CONTACT_HALF)
        square("nsc", column_x(column), well_tie_y, CONTACT_HALF)
    gate_line(precharge_gate_y)

    lines += ["", "# VSS straps on the ground rows, VDD strap over the precharge sources and well tie"]
    for y in ground_rows:
        rect("metal1", left, y - STRAP_HALF, right, y + STRAP_HALF)
    rect("metal1", left, precharge_source_y - STRAP_HALF, right, well_tie_y + STRAP_HALF)

    # Ground the two dummy lines at every VSS strap, which also joins the straps
    lines += ["", "# bitlines, and a grounded dummy line outside columns 0 and 15"]
    for column in outer_columns:
        x = column_x(column)
        rect("metal2", x - BITLINE_HALF, bitline_bottom, x + BITLINE_HALF, bitline_top)
    for column in (-1, COLUMNS):
        for y in ground_rows:
            square("via1", column_x(column), y, VIA_HALF)

    lines += ["", "# grounded shields between the bitlines, tied to every VSS strap"]
    for column in range(-1, COLUMNS):
        x = column_x(column) + COLUMN_PITCH // 2
        rect("metal2", x - BITLINE_HALF, bitline_bottom, x + BITLINE_HALF, bitline_top)
        for y in ground_rows:
            square("via1", x, y, VIA_HALF)

    lines += ["", "# ports, in the order of the schematic"]
    for row in range(ROWS):
        y = gate_y(row)
        pin(f"WL{row}", "metal1", gate_pad_left, y - GATE_PAD_HALF, gate_pad_right, y + GATE_PAD_HALF)
    for column in range(COLUMNS):
        x = column_x(column)
        pin(f"BL{column}", "metal2", x - BITLINE_HALF, bitline_bottom, x + BITLINE_HALF, bitline_bottom + 2 * BITLINE_HALF)
    pin("PCLK", "metal1", gate_pad_left, precharge_gate_y - GATE_PAD_HALF, gate_pad_right, precharge_gate_y + GATE_PAD_HALF)
    pin("VDD", "metal1", left, well_tie_y - STRAP_HALF, right, well_tie_y + STRAP_HALF)
    pin("VSS", "metal1", left, BOTTOM_TIE_Y - STRAP_HALF, right, BOTTOM_TIE_Y + STRAP_HALF)
    return "\n".join(lines) + "\n"


def expected_include(words, signature, source_name):
    flat = "_".join("".join(f"{word:X}" for word in reversed(row_words))
                    for row_words in reversed(rows_of(words)))
    lines = [
        f"// serom_expected.svh: generated by {GENERATOR} from {source_name}, do not edit",
        "",
        "`ifndef SEROM_EXPECTED_SVH",
        "`define SEROM_EXPECTED_SVH",
        "",
        f"localparam logic [15:0] SEROM_EXPECTED_SIG = 16'h{signature:04X};",
        "",
        "// Word a is SEROM_CONTENT_BITS[4*a +: 4], rows 15 down to 0",
        f"localparam logic [255:0] SEROM_CONTENT_BITS = 256'h{flat};",
        "",
        "// Icarus refuses array parameters, so benches run there read SEROM_CONTENT_BITS",
        "`ifndef __ICARUS__",
        "localparam logic [3:0] SEROM_CONTENT [0:63] = '{",
    ]
    for row, row_words in enumerate(rows_of(words)):
        separator = "," if row < ROWS - 1 else " "
        values = ", ".join(f"4'h{word:X}" for word in row_words)
        lines.append(f"  {values}{separator}  // row {row}")
    lines += ["};", "`endif", "", "`endif", ""]
    return "\n".join(lines)


def expected_text(signature, source_name):
    return f"# generated by {GENERATOR} from {source_name}, do not edit\n{signature:04X}\n"


def source_label(path):
    # Name the source from the checkout root so the outputs do not depend on the working folder
    absolute = os.path.abspath(path)
    if os.path.commonpath([absolute, REPO_ROOT]) == REPO_ROOT:
        path = os.path.relpath(absolute, REPO_ROOT)
    return path.replace(os.sep, "/")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the serom array netlist and expected signature from a content file.")
    parser.add_argument("content", help="hex content file, 64 words of one hex digit")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)),
                        help="output folder (default: rom/ beside the generator)")
    arguments = parser.parse_args(argv)

    # Check the whole input first
    try:
        words = read_content(arguments.content)
    except ContentError as error:
        print(f"serom_gen: error: {error}", file=sys.stderr)
        print("serom_gen: content refused, nothing written", file=sys.stderr)
        return 2
    print(f"serom_gen: read {len(words)} words from {arguments.content}")

    # Build every output in memory
    source_name = source_label(arguments.content)
    signature = misr_signature(words)
    outputs = {
        "rom_array.spice": array_netlist(words, source_name),
        "rom_array.tcl": array_layout(words, source_name),
        "serom_expected.svh": expected_include(words, signature, source_name),
        "expected.txt": expected_text(signature, source_name),
    }

    # Write the outputs
    os.makedirs(arguments.out, exist_ok=True)
    for name, text in outputs.items():
        target = os.path.join(arguments.out, name)
        with open(target, "w", encoding="ascii", newline="\n") as handle:
            handle.write(text)
        print(f"serom_gen: wrote {target}")
    cells = sum(bin(word).count("1") for word in words)
    print(f"serom_gen: {cells} cells, signature {signature:04X}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
