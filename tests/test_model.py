import shutil
import subprocess

import numpy
import pytest
from scipy.optimize import brentq

from conftest import CASES, PROJECT, write_table
from weitrak_measure import MeasureError
from weitrak_model import bench, fit

THERMAL = fit.thermal_voltage(27)
VIN = 3.3
NOMINAL = VIN - 1.2

# specific current, threshold, slope factor, lambda, lambda charge, drain resistance
PASS = (4e-4, 0.5, 1.3, 0.06, 2.0, 1.5, 1.1)
GATE_SWEEP = numpy.linspace(0, VIN, 67)
DRAIN_SWEEP = numpy.linspace(0, 1, 51)
POINT_VSG = numpy.array([0.6, 0.75, 0.9, 1.1])

ZERO = (300e3, 2e-6, 0.65)
ZERO_VSG = numpy.array([0.45, 0.55, 0.65, 0.75, 0.9, 1.1])
SENSE_SWEEP = numpy.linspace(0, VIN, 331)


def jacobian(function, x, step=1e-6):
    columns = []
    for index in range(len(x)):
        shift = numpy.zeros(len(x))
        shift[index] = step
        columns.append((function(x + shift) - function(x - shift)) / (2 * step))
    return numpy.column_stack(columns)


def flat_deviation(columns, position, size):
    """A deviation orthogonal to every column, so that a least-squares fit stays where it was.

    It is largest, at exactly size, in the half of the rows that holds position.
    """
    basis, _ = numpy.linalg.qr(columns)
    deviation = -basis @ basis[position]
    deviation[position] += 1
    peak = numpy.argmax(numpy.abs(deviation))
    assert (2 * peak < len(deviation)) == (2 * position < len(deviation))
    return size * deviation / numpy.abs(deviation[peak])


def unpack_pass(x):
    return (numpy.exp(x[0]), x[1], x[2], x[3], numpy.exp(x[4]), numpy.exp(x[5]), x[6])


def pack_pass(parameters):
    specific_current, threshold, slope_factor, lambda_, lambda_charge, drain_resistance, drain_factor = parameters
    return numpy.array([numpy.log(specific_current), threshold, slope_factor, lambda_, numpy.log(lambda_charge),
                        numpy.log(drain_resistance), drain_factor])


def pass_sweeps(parameters):
    gate = fit.pass_current(GATE_SWEEP, NOMINAL, parameters, THERMAL)
    drain = fit.pass_current(VIN, DRAIN_SWEEP, parameters, THERMAL)
    return (GATE_SWEEP, gate), (DRAIN_SWEEP, drain)


def pass_points(parameters, step=1e-6):
    def current(vsg, vsd):
        return fit.pass_current(vsg, vsd, parameters, THERMAL)

    gm = (current(POINT_VSG + step, NOMINAL) - current(POINT_VSG - step, NOMINAL)) / (2 * step)
    gds = (current(POINT_VSG, NOMINAL + step) - current(POINT_VSG, NOMINAL - step)) / (2 * step)
    return POINT_VSG, gm, gds


def gate_capacitance(vsg, overlap, channel, threshold, slope_factor):
    slope = 2 * slope_factor * THERMAL
    return overlap + channel / (1 + numpy.exp(-(vsg - threshold) / slope))


def zero_resistance(vsg, fixed, specific_current, threshold, slope_factor=PASS[2]):
    return 1 / (1 / fixed + fit.zero_conductance(vsg, specific_current, threshold, slope_factor, THERMAL))


def sense_sweep():
    current = fit.pass_current(SENSE_SWEEP, NOMINAL, PASS, THERMAL)
    zero_vsg = fit.sense_vsg(SENSE_SWEEP, 0.1, 0.8, PASS[1], PASS[2], THERMAL)
    return SENSE_SWEEP, current, zero_vsg


# pass device

def test_pass_current_limited_by_drain_resistance():
    # a channel far wider than needed leaves the 10 ohm drain resistance to set the current
    current = fit.pass_current(VIN, 0.1, (1.0, 0.5, 1.3, 0.0, 1.0, 10.0), THERMAL)
    assert current == pytest.approx(0.01, rel=1e-3)


