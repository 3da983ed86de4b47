import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy

from weitrak_measure import MeasureError, linestep, loadstep
from weitrak_measure.table import read_table

from . import fit

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tb" / "model"
MODEL = ROOT / "build" / "model" / "weitrak.osdi"

# the step that both the model and the transistors take, as written in the step decks
STEP_UP = 20e-6
STEP_DOWN = 150e-6
STEP_STOP = 300e-6
LINE_UP = 50e-6
LINE_DOWN = 350e-6
LINE_STOP = 650e-6
DECK_TIMEOUT = 900
HEADROOM_CURRENT = 33e-3

FAILURE = re.compile(r"^\s*(Error|Fatal error)|failed!|Simulation interrupted|[Tt]imestep too small|singular matrix",
                     re.MULTILINE)
RESULT = re.compile(r"^([a-z_0-9]+)\s*=\s*(.+?)\s*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def prepare(folder, header, netlist):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise MeasureError(f"{kit}: the kit's ngspice start-up file is missing")
    if not MODEL.is_file():
        raise MeasureError(f"{MODEL}: the compiled model is missing (make model)")
    start_up = kit.read_text() + f"\nset num_threads=1\nosdi '{MODEL}'\n"
    (folder / ".spiceinit").write_text(start_up)
    (folder / "signoff.spice").write_text(
        f".include {header}\n.include {netlist}\n.include {ROOT / 'spice' / 'weitrak.spice'}\n")


def simulate(folder, deck):
    shutil.copy(DECKS / deck, folder / deck)
    log = folder / (Path(deck).stem + ".log")
    try:
        completed = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                   timeout=DECK_TIMEOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck}: ngspice ran past {DECK_TIMEOUT} s") from None
    log.write_text(completed.stdout + completed.stderr)
    return read_results(deck, completed.returncode, completed.stdout, completed.stderr, log)


def read_results(deck, returncode, stdout, stderr, log):
    output = stdout + stderr
    if returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {returncode}, see {log}")
    failure = FAILURE.search(output)
    if failure:
        line = output[failure.start():].splitlines()[0]
        raise MeasureError(f"{deck}: {line.strip()} (see {log})")
    results = {}
    for line in stdout.splitlines():
        match = RESULT.match(line)
        if not match:
            continue
        try:
            values = [float(field) for field in match.group(2).split()]
        except ValueError:
            raise MeasureError(f"{deck}: unparsed result line: {line.strip()}") from None
        results.setdefault(match.group(1), []).append(values)
    return results


def take(results, name, count, width, deck):
    rows = results.get(name, [])
    if len(rows) != count or any(len(row) != width for row in rows):
        raise MeasureError(f"{deck}: expected {count} line(s) '{name}' of {width} values, got {rows}")
    return numpy.array(rows)


