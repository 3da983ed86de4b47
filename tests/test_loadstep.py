import numpy
import pytest

from conftest import RampResponse, assert_failure, follower_loop, run_deck, run_measure, write_table

UP = 20e-6
DOWN = 150e-6
TAU = 2e-6


def grid(start_us, stop_us):
    # whole nanoseconds, so that samples fall exactly on the edges
    return numpy.arange(start_us * 1000, stop_us * 1000 + 1, 50) / 1e9


def bump(time, start, height):
    # t/tau * exp(1 - t/tau) peaks at exactly height one tau after start
    elapsed = numpy.clip(time - start, 0, None) / TAU
    return height * elapsed * numpy.exp(1 - elapsed)


def step_response(time, dip=0.025, rise=0.012, unloaded=1.2, loaded=1.195):
    # edges act after their own time, as the 1 us load ramps do
    vout = numpy.where((time > UP) & (time <= DOWN), loaded, unloaded)
    vout = vout - numpy.where(time <= DOWN, bump(time, UP, dip), 0)
    vout = vout + numpy.where(time > DOWN, loaded - unloaded + bump(time, DOWN, rise), 0)
    return vout


def write_step(folder, time, vout):
    write_table(folder / "loadstep.dat", {"time": time, "vout": vout})


def test_dip_and_rise(tmp_path, measure):
    time = grid(0, 300)
    write_step(tmp_path, time, step_response(time))
    results = measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "300e-6")

    # dip is measured from the unloaded level, rise from the loaded one
    assert results["undershoot_mv"] == pytest.approx(5 + 25, abs=0.01)
    assert results["overshoot_mv"] == pytest.approx(12, abs=0.01)


def test_operating_point_and_its_hold(tmp_path, measure):
    time = grid(0, 300)
    write_step(tmp_path, time, step_response(time))
    results = measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "300e-6")
    assert results["vout_op_v"] == pytest.approx(1.2, abs=1e-9)
    assert results["op_drift_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("drift", [3e-3, -4e-3], ids=["rising", "falling"])
def test_drift_before_first_edge(tmp_path, measure, drift):
    # the level moves away from the operating point and half-way back before the edge
    time = grid(0, 300)
    vout = step_response(time) + numpy.interp(time, [0, 8e-6, 20e-6], [0, drift, drift / 2])
    write_step(tmp_path, time, vout)
    results = measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "300e-6")
    assert results["vout_op_v"] == pytest.approx(1.2, abs=1e-9)
    assert results["op_drift_mv"] == pytest.approx(abs(drift) * 1e3, abs=1e-6)


def test_mirrored_response_reads_small(tmp_path, measure):
    time = grid(0, 300)
    vout = 2.4 - step_response(time)
    write_step(tmp_path, time, vout)
    results = measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "300e-6")
    assert results["undershoot_mv"] == pytest.approx(0, abs=0.01)
    assert results["overshoot_mv"] == pytest.approx(0, abs=0.01)


def test_settled_level_is_time_weighted(tmp_path, measure):
    # dense samples sit on the high half of the window before each edge
    time = numpy.concatenate(
        [numpy.arange(0, 17500, 500), numpy.arange(17500, 140000, 10), numpy.arange(140000, 300001, 500)]
    ) / 1e9
    vout = numpy.full(time.size, 1.2)
    ramp = (time >= 15e-6) & (time <= UP)
    vout[ramp] = 1.2 + 0.01 * (time[ramp] - 15e-6) / 5e-6
    vout[(time > UP) & (time <= DOWN)] = 1.17
    vout[time > DOWN] = 1.21
    write_step(tmp_path, time, vout)
    results = measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "300e-6")

    # ramp 1.200 -> 1.210 over the window averages 1.205 by time
    assert results["undershoot_mv"] == pytest.approx(1.205e3 - 1.17e3, abs=0.05)
    assert results["overshoot_mv"] == pytest.approx(1.21e3 - 1.17e3, abs=0.05)