def test_pass_current_solves_the_series_drop():
    channel = PASS[:5]
    vsd = numpy.array([0.05, 0.2, 1.0, NOMINAL])
    current = fit.pass_current(1.2, vsd, PASS, THERMAL)
    inner = fit.channel_current(1.2, vsd - current * PASS[5], *channel, THERMAL, PASS[6])
    assert current == pytest.approx(inner, rel=1e-12)
    assert numpy.all(current < fit.channel_current(1.2, vsd, *channel, THERMAL, PASS[6]))


def test_pass_channel_is_passive():
    vsg, vsd = numpy.meshgrid(numpy.linspace(0, VIN, 34), numpy.linspace(-20, VIN, 234))
    current = fit.channel_current(vsg, vsd, *PASS[:5], THERMAL, PASS[6])
    assert numpy.all(current * vsd >= 0)


def test_pass_fit_recovers_its_parameters():
    gate, drain = pass_sweeps(PASS)
    parameters, errors = fit.fit_pass(gate, drain, pass_points(PASS), NOMINAL, VIN, THERMAL)
    assert parameters == pytest.approx(PASS, rel=1e-3)
    assert max(errors) < 1e-3


@pytest.mark.parametrize("position", ["first", "last"])
def test_pass_fit_worst_sweep_error(position):
    (vsg, gate), (vsd, drain) = pass_sweeps(PASS)
    gate_used = (gate > 5e-6) & (gate < 50e-3)
    drain_used = (vsd > 0.02) & (drain > 1e-3)

    def logarithm(x):
        parameters = unpack_pass(x)
        return numpy.log(numpy.concatenate([fit.pass_current(vsg[gate_used], NOMINAL, parameters, THERMAL),
                                            fit.pass_current(VIN, vsd[drain_used], parameters, THERMAL)]))

    columns = jacobian(logarithm, pack_pass(PASS))
    deviation = flat_deviation(columns, 0 if position == "first" else len(columns) - 1, 0.03)
    count = numpy.count_nonzero(gate_used)
    gate, drain = gate.copy(), drain.copy()
    gate[gate_used] *= numpy.exp(-deviation[:count])
    drain[drain_used] *= numpy.exp(-deviation[count:])
    assert numpy.array_equal(gate_used, (gate > 5e-6) & (gate < 50e-3))

    parameters, errors = fit.fit_pass((vsg, gate), (vsd, drain), pass_points(PASS), NOMINAL, VIN, THERMAL)
    assert parameters == pytest.approx(PASS, rel=1e-3)
    assert errors[0] == pytest.approx(100 * numpy.max(numpy.abs(numpy.expm1(deviation))), rel=1e-3)
    assert max(errors[1:]) < 0.01


@pytest.mark.parametrize("index", [0, 3], ids=["lightest", "heaviest"])
def test_pass_fit_charges_a_wrong_gm_to_gm(index):
    vsg, gm, gds = pass_points(PASS)
    gm = gm.copy()
    gm[index] *= 1.25
    gate, drain = pass_sweeps(PASS)
    _, (sweep_error, gm_error, gds_error) = fit.fit_pass(gate, drain, (vsg, gm, gds), NOMINAL, VIN, THERMAL)
    assert 10 < gm_error < 25
    assert sweep_error < gm_error / 3
    assert gds_error < gm_error / 3


def test_pass_fit_refuses_a_short_gate_sweep():
    (vsg, gate), drain = pass_sweeps(PASS)
    used = (gate > 5e-6) & (gate < 50e-3)
    kept = numpy.flatnonzero(used)[:9]
    with pytest.raises(MeasureError, match="too few"):
        fit.fit_pass((vsg[kept], gate[kept]), drain, pass_points(PASS), NOMINAL, VIN, THERMAL)


def test_pass_fit_refuses_a_short_headroom_sweep():
    gate, (vsd, drain) = pass_sweeps(PASS)
    with pytest.raises(MeasureError, match="too few"):
        fit.fit_pass(gate, (vsd[:5], drain[:5]), pass_points(PASS), NOMINAL, VIN, THERMAL)


