import math
import shutil

import numpy
import pytest

from conftest import write_table
from weitrak_measure import MeasureError
from weitrak_model import bench, trains
from weitrak_model.trains import Step

TAU = 2e-6
FIRST = 100_000
SECOND = 500_000
STOP = 900e-6


def grid(stop):
    # 50 ns samples in whole nanoseconds, so that samples fall exactly on the edges
    return numpy.arange(0, round(stop * 1e9) + 1, 50) / 1e9


def two_steps():
    return [Step(0, "load", FIRST, SECOND - FIRST, (3.3, 3.3), (1e-3, 20e-3)),
            Step(1, "load", SECOND, round(STOP * 1e9) - SECOND, (3.3, 3.3), (20e-3, 1e-3))]


def bump(time, start, height):
    # t/tau * exp(1 - t/tau) peaks at exactly height one tau after start
    elapsed = numpy.clip(time - start, 0, None) / TAU
    return height * elapsed * numpy.exp(1 - elapsed)


def ring(time, start, height, ratio, period=10e-6):
    # successive extrema half a period apart, each ratio times the one before
    elapsed = numpy.clip(time - start, 0, None)
    decay = -math.log(ratio) * 2 / period
    return numpy.where(time > start, height * numpy.exp(-decay * elapsed) * numpy.sin(2 * math.pi * elapsed / period), 0)


def test_known_deviations():
    time = grid(STOP)
    # 1 mV of load regulation between the two levels
    vout = numpy.where((time > FIRST * 1e-9) & (time <= SECOND * 1e-9), 1.199, 1.2)
    vout = vout - bump(time, FIRST * 1e-9, 0.02) + bump(time, SECOND * 1e-9, 0.015)
    up, down = trains.measure_steps(time, vout, two_steps(), STOP)

    # undershoot and overshoot from the level held before the edge, deviation from the one after
    assert up["undershoot_mv"] == pytest.approx(21, abs=1e-6)
    assert up["deviation_mv"] == pytest.approx(20, abs=1e-6)
    assert up["undershoot_time"] == pytest.approx(FIRST * 1e-9 + TAU)
    assert down["overshoot_mv"] == pytest.approx(16, abs=1e-6)
    assert down["deviation_mv"] == pytest.approx(15, abs=1e-6)
    assert up["after_v"] == pytest.approx(1.199, abs=1e-6)
    assert down["error_mv"] == pytest.approx(15, abs=1e-6)

    # the 1 mV shift of the settled level is no extremum of its own
    assert up["extrema"] == 1
    assert down["extrema"] == 1
    assert not up["lasting"] and not down["lasting"]


def test_known_settling_time():
    time = grid(STOP)
    tau = 10e-6
    start = FIRST * 1e-9
    vout = 1.2 - numpy.where(time > start, 0.02 * numpy.exp(-(time - start) / tau), 0)
    first, _ = trains.measure_steps(time, vout, two_steps(), STOP)
    # 20 mV decaying to the 1 mV band
    assert first["settling_us"] == pytest.approx(1e6 * tau * math.log(20), abs=0.01)
    assert first["settled"]


def test_settling_of_step_without_excursion():
    time = grid(STOP)
    vout = numpy.full_like(time, 1.2)
    for record in trains.measure_steps(time, vout, two_steps(), STOP):
        assert record["settling_us"] == 0
        assert record["extrema"] == 0
        assert record["settled"]


def test_decaying_ringing():
    time = grid(STOP)
    vout = 1.2 - ring(time, FIRST * 1e-9, 0.03, 0.5)
    first, _ = trains.measure_steps(time, vout, two_steps(), STOP)
    # about 21.7, 10.9, 5.4, 2.7 and 1.4 mV above the 1 mV threshold, then 0.7 mV below it
    assert first["extrema"] == 5
    assert first["decay"] == pytest.approx(0.5, rel=2e-3)
    assert not first["lasting"]
    assert first["settled"]


