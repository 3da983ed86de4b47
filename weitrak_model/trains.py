import concurrent.futures
import csv
import math
import shutil
import time as clock
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from weitrak_measure import MeasureError
from weitrak_measure.loadstep import check_stop
from weitrak_measure.table import read_table, window_mean

from . import bench

CORNERS = ("typical", "slow_cold", "fast_hot")
# one sequence for each ESR, the same at every corner
SEEDS = {0.1: 4101, 1.0: 4102}
STEPS = 200

RANGES = {"load": (0.1e-3, 20e-3), "line": (1.5, 3.6)}
# a quarter of the new levels lie on an end of the range, so that full-range steps occur
END_SHARE = 0.25
# times in whole nanoseconds, so that every edge falls on the same grid
EDGE_NS = 1000
DWELL_NS = (400_000, 1_200_000)
LEAD_NS = 200_000
MAXIMUM_STEP = 0.2e-6

NOMINAL = 1.2
SETTLE_WINDOW = 10e-6
SETTLE_BAND = 1e-3
RINGING_THRESHOLD = 1e-3
# the load rows' step, 1 to 20 mA
LOAD_ROW_SPAN = (1e-3, 20e-3)

ROOT = Path(__file__).resolve().parent.parent


@dataclass
class Step:
    number: int
    kind: str
    start_ns: int
    dwell_ns: int
    supply: tuple
    load: tuple

    @property
    def time(self):
        return self.start_ns * 1e-9

    @property
    def end(self):
        return (self.start_ns + self.dwell_ns) * 1e-9

    @property
    def levels(self):
        return self.load if self.kind == "load" else self.supply

    def describe(self):
        if self.kind == "load":
            return f"{1e3 * self.load[0]:.3g} to {1e3 * self.load[1]:.3g} mA at {self.supply[1]:.3g} V"
        return f"{self.supply[0]:.3g} to {self.supply[1]:.3g} V at {1e3 * self.load[1]:.3g} mA"


def draw_level(generator, kind, current):
    low, high = RANGES[kind]
    while True:
        if generator.random() < END_SHARE:
            level = low if generator.random() < 0.5 else high
        elif kind == "load":
            level = math.exp(generator.uniform(math.log(low), math.log(high)))
        else:
            level = generator.uniform(low, high)
        level = float(f"{level:.4g}")
        if level != current:
            return level


def sequence(seed, count):
    """Alternating load and line steps from numpy.random.default_rng(seed)."""
    generator = numpy.random.default_rng(seed)
    supply = draw_level(generator, "line", None)
    load = draw_level(generator, "load", None)
    start = LEAD_NS
    steps = []
    for number in range(count):
        kind = ("load", "line")[number % 2]
        dwell = int(generator.integers(DWELL_NS[0], DWELL_NS[1], endpoint=True))
        if kind == "load":
            new = draw_level(generator, kind, load)
            steps.append(Step(number, kind, start, dwell, (supply, supply), (load, new)))
            load = new
        else:
            new = draw_level(generator, kind, supply)
            steps.append(Step(number, kind, start, dwell, (supply, new), (load, load)))
            supply = new
        start += dwell
    return steps


def write_sequence(path, steps):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["step", "kind", "time_s", "dwell_s", "vin_from_v", "vin_to_v", "load_from_a", "load_to_a"])
        for step in steps:
            writer.writerow([step.number, step.kind, f"{step.time:.9g}", f"{step.dwell_ns * 1e-9:.9g}",
                             step.supply[0], step.supply[1], step.load[0], step.load[1]])


def source_points(steps, kind):
    points = [(0, steps[0].load[0] if kind == "load" else steps[0].supply[0])]
    for step in steps:
        if step.kind == kind:
            points += [(step.start_ns, step.levels[0]), (step.start_ns + EDGE_NS, step.levels[1])]
    return points


def pwl(points):
    lines = [f"+ {time_ns * 1e-9:.9g} {level:.6g}" for time_ns, level in points]
    return "pwl(\n" + "\n".join(lines) + " )"


def write_sources(path, steps, esr):
    stop = steps[-1].end
    path.write_text(
        f".param esr={esr:g}\n"
        f"vsupply supply 0 {pwl(source_points(steps, 'line'))}\n"
        f"iload vout 0 {pwl(source_points(steps, 'load'))}\n"
        f".tran 0.05u {stop:.9g} 0 {MAXIMUM_STEP:g}\n"
    )


