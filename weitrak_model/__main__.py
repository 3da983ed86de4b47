import argparse
import sys

from weitrak_measure import report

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
    return report(f"weitrak_model {arguments.command}", bench.run)


sys.exit(main())
