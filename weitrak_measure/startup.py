import os

import numpy

from . import MeasureError
from .loadstep import check_stop
from .table import crossing_times, read_table, window_mean

CASES = ("main", "light_esr_low", "light_esr_high", "late_vref", "vin_ramp")
INRUSH_CASES = ("main", "light_esr_low", "light_esr_high")
ENABLE_THRESHOLD = 0.75
BAND_LOW = 1.176
BAND_HIGH = 1.224
FINAL_WINDOW = 10e-6


def final_level(table, label):
    time = table["time"]
    return window_mean(time, table["vout"], time[-1] - FINAL_WINDOW, time[-1], label)


def settling_time(table, label):
    """Time from the first rising EN crossing of 0.75 V until vout enters the band for good."""
    time = table["time"]
    vout = table["vout"]
    enable_crossings = crossing_times(time, table["en"], ENABLE_THRESHOLD, +1)
    if not enable_crossings:
        raise MeasureError(f"{label}: en never rises through {ENABLE_THRESHOLD} V")
    enable_time = enable_crossings[0]

    outside = numpy.nonzero((vout < BAND_LOW) | (vout > BAND_HIGH))[0]
    if outside.size == 0:
        raise MeasureError(f"{label}: vout is inside {BAND_LOW}..{BAND_HIGH} V from the first sample; no start-up seen")
    last = outside[-1]
    if last == len(vout) - 1:
        raise MeasureError(
            f"{label}: vout never settles; last sample {vout[-1]:.4f} V is outside {BAND_LOW}..{BAND_HIGH} V"
        )
    edge = BAND_LOW if vout[last] < BAND_LOW else BAND_HIGH
    fraction = (edge - vout[last]) / (vout[last + 1] - vout[last])
    settled_time = time[last] + fraction * (time[last + 1] - time[last])
    if settled_time <= enable_time:
        raise MeasureError(f"{label}: vout settles at {settled_time:.6g} s, before en rises at {enable_time:.6g} s")
    return settled_time - enable_time


def parse_cases(text):
    """CASE=STOP pairs, comma-separated, into a dict from case to its stop time in s."""
    cases = {}
    for item in text.split(","):
        if not item.strip():
            continue
        name, separator, stop = item.partition("=")
        name = name.strip()
        if not separator:
            raise MeasureError(f"start-up case {name} has no stop time (write {name}=STOP)")
        try:
            cases[name] = float(stop)
        except ValueError:
            raise MeasureError(f"start-up case {name}: stop time {stop!r} is not a number") from None
        if not cases[name] > 0:
            raise MeasureError(f"start-up case {name}: stop time {stop} is not positive")
    return cases


def measure(folder, cases):
    if not cases:
        raise MeasureError("no start-up cases given")
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        raise MeasureError(f"unknown start-up cases {', '.join(unknown)}; known: {', '.join(CASES)}")
    tables = {}
    for case, stop in cases.items():
        path = os.path.join(folder, f"startup_{case}.dat")
        tables[case] = read_table(path, ("time", "vout", "iin", "en"))
        check_stop(path, tables[case]["time"], stop)

    results = {}
    if "main" in tables:
        label = os.path.join(folder, "startup_main.dat")
        results["vout_final_v"] = final_level(tables["main"], label)
        results["settle_us"] = 1e6 * settling_time(tables["main"], label)
    inrush = [case for case in INRUSH_CASES if case in tables]
    if inrush:
        results["iin_peak_ma"] = 1e3 * max(tables[case]["iin"].max() for case in inrush)
    results["vout_peak_v"] = max(table["vout"].max() for table in tables.values())
    if "late_vref" in tables:
        results["late_vref_iin_peak_ma"] = 1e3 * tables["late_vref"]["iin"].max()
        results["late_vref_vout_peak_v"] = tables["late_vref"]["vout"].max()
    if "vin_ramp" in tables:
        results["vin_ramp_vout_peak_v"] = tables["vin_ramp"]["vout"].max()
        results["vin_ramp_vout_final_v"] = final_level(
            tables["vin_ramp"], os.path.join(folder, "startup_vin_ramp.dat")
        )
    return results