def test_pass_fit_refuses_currents_of_the_ammeter_sign():
    (vsg, gate), (vsd, drain) = pass_sweeps(PASS)
    with pytest.raises(MeasureError, match="too few"):
        fit.fit_pass((vsg, -gate), (vsd, -drain), pass_points(PASS), NOMINAL, VIN, THERMAL)


@pytest.mark.parametrize("column", [1, 2], ids=["gm", "gds"])
@pytest.mark.parametrize("value", [-1.0, numpy.nan], ids=["negated", "missing"])
def test_pass_fit_refuses_a_garbled_point(column, value):
    points = [numpy.array(values) for values in pass_points(PASS)]
    points[column][2] *= value
    gate, drain = pass_sweeps(PASS)
    with pytest.raises(MeasureError):
        fit.fit_pass(gate, drain, points, NOMINAL, VIN, THERMAL)


# gate capacitance

def test_gate_capacitance_fit_recovers_its_parts():
    capacitance = gate_capacitance(POINT_VSG, 4.5e-12, 3e-12, 0.7, PASS[2])
    overlap, channel, worst = fit.fit_gate_capacitance(POINT_VSG, capacitance, 0.7, PASS[2], THERMAL)
    assert overlap == pytest.approx(4.5e-12, rel=1e-9)
    assert channel == pytest.approx(3e-12, rel=1e-9)
    assert worst < 1e-7


@pytest.mark.parametrize("position", [0, 3], ids=["first", "last"])
def test_gate_capacitance_fit_worst_error(position):
    share = gate_capacitance(POINT_VSG, 0, 1, 0.7, PASS[2])
    capacitance = 4.5e-12 + 3e-12 * share
    deviation = flat_deviation(numpy.column_stack([numpy.ones_like(share), share]), position, 0.2e-12)
    _, _, worst = fit.fit_gate_capacitance(POINT_VSG, capacitance + deviation, 0.7, PASS[2], THERMAL)
    assert worst == pytest.approx(100 * numpy.max(numpy.abs(deviation / (capacitance + deviation))), rel=1e-6)


def test_gate_capacitance_fit_refuses_a_falling_capacitance():
    capacitance = gate_capacitance(POINT_VSG, 4.5e-12, 3e-12, 0.7, PASS[2])
    with pytest.raises(MeasureError, match="negative"):
        fit.fit_gate_capacitance(POINT_VSG, capacitance[::-1], 0.7, PASS[2], THERMAL)


@pytest.mark.parametrize("count", [0, 1, 2])
def test_gate_capacitance_fit_refuses_too_few_points(count):
    capacitance = gate_capacitance(POINT_VSG, 4.5e-12, 3e-12, 0.7, PASS[2])
    with pytest.raises(MeasureError):
        fit.fit_gate_capacitance(POINT_VSG[:count], capacitance[:count], 0.7, PASS[2], THERMAL)


def test_gate_capacitance_fit_refuses_a_missing_value():
    capacitance = gate_capacitance(POINT_VSG, 4.5e-12, 3e-12, 0.7, PASS[2])
    capacitance[1] = numpy.nan
    with pytest.raises(MeasureError):
        fit.fit_gate_capacitance(POINT_VSG, capacitance, 0.7, PASS[2], THERMAL)


# tracking zero

def test_zero_fit_recovers_its_parameters():
    resistance = zero_resistance(ZERO_VSG, *ZERO)
    parameters, worst = fit.fit_zero(ZERO_VSG, resistance, PASS[2], THERMAL)
    assert parameters == pytest.approx(ZERO, rel=1e-6)
    assert worst < 1e-6


@pytest.mark.parametrize("position", [0, 5], ids=["first", "last"])
def test_zero_fit_worst_error(position):
    def logarithm(x):
        return numpy.log(zero_resistance(ZERO_VSG, numpy.exp(x[0]), numpy.exp(x[1]), x[2]))

    x = numpy.array([numpy.log(ZERO[0]), numpy.log(ZERO[1]), ZERO[2]])
    deviation = flat_deviation(jacobian(logarithm, x), position, 0.04)
    resistance = zero_resistance(ZERO_VSG, *ZERO) * numpy.exp(-deviation)
    parameters, worst = fit.fit_zero(ZERO_VSG, resistance, PASS[2], THERMAL)
    assert parameters == pytest.approx(ZERO, rel=1e-4)
    assert worst == pytest.approx(100 * numpy.max(numpy.abs(numpy.expm1(deviation))), rel=1e-4)


