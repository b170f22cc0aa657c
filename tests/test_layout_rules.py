# Kit rule measurement tests

import json
import os
import random
import re
import subprocess

import pytest

REPO_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(REPO_ROOT, "layout", "rules.py")
FALLBACK_PYTHON = "/opt/eda/bin/python"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

# Runs under the interpreter that has klayout, since plain python3 may not
BUILDER = r"""
import json
import sys

import klayout.db as db

with open(sys.argv[1], encoding="ascii") as handle:
    cases = json.load(handle)
for path, case in cases.items():
    cells = case["cells"]
    layout = db.Layout()
    layout.dbu = case["dbu"]
    for name in cells:
        layout.create_cell(name)
    for name, items in cells.items():
        cell = layout.cell(name)
        for item in items:
            if item[0] == "instance":
                child = layout.cell(item[1])
                offset = db.DTrans(item[2], item[3])
                cell.insert(db.DCellInstArray(child.cell_index(), offset))
            else:
                layer, datatype, x1, y1, x2, y2 = item
                cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)
    print("built", path)
"""


# Shapes in um

def box(layer, x1, y1, x2, y2):
    return [layer[0], layer[1], x1, y1, x2, y2]


def tie(x, y):
    return [box(ACTIV, x, y, x + 1.0, y + 1.0), box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def reach_pair(y, distance):
    # tie from x = 0 to 1, N+ from 1.5 out to a far edge the distance beyond it
    return tie(0.0, y) + [box(ACTIV, 1.5, y, 1.0 + distance, y + 1.0)]


def wide_with_neighbours(layer, width, length, neighbours, neighbour_width=0.2):
    # wide line at x = 0, neighbours given as (side, space, run) from y = 0
    shapes = [box(layer, 0.0, 0.0, width, length)]
    for side, space, run in neighbours:
        if side > 0:
            shapes.append(box(layer, width + space, 0.0, width + space + neighbour_width, run))
        else:
            shapes.append(box(layer, -space - neighbour_width, 0.0, -space, run))
    return shapes


def single(shapes, dbu=0.001):
    return {"dbu": dbu, "cells": {"top": shapes}}


def several(cells):
    return {"dbu": 0.001, "cells": cells}


CASES = {
    # LU.b reach
    "lu_19p9": single(reach_pair(0.0, 19.9)),
    "lu_20p1": single(reach_pair(0.0, 20.1)),
    "lu_diagonal_19p80": single(tie(0.0, 0.0) + [box(ACTIV, 1.5, 1.5, 15.0, 15.0)]),
    "lu_diagonal_20p08": single(tie(0.0, 0.0) + [box(ACTIV, 1.5, 1.5, 15.2, 15.2)]),
    "lu_nwell": single(reach_pair(0.0, 19.9) + [box(ACTIV, 40.0, 0.0, 45.0, 1.0),
                                                 box(NWELL, 39.0, -1.0, 46.0, 2.0)]),
    "lu_nwell_removed": single(reach_pair(0.0, 19.9) + [box(ACTIV, 40.0, 0.0, 45.0, 1.0)]),
    "lu_pwell_block": single(reach_pair(0.0, 19.9) + [box(ACTIV, 40.0, 0.0, 45.0, 1.0),
                                                       box(PWELL_BLOCK, 39.0, -1.0, 46.0, 2.0)]),
    "lu_order_19p5_19p9": single(reach_pair(0.0, 19.5) + reach_pair(100.0, 19.9)),
    "lu_order_19p9_19p5": single(reach_pair(0.0, 19.9) + reach_pair(100.0, 19.5)),
    "lu_order_19p5_20p1": single(reach_pair(0.0, 19.5) + reach_pair(100.0, 20.1)),
    "lu_order_20p1_19p5": single(reach_pair(0.0, 20.1) + reach_pair(100.0, 19.5)),
    "lu_no_nplus": single([box(METAL1, 0.0, 0.0, 0.2, 5.0)]),
    "lu_no_tie": single([box(ACTIV, 0.0, 0.0, 5.0, 1.0), box(ACTIV, 10.0, 0.0, 11.0, 1.0),
                         box(PSD, 9.8, -0.2, 11.2, 1.2), box(NWELL, 9.0, -1.0, 12.0, 2.0)]),
    "lu_no_psd": single([box(ACTIV, 0.0, 0.0, 5.0, 1.0)]),
    "lu_hierarchy": several({"top": [box(ACTIV, 11.5, 0.0, 30.9, 1.0), ["instance", "tap", 10.0, 0.0]],
                             "tap": tie(0.0, 0.0)}),

    # Metal1, 0.22 um beside lines wider than 0.3 um
    "m1_0p21": single(wide_with_neighbours(METAL1, 0.31, 5.0, [(1, 0.21, 1.1)])),
    "m1_0p23": single(wide_with_neighbours(METAL1, 0.31, 5.0, [(1, 0.23, 1.1)])),
    "m1_0p21_run0p9": single(wide_with_neighbours(METAL1, 0.31, 5.0, [(1, 0.21, 0.9)])),
    "m1_0p21_run1p0": single(wide_with_neighbours(METAL1, 0.31, 5.0, [(1, 0.21, 1.0)])),
    "m1_narrow_0p29": single(wide_with_neighbours(METAL1, 0.29, 5.0, [(1, 0.21, 1.1)])),
    "m1_narrow_0p30": single(wide_with_neighbours(METAL1, 0.30, 5.0, [(1, 0.21, 1.1)])),
    "m1_order_0p23_0p25": single(wide_with_neighbours(METAL1, 0.31, 5.0, [(1, 0.23, 1.1), (-1, 0.25, 1.1)])),
    "m1_order_0p25_0p23": single(wide_with_neighbours(METAL1, 0.31, 5.0, [(1, 0.25, 1.1), (-1, 0.23, 1.1)])),
    "m1_two_violations": single(wide_with_neighbours(METAL1, 0.31, 5.0, [(1, 0.21, 1.1), (-1, 0.20, 1.1)])),
    "m1_branches": single([box(METAL1, 0.0, 0.0, 0.5, 5.0), box(METAL1, 0.5, 2.0, 2.5, 2.2),
                           box(METAL1, 0.15, 5.0, 0.35, 8.0)]),

    # Metal1 and Metal3, 0.6 um beside lines wider than 10 um over runs above 10 um
    "m1_10um_0p59": single(wide_with_neighbours(METAL1, 10.1, 20.0, [(1, 0.59, 11.0)], 0.5)),
    "m1_10um_0p61": single(wide_with_neighbours(METAL1, 10.1, 20.0, [(1, 0.61, 11.0)], 0.5)),
    "m1_10um_0p59_run9p9": single(wide_with_neighbours(METAL1, 10.1, 20.0, [(1, 0.59, 9.9)], 0.5)),
    "m3_10um_0p59": single(wide_with_neighbours(METAL3, 10.1, 20.0, [(1, 0.59, 11.0)], 0.5)),
    "m3_10um_0p61": single(wide_with_neighbours(METAL3, 10.1, 20.0, [(1, 0.61, 11.0)], 0.5)),

    # TopMetal2, 5 um beside lines wider than 5 um over runs above 50 um
    "tm2_4p9_run51": single(wide_with_neighbours(TOPMETAL2, 5.1, 60.0, [(1, 4.9, 51.0)], 2.0)),
    "tm2_5p1_run51": single(wide_with_neighbours(TOPMETAL2, 5.1, 60.0, [(1, 5.1, 51.0)], 2.0)),
    "tm2_4p9_run49": single(wide_with_neighbours(TOPMETAL2, 5.1, 60.0, [(1, 4.9, 49.0)], 2.0)),
    "tm2_4p9_in_ind": single(wide_with_neighbours(TOPMETAL2, 5.1, 60.0, [(1, 4.9, 51.0)], 2.0)
                             + [box(IND, -1.0, -1.0, 6.0, 61.0)]),

    # Input faults
    "no_cells": several({}),
    "two_tops": several({"first": [box(METAL1, 0.0, 0.0, 0.2, 1.0)],
                         "second": [box(METAL1, 0.0, 0.0, 0.2, 1.0)]}),
    "coarse_grid": single(wide_with_neighbours(METAL2, 0.40, 5.0, [(1, 0.25, 1.1)]), dbu=0.01),
}

# Metal2 to Metal5, 0.24 um beside lines wider than 0.39 um
for metal_name, metal_layer in (("m2", METAL2), ("m3", METAL3), ("m4", METAL4), ("m5", METAL5)):
    for space_name, space in (("0p23", 0.23), ("0p25", 0.25)):
        CASES[f"{metal_name}_{space_name}"] = single(
            wide_with_neighbours(metal_layer, 0.40, 5.0, [(1, space, 1.1)]))
CASES["m2_narrow_0p39"] = single(wide_with_neighbours(METAL2, 0.39, 5.0, [(1, 0.23, 1.1)]))


# Interpreter and layouts

@pytest.fixture(scope="session")
def klayout_python():
    tried = []
    for candidate in (os.environ.get("PYTHON_EXE"), FALLBACK_PYTHON):
        if not candidate or candidate in tried:
            continue
        tried.append(candidate)
        try:
            probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True, text=True)
        except OSError:
            continue
        if probe.returncode == 0:
            return candidate
    pytest.fail(f"no interpreter with the klayout module, tried {tried}")


