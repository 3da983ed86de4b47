import math

import numpy
import pytest

from conftest import assert_failure, run_deck, run_measure, write_table

UP = 50e-6
DOWN = 350e-6
STOP = 650e-6
EDGES = ("--up", "50e-6", "--down", "350e-6", "--stop", "650e-6")
LIGHT = 0.8
HEAVY = 1.2


def grid(start_us, stop_us):
    # whole nanoseconds, so that samples fall exactly on the edges
    return numpy.arange(start_us * 1000, stop_us * 1000 + 1, 50) / 1e9


def relax(time, edge, lag, tau):
    # the part of the step that Cf leaves to the slow path decays with tau
    elapsed = numpy.clip(time - edge, 0, None)
    return numpy.where(time > edge, 1 - lag * numpy.exp(-elapsed / tau), 0)


def response(time, up_lag=0.3, up_tau=20e-6, down_lag=0.1, down_tau=30e-6):
    step = HEAVY - LIGHT
    vsg = LIGHT + step * relax(time, UP, up_lag, up_tau)
    return vsg - step * relax(time, DOWN, down_lag, down_tau)


def write_case(folder, time, vsg, vout=None, tau=30e-6):
    if vout is None:
        vout = numpy.full(time.size, 1.2)
    write_table(folder / "tracking.dat", {"time": time, "vsg": vsg, "vout": vout})
    frequency = numpy.logspace(1, 7, 301)
    follow = 1 / numpy.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)
    write_table(folder / "tracking_ac.dat", {"frequency": frequency, "follow": follow})


def test_fractions_of_each_edge(tmp_path, measure):
    time = grid(0, 650)
    write_case(tmp_path, time, response(time))
    results = measure(tmp_path, "tracking", *EDGES)
    assert results["track_up_5us"] == pytest.approx(1 - 0.3 * math.exp(-0.25), abs=1e-3)
    assert results["track_up_50us"] == pytest.approx(1 - 0.3 * math.exp(-2.5), abs=1e-3)
    assert results["track_down_5us"] == pytest.approx(1 - 0.1 * math.exp(-5 / 30), abs=1e-3)
    assert results["track_down_50us"] == pytest.approx(1 - 0.1 * math.exp(-50 / 30), abs=1e-3)
    assert results["track_worst"] == pytest.approx(results["track_up_5us"], abs=1e-12)


@pytest.mark.parametrize(
    "up_lag, down_lag, worst",
    [(0.4, 0.1, "track_up_5us"), (0.1, 0.4, "track_down_5us")],
    ids=["rising_worse", "falling_worse"],
)
def test_worst_of_both_edges(tmp_path, measure, up_lag, down_lag, worst):
    time = grid(0, 650)
    write_case(tmp_path, time, response(time, up_lag=up_lag, down_lag=down_lag, down_tau=20e-6))
    results = measure(tmp_path, "tracking", *EDGES)
    assert results["track_worst"] == pytest.approx(1 - 0.4 * math.exp(-0.25), abs=1e-3)
    assert results["track_worst"] == results[worst]


def test_move_away_reads_negative(tmp_path, measure):
    # Mz first moves against the load step, as a gate network tied to the wrong node can
    time = grid(0, 650)
    write_case(tmp_path, time, response(time, up_lag=1.5, up_tau=10e-6))
    results = measure(tmp_path, "tracking", *EDGES)
    assert results["track_up_5us"] == pytest.approx(1 - 1.5 * math.exp(-0.5), abs=1e-3)
    assert results["track_up_5us"] < 0.1
    assert results["track_worst"] == results["track_up_5us"]


def test_time_constant_from_corner(tmp_path, measure):
    time = grid(0, 650)
    write_case(tmp_path, time, response(time), tau=27e-6)
    assert measure(tmp_path, "tracking", *EDGES)["tau_us"] == pytest.approx(27, rel=0.01)


def test_drift_before_first_edge(tmp_path, measure):
    time = grid(0, 650)
    vout = 1.2 + numpy.interp(time, [0, 20e-6, 50e-6], [0, -3e-3, -1e-3])
    write_case(tmp_path, time, response(time), vout=vout)
    assert measure(tmp_path, "tracking", *EDGES)["op_drift_mv"] == pytest.approx(3, abs=1e-6)


def test_no_step_fails(tmp_path):
    time = grid(0, 650)
    write_case(tmp_path, time, numpy.full(time.size, LIGHT))
    assert_failure(run_measure(tmp_path, "tracking", *EDGES), "no load step reached Mz")


def test_short_data_fails(tmp_path):
    time = grid(0, 400)
    write_case(tmp_path, time, response(time))
    assert_failure(run_measure(tmp_path, "tracking", *EDGES), "short of the stop time")


def test_swapped_edges_fail(tmp_path):
    time = grid(0, 650)
    write_case(tmp_path, time, response(time))
    assert_failure(
        run_measure(tmp_path, "tracking", "--up", "350e-6", "--down", "50e-6", "--stop", "650e-6"), "edges must run"
    )


def test_flat_response_fails(tmp_path):
    time = grid(0, 650)
    write_case(tmp_path, time, response(time))
    frequency = numpy.logspace(1, 7, 301)
    write_table(tmp_path / "tracking_ac.dat", {"frequency": frequency, "follow": numpy.ones(frequency.size)})
    assert_failure(run_measure(tmp_path, "tracking", *EDGES), "never falls 3 dB")


@pytest.mark.parametrize("name", ["tracking.dat", "tracking_ac.dat"])
def test_missing_file_fails(tmp_path, name):
    time = grid(0, 650)
    write_case(tmp_path, time, response(time))
    (tmp_path / name).unlink()
    assert_failure(run_measure(tmp_path, "tracking", *EDGES), "file not found")


def test_garbled_line_fails(tmp_path):
    time = grid(0, 650)
    write_case(tmp_path, time, response(time))
    path = tmp_path / "tracking.dat"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace(lines[200].split()[1], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failure(run_measure(tmp_path, "tracking", *EDGES), "NaN")


def test_ngspice_first_order_deck(tmp_path, measure):
    run_deck("tracking_first_order.sp", tmp_path)
    results = measure(tmp_path, "tracking", *EDGES)

    # Cf passes its share of the pass gate's step at once, Rb brings in the rest of the chain's with tau
    tau, share, ramp = 4e6 * (6e-12 + 1e-12), 6 / 7, 1e-6
    for name, chain, pass_gate in (("up", 0.43, 0.40), ("down", 0.30, 0.25)):
        lag = (1 - share * pass_gate / chain) * tau / ramp * (math.exp(ramp / tau) - 1)
        for delay in (5, 50):
            fraction = 1 - lag * math.exp(-delay * 1e-6 / tau)
            assert results[f"track_{name}_{delay}us"] == pytest.approx(fraction, abs=1e-4)
    assert results["track_worst"] == results["track_down_5us"]
    assert results["tau_us"] == pytest.approx(1e6 * tau, rel=1e-3)