def characterise(folder, vin, temperature):
    thermal = fit.thermal_voltage(temperature)
    figures = {}
    parameters = {}

    # pass device
    results = simulate(folder, "pass.sp")
    points = take(results, "pass_point", 4, 5, "pass.sp")
    gate = read_table(folder / "pass_gate.dat", ("source_gate", "pass_current"))
    drain = read_table(folder / "pass_drain.dat", ("source_drain", "pass_current"))
    lines = []
    for level in ("light", "heavy"):
        line = read_table(folder / f"pass_line_{level}.dat", ("source_drain", "source_gate", "pass_current"))
        lines.append((line["source_drain"], line["source_gate"], line["pass_current"]))
    vsg_points = vin - points[:, 0]
    (specific_current, threshold, slope_factor, lambda_, lambda_charge, drain_resistance,
     drain_factor), pass_error = fit.fit_pass(
        (gate["source_gate"], gate["pass_current"]), (drain["source_drain"], drain["pass_current"]),
        (vsg_points, points[:, 1], points[:, 2]), vin - 1.2, vin, thermal, lines)
    miller = points[:, 4].mean()
    overlap, channel, capacitance_error = fit.fit_gate_capacitance(
        vsg_points, points[:, 3] - points[:, 4], threshold, slope_factor, thermal)
    # headroom for the largest pass current, 20 mA of load and the ramp's charging current
    if drain["pass_current"].max() < HEADROOM_CURRENT:
        raise MeasureError(f"pass device gives less than {HEADROOM_CURRENT * 1e3:.3g} mA at full drive "
                           "over the headroom sweep")
    order = numpy.argsort(drain["pass_current"])
    headroom = numpy.interp(HEADROOM_CURRENT, drain["pass_current"][order], drain["source_drain"][order])
    parameters.update(pass_specific_current=specific_current, pass_threshold=threshold, pass_slope=slope_factor,
                      pass_lambda=lambda_, pass_lambda_charge=lambda_charge,
                      pass_drain_factor=drain_factor, pass_drain_resistance=drain_resistance, pass_gate_overlap=overlap,
                      pass_gate_channel=channel, pass_miller=miller)
    figures.update(pass_specific_current_ma=1e3 * specific_current, pass_threshold_v=threshold,
                   pass_slope_factor=slope_factor, pass_lambda_per_v=lambda_, pass_lambda_charge=lambda_charge,
                   pass_drain_factor=drain_factor,
                   pass_drain_resistance_ohm=drain_resistance, pass_headroom_mv=1e3 * headroom,
                   pass_gm_light_ms=1e3 * points[0, 1], pass_gm_heavy_ms=1e3 * points[3, 1],
                   pass_gds_heavy_us=1e6 * points[3, 2], pass_gate_capacitance_pf=1e12 * points[:, 3].max(),
                   pass_miller_pf=1e12 * miller, pass_fit_error_pct=pass_error[0], pass_gm_fit_error_pct=pass_error[1],
                   pass_gds_fit_error_pct=pass_error[2],
                   pass_capacitance_fit_error_pct=capacitance_error)

    # tracking zero
    results = simulate(folder, "zero.sp")
    points = take(results, "zero_point", 6, 8, "zero.sp")
    load, zero_vsg, rz, cc, rb, cb, sensed, coupled = points.T
    (zero_fixed, zero_specific_current, zero_threshold), zero_error = fit.fit_zero(zero_vsg, rz, slope_factor, thermal)
    static = read_table(folder / "zero_static.dat", ("pass_vsg", "pass_current", "zero_vsg"))
    sense_offset, sense_ratio, sense_error = fit.fit_sense(static["pass_vsg"], static["pass_current"],
                                                           static["zero_vsg"], threshold, slope_factor, thermal)
    sense_resistance = numpy.median(rb)
    coupling = numpy.median(coupled) * numpy.median(cb)
    rest = (1 - numpy.median(coupled)) * numpy.median(cb)
    parameters.update(zero_capacitance=numpy.median(cc), zero_fixed=zero_fixed,
                      zero_specific_current=zero_specific_current, zero_threshold=zero_threshold,
                      sense_offset=sense_offset, sense_ratio=sense_ratio,
                      sense_resistance=sense_resistance, sense_coupling=coupling, sense_rest=rest)
    figures.update(zero_capacitance_pf=1e12 * numpy.median(cc), zero_fixed_kohm=1e-3 * zero_fixed,
                   zero_specific_current_ua=1e6 * zero_specific_current, zero_threshold_v=zero_threshold, rz_light_kohm=1e-3 * rz[0], rz_middle_kohm=1e-3 * rz[2],
                   rz_heavy_kohm=1e-3 * rz[5], zero_fit_error_pct=zero_error,
                   sense_resistance_mohm=1e-6 * sense_resistance, sense_coupling_pf=1e12 * coupling,
                   sense_coupled_share=numpy.median(coupled), sense_tau_us=1e6 * sense_resistance * numpy.median(cb),
                   sense_offset_v=sense_offset, sense_ratio=sense_ratio, sense_fit_error_mv=1e3 * sense_error)
    with open(folder / "zero_load.csv", "w") as table:
        table.write("load_a,rz_ohm,zero_vsg_v\n")
        for row in zip(load, rz, zero_vsg):
            table.write(",".join(f"{value:.6g}" for value in row) + "\n")

    # amplifier into the gate network
    results = simulate(folder, "amplifier.sp")
    points = take(results, "amplifier_point", 2, 8, "amplifier.sp")
    ratio, divider_resistance = take(results, "divider", 1, 2, "amplifier.sp")[0]
    run, ss, vref = take(results, "state", 1, 3, "amplifier.sp")[0]
    if run < 0.9 * vin:
        raise MeasureError(f"amplifier.sp: run is {run:.3g} V, the wake-up path did not enable the amplifier")
    gate_low = take(results, "gate_low", 1, 1, "amplifier.sp")[0, 0]
    gate_high = take(results, "gate_high", 1, 1, "amplifier.sp")[0, 0]
    level, balance, gm, gm_real, gm_imag, output_conductance, pull_up, pull_down = points[0]
    if min(pull_up, pull_down, gm, output_conductance) <= 0:
        raise MeasureError(f"amplifier.sp: transconductance {gm:.3g} S, output conductance {output_conductance:.3g} S, "
                           f"pull-up {pull_up:.3g} A and pull-down {pull_down:.3g} A must all be positive")
    if not gate_low < level < gate_high:
        raise MeasureError(f"amplifier.sp: the free gate swings from {gate_low:.3g} V to {gate_high:.3g} V, "
                           f"which does not span the 1 mA level {level:.3g} V")
    pole = fit.single_pole(gm, complex(gm_real, gm_imag), 1e6)
    offset = ratio * balance - vref
    parameters.update(gm=gm, output_resistance=1 / output_conductance, amplifier_pole=pole, pull_up=pull_up,
                      pull_down=pull_down, offset=offset, rest_vsg=vin - level, divider_ratio=ratio,
                      divider_resistance=divider_resistance)
    figures.update(gm_us=1e6 * gm, gm_heavy_us=1e6 * points[1, 2], output_resistance_mohm=1e-6 / output_conductance,
                   amplifier_gain_db=20 * numpy.log10(gm / output_conductance), amplifier_pole_mhz=1e-6 * pole,
                   pull_up_ua=1e6 * pull_up, pull_down_ua=1e6 * pull_down, offset_mv=1e3 * offset,
                   gate_low_v=gate_low, gate_high_below_vin_mv=1e3 * (vin - gate_high),
                   divider_ratio=ratio, divider_kohm=1e-3 * divider_resistance)
    for name, value in list(parameters.items()) + list(figures.items()):
        if not numpy.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    return parameters, figures


