import numpy

from . import MeasureError
from .table import read_table, window_mean

SETTLE_WINDOW = 5e-6

# ngspice ends a transient on its stop time to within rounding
STOP_TOLERANCE = 1e-9


def check_stop(path, time, stop):
    if time[-1] < stop - STOP_TOLERANCE:
        raise MeasureError(f"{path}: data ends at {time[-1]:.6g} s, short of the stop time {stop:.6g} s")


def measure(path, up, down, stop):
    if not up < down:
        raise MeasureError(f"up step at {up:.6g} s must come before the down step at {down:.6g} s")
    if not down < stop:
        raise MeasureError(f"down step at {down:.6g} s must come before the stop time {stop:.6g} s")
    table = read_table(path, ("time", "vout"))
    time = table["time"]
    vout = table["vout"]
    check_stop(path, time, stop)
    if time[0] > 0:
        raise MeasureError(f"{path}: data starts at {time[0]:.6g} s, not at the operating point")

    before_up = window_mean(time, vout, up - SETTLE_WINDOW, up, f"{path} before the up step")
    before_down = window_mean(time, vout, down - SETTLE_WINDOW, down, f"{path} before the down step")
    loaded = (time >= up) & (time < down)
    released = time >= down
    if numpy.count_nonzero(released) < 2:
        raise MeasureError(f"{path}: fewer than 2 samples after the down step")

    # the transient starts from the operating point, which must hold until the first edge
    held = time < up
    operating_point = vout[0]
    return {
        "vout_op_v": operating_point,
        "op_drift_mv": 1e3 * numpy.abs(vout[held] - operating_point).max(),
        "undershoot_mv": 1e3 * (before_up - vout[loaded].min()),
        "overshoot_mv": 1e3 * (vout[released].max() - before_down),
    }
