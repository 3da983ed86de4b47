import numpy
from scipy.optimize import least_squares

from weitrak_measure import MeasureError

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ROUNDING = 0.01

# worst errors beyond which a fit does not describe its data, and the model bench stops
PASS_CURRENT_LIMIT_PCT = 25
PASS_GM_LIMIT_PCT = 25
PASS_GDS_LIMIT_PCT = 60
CAPACITANCE_LIMIT_PCT = 20
ZERO_LIMIT_PCT = 20
SENSE_LIMIT_V = 0.03


def refuse_beyond(name, worst, limit, unit):
    if not worst <= limit:
        raise MeasureError(f"{name} fit is {worst:.4g} {unit} off its data at worst, beyond {limit:g} {unit}")


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


def checked(values, name, positive=False):
    """The values as a float array, refused if one is missing, or not above zero where all must be."""
    values = numpy.asarray(values, dtype=float)
    wrong = ~numpy.isfinite(values)
    if positive:
        wrong |= ~(values > 0)
    if wrong.any():
        raise MeasureError(f"{name}: {values[wrong][0]:.4g} among {values.size} values cannot be fitted")
    return values


def softplus(x):
    return numpy.logaddexp(0.0, x)


def channel_current(vsg, vsd, specific_current, threshold, slope_factor, lambda_, lambda_charge, thermal,
                    drain_factor=None):
    """EKV current of the pass channel, source on VIN, as in the model.

    The output conductance falls from its weak-inversion value as the channel charge passes lambda_charge.
    drain_factor, the drain's weight in the reverse charge (the slope factor where not given), sets how
    soft the knee into saturation is.
    """
    slope = 2 * slope_factor * thermal
    drain_factor = slope_factor if drain_factor is None else drain_factor
    forward = softplus((vsg - threshold) / slope)
    reverse = softplus((vsg - threshold - drain_factor * vsd) / slope)
    modulation = 1 + lambda_ * smooth_magnitude(vsd) / (1 + forward / lambda_charge)
    return specific_current * (forward**2 - reverse**2) * modulation


def smooth_magnitude(value):
    """|value| rounded over 10 mV, so that the channel stays passive with either terminal as its source."""
    return numpy.sqrt(numpy.square(value) + ROUNDING**2) - ROUNDING


def pass_current(vsg, vsd, parameters, thermal):
    """Current through the channel and the drain resistance in series, solved by bisection."""
    specific_current, threshold, slope_factor, lambda_, lambda_charge, drain_resistance, *rest = parameters
    vsg = numpy.asarray(vsg, dtype=float)
    vsd = numpy.asarray(vsd, dtype=float)
    low = numpy.zeros(numpy.broadcast(vsg, vsd).shape)
    channel = (specific_current, threshold, slope_factor, lambda_, lambda_charge, thermal, *rest)
    high = channel_current(vsg, vsd, *channel) + 0 * low
    for _ in range(60):
        middle = 0.5 * (low + high)
        excess = middle - channel_current(vsg, vsd - middle * drain_resistance, *channel)
        high = numpy.where(excess > 0, middle, high)
        low = numpy.where(excess > 0, low, middle)
    return 0.5 * (low + high)


