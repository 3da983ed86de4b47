import glob
import os

import numpy

from . import MeasureError

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd!")


def read_lines(path):
    """SPICE lines of a netlist, continuations joined and comments dropped, in lower case."""
    if not os.path.isfile(path):
        raise MeasureError(f"no netlist at {path}")
    lines = []
    with open(path) as netlist:
        for raw in netlist:
            line = raw.split(";")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise MeasureError(f"{path} begins with a continuation")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def instance(line):
    """Nodes and the subcircuit or model of an X line."""
    tokens = line.split()
    words = [token for token in tokens[1:] if "=" not in token]
    if len(words) < 2:
        raise MeasureError(f"instance line without nodes: {line}")
    return tokens[0], words[:-1], words[-1]


def parse(lines):
    """Subcircuit definitions and the top level's X instances."""
    circuits, top, current = {}, [], None
    for line in lines:
        if line.startswith(".subckt"):
            words = [token for token in line.split() if "=" not in token]
            current = {"ports": words[2:], "instances": []}
            circuits[words[1]] = current
        elif line.startswith(".ends"):
            current = None
        elif line.startswith("x"):
            (current["instances"] if current else top).append(instance(line))
    return circuits, top


def lv_devices(circuits, top):
    """Each lv MOS as (path, model, [drain, gate, source, bulk] as the simulator names the nodes)."""
    found = []

    def walk(instances, path, nets):
        for name, nodes, model in instances:
            resolved = [nets.get(node, f"{path}{node}" if path else node) for node in nodes]
            if model in LV_MODELS:
                if len(resolved) != 4:
                    raise MeasureError(f"{path}{name}: {len(resolved)} terminals on an lv MOS")
                found.append((f"{path}{name}", model, resolved))
            elif model in circuits:
                circuit = circuits[model]
                if len(circuit["ports"]) != len(resolved):
                    raise MeasureError(f"{path}{name}: {len(resolved)} nodes on {model}'s {len(circuit['ports'])} ports")
                walk(circuit["instances"], f"{path}{name}.", dict(zip(circuit["ports"], resolved)))

    walk(top, "", {})
    return found


def read_data(path):
    """Columns of a wrdata file with vector names, node voltages keyed by node name."""
    with open(path) as data:
        header = data.readline().split()
    try:
        values = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if values.shape[0] < 2 or values.shape[1] != len(header):
        raise MeasureError(f"{path}: {values.shape[1]} columns under {len(header)} names, {values.shape[0]} rows")
    columns = {}
    for name, column in zip(header[1:], values.T[1:]):
        node = name.lower()
        if node.startswith("v(") and node.endswith(")"):
            node = node[2:-1]
        columns[node] = column
    return columns


def stress(devices, columns, source):
    worst = {}
    for path, model, nodes in devices:
        missing = [node for node in nodes if node not in GROUND and node not in columns]
        if missing:
            raise MeasureError(f"{source} has no voltage of {', '.join(missing)} ({path})")
        levels = numpy.array([numpy.zeros_like(next(iter(columns.values()))) if node in GROUND else columns[node]
                              for node in nodes])
        worst[path] = float(numpy.max(levels.max(axis=0) - levels.min(axis=0)))
    return worst


def measure(folder, pair_cell="xamplifier."):
    circuits, top = parse(read_lines(os.path.join(folder, "run.sp")) + read_lines(os.path.join(folder, "cells.spice")))
    devices = lv_devices(circuits, top)
    if not devices:
        raise MeasureError("no lv device in the netlist")
    pair = [device for device in devices if device[1] == "sg13_lv_pmos" and pair_cell in device[0]]
    if not pair:
        raise MeasureError(f"no lv PMOS under {pair_cell}")
    files = sorted(glob.glob(os.path.join(folder, "devices_*.dat")))
    if not files:
        raise MeasureError(f"no devices_*.dat in {folder}")
    worst = {}
    for path in files:
        for device, value in stress(devices, read_data(path), os.path.basename(path)).items():
            worst[device] = max(worst.get(device, 0.0), value)
    return {
        "lv_device_v": max(worst.values()),
        "lv_pair_v": max(worst[device[0]] for device in pair),
    }