def write_parameters(folder, parameters):
    card = "\n".join(f"+ {name}={value:.6g}" for name, value in parameters.items())
    (folder / "parameters.spice").write_text(f".model weitrak_fitted weitrak\n{card}\n")
    with open(folder / "parameters.csv", "w") as table:
        table.write("name,value\n")
        for name, value in parameters.items():
            table.write(f"{name},{value:.6g}\n")


def relative_error(model, transistors, what):
    """The model's figure against the transistors' in percent; the transistors must show the effect."""
    if transistors <= 0:
        raise MeasureError(f"the transistors show no {what} ({transistors:.4g} mV)")
    return 100 * abs(model - transistors) / transistors


def compare(folder):
    figures = {}
    steps = {}
    for source in ("transistors", "model"):
        simulate(folder, f"step_{source}.sp")
        path = folder / f"step_{source}.dat"
        steps[source] = loadstep.measure(path, STEP_UP, STEP_DOWN, STEP_STOP)
        figures[f"{source}_undershoot_mv"] = steps[source]["undershoot_mv"]
        figures[f"{source}_overshoot_mv"] = steps[source]["overshoot_mv"]
    for figure, what in (("undershoot_mv", "undershoot"), ("overshoot_mv", "overshoot")):
        figures[f"{what}_error_pct"] = relative_error(steps["model"][figure], steps["transistors"][figure], what)

    # the line step that the trains repeat, printed beside the load step and gating nothing
    lines = {}
    for source in ("transistors", "model"):
        simulate(folder, f"line_{source}.sp")
        lines[source] = linestep.measure(folder / f"line_{source}.dat", LINE_UP, LINE_DOWN, LINE_STOP)
        figures[f"{source}_line_deviation_mv"] = lines[source]["deviation_mv"]
    figures["line_deviation_error_pct"] = relative_error(lines["model"]["deviation_mv"],
                                                         lines["transistors"]["deviation_mv"],
                                                         "line-step deviation")
    return figures


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    vin = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    prepare(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    parameters, figures = characterise(folder, vin, temperature)
    write_parameters(folder, parameters)
    figures.update(compare(folder))
    return figures
