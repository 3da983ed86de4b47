import argparse
import csv
import json
import math
import os
import re
import shlex
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

ROOT = Path(__file__).resolve().parent.parent

# run from any folder: the measurement package lives at the project root, beside doc/
sys.path.insert(0, str(ROOT))
from weitrak_measure import MeasureError, stability  # noqa: E402
from weitrak_measure.table import read_table  # noqa: E402

LIMITS = ROOT / "signoff" / "weitrak.limits.toml"
CONFIG = ROOT / "signoff" / "weitrak.toml"
GENERATOR = "doc/plot_datasheet.py"
FIGURES = ("table", "loadstep", "linestep", "startup", "loop_gain", "psrr", "zero_load", "model_step", "model_table")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
LOAD_COLOURS = ("tab:green", "tab:blue", "tab:red")
ZERO_LOAD_HEADER = ["load_a", "rz_ohm", "zero_vsg_v"]
# the model bench's rows: one compares the model with the whole regulator, two read its pass deck
ROW_SOURCES = {
    "model_agreement": "model against the transistors, extracted amplifier and zero, other cells schematic",
    "pass_headroom": "schematic of weitrak_pass",
    "pass_gate_capacitance": "schematic of weitrak_pass",
}


class InputError(Exception):
    pass


class Project:
    def __init__(self):
        limits = tomllib.loads(LIMITS.read_text())
        config = tomllib.loads(CONFIG.read_text())
        self.corners = {corner["name"]: corner for corner in limits["corner"]}
        self.locked_rows = [row["name"] for row in limits["spec"]]
        self.rows = {row["name"]: row for row in limits["spec"] + config["spec"]}
        self.benches = {bench["name"]: bench for bench in config["bench"]}
        self.cells = set(config["library"]["cells"])

    def edges(self, bench):
        # the measure's own --up and --down, so the shading follows the bench
        arguments = shlex.split(self.benches[bench].get("post", ""))
        try:
            return tuple(float(arguments[arguments.index(flag) + 1]) for flag in ("--up", "--down"))
        except (ValueError, IndexError):
            raise InputError(f"bench {bench}: no --up and --down in its post command") from None


def load(path, names):
    try:
        return read_table(path, names)
    except MeasureError as error:
        raise InputError(str(error)) from None


def run_folder(spec, bench, name):
    folder = spec / bench / name
    if not folder.is_dir():
        raise InputError(f"{folder}: run folder not found")
    return folder


def figure(title, footer, rows=1):
    canvas, axes = pyplot.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
    canvas.suptitle(title, fontsize=10)
    canvas.text(0.01, 0.01, footer, fontsize=6.5, color="0.35")
    return canvas, [row[0] for row in axes]


def save(canvas, path):
    for axes in canvas.axes:
        axes.grid(True, color="0.88", linewidth=0.6)
        axes.tick_params(labelsize=8)
        if axes.get_legend_handles_labels()[0]:
            axes.legend(fontsize=7, frameon=False)
    canvas.tight_layout(rect=(0, 0.04, 1, 1))
    canvas.savefig(path, dpi=100)
    pyplot.close(canvas)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def corner_label(project, corner, with_supply=False):
    settings = project.corners[corner]
    text = f"{corner} ({settings['process']}, {settings['temp']} C"
    return text + (f", {settings['vdd']} V)" if with_supply else ")")


# transient plots

def draw_step(project, spec, footer, output, bench, data, folder, title, level):
    tables = {corner: load(run_folder(spec, bench, folder.format(corner=corner)) / data, ("time", "vout"))
              for corner in project.corners}
    up, down = project.edges(bench)
    canvas, (axes,) = figure(title, footer)
    axes.axvspan(1e6 * up, 1e6 * down, color="0.93", label=level)
    for corner, table in tables.items():
        axes.plot(1e6 * table["time"], table["vout"], color=COLOURS.get(corner), linewidth=1,
                  label=corner_label(project, corner))
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("VOUT (V)", fontsize=8)
    save(canvas, output)


def draw_loadstep(project, spec, footer, output):
    draw_step(project, spec, footer, output, "loadstep", "loadstep.dat", "{corner}_esr_0.1_vdd_1.5",
              "Load step 1 to 20 mA and back, VIN 1.5 V, ESR 0.1 ohm", "20 mA")