def test_zero_fit_refuses_three_points():
    with pytest.raises(MeasureError, match="at least 4"):
        fit.fit_zero(ZERO_VSG[:3], zero_resistance(ZERO_VSG[:3], *ZERO), PASS[2], THERMAL)


@pytest.mark.parametrize("value", [-1.0, 0.0, numpy.nan], ids=["negated", "zero", "missing"])
def test_zero_fit_refuses_a_garbled_resistance(value):
    resistance = zero_resistance(ZERO_VSG, *ZERO)
    resistance[2] *= value
    with pytest.raises(MeasureError):
        fit.fit_zero(ZERO_VSG, resistance, PASS[2], THERMAL)


def test_zero_fit_refuses_a_reversed_table():
    resistance = zero_resistance(ZERO_VSG, *ZERO)
    with pytest.raises(MeasureError):
        fit.fit_zero(ZERO_VSG, resistance[::-1], PASS[2], THERMAL)


# sensed drive of Mz

def test_sense_fit_recovers_offset_and_ratio():
    offset, ratio, worst = fit.fit_sense(*sense_sweep(), PASS[1], PASS[2], THERMAL)
    assert offset == pytest.approx(0.1, abs=1e-6)
    assert ratio == pytest.approx(0.8, rel=1e-6)
    assert worst < 1e-6


@pytest.mark.parametrize("position", ["first", "last"])
def test_sense_fit_worst_error(position):
    pass_vsg, current, zero_vsg = sense_sweep()
    used = (current > 50e-6) & (current < 30e-3)

    def model(x):
        return fit.sense_vsg(pass_vsg[used], x[0], numpy.exp(x[1]), PASS[1], PASS[2], THERMAL)

    columns = jacobian(model, numpy.array([0.1, numpy.log(0.8)]))
    deviation = flat_deviation(columns, 0 if position == "first" else len(columns) - 1, 2e-3)
    zero_vsg = zero_vsg.copy()
    zero_vsg[used] -= deviation
    offset, ratio, worst = fit.fit_sense(pass_vsg, current, zero_vsg, PASS[1], PASS[2], THERMAL)
    assert offset == pytest.approx(0.1, abs=1e-5)
    assert ratio == pytest.approx(0.8, rel=1e-4)
    assert worst == pytest.approx(2e-3, rel=1e-4)


def test_sense_fit_refuses_a_sweep_below_50_ua():
    pass_vsg, current, zero_vsg = sense_sweep()
    low = current < 50e-6
    with pytest.raises(MeasureError, match="fewer than 10"):
        fit.fit_sense(pass_vsg[low], current[low], zero_vsg[low], PASS[1], PASS[2], THERMAL)


def test_sense_fit_refuses_currents_of_the_ammeter_sign():
    pass_vsg, current, zero_vsg = sense_sweep()
    with pytest.raises(MeasureError, match="fewer than 10"):
        fit.fit_sense(pass_vsg, -current, zero_vsg, PASS[1], PASS[2], THERMAL)


def test_sense_fit_refuses_a_missing_value():
    pass_vsg, current, zero_vsg = sense_sweep()
    zero_vsg[numpy.argmin(numpy.abs(current - 1e-3))] = numpy.nan
    with pytest.raises(MeasureError):
        fit.fit_sense(pass_vsg, current, zero_vsg, PASS[1], PASS[2], THERMAL)


def test_sense_fit_refuses_a_reversed_sweep():
    pass_vsg, current, zero_vsg = sense_sweep()
    with pytest.raises(MeasureError):
        fit.fit_sense(pass_vsg, current, zero_vsg[::-1], PASS[1], PASS[2], THERMAL)


# amplifier pole

def amplifier(frequency, gm=785e-6, pole=12e6):
    return gm / (1 + 1j * frequency / pole)


@pytest.mark.parametrize("frequency", [1e6, 30e6])
def test_single_pole_recovers_the_pole(frequency):
    assert fit.single_pole(785e-6, amplifier(frequency), frequency) == pytest.approx(12e6, rel=1e-9)


