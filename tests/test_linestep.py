import numpy
import pytest

from conftest import assert_failure, run_deck, run_measure, write_table

UP = 50e-6
DOWN = 350e-6
EDGES = ("--up", "50e-6", "--down", "350e-6", "--stop", "650e-6")
TAU = 2e-6


def grid(start_us, stop_us):
    return numpy.arange(start_us * 1000, stop_us * 1000 + 1, 50) / 1e9


def bump(time, start, height, tau=TAU):
    # t/tau * exp(1 - t/tau) peaks at exactly height one tau after start
    elapsed = numpy.clip(time - start, 0, None) / tau
    return height * elapsed * numpy.exp(1 - elapsed)


def waveforms(time, up_rise=0.03, down_dip=0.02, up_zero=0.1, down_zero=0.05):
    # 1 mV of line regulation between the rails, and Mz 0.02 V lower at the high rail
    high = (time > UP) & (time <= DOWN)
    vout = numpy.where(high, 1.201, 1.2) + bump(time, UP, up_rise) - bump(time, DOWN, down_dip)
    vsg = numpy.where(high, 1.02, 1.0)
    # a large error inside the first 5 us is not judged; a slower one after it is
    vsg = vsg + bump(time, UP, 0.5, tau=0.5e-6) + bump(time, UP, up_zero, tau=10e-6)
    vsg = vsg - bump(time, DOWN, 0.5, tau=0.5e-6) - bump(time, DOWN, down_zero, tau=10e-6)
    return vout, vsg


def write_case(folder, time, vout, vsg):
    write_table(folder / "linestep.dat", {"time": time, "vout": vout, "vsg": vsg})


def test_known_deviation_and_zero_error(tmp_path, measure):
    time = grid(0, 650)
    write_case(tmp_path, time, *waveforms(time))
    results = measure(tmp_path, "linestep", *EDGES)
    assert results["deviation_mv"] == pytest.approx(30, abs=0.01)
    assert results["zero_error_v"] == pytest.approx(0.1, abs=1e-3)
    assert results["op_drift_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize(
    "up, down",
    [((0.01, 0.04), (0.2, 0.03)), ((0.04, 0.01), (0.03, 0.2))],
    ids=["falling_worse", "rising_worse"],
)
def test_worst_of_both_edges(tmp_path, measure, up, down):
    time = grid(0, 650)
    vout, vsg = waveforms(time, up_rise=up[0], down_dip=up[1], up_zero=down[0], down_zero=down[1])
    write_case(tmp_path, time, vout, vsg)
    results = measure(tmp_path, "linestep", *EDGES)
    assert results["deviation_mv"] == pytest.approx(40, abs=0.01)
    assert results["zero_error_v"] == pytest.approx(0.2, abs=1e-3)


def test_deviation_from_settled_level_after_edge(tmp_path, measure):
    # a level that moves 5 mV with the rail and never returns is judged from where it settles
    time = grid(0, 650)
    vout, vsg = waveforms(time, up_rise=0, down_dip=0)
    vout = vout + numpy.where((time > UP) & (time <= DOWN), 0.004, 0)
    write_case(tmp_path, time, vout, vsg)
    assert measure(tmp_path, "linestep", *EDGES)["deviation_mv"] == pytest.approx(5, abs=1e-6)


def test_zero_error_read_where_the_span_opens(tmp_path, measure):
    # samples every 0.4 us straddle 5 us after each edge; the error decays from 0.1 V with 20 us
    time = numpy.arange(0, 650001, 400) / 1e9
    vout = numpy.full(time.size, 1.2)
    high = (time > UP) & (time <= DOWN)
    vsg = numpy.where(high, 1.02, 1.0)
    vsg = vsg + numpy.where(high, 0.1 * numpy.exp(-(time - UP) / 20e-6), 0)
    vsg = vsg - numpy.where(time > DOWN, 0.05 * numpy.exp(-(time - DOWN) / 20e-6), 0)
    write_case(tmp_path, time, vout, vsg)
    assert measure(tmp_path, "linestep", *EDGES)["zero_error_v"] == pytest.approx(0.1 * numpy.exp(-0.25), rel=1e-3)


def test_short_data_fails(tmp_path):
    time = grid(0, 500)
    write_case(tmp_path, time, *waveforms(time))
    assert_failure(run_measure(tmp_path, "linestep", *EDGES), "short of the stop time")


def test_missing_vector_fails(tmp_path):
    time = grid(0, 650)
    vout, vsg = waveforms(time)
    write_table(tmp_path / "linestep.dat", {"time": time, "vout": vout})
    assert_failure(run_measure(tmp_path, "linestep", *EDGES), "missing vectors vsg")


def test_missing_file_fails(tmp_path):
    assert_failure(run_measure(tmp_path, "linestep", *EDGES), "file not found")


def test_garbled_line_fails(tmp_path):
    time = grid(0, 650)
    write_case(tmp_path, time, *waveforms(time))
    path = tmp_path / "linestep.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:300] + ["Reference value :  1.00000e-05"] + lines[300:]) + "\n")
    assert_failure(run_measure(tmp_path, "linestep", *EDGES), "fields where the header")


def test_ngspice_first_order_deck(tmp_path, measure):
    run_deck("linestep_first_order.sp", tmp_path)
    results = measure(tmp_path, "linestep", *EDGES)

    # 2.1 V over 1 us up and 0.5 us down; vout moves most at the end of each ramp
    output_tau = 2 * (1e-6 + 10e-9)
    deviation = [2.1 * 10e-9 * 2 / ramp * (1 - numpy.exp(-ramp / output_tau)) for ramp in (1e-6, 0.5e-6)]

    # 2 pF of the gate's 20 pF go to ground; the error decays with 1 Mohm x 20 pF and counts from 5 us
    gate_tau = 1e6 * 20e-12
    error = [
        2.1 * 0.1 * gate_tau / ramp * (1 - numpy.exp(-ramp / gate_tau)) * numpy.exp(-(5e-6 - ramp) / gate_tau)
        for ramp in (1e-6, 0.5e-6)
    ]

    # the deviation comes from the falling edge, the zero error from the rising one
    assert deviation[1] > 1.1 * deviation[0]
    assert error[0] > 1.01 * error[1]
    assert results["deviation_mv"] == pytest.approx(1e3 * deviation[1], rel=1e-3)
    assert results["zero_error_v"] == pytest.approx(error[0], rel=1e-3)
    assert results["op_drift_mv"] == pytest.approx(0, abs=1e-6)
