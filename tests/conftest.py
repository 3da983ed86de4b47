import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run_deck(name, folder):
    """Run tests/cases/name in folder with ngspice on one thread."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / name, folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    completed = subprocess.run(
        ["timeout", "120", ngspice, "-b", name],
        cwd=folder,
        capture_output=True,
        text=True,
    )
    assert completed.returncode == 0, completed.stdout + completed.stderr


class RampResponse:
    """Response of N(s) / D(s) to an input ramping from 0 to 1 over duration, D of second order with complex poles.

    From the end of the ramp on it is level + Re[weight exp(pole t)], t counted from the start of the ramp.
    """

    def __init__(self, numerator, denominator, duration):
        poles = numpy.roots(denominator)
        self.pole = poles[poles.imag > 0][0]
        self.duration = duration
        self.level = numpy.polyval(numerator, 0) / numpy.polyval(denominator, 0)
        # step response level + Re[residue exp(pole t)], both poles' residues summed
        derivative = numpy.polyval(numpy.polyder(denominator), self.pole)
        residue = 2 * numpy.polyval(numerator, self.pole) / (self.pole * derivative)
        # the ramp averages the step response over the last duration
        self.weight = residue * (1 - numpy.exp(-self.pole * duration)) / (self.pole * duration)

    def __call__(self, time):
        return self.level + (self.weight * numpy.exp(self.pole * time)).real

    def extremes(self, count):
        """The first count times after the ramp where Re[weight pole exp(pole t)] is zero."""
        frequency = self.pole.imag
        phase = numpy.angle(self.weight * self.pole)
        first = numpy.ceil((frequency * self.duration + phase - numpy.pi / 2) / numpy.pi)
        return (numpy.pi / 2 + (first + numpy.arange(count)) * numpy.pi - phase) / frequency


def follower_loop(amplifier_gm, amplifier_resistance, amplifier_capacitance, pass_gm, output_capacitance):
    """Denominator in s of the decks' loop, an amplifier into R and C driving a follower pass onto the output."""
    amplifier_time = amplifier_resistance * amplifier_capacitance
    return numpy.polyadd(
        numpy.polymul([output_capacitance, pass_gm], [amplifier_time, 1]),
        [pass_gm * amplifier_gm * amplifier_resistance],
    )


def write_table(path, columns):
    """Write columns (name -> array, first is the scale) the way ngspice wrdata does."""
    names = []
    data = []
    for name, values in columns.items():
        values = numpy.asarray(values)
        if numpy.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + " ".join(f"{name:<15s}" for name in names)]
    for row in numpy.column_stack(data):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


# the simulator's log as a deck leaves it when Newton found every operating point
PLAIN_LOG = "Note: No compatibility mode selected!\n\nNo. of Data Rows : 1\n"


def run_measure(folder, *arguments, log=PLAIN_LOG):
    if log is not None and not (Path(folder) / "run.log").exists():
        (Path(folder) / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "weitrak_measure", *arguments],
        cwd=PROJECT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def parse_results(completed):
    assert completed.returncode == 0, completed.stderr
    results = {}
    for line in completed.stdout.splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line)
        assert match, f"unexpected output line: {line!r}"
        results[match.group(1)] = float(match.group(2))
    return results


def assert_failure(completed, text):
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert text in completed.stderr, completed.stderr


@pytest.fixture
def measure():
    def call(folder, *arguments):
        return parse_results(run_measure(folder, *arguments))

    return call
