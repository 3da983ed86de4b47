import argparse
import os
import sys

from . import MeasureError, fallback, linestep, loadstep, report, stability, startup, tracking


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m weitrak_measure")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser(
        "stability",
        help="phase margin from tian.dat; gain_margin_db only where the phase reaches -180 deg in the sweep, "
        "else a note on stderr and still exit 0",
    )
    step = commands.add_parser("loadstep", help="undershoot and overshoot from loadstep.dat")
    step.add_argument("--up", type=float, required=True, help="time of the rising load edge, s")
    step.add_argument("--down", type=float, required=True, help="time of the falling load edge, s")
    step.add_argument("--stop", type=float, required=True, help="stop time of the transient, s")
    for name, data in (("tracking", "tracking.dat and tracking_ac.dat"), ("linestep", "linestep.dat")):
        edges = commands.add_parser(name, help=f"{name} figures from {data}")
        edges.add_argument("--up", type=float, required=True, help="time of the rising edge, s")
        edges.add_argument("--down", type=float, required=True, help="time of the falling edge, s")
        edges.add_argument("--stop", type=float, required=True, help="stop time of the transient, s")
    start = commands.add_parser("startup", help="start-up figures from startup_<case>.dat")
    start.add_argument("--cases", required=True, help="comma-separated CASE=STOP pairs, STOP in s")
    commands.add_parser("fallback", help="only the count of operating points from the transient fallback")
    return parser.parse_args(arguments)


def run(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if arguments.command == "stability":
        results = stability.measure(os.path.join(folder, "tian.dat"))
        if "gain_margin_db" not in results:
            print("gain_margin_db: loop gain phase does not reach -180 deg within the sweep", file=sys.stderr)
    elif arguments.command == "loadstep":
        results = loadstep.measure(os.path.join(folder, "loadstep.dat"), arguments.up, arguments.down, arguments.stop)
    elif arguments.command == "tracking":
        results = tracking.measure(folder, arguments.up, arguments.down, arguments.stop)
    elif arguments.command == "linestep":
        results = linestep.measure(os.path.join(folder, "linestep.dat"), arguments.up, arguments.down, arguments.stop)
    elif arguments.command == "startup":
        results = startup.measure(folder, startup.parse_cases(arguments.cases))
    else:
        results = {}
    results.update(fallback.count(os.path.join(folder, "run.log")))
    return results


def main(arguments=None):
    arguments = parse_arguments(arguments)
    return report(f"weitrak_measure {arguments.command}", lambda: run(arguments))


sys.exit(main())
