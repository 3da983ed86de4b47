import sys

from . import LayoutError, check_cell


def main(paths):
    if not paths:
        print("usage: python3 -m weitrak_rules CELL.gds ...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            cell, results = check_cell(path)
        except LayoutError as error:
            print(f"error: {error}")
            return 2
        for result in results:
            if result.passed:
                continue
            failed = True
            if result.rule == "LU.b":
                print(f"{cell}: LU.b violated in {result.violations} places, "
                      f"farthest N+ {result.worst_um:.2f} um from a substrate tie (at most {result.limit_um:g})")
            else:
                print(f"{cell}: {result.rule} violated in {result.violations} places, "
                      f"closest space {result.worst_um:.3f} um (at least {result.limit_um:g})")
            for left, bottom, value in result.places[:5]:
                print(f"    at ({left:.2f}, {bottom:.2f}) um: {value:.3f} um")
        if not any(not result.passed for result in results):
            print(f"{cell}: LU.b and wide-metal spacing clean ({len(results)} rules)")
    return 1 if failed else 0


sys.exit(main(sys.argv[1:]))
