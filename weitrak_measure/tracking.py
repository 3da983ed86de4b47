import math

import numpy

from . import MeasureError
from .loadstep import check_stop
from .table import crossing_times, read_table, window_mean

SETTLE_WINDOW = 5e-6
DELAYS = (5e-6, 50e-6)

# a load step moves Mz's source-gate voltage by about 0.4 V; a few mV means no step reached it
MINIMUM_CHANGE = 0.02


def check_edges(up, down, stop):
    if not 0 < up < down < stop:
        raise MeasureError(f"edges must run 0 < up ({up:.6g} s) < down ({down:.6g} s) < stop ({stop:.6g} s)")


def fractions(path, up, down, stop):
    """Mz's source-gate change at each delay after each load edge, as a fraction of its settled change.

    The level before an edge is the mean over the window just before it, and the settled level
    after it is the mean over the window just before the next edge (or the stop time).
    """
    check_edges(up, down, stop)
    table = read_table(path, ("time", "vsg", "vout"))
    time = table["time"]
    vsg = table["vsg"]
    vout = table["vout"]
    check_stop(path, time, stop)
    if time[0] > 0:
        raise MeasureError(f"{path}: data starts at {time[0]:.6g} s, not at the operating point")

    held = time < up
    results = {"op_drift_mv": 1e3 * numpy.abs(vout[held] - vout[0]).max()}
    worst = math.inf
    for name, edge, settled_at in (("up", up, down), ("down", down, stop)):
        before = window_mean(time, vsg, edge - SETTLE_WINDOW, edge, f"{path} before the {name} edge")
        after = window_mean(time, vsg, settled_at - SETTLE_WINDOW, settled_at, f"{path} after the {name} edge")
        change = after - before
        if abs(change) < MINIMUM_CHANGE:
            raise MeasureError(
                f"{path}: source-gate voltage moves {1e3 * change:.3g} mV across the {name} edge, "
                f"under {1e3 * MINIMUM_CHANGE:.3g} mV, so no load step reached Mz"
            )
        for delay in DELAYS:
            if edge + delay > settled_at - SETTLE_WINDOW:
                raise MeasureError(f"{path}: the {name} edge holds too short for the {1e6 * delay:g} us point")
            fraction = (numpy.interp(edge + delay, time, vsg) - before) / change
            results[f"track_{name}_{1e6 * delay:g}us"] = fraction
            worst = min(worst, fraction)
    results["track_worst"] = worst
    return results


def time_constant(path):
    """Time constant of the slow path from the -3 dB corner of v(zero_gate) / v(chain_gate)."""
    table = read_table(path, ("frequency", "follow"))
    frequency = table["frequency"].real
    follow = numpy.abs(table["follow"])
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency column starts at {frequency[0]:.6g} Hz")
    low = follow[0]
    if not 0.9 < low < 1.1:
        raise MeasureError(f"{path}: zero_gate follows chain_gate by {low:.4g} at {frequency[0]:.4g} Hz, not 1")
    corners = crossing_times(numpy.log10(frequency), follow / low, 1 / math.sqrt(2), -1)
    if not corners:
        raise MeasureError(f"{path}: the response never falls 3 dB within the sweep")
    return {"tau_us": 1e6 / (2 * math.pi * 10 ** corners[0])}


def measure(folder, up, down, stop):
    results = fractions(f"{folder}/tracking.dat", up, down, stop)
    results.update(time_constant(f"{folder}/tracking_ac.dat"))
    return results
