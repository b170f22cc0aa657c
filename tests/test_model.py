# read-path model equations and bench plumbing

import math
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "rom"))

import run_model
import serom_model as model

CASES = ROOT / "tests" / "cases" / "model"


# figures printed by a deck

def test_figures_read_by_name():
    text = "noise\naccess_ns_bit0 = 1.25\nstart_ns_8 = -0.5\nother = 3\n"
    assert model.read_figures(text, ["access_ns_bit0", "start_ns_8"]) == {"access_ns_bit0": 1.25, "start_ns_8": -0.5}


def test_missing_figure_fails():
    with pytest.raises(model.ModelError, match="missing figures: end_ns_8"):
        model.read_figures("start_ns_8 = 1\n", ["start_ns_8", "end_ns_8"])


@pytest.mark.parametrize("value", ["", "abc", "1.2.3", "nan", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(model.ModelError):
        model.read_figures(f"trip_mission = {value}\n", ["trip_mission"])


# numbers and capacitances of the extraction

@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("65.99999f", 65.99999e-15), ("2p", 2e-12),
                                         ("3e-15", 3e-15), ("1meg", 1e6), ("0.3u", 0.3e-6), ("7", 7.0)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["f", "1.5x", "one", "1..5f"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(model.ModelError):
        model.spice_number(text)


def test_array_capacitances_summed_by_node_pair():
    caps = model.array_capacitances((CASES / "array_caps.spice").read_text())
    assert caps[("BL0", "BL1")] == pytest.approx(1.0e-15)
    assert caps[("BL1", "VSS")] == pytest.approx(0.5e-15 + 0.25e-15)
    assert ("BL9", "VSS") not in caps


def test_bitline_wire_counts_quiet_neighbours_only():
    caps = model.array_capacitances((CASES / "array_caps.spice").read_text())
    # BL1: 0.75 fF to VSS, 1.0 fF to BL0, 2.0 fF to BL2, 0.1 fF to WL3
    assert model.bitline_wire(caps, 1, {}) == pytest.approx(3.85e-15)
    assert model.bitline_wire(caps, 1, {0: True}) == pytest.approx(2.85e-15)
    assert model.bitline_wire(caps, 1, {2: True}) == pytest.approx(1.85e-15)
    assert model.bitline_wire(caps, 1, {0: True, 2: True}) == pytest.approx(0.85e-15)


def test_bitline_without_capacitance_fails():
    caps = model.array_capacitances((CASES / "array_caps.spice").read_text())
    with pytest.raises(model.ModelError, match="BL7"):
        model.bitline_wire(caps, 7, {})


@pytest.mark.parametrize("name", ["array_no_subckt.spice", "array_no_caps.spice", "array_garbled.spice"])
def test_unreadable_extraction_fails(name):
    with pytest.raises(model.ModelError):
        model.array_capacitances((CASES / name).read_text())


def test_cell_junction_takes_the_bitline_side():
    area, perimeter = run_model.cell_junction((CASES / "array_caps.spice").read_text())
    assert area == pytest.approx((0.1e-12 + 0.06e-12) / 2)
    assert perimeter == pytest.approx((1.2e-6 + 0.8e-6) / 2)


def test_wire_estimates_of_the_datapath():
    stub, sense = run_model.wire_estimates((ROOT / "spice" / "serom_datapath.spice").read_text())
    assert stub == pytest.approx(1e-15)
    assert sense == pytest.approx(3e-15)
    with pytest.raises(model.ModelError):
        run_model.wire_estimates("Xwbl0 BL0 VSS cparasitic\n")


# bitline, tree and access equations

def test_line_fit_known_answer():
    intercept, slope = model.fit_line([1, 8, 16], [3.0 + 0.25 * n for n in (1, 8, 16)])
    assert intercept == pytest.approx(3.0)
    assert slope == pytest.approx(0.25)


def test_line_fit_needs_two_abscissae():
    with pytest.raises(model.ModelError):
        model.fit_line([8], [1.0])
    with pytest.raises(model.ModelError):
        model.fit_line([8, 8], [1.0, 2.0])


def test_discharge_capacitance_known_answer():
    # 10 uA for 1 ns over 0.5 V is 20 fF
    assert model.discharge_capacitance(10e-6, 1e-9, 2e-9, 1.0, 0.5) == pytest.approx(20e-15)


@pytest.mark.parametrize("args", [(10e-6, 2e-9, 1e-9, 1.0, 0.5), (10e-6, 1e-9, 2e-9, 0.5, 1.0), (-1e-6, 1e-9, 2e-9, 1.0, 0.5)])
def test_discharge_capacitance_rejects_swapped_edges_and_signs(args):
    with pytest.raises(model.ModelError):
        model.discharge_capacitance(*args)


def test_bitline_capacitance_and_discharge_time():
    assert model.bitline_capacitance(16, 4e-15, 0.25e-15) == pytest.approx(8e-15)
    # 8 fF from 1.2 V to 0.6 V at 24 uA is 0.2 ns
    assert model.discharge_time(8e-15, 1.2, 0.6, 24e-6) == pytest.approx(0.2e-9)


def test_sense_node_time_known_answer():
    # onset 50 ps, 10 fF over 0.5 V at 50 uA is 100 ps, tree 300 ps
    assert model.sense_node_time(50e-12, 10e-15, 1.1, 0.6, 50e-6, 300e-12) == pytest.approx(450e-12)


def test_access_time_adds_the_stages():
    assert model.access_time(0.8, 0.2, 0.4, 0.4) == pytest.approx(1.8)


def test_worst_in_both_orders():
    assert model.worst({0: 1.8, 1: 1.9}) == (1, 1.9)
    assert model.worst({0: 1.9, 1: 1.8}) == (0, 1.9)
    with pytest.raises(model.ModelError):
        model.worst({})


def test_error_pct_is_relative_to_the_transistors():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model.error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert model.error_pct(1.0, 2.0) == pytest.approx(50.0)
    with pytest.raises(model.ModelError):
        model.error_pct(1.0, 0.0)


# mismatch, noise and failure rate

def test_sample_sigma_known_answer():
    assert model.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(model.ModelError):
        model.sample_sigma([1.0])


def test_integrated_noise_of_a_flat_density():
    # 1 nV/sqrt(Hz) over 1 MHz is 1 uV rms
    assert model.integrated_noise([0, 5e5, 1e6], [1e-9, 1e-9, 1e-9]) == pytest.approx(1e-6)
    with pytest.raises(model.ModelError):
        model.integrated_noise([1e6, 0], [1e-9, 1e-9])


def test_timing_sigma_adds_in_quadrature():
    # 3 mV and 4 mV on a 1 V/ns slope is 5 ps
    assert model.timing_sigma(3e-3, 4e-3, 1e9) == pytest.approx(5e-12)
    with pytest.raises(model.ModelError):
        model.timing_sigma(3e-3, 4e-3, -1e9)


def test_gaussian_tail_and_inverse():
    assert model.gaussian_tail(0) == pytest.approx(0.5)
    assert model.gaussian_tail(1) == pytest.approx(0.158655, rel=1e-5)
    assert model.gaussian_tail(-1) == pytest.approx(0.841345, rel=1e-5)
    assert model.gaussian_tail_inverse(1e-9) == pytest.approx(5.9978, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.gaussian_tail_inverse(0)


def test_read_one_failure_edges():
    # the latch closes exactly when the output arrives: half the reads fail
    assert model.read_one_failure(1.0e-9, 1.3e-9, 0.3e-9, 10e-12) == pytest.approx(0.5)
    # one sigma of slack
    assert model.read_one_failure(1.01e-9, 1.3e-9, 0.3e-9, 10e-12) == pytest.approx(0.158655, rel=1e-4)
    # one sigma short
    assert model.read_one_failure(0.99e-9, 1.3e-9, 0.3e-9, 10e-12) == pytest.approx(0.841345, rel=1e-4)


def test_precharge_equations():
    tau = model.precharge_time_constant(0.23e-9, 0.9 * 1.2, 1.2)
    assert tau == pytest.approx(0.23e-9 / math.log(10))
    assert model.precharge_level(0.23e-9, 1.2, tau) == pytest.approx(1.08)
    assert model.precharge_level(-1e-9, 1.2, tau) == 0.0
    with pytest.raises(model.ModelError):
        model.precharge_time_constant(0.23e-9, 1.3, 1.2)


def test_read_zero_failure_at_the_trip_point():
    tau = model.precharge_time_constant(1e-9, 0.6, 1.2)
    # precharge ends exactly at the trip point
    assert model.read_zero_failure(1.5e-9, 0.5e-9, 1.2, tau, 0.6, 5e-3) == pytest.approx(0.5)
    # a longer low phase leaves no failure
    assert model.read_zero_failure(4e-9, 0.5e-9, 1.2, tau, 0.6, 5e-3) < 1e-30


def test_combined_failure():
    assert model.combined_failure(0.1, 0.2) == pytest.approx(0.28)
    assert model.combined_failure(0.0, 0.0) == 0.0


def test_shortest_time_by_bisection():
    assert model.shortest_time(lambda t: 1.0 if t < 2.5 else 0.0, 1e-9, 0, 10) == pytest.approx(2.5, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.shortest_time(lambda t: 1.0, 1e-9, 0, 10)


def test_weak_cell_line_known_answer():
    # t = 1 ns + 10 fC / I: 2 ns at 10 uA, 3 ns at 5 uA
    line = model.inverse_current_line(10e-6, 2e-9, 5e-6, 3e-9)
    assert line[0] == pytest.approx(1e-9)
    assert line[1] == pytest.approx(10e-15)
    assert model.current_for_time(line, 4e-9) == pytest.approx(10e-6 / 3)
    assert model.time_for_current(line, 2.5e-6) == pytest.approx(5e-9)
    with pytest.raises(model.ModelError):
        model.inverse_current_line(5e-6, 3e-9, 10e-6, 2e-9)
    with pytest.raises(model.ModelError):
        model.current_for_time(line, 0.5e-9)


def test_screen_window_known_answer():
    z = model.gaussian_tail_inverse(1e-9)
    low, high = model.screen_window(2.0e-9, 3.0e-9, 0.3e-9, 10e-12, 1e-9)
    assert low == pytest.approx(1.7e-9 + z * 10e-12)
    assert high == pytest.approx(2.7e-9 - z * 10e-12)


# decks and the corner header

HEADER = """* slow
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp -40
.param vdd=1.08
"""


def test_mismatch_header_known_answer():
    lines = run_model.mismatch_header(HEADER, 7).splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_ss" in lines
    assert ".option seed=7 method=gear reltol=1e-4" in lines
    assert ".temp -40" in lines


@pytest.mark.parametrize("header", [HEADER.replace("seed=1 ", ""), HEADER.replace("cornerMOSlv.lib mos_ss", "other.lib x"),
                                    "* empty\n"])
def test_unusable_header_fails(header):
    with pytest.raises(model.ModelError):
        run_model.mismatch_header(header, 3)


def test_select_group_types_out_four_trees():
    text = run_model.select_group("margin", 2e-15, (0.1e-12, 1e-6), 3e-15, 5e-15, cells=16)
    assert text.count("rom_coltree") == 4
    assert text.count("rom_sense") == 4
    assert text.count("XSENSE_MARGIN SN_MARGIN HI ") == 1
    assert text.count(" l=2.0u ") == 1
    assert sum(1 for line in text.splitlines() if line.startswith("XCELL_")) == 16 * 16


# a simulation that fails or prints garbage must fail the bench

def fake_ngspice(folder, body):
    tool = folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("body", ["exit 1\n", "echo 'trip_mission = 0.6'\n", "echo 'trip_mission = x'\necho 'trip_margin = 0.4'\n",
                                  "echo 'Error: no such vector'\necho 'trip_mission = 0.6'\necho 'trip_margin = 0.4'\n"])
def test_failed_simulation_fails_the_block(tmp_path, monkeypatch, body):
    bin_folder = fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    runner = run_model.Runner(tmp_path / "run", HEADER, "* cells\n")
    with pytest.raises(model.ModelError):
        runner.run("trip", ["trip_mission", "trip_margin"])


def test_good_simulation_gives_its_figures(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path, "echo 'trip_mission = 0.6'\necho 'trip_margin = 0.4'\n")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    runner = run_model.Runner(tmp_path / "run", HEADER, "* cells\n")
    assert runner.run("trip", ["trip_mission", "trip_margin"]) == {"trip_mission": 0.6, "trip_margin": 0.4}


def test_bench_exits_non_zero_when_a_block_fails(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path, "echo garbage\n")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text((CASES / "array_caps.spice").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert run_model.main() != 0


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_model.main() != 0


# margin screen window check

import check_screen  # noqa: E402


def write_window(folder, low, high):
    path = folder / "model.json"
    path.write_text('{"figures": {"screen_high_min_ns": %s, "screen_high_max_ns": %s}}' % (low, high))
    return str(path)


def test_screen_window_holding_the_high_time_passes(tmp_path, capsys):
    assert check_screen.main(["check_screen.py", write_window(tmp_path, 1.65, 2.94)]) == 0
    assert "inside the screen window" in capsys.readouterr().out


@pytest.mark.parametrize("low, high", [(1.98, 3.26), (1.2, 1.85), (2.9, 1.6)])
def test_screen_window_missing_the_high_time_fails(tmp_path, capsys, low, high):
    assert check_screen.main(["check_screen.py", write_window(tmp_path, low, high)]) == 1
    assert "outside the screen window" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "{}", '{"figures": {"screen_high_min_ns": 1.6}}',
                                  '{"figures": {"screen_high_min_ns": "x", "screen_high_max_ns": 2}}'])
def test_unreadable_window_fails(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(SystemExit):
        check_screen.main(["check_screen.py", str(path)])


def test_missing_window_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        check_screen.main(["check_screen.py", str(tmp_path / "none.json")])
