import argparse
import math
import sys

from weitrak_measure import MeasureError

from . import bench, trains


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m weitrak_model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="characterise the blocks, fit the model and compare a load step "
                                      "(the command bench model, run by signoff)")
    trains.add_parser(commands)
    arguments = parser.parse_args(arguments)
    if arguments.command == "trains":
        return trains.run(arguments)
    try:
        figures = bench.run()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"weitrak_model {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main())