def fit_pass(gate_sweep, drain_sweep, points, vsd_nominal, vsg_full, thermal, lines=()):
    """Fit the pass channel to a gate sweep at the regulated output and a headroom sweep at full drive.

    gate_sweep: (vsg, current) at vsd_nominal; drain_sweep: (vsd, current) at vsg_full;
    points: (vsg, gm, gds) at vsd_nominal, whose output conductance sets lambda;
    lines: (vsd, vsg, current) sweeps of VIN under a held source-gate voltage, as a line step moves the pass.
    Returns (specific_current, threshold, slope_factor, lambda, lambda_charge, drain_resistance, drain_factor)
    and the worst relative
    errors in percent of the swept currents, of gm and of gds.
    """
    vsg, gate_current = gate_sweep
    used = (gate_current > 5e-6) & (gate_current < 50e-3)
    vsg, gate_current = vsg[used], gate_current[used]
    vsd, drain_current = drain_sweep
    used = (vsd > 0.02) & (drain_current > 1e-3)
    vsd, drain_current = vsd[used], drain_current[used]
    if vsg.size < 10 or vsd.size < 5:
        raise MeasureError(f"pass fit: {vsg.size} gate and {vsd.size} headroom points in range, too few")
    line_vsd, line_vsg, line_current = (numpy.array([]),) * 3
    for line in lines:
        columns = [numpy.asarray(column, dtype=float) for column in line]
        checked(columns[2], "pass fit, line sweep current", positive=True)
        if columns[0].size < 10:
            raise MeasureError(f"pass fit: {columns[0].size} points in a line sweep, too few")
        line_vsd, line_vsg, line_current = (numpy.concatenate([old, new]) for old, new in
                                            zip((line_vsd, line_vsg, line_current), columns))

    def unpack(x):
        return (numpy.exp(x[0]), x[1], x[2], x[3], numpy.exp(x[4]), numpy.exp(x[5]), x[6])

    point_vsg, point_gm, point_gds = (numpy.asarray(column, dtype=float) for column in points)
    if point_vsg.size == 0:
        raise MeasureError("pass fit: no gm and gds points")
    checked(point_vsg, "pass fit, points")
    checked(point_gm, "pass fit, gm", positive=True)
    checked(point_gds, "pass fit, gds", positive=True)
    step = 1e-4

    def residual(x):
        parameters = unpack(x)
        gate_model = pass_current(vsg, vsd_nominal, parameters, thermal)
        drain_model = pass_current(vsg_full, vsd, parameters, thermal)
        line_model = pass_current(line_vsg, line_vsd, parameters, thermal)
        gm_model = (pass_current(point_vsg + step, vsd_nominal, parameters, thermal)
                    - pass_current(point_vsg - step, vsd_nominal, parameters, thermal)) / (2 * step)
        gds_model = (pass_current(point_vsg, vsd_nominal + step, parameters, thermal)
                     - pass_current(point_vsg, vsd_nominal - step, parameters, thermal)) / (2 * step)
        return numpy.concatenate([numpy.log(gate_model / gate_current), numpy.log(drain_model / drain_current),
                                  numpy.log(line_model / line_current),
                                  numpy.log(gm_model / point_gm), numpy.log(gds_model / point_gds)])

    start = numpy.array([numpy.log(1e-3), 0.6, 1.4, 0.05, 0.0, numpy.log(1.0), 1.4])
    bounds = ([numpy.log(1e-7), -0.5, 1.0, 0.0, numpy.log(1e-2), numpy.log(1e-3), 0.3],
              [numpy.log(1.0), 1.5, 3.0, 2.0, numpy.log(1e3), numpy.log(1e3), 3.0])
    solution = least_squares(residual, start, bounds=bounds, x_scale="jac")
    if not solution.success:
        raise MeasureError(f"pass fit did not converge: {solution.message}")
    error = 100 * numpy.abs(numpy.expm1(solution.fun))
    sweeps = vsg.size + vsd.size + line_vsd.size
    count = point_vsg.size
    worst = (error[:sweeps].max(), error[sweeps:sweeps + count].max(), error[sweeps + count:].max())
    refuse_beyond("pass current", worst[0], PASS_CURRENT_LIMIT_PCT, "%")
    refuse_beyond("pass gm", worst[1], PASS_GM_LIMIT_PCT, "%")
    refuse_beyond("pass gds", worst[2], PASS_GDS_LIMIT_PCT, "%")
    return unpack(solution.x), worst


def fit_gate_capacitance(vsg, capacitance, threshold, slope_factor, thermal):
    """Overlap and channel parts of C(vsg) = overlap + channel * logistic((vsg - threshold) / slope)."""
    vsg = checked(vsg, "gate capacitance fit, vsg")
    capacitance = checked(capacitance, "gate capacitance fit", positive=True)
    if vsg.size < 3:
        raise MeasureError(f"gate capacitance fit: {vsg.size} points, at least 3 needed")
    slope = 2 * slope_factor * thermal
    share = 1 / (1 + numpy.exp(-(vsg - threshold) / slope))
    matrix = numpy.column_stack([numpy.ones_like(share), share])
    (overlap, channel), *_ = numpy.linalg.lstsq(matrix, capacitance, rcond=None)
    if overlap < 0 or channel < 0:
        raise MeasureError(f"gate capacitance fit gave a negative part ({overlap:.3g} F, {channel:.3g} F)")
    worst = 100 * numpy.max(numpy.abs(matrix @ [overlap, channel] / capacitance - 1))
    refuse_beyond("gate capacitance", worst, CAPACITANCE_LIMIT_PCT, "%")
    return overlap, channel, worst


