import math
import sys


class MeasureError(Exception):
    pass


def report(program, produce):
    """Print the figures that produce() returns as 'name = value', or its error on stderr; the exit code."""
    try:
        results = produce()
        for name, value in results.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