@pytest.fixture(scope="session")
def layouts(klayout_python, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules_layouts")
    paths = {name: str(folder / f"{name}.gds") for name in CASES}
    spec = folder / "cases.json"
    spec.write_text(json.dumps({paths[name]: cells for name, cells in CASES.items()}), encoding="ascii")
    built = subprocess.run([klayout_python, "-c", BUILDER, str(spec)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    for path in paths.values():
        assert os.path.isfile(path), f"{path} was not built"
    return paths


class Result:
    def __init__(self, completed):
        self.code = completed.returncode
        self.lines = completed.stdout.splitlines()
        self.text = completed.stdout + completed.stderr

    def verdict(self):
        assert self.lines, f"no output:\n{self.text}"
        return self.lines[-1]

    def rule(self, name):
        found = [line for line in self.lines if line.startswith(name + ":")]
        assert len(found) == 1, f"expected one {name} line in:\n{self.text}"
        return found[0]

    def reach(self):
        match = re.search(r"to a substrate tie (\d+\.\d+) um", self.rule("LU.b"))
        assert match, self.rule("LU.b")
        return float(match.group(1))

    def violations(self, name):
        match = re.match(rf"{name}: (pass|FAIL), (\d+) violations?,", self.rule(name))
        assert match, self.rule(name)
        assert (match.group(1) == "FAIL") == (int(match.group(2)) > 0)
        return int(match.group(2))

    def smallest(self, name, width):
        part = re.search(rf"wider than {width} um: [^,]*, (smallest space (\d+\.\d+) um|no neighbour)",
                         self.rule(name))
        assert part, self.rule(name)
        return float(part.group(2)) if part.group(2) else None


def run_rules(python, path, *extra):
    completed = subprocess.run([python, SCRIPT, path, *extra], capture_output=True, text=True)
    result = Result(completed)
    print(result.text)
    return result


@pytest.fixture
def check(klayout_python, layouts):
    def run_case(name, *extra):
        return run_rules(klayout_python, layouts[name], *extra)
    return run_case


# LU.b

@pytest.mark.parametrize("name, distance, code", [
    ("lu_19p9", 19.900, 0),
    ("lu_20p1", 20.100, 1),
    ("lu_hierarchy", 19.900, 0),
])
def test_reach_along_an_axis(check, name, distance, code):
    result = check(name)
    assert result.code == code, result.text
    assert result.reach() == pytest.approx(distance, abs=0.0015)
    assert result.rule("LU.b").startswith("LU.b: pass" if code == 0 else "LU.b: FAIL")


@pytest.mark.parametrize("name, distance, code", [
    ("lu_diagonal_19p80", 14.0 * 2 ** 0.5, 0),
    ("lu_diagonal_20p08", 14.2 * 2 ** 0.5, 1),
])
def test_reach_is_euclidean(check, name, distance, code):
    result = check(name)
    assert result.code == code, result.text
    assert result.reach() == pytest.approx(distance, abs=0.0015)


def test_nplus_in_nwell_needs_no_tie(check):
    result = check("lu_nwell")
    assert result.code == 0, result.text
    assert result.reach() == pytest.approx(19.9, abs=0.0015)


def test_same_nplus_outside_nwell_fails(check):
    result = check("lu_nwell_removed")
    assert result.code == 1, result.text
    assert result.reach() == pytest.approx(44.0, abs=0.0015)


def test_nplus_under_pwell_block_needs_no_tie(check):
    result = check("lu_pwell_block")
    assert result.code == 0, result.text
    assert result.reach() == pytest.approx(19.9, abs=0.0015)


@pytest.mark.parametrize("name, distance, code", [
    ("lu_order_19p5_19p9", 19.9, 0),
    ("lu_order_19p9_19p5", 19.9, 0),
    ("lu_order_19p5_20p1", 20.1, 1),
    ("lu_order_20p1_19p5", 20.1, 1),
])
def test_reach_reports_the_largest(check, name, distance, code):
    result = check(name)
    assert result.code == code, result.text
    assert result.reach() == pytest.approx(distance, abs=0.0015)


def test_no_nplus_is_said_plainly(check):
    result = check("lu_no_nplus")
    assert result.code == 0, result.text
    assert result.rule("LU.b") == "LU.b: no N+ outside a well, nothing to measure"
    assert result.verdict().startswith("RULES PASS, nothing to measure on LU.b")


def test_nplus_without_tie_fails(check):
    result = check("lu_no_tie")
    assert result.code == 1, result.text
    assert "no substrate tie" in result.rule("LU.b")
    assert result.verdict() == "RULES FAIL: LU.b"


def test_nplus_without_psd_cannot_run(check):
    result = check("lu_no_psd")
    assert result.code == 2, result.text
    assert result.verdict().startswith("RULES CANNOT RUN")


# Wide-line space

@pytest.mark.parametrize("name, metal, width, violations, smallest", [
    ("m1_0p21", "Metal1", "0.3", 1, 0.21),
    ("m1_0p23", "Metal1", "0.3", 0, 0.23),
    ("m1_0p21_run0p9", "Metal1", "0.3", 0, None),
    ("m1_0p21_run1p0", "Metal1", "0.3", 0, None),
    ("m1_order_0p23_0p25", "Metal1", "0.3", 0, 0.23),
    ("m1_order_0p25_0p23", "Metal1", "0.3", 0, 0.23),
    ("m1_two_violations", "Metal1", "0.3", 2, 0.20),
    ("m1_branches", "Metal1", "0.3", 0, None),
    ("m2_0p23", "Metal2", "0.39", 1, 0.23),
    ("m2_0p25", "Metal2", "0.39", 0, 0.25),
    ("m3_0p23", "Metal3", "0.39", 1, 0.23),
    ("m3_0p25", "Metal3", "0.39", 0, 0.25),
    ("m4_0p23", "Metal4", "0.39", 1, 0.23),
    ("m4_0p25", "Metal4", "0.39", 0, 0.25),
    ("m5_0p23", "Metal5", "0.39", 1, 0.23),
    ("m5_0p25", "Metal5", "0.39", 0, 0.25),
    ("m1_10um_0p59", "Metal1", "10", 1, 0.59),
    ("m1_10um_0p61", "Metal1", "10", 0, 0.61),
    ("m1_10um_0p59_run9p9", "Metal1", "10", 0, None),
    ("m3_10um_0p59", "Metal3", "10", 1, 0.59),
    ("m3_10um_0p61", "Metal3", "10", 0, 0.61),
    ("tm2_4p9_run51", "TopMetal2", "5", 1, 4.9),
    ("tm2_5p1_run51", "TopMetal2", "5", 0, 5.1),
    ("tm2_4p9_run49", "TopMetal2", "5", 0, None),
])
def test_wide_line_space(check, name, metal, width, violations, smallest):
    result = check(name)
    assert result.code == (1 if violations else 0), result.text
    assert result.violations(metal) == violations
    found = result.smallest(metal, width)
    if smallest is None:
        assert found is None, result.rule(metal)
    else:
        assert found == pytest.approx(smallest, abs=0.0005)
    if violations:
        assert result.verdict() == f"RULES FAIL: {metal}"


def test_tiers_are_reported_apart(check):
    # 0.59 um lies beyond the 0.44 um search of the 0.22 um tier, so only the 10 um tier sees it
    result = check("m1_10um_0p59")
    assert result.smallest("Metal1", "0.3") is None
    assert result.smallest("Metal1", "10") == pytest.approx(0.59, abs=0.0005)
    assert result.violations("Metal1") == 1


@pytest.mark.parametrize("name, metal, width", [
    ("m1_narrow_0p29", "Metal1", "0.3"),
    ("m1_narrow_0p30", "Metal1", "0.3"),
    ("m2_narrow_0p39", "Metal2", "0.39"),
    ("tm2_4p9_in_ind", "TopMetal2", "5"),
])
def test_no_wide_line_is_said_plainly(check, name, metal, width):
    result = check(name)
    assert result.code == 0, result.text
    assert result.rule(metal) == f"{metal}: no line wider than {width} um, nothing to measure"
    assert metal in result.verdict()


def test_absent_layers_are_listed(check):
    result = check("m1_0p23")
    assert result.rule("Metal4") == "Metal4: no shapes, nothing to measure"
    assert result.verdict() == "RULES PASS, nothing to measure on LU.b, Metal2, Metal3, Metal4, Metal5, TopMetal2"


# Inputs that cannot be measured

def test_missing_file(klayout_python, tmp_path):
    result = run_rules(klayout_python, str(tmp_path / "absent.gds"))
    assert result.code == 2, result.text
    assert result.verdict().startswith("RULES CANNOT RUN")


@pytest.mark.parametrize("content", ["text", "header_then_noise", "truncated", "empty"])
def test_garbled_file(klayout_python, layouts, tmp_path, content):
    path = tmp_path / f"{content}.gds"
    if content == "text":
        path.write_text("this is not a layout\n", encoding="ascii")
    elif content == "header_then_noise":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(11).randbytes(4000))
    elif content == "truncated":
        with open(layouts["lu_19p9"], "rb") as handle:
            whole = handle.read()
        path.write_bytes(whole[:len(whole) // 2])
    else:
        path.write_bytes(b"")
    result = run_rules(klayout_python, str(path))
    assert result.code == 2, result.text
    assert result.verdict().startswith("RULES CANNOT RUN")


def test_layout_without_cells(check):
    result = check("no_cells")
    assert result.code == 2, result.text
    assert "no top cell" in result.verdict()


def test_two_top_cells_need_a_name(check):
    result = check("two_tops")
    assert result.code == 2, result.text
    named = check("two_tops", "second")
    assert named.code == 0, named.text


def test_rule_off_the_database_grid(check):
    # half of 0.39 um falls between 10 nm grid points
    result = check("coarse_grid")
    assert result.code == 2, result.text
    assert "database grid" in result.verdict()


def test_unknown_top_cell(check):
    result = check("lu_19p9", "missing_cell")
    assert result.code == 2, result.text
    assert result.verdict().startswith("RULES CANNOT RUN")