def test_swapped_edges_fail(tmp_path):
    time = grid(0, 300)
    write_step(tmp_path, time, step_response(time))
    assert_failure(run_measure(tmp_path, "loadstep", "--up", "150e-6", "--down", "20e-6", "--stop", "300e-6"), "must come before")


def test_data_ending_before_down_step_fails(tmp_path):
    time = grid(0, 140)
    write_step(tmp_path, time, step_response(time))
    assert_failure(
        run_measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "300e-6"),
        "short of the stop time",
    )


def test_data_ending_just_after_down_step_fails(tmp_path):
    # two samples past the down step used to pass as a whole record
    time = grid(0, 150.1)
    write_step(tmp_path, time, step_response(time))
    assert_failure(
        run_measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "300e-6"),
        "data ends at 0.0001501 s, short of the stop time 0.0003 s",
    )


def test_stop_before_down_step_fails(tmp_path):
    time = grid(0, 300)
    write_step(tmp_path, time, step_response(time))
    assert_failure(
        run_measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "100e-6"),
        "must come before the stop time",
    )


def test_data_starting_late_fails(tmp_path):
    time = grid(16, 300)
    write_step(tmp_path, time, step_response(time))
    assert_failure(
        run_measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "300e-6"),
        "not at the operating point",
    )


def test_missing_vout_fails(tmp_path):
    time = grid(0, 300)
    write_table(tmp_path / "loadstep.dat", {"time": time, "v(vout)": step_response(time)})
    assert_failure(run_measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "300e-6"), "missing vectors vout")


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda lines: lines[:100] + ["Reference value :  1.00000e-05"] + lines[100:], "fields where the header"),
        (lambda lines: lines[:100] + [lines[100].replace(lines[100].split()[1], "-nan", 1)] + lines[101:], "NaN"),
        (lambda lines: lines[:-1] + [lines[-1].split()[0]], "fields where the header"),
        (lambda lines: lines[:5], "at least"),
        (lambda lines: [], "empty file"),
    ],
    ids=["garbled", "nan", "truncated", "too_few_points", "empty"],
)
def test_damaged_file_fails(tmp_path, damage, message):
    time = grid(0, 300)
    write_step(tmp_path, time, step_response(time))
    path = tmp_path / "loadstep.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(damage(lines)) + "\n")
    assert_failure(run_measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "300e-6"), message)


def test_missing_file_fails(tmp_path):
    assert_failure(run_measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "300e-6"), "file not found")


def test_ngspice_two_pole_deck(tmp_path, measure):
    run_deck("loadstep_two_pole.sp", tmp_path)
    results = measure(tmp_path, "loadstep", "--up", "20e-6", "--down", "150e-6", "--stop", "300e-6")

    # output impedance (1 + s R C) / D(s) of the deck's loop, for load edges of 1 us
    denominator = follower_loop(0.9e-3, 1e6, 1e-9, 0.4, 1e-6)
    impedance = RampResponse([1e-3, 1], denominator, 1e-6)
    peak = impedance(impedance.extremes(1)[0])

    # the edge takes 1.5 % off the peak of a step, more than the tolerance below
    step = RampResponse([1e-3, 1], denominator, 1e-12)
    assert step(step.extremes(1)[0]) > 1.01 * peak

    # 19 mA up and 14 mA down, each edge's ringing down by exp(-25) before the next;
    # 0.2 us samples leave a peak of 6e5 rad/s within (6e5 x 0.2 us)^2 / 8 = 0.18 %
    assert results["undershoot_mv"] == pytest.approx(19 * peak, rel=2e-3)
    assert results["overshoot_mv"] == pytest.approx(14 * peak, rel=2e-3)
    assert results["vout_op_v"] == pytest.approx((0.4 * 900 * 1.2 - 1e-3) / (0.4 * 901), abs=1e-5)
    assert results["op_drift_mv"] == pytest.approx(0, abs=1e-3)