def test_single_pole_refuses_a_leading_phase():
    with pytest.raises(MeasureError, match="no lagging phase"):
        fit.single_pole(785e-6, numpy.conj(amplifier(1e6)), 1e6)


def test_single_pole_refuses_swapped_values():
    with pytest.raises(MeasureError, match="no lagging phase"):
        fit.single_pole(amplifier(1e6), 785e-6, 1e6)


def test_single_pole_refuses_an_inverted_transconductance():
    with pytest.raises(MeasureError, match="no lagging phase"):
        fit.single_pole(-785e-6, amplifier(1e6), 1e6)


@pytest.mark.parametrize("high", [0j, complex(numpy.nan, 0)], ids=["zero", "missing"])
def test_single_pole_refuses_a_garbled_value(high):
    with pytest.raises(MeasureError):
        fit.single_pole(785e-6, high, 1e6)


# ngspice output

LOG = "amplifier.log"

CLEAN = """
Note: No compatibility mode selected!

Circuit: weitrak amplifier into the pass gate network

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
divider = 0.416667 480012
state = 3.3 0.85 0.5
amplifier_point = 2.41 1.2 7.85e-04 7.7e-04 -6.4e-05 5.0e-07 5.7e-05 5.6e-05
amplifier_point = 1.97 1.2 9.1e-04 8.9e-04 -7.0e-05 6.1e-07 5.7e-05 5.6e-05
Note: Simulation executed from .control section
"""


def test_results_are_read_by_name_in_order():
    results = bench.read_results("amplifier.sp", 0, CLEAN, "", LOG)
    assert set(results) == {"divider", "state", "amplifier_point"}
    assert results["divider"] == [[0.416667, 480012.0]]
    assert [row[0] for row in results["amplifier_point"]] == [2.41, 1.97]
    assert results["amplifier_point"][1][4] == -7.0e-05


@pytest.mark.parametrize(
    "stdout, stderr, quoted",
    [
        (CLEAN, "Error: measure  gate_light  when(WHEN) : out of interval\n", "out of interval"),
        (CLEAN + " meas dc gate_light when pass_current=1e-3 failed!\n", "", "failed!"),
        (CLEAN + "doAnalyses: TRAN:  Timestep too small; time = 2.00013e-05, timestep = 1.25e-19: "
                 "trouble with node \"vout\"\n", "", "Timestep too small"),
    ],
    ids=["error", "failed_measurement", "timestep"],
)
def test_simulator_failures_are_refused(stdout, stderr, quoted):
    with pytest.raises(MeasureError, match=quoted):
        bench.read_results("amplifier.sp", 0, stdout, stderr, LOG)


def test_nonzero_exit_is_refused():
    with pytest.raises(MeasureError, match="exited with 1"):
        bench.read_results("amplifier.sp", 1, CLEAN, "", LOG)


@pytest.mark.parametrize("line", ["divider = 0.416667 480k", "state = 3.3 0.85 $&v(vref)", "gate_low = 1,25"])
def test_garbled_result_line_is_refused(line):
    with pytest.raises(MeasureError, match="unparsed result line"):
        bench.read_results("amplifier.sp", 0, CLEAN + line + "\n", "", LOG)


def test_empty_result_line_is_refused_when_taken():
    results = bench.read_results("amplifier.sp", 0, CLEAN + "gate_low = \n", "", LOG)
    with pytest.raises(MeasureError, match="gate_low"):
        bench.take(results, "gate_low", 1, 1, "amplifier.sp")


ROWS = {"amplifier_point": [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]}


def test_take_returns_the_rows():
    assert numpy.array_equal(bench.take(ROWS, "amplifier_point", 2, 3, "amplifier.sp"), [[1, 2, 3], [4, 5, 6]])


@pytest.mark.parametrize("count, width", [(1, 3), (3, 3), (2, 2), (2, 4)])
def test_take_refuses_a_wrong_shape(count, width):
    with pytest.raises(MeasureError, match="amplifier_point"):
        bench.take(ROWS, "amplifier_point", count, width, "amplifier.sp")


