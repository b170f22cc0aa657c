# Results table writer tests

import os
import subprocess
import sys

REPO_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WRITER = os.path.join(REPO_ROOT, "doc", "results.py")
CORNERS = ["tt", "slow", "fast", "sf", "fs"]
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock rise to DOUT | at most 3 | 1.9 | ns | slow temp=-40 | 0.7 | 1.9 | met |
"""
DOCUMENT = """# Test document

<!-- results rows: written by doc/results.py -->
old rows
<!-- end results rows -->

text between

<!-- results access: written by doc/results.py -->
old access
<!-- end results access -->
"""


def planted_access():
    # A distinct value for every corner and temperature, so a swapped cell shows
    return {(corner, temp): 1.0 + index * 0.1 + (0.05 if temp == "125" else 0.0)
            for index, corner in enumerate(CORNERS) for temp in ("-40", "125")}


def write_run(folder, access, header="row,where,value,unit,netlist", extra=()):
    run = folder / "spec"
    run.mkdir(parents=True, exist_ok=True)
    lines = [header]
    for (corner, temp), value in access.items():
        lines.append(f"access,{corner} temp={temp}.0,{value},ns,extracted")
        lines.append(f"access_stretch,{corner} temp={temp}.0,{value + 5},ns,extracted")
    lines += list(extra)
    (run / "values.csv").write_text("\n".join(lines) + "\n")
    (run / "table.md").write_text(TABLE)
    return run


def run_writer(run, document):
    result = subprocess.run([sys.executable, WRITER, "--run", str(run), "--label", "a test run",
                             str(document)], capture_output=True, text=True, check=False)
    print(result.stdout + result.stderr)
    return result


def cells(text):
    rows = {}
    for line in text.splitlines():
        parts = [part.strip() for part in line.strip("|").split("|")]
        if parts and parts[0] in CORNERS:
            rows[parts[0]] = parts[1:]
    return rows


def test_access_lands_in_its_corner_and_temperature(tmp_path):
    access = planted_access()
    run = write_run(tmp_path, access)
    document = tmp_path / "doc.md"
    document.write_text(DOCUMENT)
    assert run_writer(run, document).returncode == 0
    text = document.read_text()
    assert "old rows" not in text and "old access" not in text
    assert "text between" in text
    assert "| clock rise to DOUT | at most 3 | 1.9 |" in text
    table = cells(text)
    for corner in CORNERS:
        assert table[corner][0] == f"{access[(corner, '-40')]:.3f} ns"
        assert table[corner][1] == f"{access[(corner, '125')]:.3f} ns"
        assert len(table[corner]) == 2
    assert text.count("From a test run.") == 2


def test_a_second_write_gives_the_same_document(tmp_path):
    run = write_run(tmp_path, planted_access())
    document = tmp_path / "doc.md"
    document.write_text(DOCUMENT)
    assert run_writer(run, document).returncode == 0
    first = document.read_text()
    assert run_writer(run, document).returncode == 0
    assert document.read_text() == first


def test_a_missing_corner_fails(tmp_path):
    access = planted_access()
    del access[("sf", "125")]
    run = write_run(tmp_path, access)
    document = tmp_path / "doc.md"
    document.write_text(DOCUMENT)
    result = run_writer(run, document)
    assert result.returncode == 2
    assert "sf, 125 C" in result.stderr
    assert document.read_text() == DOCUMENT


def test_a_repeated_figure_fails(tmp_path):
    run = write_run(tmp_path, planted_access(), extra=["access,tt temp=-40.0,9.9,ns,extracted"])
    document = tmp_path / "doc.md"
    document.write_text(DOCUMENT)
    assert run_writer(run, document).returncode == 2


def test_garbled_inputs_fail(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text(DOCUMENT)
    print("wrong header")
    assert run_writer(write_run(tmp_path / "a", planted_access(), header="name,value"), document).returncode == 2
    print("value that is not a number")
    run = write_run(tmp_path / "b", planted_access(), extra=["droop,fast,about 5,mV,extracted"])
    assert run_writer(run, document).returncode == 2
    print("short line")
    run = write_run(tmp_path / "c", planted_access(), extra=["droop,fast"])
    assert run_writer(run, document).returncode == 2
    print("table that is not the sign-off's")
    run = write_run(tmp_path / "d", planted_access())
    (run / "table.md").write_text("nothing here\n")
    assert run_writer(run, document).returncode == 2
    print("no run at all")
    assert run_writer(tmp_path / "missing", document).returncode == 2
    assert document.read_text() == DOCUMENT


def test_a_document_without_blocks_fails(tmp_path):
    run = write_run(tmp_path, planted_access())
    document = tmp_path / "doc.md"
    document.write_text("# no results here\n")
    assert run_writer(run, document).returncode == 2