def test_growing_ringing():
    time = grid(STOP)
    vout = 1.2 - ring(time, FIRST * 1e-9, 0.002, 1.02)
    first, _ = trains.measure_steps(time, vout, two_steps(), STOP)
    assert first["decay"] > 1
    assert first["lasting"]
    assert not first["settled"]


def test_steady_ringing():
    # 2 mV at 100 kHz from 40 us after a 10 mV dip up to the next edge
    time = grid(STOP)
    start = FIRST * 1e-9
    steady = (time > start + 40e-6) & (time <= SECOND * 1e-9)
    vout = 1.2 - bump(time, start, 0.01) + numpy.where(steady, 0.002 * numpy.sin(2e5 * math.pi * time), 0)
    first, _ = trains.measure_steps(time, vout, two_steps(), STOP)
    assert first["lasting"]
    assert not first["settled"]
    assert first["extrema"] == 1 + 2 * 36
    assert first["decay"] == pytest.approx(1, rel=1e-2)


def test_sequence_is_fixed_and_within_ranges():
    steps = trains.sequence(trains.SEEDS[0.1], 40)
    assert [step.kind for step in steps] == ["load", "line"] * 20
    again = trains.sequence(trains.SEEDS[0.1], 40)
    assert [(step.start_ns, step.supply, step.load) for step in steps] == \
           [(step.start_ns, step.supply, step.load) for step in again]
    for previous, step in zip(steps, steps[1:]):
        assert step.start_ns == previous.start_ns + previous.dwell_ns
        assert step.supply[0] == previous.supply[1] and step.load[0] == previous.load[1]
    for step in steps:
        assert trains.DWELL_NS[0] <= step.dwell_ns <= trains.DWELL_NS[1]
        assert step.levels[0] != step.levels[1]
        for kind, levels in (("line", step.supply), ("load", step.load)):
            low, high = trains.RANGES[kind]
            assert all(low <= level <= high for level in levels)


def test_sources_follow_sequence(tmp_path):
    steps = trains.sequence(trains.SEEDS[1.0], 6)
    trains.write_sources(tmp_path / "train.spice", steps, 1.0)
    text = (tmp_path / "train.spice").read_text()
    assert ".param esr=1\n" in text
    assert f".tran 0.05u {steps[-1].end:.9g} 0 2e-07" in text
    supply = trains.source_points(steps, "line")
    assert supply[0] == (0, steps[0].supply[0])
    assert supply[1:3] == [(steps[1].start_ns, steps[1].supply[0]), (steps[1].start_ns + 1000, steps[1].supply[1])]


def write_train(folder, time, vout):
    write_table(folder / "train.dat", {"time": time, "vout": vout})


def test_train_short_of_its_stop(tmp_path):
    time = grid(STOP - 100e-6)
    write_train(tmp_path, time, numpy.full_like(time, 1.2))
    with pytest.raises(MeasureError, match="short of the stop time"):
        trains.read_train(tmp_path / "train.dat", STOP)


def test_garbled_train_data(tmp_path):
    time = grid(STOP)
    write_train(tmp_path, time, numpy.full_like(time, 1.2))
    lines = (tmp_path / "train.dat").read_text().splitlines()
    lines[500] = lines[500][:10]
    (tmp_path / "train.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="fields where the header has"):
        trains.read_train(tmp_path / "train.dat", STOP)


def test_missing_train_data(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        trains.read_train(tmp_path / "train.dat", STOP)


def test_ngspice_error(tmp_path):
    # the deck itself, with no model card for its regulator
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "parameters.spice").write_text("")
    trains.write_sources(tmp_path / "train.spice", trains.sequence(trains.SEEDS[0.1], 2), 0.1)
    with pytest.raises(MeasureError, match="train.sp"):
        bench.simulate(tmp_path, "train.sp")


def test_missing_fit(tmp_path):
    with pytest.raises(MeasureError, match="run the model bench"):
        trains.run_train(tmp_path / "fit", tmp_path / "out", "typical", 0.1, 4)
