# ----------------------------------------------------------------
# flatten.py
# Kit devices of a hierarchical netlist, with their node names
# ----------------------------------------------------------------

import itertools
import re
from pathlib import Path

import numpy as np

from fogtiq.transitions import MeasurementError

DEVICE = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
GROUND = {"0", "gnd"}


def subcircuits(paths):
    """Ports and element lines of every .subckt in the files, continuation lines joined."""
    found = {}
    for path in paths:
        lines = []
        for line in Path(path).read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                name = fields[1].lower()
                ports = [field.lower() for field in fields[2:] if "=" not in field]
                found[name] = {"ports": ports, "elements": []}
            elif keyword == ".ends":
                name = None
            elif name and keyword.startswith("x"):
                found[name]["elements"].append([field.lower() for field in fields if "=" not in field])
    return found


def devices(library, top, instance, nodes):
    """Every kit MOS under instance of subcircuit top: (path, class, [d, g, s, b] node names).

    nodes maps top's ports to the names the simulator gives them; inner nets
    take ngspice's names, the instance path joined by dots.
    """
    if top not in library:
        raise MeasurementError(f"no subcircuit {top}")
    ports = library[top]["ports"]
    if len(ports) != len(nodes):
        raise MeasurementError(f"{instance}: {len(nodes)} nodes for the {len(ports)} ports of {top}")
    names = dict(zip(ports, nodes))

    def node(net):
        if net in GROUND:
            return "0"
        return names.get(net, f"{instance}.{net}")

    found = []
    for fields in library[top]["elements"]:
        name, model, connections = fields[0], fields[-1], fields[1:-1]
        path = f"{instance}.{name}"
        match = DEVICE.match(model)
        if match:
            if len(connections) != 4:
                raise MeasurementError(f"{path}: a MOS with {len(connections)} terminals")
            found.append((path, match.group(1), [node(net) for net in connections]))
        elif model in library:
            found += devices(library, model, path, [node(net) for net in connections])
    return found


def read_raw(path):
    """Variable names and values of an ngspice binary raw file of one real plot."""
    data = Path(path).read_bytes()
    marker = data.index(b"Binary:\n")
    header = data[:marker].decode().splitlines()
    count = points = None
    names = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "real" not in line:
            raise MeasurementError(f"{path}: not a real plot")
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise MeasurementError(f"{path}: unreadable header")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise MeasurementError(f"{path}: {values.size} values for {count} variables and {points} points")
    return names, values.reshape(points, count)


def worst_pairs(found, voltage, kinds):
    """Largest voltage across any two terminals of the devices of each class, and where.

    found is the list that devices() returns and voltage(node) gives a node's
    record. A class with no device fails.
    """
    worst = {}
    for kind in kinds:
        members = [(path, terminals) for path, found_kind, terminals in found if found_kind == kind]
        if not members:
            raise MeasurementError(f"no {kind} device found")
        largest, where = -1.0, ""
        for path, terminals in members:
            for first, second in itertools.combinations(terminals, 2):
                across = float(np.max(np.abs(voltage(first) - voltage(second))))
                if across > largest:
                    largest, where = across, f"{path} ({first}, {second})"
        worst[kind] = (largest, where, len(members))
    return worst