def draw_linestep(project, spec, footer, output):
    draw_step(project, spec, footer, output, "linestep", "linestep.dat", "{corner}_esr_1.0_iload_0.02",
              "Line step VIN 1.5 to 3.6 V and back, 20 mA, ESR 1 ohm", "VIN 3.6 V")


def draw_startup(project, spec, footer, output):
    tables = {corner: load(run_folder(spec, "startup", corner) / "startup_main.dat", ("time", "vout", "iin", "en"))
              for corner in project.corners}
    canvas, (voltage, current) = figure("Start-up from EN, 20 mA, ESR 0.1 ohm, each corner at its own VIN",
                                        footer, rows=2)
    for corner, table in tables.items():
        time = 1e6 * table["time"]
        label = corner_label(project, corner, with_supply=True)
        voltage.plot(time, table["vout"], color=COLOURS.get(corner), linewidth=1, label=label)
        current.plot(time, 1e3 * table["iin"], color=COLOURS.get(corner), linewidth=1)
    first = next(iter(tables.values()))
    voltage.plot(1e6 * first["time"], first["en"], color="0.5", linewidth=0.8, linestyle="--", label="EN")
    voltage.set_ylabel("VOUT, EN (V)", fontsize=8)
    current.set_ylabel("VIN current (mA)", fontsize=8)
    current.set_xlabel("time (us)", fontsize=8)
    save(canvas, output)


# small-signal plots

