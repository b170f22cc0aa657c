#!/usr/bin/env python3
# Results tables of the datasheet and README

import argparse
import csv
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "serom", "spec")
DOCUMENTS = [os.path.join(ROOT, "README.md"), os.path.join(ROOT, "doc", "datasheet.md")]
CORNERS = ["tt", "slow", "fast", "sf", "fs"]
TEMPERATURES = ["-40", "125"]
HEADER = ["row", "where", "value", "unit", "netlist"]
BLOCK = re.compile(r"(<!-- results (\w+):[^\n]*-->\n)(.*?)(<!-- end results \2 -->)", re.S)
WHERE = re.compile(r"^(\w+) temp=(-?\d+)(?:\.0)?$")


class ResultsError(Exception):
    pass


def read_values(path):
    # Read the run's figures, refusing anything that is not the sign-off's own format
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    if not rows or rows[0] != HEADER:
        raise ResultsError(f"{path}: not a values.csv of the sign-off (header {rows[0] if rows else 'missing'})")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise ResultsError(f"{path}, line {number}: {len(row)} fields, expected {len(HEADER)}")
        record = dict(zip(HEADER, row))
        try:
            record["value"] = float(record["value"])
        except ValueError:
            raise ResultsError(f"{path}, line {number}: value {record['value']!r} is not a number") from None
        values.append(record)
    return values


def read_table(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ResultsError(f"{path}: not a table.md of the sign-off")
    return "\n".join(lines) + "\n"


def access_table(values, label):
    # Access of every corner at both temperature ends, as the access row printed it
    found = {}
    for record in values:
        if record["row"] != "access":
            continue
        match = WHERE.match(record["where"])
        if not match:
            raise ResultsError(f"access at {record['where']!r}: not a corner and temperature")
        key = (match.group(1), match.group(2))
        if key in found:
            raise ResultsError(f"access at {record['where']!r} appears twice")
        found[key] = record
    lines = [f"| Corner | {' | '.join(f'{temp} C' for temp in TEMPERATURES)} |",
             "|---|" + "---|" * len(TEMPERATURES)]
    for corner in CORNERS:
        cells = []
        for temp in TEMPERATURES:
            record = found.get((corner, temp))
            if record is None:
                raise ResultsError(f"no access figure at {corner}, {temp} C")
            cells.append(f"{record['value']:.3f} ns")
        lines.append(f"| {corner} | {' | '.join(cells)} |")
    lines.append("")
    lines.append(f"From {label}.")
    return "\n".join(lines) + "\n"


def rewrite(path, blocks):
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    seen = set()

    def fill(match):
        name = match.group(2)
        if name not in blocks:
            raise ResultsError(f"{path}: unknown results block {name!r}")
        seen.add(name)
        return match.group(1) + blocks[name] + match.group(4)

    text = BLOCK.sub(fill, text)
    if not seen:
        raise ResultsError(f"{path}: no results block")
    with open(path, "w", encoding="utf-8", newline="\n") as handle:
        handle.write(text)
    return sorted(seen)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results tables of the datasheet and README from a sign-off run.")
    parser.add_argument("--run", default=RUN, help="the spec folder of a signoff run of signoff/serom.toml")
    parser.add_argument("--label", required=True,
                        help="what made the run, for example 'signoff run signoff/serom.toml on commit 7feeb12'")
    parser.add_argument("documents", nargs="*", default=DOCUMENTS)
    arguments = parser.parse_args(argv)
    try:
        values = read_values(os.path.join(arguments.run, "values.csv"))
        table = read_table(os.path.join(arguments.run, "table.md"))
        blocks = {
            "rows": table + "\nFrom " + arguments.label + ".\n",
            "access": access_table(values, arguments.label),
        }
        for path in arguments.documents:
            names = rewrite(path, blocks)
            print(f"results: wrote {', '.join(names)} in {path}")
    except ResultsError as error:
        print(f"results: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
