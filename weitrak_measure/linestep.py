import numpy

from . import MeasureError
from .loadstep import check_stop
from .table import read_table, window_mean
from .tracking import check_edges

SETTLE_WINDOW = 5e-6
ZERO_DELAY = 5e-6


def measure(path, up, down, stop):
    """Output deviation and Mz's source-gate error through a supply step up and back.

    Each edge is judged against the level settled just before the next edge (or the stop time):
    the output over the whole interval, Mz's source-gate voltage from ZERO_DELAY after the edge.
    """
    check_edges(up, down, stop)
    table = read_table(path, ("time", "vout", "vsg"))
    time = table["time"]
    vout = table["vout"]
    vsg = table["vsg"]
    check_stop(path, time, stop)
    if time[0] > 0:
        raise MeasureError(f"{path}: data starts at {time[0]:.6g} s, not at the operating point")

    deviation = 0.0
    zero_error = 0.0
    for name, edge, settled_at in (("up", up, down), ("down", down, stop)):
        if edge + ZERO_DELAY > settled_at - SETTLE_WINDOW:
            raise MeasureError(f"{path}: the {name} edge holds too short")
        label = f"{path} after the {name} edge"
        vout_settled = window_mean(time, vout, settled_at - SETTLE_WINDOW, settled_at, label)
        vsg_settled = window_mean(time, vsg, settled_at - SETTLE_WINDOW, settled_at, label)
        interval = (time >= edge) & (time <= settled_at)
        late = (time >= edge + ZERO_DELAY) & (time <= settled_at)
        if numpy.count_nonzero(late) < 2:
            raise MeasureError(f"{path}: fewer than 2 samples after the {name} edge")
        deviation = max(deviation, numpy.abs(vout[interval] - vout_settled).max())
        # read the error at edge + ZERO_DELAY itself, since the next sample can lie a whole step later
        # and a decaying error is largest there
        opening = numpy.interp(edge + ZERO_DELAY, time, vsg)
        zero_error = max(zero_error, abs(opening - vsg_settled), numpy.abs(vsg[late] - vsg_settled).max())

    held = time < up
    return {
        "op_drift_mv": 1e3 * numpy.abs(vout[held] - vout[0]).max(),
        "deviation_mv": 1e3 * deviation,
        "zero_error_v": zero_error,
    }
