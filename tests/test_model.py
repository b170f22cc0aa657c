# read-path model equations and bench plumbing

import json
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


def test_slice_wires_sum_every_capacitor_on_the_net():
    stub, sense = run_model.slice_wires((CASES / "slice_caps.spice").read_text())
    assert stub == pytest.approx(0.5e-15 + 0.25e-15)
    assert sense == pytest.approx(1.0e-15 + 2.0e-15 + 0.25e-15)


def test_slice_wires_need_the_extraction():
    with pytest.raises(model.ModelError):
        run_model.slice_wires((CASES / "array_caps.spice").read_text())
    without_sense = (CASES / "slice_caps.spice").read_text().replace(" sn ", " sx ")
    with pytest.raises(model.ModelError):
        run_model.slice_wires(without_sense)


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
    low, high = model.screen_window(2.0e-9, 3.0e-9, 0.3e-9, 10e-12, 20e-12, 1e-9)
    assert low == pytest.approx(1.7e-9 + z * 10e-12)
    assert high == pytest.approx(2.7e-9 - z * 20e-12)
    with pytest.raises(model.ModelError):
        model.screen_window(2.0e-9, 3.0e-9, 0.3e-9, 10e-12, 0.0, 1e-9)


# threshold mismatch and the weak cell

KIT_LIBRARY = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
"""


def test_kit_parameter_by_name():
    assert model.kit_parameter(KIT_LIBRARY, "sg13g2_lv_nmos_delvto_mm") == pytest.approx(0.0039)
    assert model.kit_parameter(KIT_LIBRARY, "sg13g2_lv_pmos_delvto_mm") == pytest.approx(0.0022)


@pytest.mark.parametrize("text", ["* nothing\n", KIT_LIBRARY + ".param sg13g2_lv_nmos_delvto_mm = 0.004\n",
                                  ".param sg13g2_lv_nmos_delvto_mm = abc\n", ".param sg13g2_lv_nmos_delvto_mm = -0.0039\n"])
def test_missing_or_garbled_kit_parameter_fails(text):
    with pytest.raises(model.ModelError):
        model.kit_parameter(text, "sg13g2_lv_nmos_delvto_mm")


def test_threshold_sigma_of_the_cell_and_a_pass():
    # 3.9 mV um over the root of 0.30 um x 0.13 um, and of 0.50 um x 0.13 um
    assert model.threshold_sigma(0.0039, 0.30e-6, 0.13e-6) == pytest.approx(19.748e-3, rel=1e-4)
    assert model.threshold_sigma(0.0039, 0.50e-6, 0.13e-6) == pytest.approx(15.297e-3, rel=1e-4)
    assert model.threshold_sigma(0.0039, 1.20e-6, 0.13e-6) == pytest.approx(
        model.threshold_sigma(0.0039, 0.30e-6, 0.13e-6) / 2)
    with pytest.raises(model.ModelError):
        model.threshold_sigma(0.0039, 0.0, 0.13e-6)


def test_mismatch_sigma_adds_secants_in_quadrature():
    # 3 ps of trip spread and a device that adds 24 ps at 6 sigma: 5 ps
    assert model.mismatch_sigma(3e-12, [24e-12], 6.0) == pytest.approx(5e-12)
    assert model.mismatch_sigma(3e-12, (delay for delay in [24e-12, 0.0]), 6.0) == pytest.approx(5e-12)
    assert model.mismatch_sigma(0.0, [30e-12, 40e-12], 5.0) == pytest.approx(10e-12)
    with pytest.raises(model.ModelError):
        model.mismatch_sigma(3e-12, [-24e-12], 6.0)
    with pytest.raises(model.ModelError):
        model.mismatch_sigma(3e-12, [24e-12], 0.0)


def test_shift_for_time_between_finished_reads():
    points = [(0.3, 4.0e-9), (0.1, 1.0e-9), (0.4, None), (0.2, 2.0e-9)]
    assert model.bracket(points, 3.0e-9) == ((0.2, 2.0e-9), (0.3, 4.0e-9))
    assert model.shift_for_time(points, 3.0e-9) == pytest.approx(0.25)
    assert model.shift_for_time(points, 1.5e-9) == pytest.approx(0.15)


def test_shift_for_time_takes_the_stronger_cell_before_an_unfinished_read():
    assert model.shift_for_time([(0.1, 1.0e-9), (0.2, 2.0e-9), (0.3, None)], 3.0e-9) == pytest.approx(0.2)


@pytest.mark.parametrize("points", [[(0.1, 3.5e-9), (0.2, 4.0e-9)], [(0.1, None), (0.2, None)],
                                    [(0.1, 1.0e-9), (0.2, 2.0e-9)], []])
def test_shift_for_time_needs_a_bracket(points):
    with pytest.raises(model.ModelError):
        model.shift_for_time(points, 3.0e-9)


def test_weakest_in_both_orders():
    assert model.weakest({-40.0: 0.251, 125.0: 0.326}) == (-40.0, 0.251)
    assert model.weakest({-40.0: 0.326, 125.0: 0.251}) == (125.0, 0.251)
    with pytest.raises(model.ModelError):
        model.weakest({})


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


def test_temperature_of_the_header_and_another():
    assert run_model.header_temperature(HEADER) == -40.0
    other = run_model.temperature_header(HEADER, 125.0)
    assert run_model.header_temperature(other) == 125.0
    assert other.replace(".temp 125", ".temp -40") == HEADER
    for header in (HEADER.replace(".temp -40\n", ""), HEADER + ".temp 27\n"):
        with pytest.raises(model.ModelError):
            run_model.header_temperature(header)
        with pytest.raises(model.ModelError):
            run_model.temperature_header(header, 125.0)


COLTREE = """.subckt rom_coltree BL0 BL1 BL2 BL3 S0 S0B S1 S1B PCLK SN VDD VSS
XMA3 BL3 S0 M1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMB1 M1 S1 SN VSS sg13_lv_nmos w=0.60u l=0.15u ng=1 m=1
XMPC SN PCLK VDD VDD sg13_lv_pmos l=0.13u ng=1 m=1
.ends
"""


def test_device_size_of_the_passes():
    assert run_model.device_size(COLTREE, "rom_coltree", "XMA3") == pytest.approx((0.50e-6, 0.13e-6))
    assert run_model.device_size(COLTREE, "rom_coltree", "XMB1") == pytest.approx((0.60e-6, 0.15e-6))
    for instance in ("XMA9", "XMPC"):
        with pytest.raises(model.ModelError):
            run_model.device_size(COLTREE, "rom_coltree", instance)


def test_threshold_sigmas_from_the_kit_and_the_netlist():
    sigmas = run_model.threshold_sigmas(COLTREE, KIT_LIBRARY)
    assert sigmas["cell"] == pytest.approx(0.0039 / math.sqrt(0.30 * 0.13))
    assert sigmas["pass1"] == pytest.approx(0.0039 / math.sqrt(0.50 * 0.13))
    assert sigmas["pass2"] == pytest.approx(0.0039 / math.sqrt(0.60 * 0.15))


def test_shifted_group_lowers_the_gates_it_shifts():
    trees = {"REF": (0.0, 0.0, 0.0), "CELL": (0.1, 0.0, 0.0), "PASS1": (0.0, 0.09, 0.0), "PASS2": (0.0, 0.0, 0.08)}
    text = run_model.shifted_group("H", "margin", trees, 2e-15, (0.1e-12, 1e-6), 3e-15, 5e-15)
    lines = text.splitlines()
    assert text.count("rom_coltree") == 4
    assert "VSHIFT_CELL WL_CELL WL -0.1" in lines
    assert "VSHIFT_S0_PASS1 S0_PASS1 S0_H -0.09" in lines
    assert "VSHIFT_S1_PASS2 S1_PASS2 S1_H -0.08" in lines
    assert sum(1 for line in lines if line.startswith("VSHIFT")) == 3
    assert any(line.startswith("XCELL_CELL_0 BL_CELL WL_CELL ") for line in lines)
    assert any(line.startswith("XCELL_CELL_0_0 BL_CELL_0 WL ") for line in lines)
    assert any(line.startswith("XTREE_PASS1 ") and " S0_PASS1 S0B_H S1_H S1B_H " in line for line in lines)
    assert any(line.startswith("XTREE_PASS2 ") and " S0_H S0B_H S1_PASS2 S1B_H " in line for line in lines)
    assert text.count("XSENSE_REF SN_REF HI ") == 1
    with pytest.raises(model.ModelError):
        run_model.shifted_group("H", "margin", dict(list(trees.items())[:3]), 2e-15, (0.1e-12, 1e-6), 3e-15, 5e-15)


def test_mission_group_holds_the_test_pin_low():
    trees = {f"W{index}": (0.1 * index, 0.0, 0.0) for index in range(4)}
    text = run_model.shifted_group("G0", "mission", trees, 2e-15, (0.1e-12, 1e-6), 3e-15, 5e-15)
    assert text.count(" LO PCLK SO_") == 4


def test_names_control_lists_the_trees():
    text = run_model.names_control(["REF", "WEAK"], ["WEAK"])
    assert "set columns = ( ref weak )" in text.splitlines()
    assert "set sloped = ( weak )" in text.splitlines()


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


SHIFT_PRINT = """echo 'needed_ns_ref = 1.1'
echo 'dout_ns_ref = 1.2'
echo 'needed_ns_weak = -1'
echo 'dout_ns_weak = 2.5'
echo 'needed_ns_a = 1.0'
echo 'dout_ns_a = 1.1'
echo 'needed_ns_b = 1.0'
echo 'dout_ns_b = -1'
echo 'slope_v_per_ns_weak = 1.5'
"""


def test_shift_block_reads_unfinished_reads_as_none(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path, SHIFT_PRINT)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setattr(run_model, "shifted_group", lambda *args: "* trees\n")
    runner = run_model.Runner(tmp_path / "run", HEADER, "* cells\n")
    trees = {"REF": (0.0, 0.0, 0.0), "WEAK": (0.25, 0.0, 0.0), "A": (0.0, 0.0, 0.0), "B": (0.0, 0.0, 0.0)}
    result = run_model.shift_block(runner, [("H", "margin", trees)], {"t_wordline": 2e-9, "vdd": 1.08},
                                   (0, 0, 0, 0), {"WEAK": 0.41})
    assert result["REF"]["needed"] == pytest.approx(1.1e-9)
    assert result["REF"]["dout"] == pytest.approx(1.2e-9)
    assert result["WEAK"]["needed"] is None
    assert result["WEAK"]["dout"] == pytest.approx(2.5e-9)
    assert result["WEAK"]["slope"] == pytest.approx(1.5e9)
    assert result["B"]["dout"] is None
    assert "slope" not in result["REF"]
    params = (tmp_path / "run" / "shift" / "params.spice").read_text()
    assert "level_weak=0.41" in params and "t_stop=1.4e-08" in params
    assert "set sloped = ( weak )" in (tmp_path / "run" / "shift" / "names.spice").read_text()


def test_shift_block_missing_a_figure_fails(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path, SHIFT_PRINT.replace("echo 'slope_v_per_ns_weak = 1.5'\n", ""))
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setattr(run_model, "shifted_group", lambda *args: "* trees\n")
    runner = run_model.Runner(tmp_path / "run", HEADER, "* cells\n")
    trees = {"REF": (0.0, 0.0, 0.0), "WEAK": (0.25, 0.0, 0.0), "A": (0.0, 0.0, 0.0), "B": (0.0, 0.0, 0.0)}
    with pytest.raises(model.ModelError):
        run_model.shift_block(runner, [("H", "margin", trees)], {"t_wordline": 2e-9, "vdd": 1.08},
                              (0, 0, 0, 0), {"WEAK": 0.41})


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


SCREEN = {"screen_high_half_ns": 1.72, "screen_sigma_ps_healthy": 30.0, "weak_shift_mv": 251.0, "weak_temp_c": -40}


def write_window(folder, low, high, **changes):
    figures = dict(SCREEN, screen_high_min_ns=low, screen_high_max_ns=high, **changes)
    path = folder / "model.json"
    path.write_text(json.dumps({"corner": "slow", "temp": "125.0", "figures": figures}))
    return str(path)


def test_screen_window_holding_the_high_time_passes(tmp_path, capsys):
    assert check_screen.main(["check_screen.py", write_window(tmp_path, 1.65, 2.94)]) == 0
    out = capsys.readouterr().out
    assert "inside the screen window" in out
    assert "slow at 125.0 C" in out
    assert "threshold 251 mV high" in out and "at -40 C" in out


@pytest.mark.parametrize("half, sigma, rate", [(1.72, 30.0, "9.9e-10"), (1.6, 50.0, "9.9e-10"), (1.78, 30.0, "3.2e-05")])
def test_screen_reports_the_healthy_failure_rate_at_the_high_time(tmp_path, capsys, half, sigma, rate):
    # 1.9 ns lies 6, 6 and 4 sigma above the healthy 50% point
    path = write_window(tmp_path, 1.65, 2.94, screen_high_half_ns=half, screen_sigma_ps_healthy=sigma)
    check_screen.main(["check_screen.py", path])
    assert f"probability of {rate}" in capsys.readouterr().out


@pytest.mark.parametrize("low, high", [(1.98, 3.26), (1.2, 1.85), (2.9, 1.6)])
def test_screen_window_missing_the_high_time_fails(tmp_path, capsys, low, high):
    assert check_screen.main(["check_screen.py", write_window(tmp_path, low, high)]) == 1
    assert "outside the screen window" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "{}", "[]", '{"figures": {"screen_high_min_ns": 1.6}}',
                                  '{"figures": {"screen_high_min_ns": "x", "screen_high_max_ns": 2}}',
                                  json.dumps({"figures": dict(SCREEN, screen_high_min_ns=1.6)}),
                                  json.dumps({"figures": dict(SCREEN, screen_high_min_ns=1.6, screen_high_max_ns="nan")}),
                                  json.dumps({"figures": dict(SCREEN, screen_high_min_ns=1.6, screen_high_max_ns=2.9,
                                                              screen_sigma_ps_healthy=0)})])
def test_unreadable_window_fails(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(SystemExit):
        check_screen.main(["check_screen.py", str(path)])


def test_missing_window_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        check_screen.main(["check_screen.py", str(tmp_path / "none.json")])