def zero_conductance(vsg, specific_current, threshold, slope_factor, thermal):
    """Conductance of Mz at zero drain-source voltage, from the same EKV form as the pass channel."""
    slope = 2 * slope_factor * thermal
    x = (numpy.asarray(vsg) - threshold) / slope
    return 2 * specific_current * slope_factor / slope * softplus(x) / (1 + numpy.exp(-x))


def fit_zero(vsg, resistance, slope_factor, thermal):
    """Rz = Rf in parallel with Mz in triode, Mz an EKV channel with its own specific current and threshold."""
    vsg = checked(vsg, "zero fit, vsg")
    resistance = checked(resistance, "zero fit, Rz", positive=True)
    if vsg.size < 4:
        raise MeasureError(f"zero fit: {vsg.size} load points, at least 4 needed")

    def residual(x):
        fixed, specific_current, threshold = numpy.exp(x[0]), numpy.exp(x[1]), x[2]
        model = 1 / (1 / fixed + zero_conductance(vsg, specific_current, threshold, slope_factor, thermal))
        return numpy.log(model / resistance)

    start = numpy.array([numpy.log(resistance.max() * 1.2), numpy.log(1e-6), 0.7])
    solution = least_squares(residual, start, x_scale="jac")
    if not solution.success:
        raise MeasureError(f"zero fit did not converge: {solution.message}")
    fixed, specific_current, threshold = numpy.exp(solution.x[0]), numpy.exp(solution.x[1]), solution.x[2]
    worst = 100 * numpy.max(numpy.abs(numpy.expm1(solution.fun)))
    refuse_beyond("zero", worst, ZERO_LIMIT_PCT, "%")
    return (fixed, specific_current, threshold), worst


def sense_vsg(pass_vsg, offset, ratio, pass_threshold, slope_factor, thermal):
    """Mz's static drive from the chain: a diode fed by a scaled copy of the pass current, in EKV form."""
    slope = 2 * slope_factor * thermal
    forward = softplus((numpy.asarray(pass_vsg) - pass_threshold) / slope)
    return offset + slope * numpy.log(numpy.expm1(ratio * forward))


def fit_sense(pass_vsg, current, zero_vsg, pass_threshold, slope_factor, thermal):
    """Offset and current ratio of the chain, from the static sweep between 50 uA and 30 mA."""
    pass_vsg = numpy.asarray(pass_vsg, dtype=float)
    current = numpy.asarray(current, dtype=float)
    used = (current > 50e-6) & (current < 30e-3)
    if numpy.count_nonzero(used) < 10:
        raise MeasureError("sense fit: fewer than 10 points between 50 uA and 30 mA")
    pass_vsg = checked(pass_vsg[used], "sense fit, pass vsg")
    zero_vsg = checked(numpy.asarray(zero_vsg)[used], "sense fit, Mz vsg")

    def residual(x):
        return sense_vsg(pass_vsg, x[0], numpy.exp(x[1]), pass_threshold, slope_factor, thermal) - zero_vsg

    solution = least_squares(residual, numpy.array([0.3, 0.0]), x_scale="jac")
    if not solution.success:
        raise MeasureError(f"sense fit did not converge: {solution.message}")
    worst = numpy.max(numpy.abs(solution.fun))
    refuse_beyond("sense", worst, SENSE_LIMIT_V, "V")
    return solution.x[0], numpy.exp(solution.x[1]), worst


def single_pole(low, high, frequency):
    """Pole of g(f) = low / (1 + j f / pole) from its value at low frequency and at `frequency`."""
    if not (numpy.isfinite(high) and high != 0):
        raise MeasureError(f"amplifier output at {frequency:.3g} Hz is {high:.4g}")
    ratio = low / high
    if not ratio.imag > 0:
        raise MeasureError(f"amplifier shows no lagging phase at {frequency:.3g} Hz (ratio {ratio:.4g})")
    return frequency / ratio.imag