def lobes(deviation):
    """Start index and signed peak of every excursion between crossings of zero."""
    positive = deviation >= 0
    starts = numpy.concatenate(([0], numpy.nonzero(positive[1:] != positive[:-1])[0] + 1))
    size = numpy.maximum.reduceat(numpy.abs(deviation), starts)
    return starts, numpy.where(positive[starts], size, -size)


def settling_time(time, deviation, band):
    """Time from time[0] after which deviation stays within band; infinite if it ends outside."""
    outside = numpy.nonzero(numpy.abs(deviation) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return math.inf
    first, second = abs(deviation[last]), abs(deviation[last + 1])
    fraction = (first - band) / (first - second)
    return time[last] + fraction * (time[last + 1] - time[last]) - time[0]


def ringing(time, deviation, threshold):
    """Extrema of deviation above threshold, the largest ratio of successive ones from the largest on
    (the last ratio where the largest comes last), and whether they fail to die out: three growing in
    a row, or one starting in the last quarter."""
    starts, peaks = lobes(deviation)
    counted = numpy.abs(peaks) > threshold
    sizes = numpy.abs(peaks[counted])
    if sizes.size < 2:
        return int(sizes.size), 0.0, False
    ratios = sizes[1:] / sizes[:-1]
    largest = int(numpy.argmax(sizes))
    decay = float(ratios[min(largest, ratios.size - 1):].max())
    growing = bool(numpy.any((ratios[1:] > 1) & (ratios[:-1] > 1)))
    late = time[starts[counted][-1]] > time[0] + 0.75 * (time[-1] - time[0])
    return int(sizes.size), decay, growing or bool(late)


def measure_steps(time, vout, steps, stop):
    records = []
    # ngspice writes the last time point rounded, a little short of the stop time
    ends = [step.time for step in steps[1:]] + [min(stop, time[-1])]
    for step, end in zip(steps, ends):
        label = f"step {step.number} at {1e3 * step.time:.6g} ms"
        before = window_mean(time, vout, step.time - SETTLE_WINDOW, step.time, label)
        after = window_mean(time, vout, end - SETTLE_WINDOW, end, label)
        inside = (time >= step.time) & (time <= end)
        if numpy.count_nonzero(inside) < 10:
            raise MeasureError(f"{label}: fewer than 10 samples")
        window_time = time[inside]
        window_vout = vout[inside]
        deviation = window_vout - after
        settling = settling_time(numpy.concatenate(([step.time], window_time)),
                                 numpy.concatenate(([deviation[0]], deviation)), SETTLE_BAND)
        # the response starts where VOUT leaves the level it held, so the shift between the two
        # settled levels is not taken for a first extremum
        moved = numpy.nonzero(numpy.abs(window_vout - before) > RINGING_THRESHOLD)[0]
        if moved.size:
            extrema, decay, lasting = ringing(window_time[moved[0]:], deviation[moved[0]:], RINGING_THRESHOLD)
        else:
            extrema, decay, lasting = 0, 0.0, False
        lowest = numpy.argmin(window_vout)
        highest = numpy.argmax(window_vout)
        worst = numpy.argmax(numpy.abs(window_vout - NOMINAL))
        records.append({
            "step": step,
            "before_v": before,
            "after_v": after,
            "undershoot_mv": 1e3 * (before - window_vout[lowest]),
            "undershoot_time": window_time[lowest],
            "overshoot_mv": 1e3 * (window_vout[highest] - before),
            "overshoot_time": window_time[highest],
            "deviation_mv": 1e3 * numpy.abs(deviation).max(),
            "error_mv": 1e3 * abs(window_vout[worst] - NOMINAL),
            "error_time": window_time[worst],
            "settling_us": 1e6 * settling,
            "settled": settling <= end - step.time - SETTLE_WINDOW,
            "extrema": extrema,
            "decay": decay,
            "lasting": lasting,
        })
    return records


def read_train(path, stop):
    table = read_table(path, ("time", "vout"))
    time = table["time"]
    check_stop(path, time, stop)
    if time[0] > 0:
        raise MeasureError(f"{path}: data starts at {time[0]:.6g} s, not at the operating point")
    return time, table["vout"]


def rows():
    """The specification's limits that the trains can be held to, from the signoff configuration."""
    wanted = {"load_undershoot", "load_overshoot", "line_deviation", "regulation"}
    found = {}
    for name in ("weitrak.limits.toml", "weitrak.toml"):
        with open(ROOT / "signoff" / name, "rb") as configuration:
            for row in tomllib.load(configuration).get("spec", []):
                if row["name"] in wanted:
                    found[row["name"]] = (row.get("min", -math.inf), row.get("max", math.inf))
    missing = wanted - set(found)
    if missing:
        raise MeasureError(f"signoff configuration has no row {', '.join(sorted(missing))}")
    return found


def in_load_row(step):
    low, high = LOAD_ROW_SPAN
    return all(low <= level <= high for level in step.load)


def judge(records, limits):
    """Worst figure, its record and the verdict for each row that applies to some steps of the train."""
    load = [record for record in records if record["step"].kind == "load" and in_load_row(record["step"])]
    line = [record for record in records if record["step"].kind == "line"]
    verdicts = {}
    for name, chosen, figure in (("load_undershoot", load, "undershoot_mv"),
                                 ("load_overshoot", load, "overshoot_mv"),
                                 ("line_deviation", line, "deviation_mv")):
        if not chosen:
            continue
        record = max(chosen, key=lambda item: item[figure])
        value = record[figure]
        low, high = limits[name]
        verdicts[name] = (value, record, low <= value <= high)
    low, high = limits["regulation"]
    record = max(records, key=lambda item: abs(item["after_v"] - NOMINAL))
    verdicts["regulation"] = (record["after_v"], record, low <= record["after_v"] <= high)
    return verdicts


def worst_of_kind(records, kind):
    chosen = [record for record in records if record["step"].kind == kind]
    return {figure: max(chosen, key=lambda item: item[figure])
            for figure in ("undershoot_mv", "overshoot_mv", "deviation_mv", "error_mv", "settling_us", "extrema",
                           "decay")}


def write_records(path, records):
    names = ["step", "kind", "time_s", "levels", "before_v", "after_v", "undershoot_mv", "overshoot_mv",
             "deviation_mv", "error_mv", "settling_us", "settled", "extrema", "decay", "lasting"]
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(names)
        for record in records:
            step = record["step"]
            writer.writerow([step.number, step.kind, f"{step.time:.9g}", step.describe()]
                            + [f"{record[name]:.6g}" if isinstance(record[name], float) else record[name]
                               for name in names[4:]])


def run_train(fit, folder, corner, esr, count):
    source = fit / corner
    for name in ("header.spice", "parameters.spice", ".spiceinit"):
        if not (source / name).is_file():
            raise MeasureError(f"{source / name} is missing: run the model bench at {corner} first")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("header.spice", "parameters.spice", ".spiceinit"):
        shutil.copy(source / name, folder / name)

    steps = sequence(SEEDS[esr], count)
    write_sequence(folder / "sequence.csv", steps)
    write_sources(folder / "train.spice", steps, esr)
    stop = steps[-1].end
    started = clock.monotonic()
    bench.simulate(folder, "train.sp")
    run_time = clock.monotonic() - started

    time, vout = read_train(folder / "train.dat", stop)
    records = measure_steps(time, vout, steps, stop)
    write_records(folder / "steps.csv", records)
    worst = numpy.argmax(numpy.abs(vout - NOMINAL))
    return {"corner": corner, "esr": esr, "seed": SEEDS[esr], "steps": len(steps), "stop": stop,
            "run_time": run_time, "samples": len(time), "records": records,
            "error_mv": 1e3 * abs(vout[worst] - NOMINAL), "error_time": time[worst]}


def report(train, limits):
    name = f"{train['corner']} esr {train['esr']:g}"
    records = train["records"]
    lines = [f"train {name}: seed {train['seed']}, {train['steps']} steps, {1e3 * train['stop']:.2f} ms simulated, "
             f"{train['samples']} time points, ngspice {train['run_time']:.1f} s"]
    lines.append(f"  worst error from {NOMINAL} V: {train['error_mv']:.2f} mV at {1e3 * train['error_time']:.4f} ms")
    for kind in ("load", "line"):
        worst = worst_of_kind(records, kind)
        for figure, unit, format_ in (("undershoot_mv", "mV", ".2f"), ("overshoot_mv", "mV", ".2f"),
                                      ("deviation_mv", "mV", ".2f"), ("settling_us", "us", ".1f"),
                                      ("extrema", "", "d"), ("decay", "", ".3f")):
            record = worst[figure]
            step = record["step"]
            value = format(record[figure], format_)
            lines.append(f"  {kind} {figure}: {value}{' ' + unit if unit else ''}, step {step.number} "
                         f"at {1e3 * step.time:.4f} ms, {step.describe()}")
    unsettled = [record["step"].number for record in records if not record["settled"]]
    lasting = [record["step"].number for record in records if record["lasting"]]
    lines.append(f"  steps outside the band at their end: {unsettled or 'none'}; "
                 f"ringing that does not die out: {lasting or 'none'}")
    failed = bool(unsettled or lasting)
    for row, (value, record, met) in judge(records, limits).items():
        step = record["step"]
        unit = "V" if row == "regulation" else "mV"
        low, high = limits[row]
        bound = f"at most {high:g}" if math.isinf(low) else f"{low:g} to {high:g}"
        lines.append(f"row {row} {name}: {value:.4g} {unit} ({bound}), step {step.number} at "
                     f"{1e3 * step.time:.4f} ms, {step.describe()}, {'met' if met else 'missed'}")
        failed = failed or not met
    return lines, failed


def write_summary(path, trains, limits):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["corner", "esr_ohm", "seed", "steps", "row_load_steps", "simulated_ms", "run_s",
                         "load_undershoot_mv", "load_overshoot_mv", "line_deviation_mv", "all_load_undershoot_mv",
                         "all_load_overshoot_mv", "settled_low_v", "settled_high_v", "error_mv", "settling_us",
                         "extrema", "decay", "unsettled", "lasting"])
        for train in trains:
            records = train["records"]
            verdicts = judge(records, limits)
            load = [record for record in records if record["step"].kind == "load"]
            settled = [record["after_v"] for record in records]
            writer.writerow([train["corner"], train["esr"], train["seed"], train["steps"],
                             sum(in_load_row(record["step"]) for record in load),
                             f"{1e3 * train['stop']:.3f}", f"{train['run_time']:.1f}"]
                            + [f"{verdicts[row][0]:.3f}" if row in verdicts else ""
                               for row in ("load_undershoot", "load_overshoot", "line_deviation")]
                            + [f"{max(record['undershoot_mv'] for record in load):.3f}",
                               f"{max(record['overshoot_mv'] for record in load):.3f}",
                               f"{min(settled):.5f}", f"{max(settled):.5f}", f"{train['error_mv']:.3f}",
                               f"{max(record['settling_us'] for record in records):.1f}",
                               max(record["extrema"] for record in records),
                               f"{max(record['decay'] for record in records):.3f}",
                               sum(not record["settled"] for record in records),
                               sum(record["lasting"] for record in records)])