def test_take_refuses_a_missing_name():
    with pytest.raises(MeasureError, match="divider"):
        bench.take(ROWS, "divider", 1, 2, "amplifier.sp")


def test_take_refuses_a_short_row():
    with pytest.raises(MeasureError):
        bench.take({"state": [[3.3, 0.85, 0.5], [3.3, 0.85]]}, "state", 2, 3, "amplifier.sp")


FAILED_MEASUREMENT = """ramp that never reaches the level it is measured at
vramp ramp 0 pwl(0 0 1u 1)
rload ramp 0 1k

.control
tran 10n 1u
meas tran crossing when v(ramp)=2
print crossing
.endc
.end
"""


def test_simulate_refuses_a_failed_measurement(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "ramp.sp").write_text(FAILED_MEASUREMENT)
    monkeypatch.setattr(bench, "DECKS", decks)
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(MeasureError, match="ramp.sp"):
        bench.simulate(run, "ramp.sp")
    assert "failed!" in (run / "ramp.log").read_text()


# model against closed forms

# lambda as fitted at the corners, where an unrounded (1 + lambda vsd) once let VOUT settle near 20 V
MODEL_PASS = (4e-4, 0.5, 1.3, 0.12, 2.0, 1.5)
MODEL = {
    "gm": 10e-3, "output_resistance": 10e3, "pull_up": 57e-6, "pull_down": 57e-6, "offset": 0.02,
    "rest_vsg": 0.66, "rail_knee": 0.025, "divider_ratio": 0.4, "divider_resistance": 500e3,
    "pass_specific_current": MODEL_PASS[0], "pass_threshold": MODEL_PASS[1], "pass_slope": MODEL_PASS[2],
    "pass_lambda": MODEL_PASS[3], "pass_lambda_charge": MODEL_PASS[4], "pass_drain_resistance": MODEL_PASS[5],
}


