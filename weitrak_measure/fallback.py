import os

from . import MeasureError

STARTED = "Transient op started"
FINISHED = "Transient op finished successfully"


def count(log_path):
    """Operating points that ngspice reached only through its transient fallback, from the deck's log."""
    if not os.path.isfile(log_path):
        raise MeasureError(f"no simulator log at {log_path}")
    with open(log_path, errors="replace") as log:
        lines = log.read().splitlines()
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{log_path} is empty")
    started = sum(STARTED in line for line in lines)
    finished = sum(FINISHED in line for line in lines)
    if finished != started:
        raise MeasureError(f"{started} transient operating points started, {finished} finished")
    return {"fallback_ops": float(started)}