def add_parser(commands):
    parser = commands.add_parser("trains", help="long line and load trains on the fitted model at each corner")
    parser.add_argument("fit", type=Path, help="the model bench's run folders, one for each corner")
    parser.add_argument("out", type=Path, help="folder for one run folder per train")
    parser.add_argument("--jobs", type=int, default=3, help="trains run at once")
    parser.add_argument("--steps", type=int, default=STEPS, help="steps in each train")


def run(arguments):
    try:
        limits = rows()
    except MeasureError as error:
        print(f"trains: {error}")
        return 1
    plans = [(corner, esr) for corner in CORNERS for esr in SEEDS]
    trains = []
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_train, arguments.fit, arguments.out / f"{corner}_esr_{esr:g}", corner, esr,
                               arguments.steps): (corner, esr) for corner, esr in plans}
        for future in concurrent.futures.as_completed(futures):
            corner, esr = futures[future]
            try:
                trains.append(future.result())
            except MeasureError as error:
                print(f"train {corner} esr {esr:g}: {error}", flush=True)
                failed = True
    trains.sort(key=lambda train: plans.index((train["corner"], train["esr"])))
    for train in trains:
        lines, missed = report(train, limits)
        print("\n".join(lines), flush=True)
        failed = failed or missed
    if trains:
        write_summary(arguments.out / "summary.csv", trains, limits)
    return 1 if failed or len(trains) != len(plans) else 0
