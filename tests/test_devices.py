import numpy
import pytest

from conftest import assert_failure, parse_results, run_measure, write_table

DECK = """test deck
.subckt amplifier vin ref fb out gnd
xpair_fb drain fb tail tail sg13_lv_pmos w=10u l=0.5u
xpair_ref out ref tail tail sg13_lv_pmos w=10u
+ l=0.5u
xtail tail bias vin vin sg13_hv_pmos w=4u l=2u
xload drain drain gnd gnd sg13_lv_nmos w=4u l=2u
.ends amplifier
.subckt top vin out gnd
xamplifier vin ref feedback out gnd amplifier
.ends top
vsupply vin 0 3.6
xdut vin out 0 top
.control
tran 1u 10u
.endc
.end
"""

NODES = ("xdut.xamplifier.tail", "xdut.ref", "xdut.feedback", "xdut.xamplifier.drain", "out", "vin")


def write_folder(folder, levels, name="devices_main.dat", cells="* no cells of its own\n"):
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(cells)
    time = numpy.linspace(0, 10e-6, 11)
    columns = {"time": time}
    for node in NODES:
        columns[f"v({node})"] = numpy.full_like(time, levels.get(node, 0.5))
    write_table(folder / name, columns)
    return time


def test_pair_and_load(tmp_path):
    # the tail at 1.0 V over a load drain at 0.2 V: the fb device sees 0.8 V, the load 0.2 V
    write_folder(tmp_path, {"xdut.xamplifier.tail": 1.0, "xdut.xamplifier.drain": 0.2, "xdut.ref": 0.5,
                            "xdut.feedback": 0.5, "out": 0.3})
    results = parse_results(run_measure(tmp_path, "--devices", "fallback"))
    assert results["lv_pair_v"] == pytest.approx(0.8)
    assert results["lv_device_v"] == pytest.approx(0.8)


def test_load_worse_than_pair(tmp_path):
    # the load's drain at 1.4 V against ground is the largest; the fb device sees 1.4 - 0.5
    write_folder(tmp_path, {"xdut.xamplifier.tail": 1.0, "xdut.xamplifier.drain": 1.4, "out": 0.9})
    results = parse_results(run_measure(tmp_path, "--devices", "fallback"))
    assert results["lv_device_v"] == pytest.approx(1.4)
    assert results["lv_pair_v"] == pytest.approx(0.9)


def test_worst_over_time_and_files(tmp_path):
    time = write_folder(tmp_path, {"xdut.xamplifier.tail": 1.0})
    spike = numpy.full_like(time, 1.0)
    spike[5] = 2.5
    columns = {"time": time}
    for node in NODES:
        columns[f"v({node})"] = spike if node == "xdut.xamplifier.tail" else numpy.full_like(time, 0.5)
    write_table(tmp_path / "devices_restart.dat", columns)
    results = parse_results(run_measure(tmp_path, "--devices", "fallback"))
    assert results["lv_pair_v"] == pytest.approx(2.0)


def test_hv_devices_are_not_counted(tmp_path):
    # vin at 3.6 V reaches only the hv tail; the pair sees 1.3 - 0.5
    write_folder(tmp_path, {"vin": 3.6, "xdut.xamplifier.tail": 1.3})
    results = parse_results(run_measure(tmp_path, "--devices", "fallback"))
    assert results["lv_device_v"] == pytest.approx(0.8)


def test_unsaved_node_fails(tmp_path):
    write_folder(tmp_path, {})
    data = (tmp_path / "devices_main.dat").read_text().replace("v(xdut.ref)", "v(xdut.other)")
    (tmp_path / "devices_main.dat").write_text(data)
    assert_failure(run_measure(tmp_path, "--devices", "fallback"), "no voltage of xdut.ref")


def test_no_data_fails(tmp_path):
    write_folder(tmp_path, {}, name="other.dat")
    assert_failure(run_measure(tmp_path, "--devices", "fallback"), "no devices_*.dat")


def test_garbled_data_fails(tmp_path):
    write_folder(tmp_path, {})
    path = tmp_path / "devices_main.dat"
    path.write_text(path.read_text().replace("e-06", "e-0x", 1))
    assert_failure(run_measure(tmp_path, "--devices", "fallback"), "devices_main.dat")


def test_missing_netlist_fails(tmp_path):
    write_folder(tmp_path, {})
    (tmp_path / "cells.spice").unlink()
    assert_failure(run_measure(tmp_path, "--devices", "fallback"), "no netlist")