def draw_loop_gain(project, spec, footer, output):
    loads = (1e-4, 1e-3, 2e-2)
    curves = []
    for load_current in loads:
        path = run_folder(spec, "stability", f"typical_esr_0.1_iload_{load_current:g}") / "tian.dat"
        table = load(path, ("frequency",) + stability.VECTORS)
        try:
            margins = stability.measure(path)
        except MeasureError as error:
            raise InputError(str(error)) from None
        curves.append((load_current, table["frequency"], stability.loop_gain(table), margins))

    canvas, (magnitude, phase) = figure("Loop gain, typical, ESR 0.1 ohm", footer, rows=2)
    for colour, (load_current, frequency, gain, margins) in zip(LOAD_COLOURS, curves):
        label = (f"{1e3 * load_current:g} mA, margin {margins['pm_deg']:.1f} deg "
                 f"at {margins['crossover_hz'] / 1e3:.0f} kHz")
        magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(gain)), color=colour, linewidth=1, label=label)
        phase.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(gain))), color=colour, linewidth=1)
    magnitude.axhline(0, color="0.4", linewidth=0.6)
    phase.axhline(-180, color="0.4", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase of T (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    save(canvas, output)


def draw_psrr(project, sweep, footer, output):
    tables = {corner: load(run_folder(sweep, "psrr", f"{corner}_iload_0.01") / "psrr.dat", ("frequency", "rejection"))
              for corner in project.corners}
    limit = project.rows["psrr_10k"]["min"]
    canvas, (axes,) = figure("Supply rejection, 10 mA, ESR 0.1 ohm", footer)
    for corner, table in tables.items():
        axes.semilogx(table["frequency"], table["rejection"], color=COLOURS.get(corner), linewidth=1,
                      label=corner_label(project, corner, with_supply=True))
    axes.plot([10e3], [limit], marker="x", color="black", linestyle="none", label=f"{limit:g} dB at 10 kHz")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("PSRR (dB)", fontsize=8)
    save(canvas, output)


def read_zero_load(path):
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or [name.strip() for name in lines[0]] != ZERO_LOAD_HEADER:
        raise InputError(f"{path}: header must be {','.join(ZERO_LOAD_HEADER)}")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        try:
            values = [float(field) for field in line]
        except ValueError:
            raise InputError(f"{path}:{number}: unparsed line {','.join(line)}") from None
        if len(values) != len(ZERO_LOAD_HEADER) or not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: three finite numbers expected")
        if values[0] <= 0 or values[1] <= 0:
            raise InputError(f"{path}:{number}: load and Rz must be positive")
        points.append(values)
    if len(points) < 2:
        raise InputError(f"{path}: {len(points)} load points, at least 2 needed")
    return numpy.array(sorted(points))


def draw_zero_load(project, spec, footer, output):
    tables = {corner: read_zero_load(run_folder(spec, "model", corner) / "zero_load.csv") for corner in project.corners}
    canvas, (axes,) = figure("Tracking-zero resistance Rz against load", footer)
    for corner, points in tables.items():
        axes.loglog(1e3 * points[:, 0], points[:, 1], color=COLOURS.get(corner), linewidth=1, marker=".",
                    label=corner_label(project, corner, with_supply=True))
    axes.set_xlabel("load current (mA)", fontsize=8)
    axes.set_ylabel("Rz (ohm)", fontsize=8)
    save(canvas, output)


def draw_model_step(project, spec, footer, output):
    canvas, (axes,) = figure("Load step 1 to 20 mA and back, ESR 0.1 ohm: transistors and model", footer)
    for corner in project.corners:
        folder = run_folder(spec, "model", corner)
        for source, style in (("transistors", "-"), ("model", "--")):
            table = load(folder / f"step_{source}.dat", ("time", "vout"))
            axes.plot(1e6 * table["time"], table["vout"], color=COLOURS.get(corner), linewidth=1, linestyle=style,
                      label=f"{corner_label(project, corner, with_supply=True)}, {source}")
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("VOUT (V)", fontsize=8)
    save(canvas, output)


# fitted model figures, as the model bench printed them at each corner
MODEL_FIGURES = (
    ("gm_us", "Amplifier transconductance into the held gate", "uS"),
    ("output_resistance_mohm", "Amplifier output resistance", "Mohm"),
    ("amplifier_pole_mhz", "Amplifier transconductance pole", "MHz"),
    ("pull_up_ua", "Largest current pulling the gate up", "uA"),
    ("pull_down_ua", "Largest current pulling the gate down", "uA"),
    ("pass_threshold_v", "Pass threshold (EKV fit)", "V"),
    ("pass_slope_factor", "Pass slope factor (EKV fit)", ""),
    ("pass_specific_current_ma", "Pass specific current (EKV fit)", "mA"),
    ("pass_drain_factor", "Pass drain factor of the reverse charge (EKV fit)", ""),
    ("pass_gm_light_ms", "Pass transconductance at 0.1 mA", "mS"),
    ("pass_gm_heavy_ms", "Pass transconductance at 20 mA", "mS"),
    ("pass_gate_capacitance_pf", "Pass gate capacitance, largest over the load", "pF"),
    ("pass_headroom_mv", "Pass source-drain voltage for 33 mA, gate at ground", "mV"),
    ("zero_capacitance_pf", "Cc of the tracking zero", "pF"),
    ("zero_fixed_kohm", "Fixed part of Rz (fit)", "kohm"),
    ("rz_light_kohm", "Rz at 0.1 mA", "kohm"),
    ("rz_middle_kohm", "Rz at 1 mA", "kohm"),
    ("rz_heavy_kohm", "Rz at 20 mA", "kohm"),
    ("sense_resistance_mohm", "Rb, the slow path's resistance", "Mohm"),
    ("sense_coupling_pf", "Cf, the fast path's capacitance", "pF"),
    ("sense_tau_us", "Time constant of Mz's gate", "us"),
    ("pass_fit_error_pct", "Worst error of the pass current fit", "%"),
    ("zero_fit_error_pct", "Worst error of the Rz fit", "%"),
    ("sense_fit_error_mv", "Worst error of the sensed Mz drive", "mV"),
    ("transistors_undershoot_mv", "Undershoot, transistors", "mV"),
    ("model_undershoot_mv", "Undershoot, model", "mV"),
    ("undershoot_error_pct", "Model against transistors, undershoot", "%"),
    ("transistors_overshoot_mv", "Overshoot, transistors", "mV"),
    ("model_overshoot_mv", "Overshoot, model", "mV"),
    ("overshoot_error_pct", "Model against transistors, overshoot", "%"),
    ("transistors_line_deviation_mv", "Line step deviation at 20 mA and 1 ohm, transistors", "mV"),
    ("model_line_deviation_mv", "Line step deviation at 20 mA and 1 ohm, model", "mV"),
    ("line_deviation_error_pct", "Model against transistors, line step (gates nothing)", "%"),
)


def read_printed(path):
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
        if match:
            try:
                printed[match.group(1)] = float(match.group(2))
            except ValueError:
                raise InputError(f"{path}: unparsed figure line {line.strip()}") from None
    return printed


def write_model_table(project, spec, label, output):
    printed = {corner: read_printed(run_folder(spec, "model", corner) / "command.log") for corner in project.corners}
    corners = list(project.corners)
    columns = ("Figure",) + tuple(corners) + ("Unit",)
    lines = [
        f".. Generated by {GENERATOR} from the model bench's run folders under "
        f"{os.path.relpath(spec / 'model', ROOT)}, {label}. Regenerate it with make datasheet rather than editing it.",
        "",
        ".. list-table:: Fitted model figures at each corner",
        "   :header-rows: 1",
        "",
    ]
    lines += [f"   {'*' if index == 0 else ' '} - {column}" for index, column in enumerate(columns)]
    for name, about, unit in MODEL_FIGURES:
        missing = [corner for corner in corners if name not in printed[corner]]
        if missing:
            raise InputError(f"model bench printed no {name} at {', '.join(missing)}")
        cells = (about,) + tuple(number(printed[corner][name]) for corner in corners) + (unit,)
        lines += [f"   {'*' if index == 0 else ' '} -{' ' + cell_text(cell) if cell else ''}"
                  for index, cell in enumerate(cells)]
    lines.append("")
    output.write_text("\n".join(lines))
    print(f"wrote {os.path.relpath(output, ROOT)}")


# figure table

def instantiated(text):
    """Subcircuit names instantiated at the top of a deck, and each subcircuit's own instances."""
    text = re.sub(r"\n\+", " ", text)
    top, inside, current = set(), {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            inside.setdefault(current, set())
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            if names:
                (inside[current] if current else top).add(names[-1].lower())
    return top, inside


def bench_source(project, folder):
    if not (folder / "cells.spice").is_file():
        raise InputError(f"{folder}: no cells.spice beside run.sp")
    deck = (folder / "run.sp").read_text(errors="replace")
    cells = (folder / "cells.spice").read_text(errors="replace")
    top, inside = instantiated(deck)
    _, cell_inside = instantiated(cells)
    inside.update(cell_inside)
    extracted = {match.lower() for match in re.findall(r"^\*\s*(\w+), extracted", cells, flags=re.M)}

    used, waiting = set(), list(top)
    while waiting:
        name = waiting.pop()
        if name not in used:
            used.add(name)
            waiting.extend(inside.get(name, ()))
    used &= project.cells
    drawn = sorted(used & extracted)
    if not used:
        raise InputError(f"{folder}: the deck instantiates none of the library cells")
    if not drawn:
        return "schematic"
    if len(drawn) == len(used):
        return "extracted layout"
    names = " and ".join(name.removeprefix("weitrak_") for name in drawn)
    return f"extracted {names}, other cells schematic"


def sources(project, spec, benches):
    found = {}
    for bench in benches:
        if bench == "model":
            found[bench] = "model and transistors"
            continue
        folders = sorted(path.parent for path in (spec / bench).glob("*/run.sp"))
        if not folders:
            raise InputError(f"{spec / bench}: no run folders")
        kinds = {bench_source(project, folder) for folder in folders}
        if len(kinds) > 1:
            raise InputError(f"{spec / bench}: run folders simulate different netlists: {'; '.join(sorted(kinds))}")
        found[bench] = kinds.pop()
    return found


def cell_text(text):
    # a lone punctuation mark such as % reads to docutils as a section adornment
    return "\\" + text if re.fullmatch(r"[^\w\s]+", text) else text


def number(value):
    return f"{value:.5g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def read_values(path):
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    values = {}
    with path.open(newline="") as stream:
        for entry in csv.DictReader(stream):
            if entry["value"].strip():
                corner = entry["where"].split()[0]
                values.setdefault(entry["row"], []).append((corner, float(entry["value"])))
    return values


def write_table(project, spec, label, output):
    values = read_values(spec / "values.csv")
    unknown = sorted(set(values) - set(project.rows))
    if unknown:
        raise InputError(f"{spec / 'values.csv'}: rows not in the configuration: {', '.join(unknown)}")
    names = [name for name in project.rows if name in values]
    found = sources(project, spec, {project.rows[name]["figure"].split(".")[0] for name in names})

    columns = ("Row", "Figure", "Limit", "Min", "Typical", "Max", "Unit", "Source")
    lines = [
        f".. Generated by {GENERATOR} from {os.path.relpath(spec / 'values.csv', ROOT)}, {label}. "
        "Regenerate it with make datasheet rather than editing it.",
        "",
    ]
    for title, group in (("Rows of the specification", [name for name in names if name in project.locked_rows]),
                         ("Rows of the project", [name for name in names if name not in project.locked_rows])):
        lines += [f".. list-table:: {title}", "   :header-rows: 1", ""]
        lines += [f"   {'*' if index == 0 else ' '} - {column}" for index, column in enumerate(columns)]
        for name in group:
            row = project.rows[name]
            points = values[name]
            every = [value for _, value in points]
            typical = sorted({value for corner, value in points if corner == "typical"})
            typical_text = ""
            if typical:
                low, high = number(typical[0]), number(typical[-1])
                typical_text = low if low == high else f"{low} to {high}"
            about = row["about"] + (" (stretch, gates nothing)" if row.get("stretch") else "")
            source = ROW_SOURCES.get(name, found[row["figure"].split(".")[0]])
            cells = (name, about, limit_text(row), number(min(every)), typical_text, number(max(every)),
                     row.get("unit", ""), source)
            lines += [f"   {'*' if index == 0 else ' '} -{' ' + cell_text(cell) if cell else ''}"
                      for index, cell in enumerate(cells)]
        lines.append("")
    output.write_text("\n".join(lines))
    print(f"wrote {os.path.relpath(output, ROOT)}")


def run_label(signoff, label):
    if label:
        return label
    report = signoff / "report.json"
    if not report.is_file():
        raise InputError(f"{report}: file not found")
    verdict = json.loads(report.read_text())
    return f"signoff run signoff/weitrak.toml (signoff {verdict['version']}, SIGNOFF {verdict['verdict']})"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet plots and figure table from the signoff run folders")
    parser.add_argument("figures", nargs="*", metavar="FIGURE",
                        help=f"some of {', '.join(FIGURES)}; every one by default")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build/signoff/weitrak",
                        help="a signoff run's folder")
    parser.add_argument("--psrr", type=Path, default=ROOT / "build/datasheet/psrr",
                        help="the folder of the PSRR sweep (signoff sim ... psrr)")
    parser.add_argument("--run", default="", help="words naming the signoff run in captions")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="output folder")
    arguments = parser.parse_args(arguments)
    unknown = [name for name in arguments.figures if name not in FIGURES]
    if unknown:
        parser.error(f"unknown figures {', '.join(unknown)}; known: {', '.join(FIGURES)}")

    arguments.doc.mkdir(parents=True, exist_ok=True)
    project = Project()
    spec = arguments.signoff.resolve() / "spec"
    sweep = arguments.psrr.resolve() / "spec"
    failures = []
    try:
        label = run_label(arguments.signoff.resolve(), arguments.run)
    except InputError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    footer = f"generated by {GENERATOR} from {label}"
    tasks = {
        "table": lambda: write_table(project, spec, label, arguments.doc / "datasheet_figures.rst"),
        "loadstep": lambda: draw_loadstep(project, spec, footer, arguments.doc / "weitrak_loadstep.png"),
        "linestep": lambda: draw_linestep(project, spec, footer, arguments.doc / "weitrak_linestep.png"),
        "startup": lambda: draw_startup(project, spec, footer, arguments.doc / "weitrak_startup.png"),
        "loop_gain": lambda: draw_loop_gain(project, spec, footer, arguments.doc / "weitrak_loop_gain.png"),
        "psrr": lambda: draw_psrr(project, sweep, f"generated by {GENERATOR} from signoff sim psrr, "
                                  f"{os.path.relpath(arguments.psrr.resolve(), ROOT)}",
                                  arguments.doc / "weitrak_psrr.png"),
        "zero_load": lambda: draw_zero_load(project, spec, footer, arguments.doc / "weitrak_zero_load.png"),
        "model_step": lambda: draw_model_step(project, spec, footer, arguments.doc / "weitrak_model_step.png"),
        "model_table": lambda: write_model_table(project, spec, label, arguments.doc / "datasheet_model.rst"),
    }
    for name in arguments.figures or FIGURES:
        try:
            tasks[name]()
        except InputError as error:
            failures.append(f"{name}: {error}")
    for failure in failures:
        print(f"{GENERATOR}: not drawn, {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