@pytest.fixture(scope="module")
def compiled_model(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    target = tmp_path_factory.mktemp("model") / "weitrak.osdi"
    completed = subprocess.run([openvaf, str(PROJECT / "model" / "weitrak.va"), "-o", str(target)],
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0 and target.is_file(), completed.stdout + completed.stderr
    return target


def test_model_divider_regulation_and_dropout(tmp_path, monkeypatch, compiled_model):
    bench.write_parameters(tmp_path, MODEL)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{compiled_model}'\n")
    monkeypatch.setattr(bench, "DECKS", CASES)
    deck = "model_closed_form.sp"
    results = bench.simulate(tmp_path, deck)
    off = bench.take(results, "off", 1, 1, deck)[0, 0]
    on = bench.take(results, "on", 1, 1, deck)[0, 0]
    dropout = bench.take(results, "dropout", 1, 1, deck)[0, 0]

    # EN low: 1 V through 100 kohm into the divider, and the pass leaking with its gate at VIN
    leakage = fit.pass_current(0.0, VIN - off, MODEL_PASS, THERMAL)
    assert off == pytest.approx((1 / 100e3 + leakage) / (1 / 100e3 + 1 / MODEL["divider_resistance"]), abs=2e-6)

    # EN high: the pass carries the 1 kohm load and the divider, and the amplifier's input error holds
    # the gate away from its rest level against the output resistance
    load = on / 1e3 + on / MODEL["divider_resistance"]
    vsg = brentq(lambda v: fit.pass_current(v, VIN - on, MODEL_PASS, THERMAL) - load, 0, VIN, xtol=1e-12)
    drive = (MODEL["rest_vsg"] - vsg) / MODEL["output_resistance"]
    limit = MODEL["pull_up"] if drive > 0 else MODEL["pull_down"]
    error = limit / MODEL["gm"] * numpy.arctanh(drive / limit)
    assert on == pytest.approx((0.5 + MODEL["offset"] + error) / MODEL["divider_ratio"], abs=2e-6)
    assert abs(error) > 1e-4

    # dropout: the full pull-down against the output resistance sets the gate, and the pass carries
    # 60 ohm and the divider from 1.5 V
    knee, rest, resistance = MODEL["rail_knee"], MODEL["rest_vsg"], MODEL["output_resistance"]
    gate = brentq(lambda v: MODEL["pull_down"] * -numpy.expm1(-v / knee) - (1.5 - v - rest) / resistance,
                  0, 1, xtol=1e-15)
    expected = brentq(lambda v: fit.pass_current(1.5 - gate, 1.5 - v, MODEL_PASS, THERMAL)
                      - v / 60 - v / MODEL["divider_resistance"], 0, 1.5, xtol=1e-12)
    assert dropout == pytest.approx(expected, abs=2e-6)


# model against the transistors

UP = bench.STEP_UP
DOWN = bench.STEP_DOWN
TAU = 2e-6


def step_response(time, dip, rise, unloaded=1.2, loaded=1.195):
    def bump(start, height):
        elapsed = numpy.clip(time - start, 0, None) / TAU
        return height * elapsed * numpy.exp(1 - elapsed)

    vout = numpy.where((time > UP) & (time <= DOWN), loaded, unloaded)
    vout = vout - numpy.where(time <= DOWN, bump(UP, dip), 0)
    return vout + numpy.where(time > DOWN, loaded - unloaded + bump(DOWN, rise), 0)


def line_response(time, deviation):
    """VOUT dipping by the deviation after each VIN edge, Mz's drive steady."""
    vout = numpy.full_like(time, 1.2)
    for edge in (bench.LINE_UP, bench.LINE_DOWN):
        elapsed = numpy.clip(time - edge, 0, None) / TAU
        vout = vout - deviation * elapsed * numpy.exp(1 - elapsed)
    return vout


def compare_steps(folder, monkeypatch, transistors, model, lines=(0.010, 0.004)):
    time = numpy.arange(0, bench.STEP_STOP * 1e9 + 1, 50) / 1e9
    line_time = numpy.arange(0, bench.LINE_STOP * 1e9 + 1, 50) / 1e9
    for source, shape, deviation in (("transistors", transistors, lines[0]), ("model", model, lines[1])):
        write_table(folder / f"step_{source}.dat", {"time": time, "vout": step_response(time, *shape)})
        write_table(folder / f"line_{source}.dat", {"time": line_time, "vout": line_response(line_time, deviation),
                                                    "vsg": numpy.full_like(line_time, 1.0)})
    monkeypatch.setattr(bench, "simulate", lambda folder, deck: {})
    return bench.compare(folder)


@pytest.mark.parametrize("lines, error", [((0.010, 0.004), 60.0), ((0.004, 0.010), 150.0)],
                         ids=["model_low", "model_high"])
def test_line_error_is_relative_to_the_transistors(tmp_path, monkeypatch, lines, error):
    figures = compare_steps(tmp_path, monkeypatch, (0.025, 0.012), (0.015, 0.009), lines)
    assert figures["transistors_line_deviation_mv"] == pytest.approx(1e3 * lines[0], rel=1e-3)
    assert figures["model_line_deviation_mv"] == pytest.approx(1e3 * lines[1], rel=1e-3)
    assert figures["line_deviation_error_pct"] == pytest.approx(error, rel=1e-3)


@pytest.mark.parametrize(
    "transistors, model, undershoot, overshoot",
    [((0.025, 0.012), (0.015, 0.009), 100 * 10 / 30, 25.0),
     ((0.015, 0.009), (0.025, 0.012), 100 * 10 / 20, 100 / 3)],
    ids=["model_low", "model_high"],
)
def test_step_errors_are_relative_to_the_transistors(tmp_path, monkeypatch, transistors, model, undershoot, overshoot):
    figures = compare_steps(tmp_path, monkeypatch, transistors, model)
    assert figures["transistors_undershoot_mv"] == pytest.approx(1e3 * (0.005 + transistors[0]), abs=0.01)
    assert figures["model_undershoot_mv"] == pytest.approx(1e3 * (0.005 + model[0]), abs=0.01)
    assert figures["undershoot_error_pct"] == pytest.approx(undershoot, abs=0.05)
    assert figures["overshoot_error_pct"] == pytest.approx(overshoot, abs=0.1)


def test_step_without_transistor_undershoot_is_refused(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="no undershoot"):
        compare_steps(tmp_path, monkeypatch, (0, 0.012, 1.2, 1.2), (0.025, 0.012))
