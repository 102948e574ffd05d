#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pigra_stress.py : MOS terminal voltages and VPRE from a raw file
# ----------------------------------------------------------------------------

import os
import re

import numpy

MOS        = {model: ("dgsb", 4) for model in ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")}
NPN        = {"npn13g2": ("cbes", 3)}
DC_PLOTS   = {"Operating Point", "DC transfer characteristic"}
TRAN_PLOT  = "Transient Analysis"
PAIRS      = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"))
JUNCTIONS  = (("d", "b"), ("s", "b"))
GROUND     = {"0", "gnd"}


# ==============================================================================
# Netlist
# ==============================================================================

def logical_lines(path, seen=None):
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        raise ValueError(f"{path}: included twice")
    seen.add(real)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = lines[-1] + " " + line[1:]
            continue
        lines.append(line.strip())

    expanded = []
    control = False
    kit = os.environ.get("PDK_ROOT")
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            name = os.path.join(os.path.dirname(path), name)
            # the kit's model files hold no circuit of the design
            if kit and os.path.realpath(name).startswith(os.path.realpath(kit) + os.sep):
                continue
            expanded += logical_lines(name, seen)
            continue
        if not control:
            expanded.append(line)
    return expanded


def read_circuit(path):
    """Subcircuits and top-level lines of a deck, names lowered as ngspice does."""
    subcircuits = {}
    top = []
    current = None
    for line in logical_lines(path):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise ValueError(f"{path}: .subckt {fields[1]} inside {current}")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            subcircuits[current] = (ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise ValueError(f"{path}: .ends with no .subckt")
            current = None
        elif fields[0].startswith("x"):
            (top if current is None else subcircuits[current][1]).append(fields)
    if current is not None:
        raise ValueError(f"{path}: .subckt {current} has no .ends")
    return subcircuits, top


def instance_nodes(fields):
    words = [field for field in fields[1:] if "=" not in field]
    if len(words) < 2:
        raise ValueError(f"instance {fields[0]} names no subcircuit")
    return words[:-1], words[-1]


def flat_devices(path, kinds):
    """Every device of the given models as (instance path, {terminal: flat node name}).

    kinds maps a model to its terminal letters, in node order, and the least
    number of them that an instance names (a bipolar's substrate may be left out)."""
    subcircuits, top = read_circuit(path)
    devices = []

    def walk(instances, prefix, mapping, depth):
        if depth > 20:
            raise ValueError(f"{path}: subcircuits nest deeper than 20 levels")
        for fields in instances:
            nodes, model = instance_nodes(fields)
            name = prefix + fields[0]
            flat = [node if node in GROUND else mapping.get(node, prefix + node) for node in nodes]
            if model in kinds:
                terminals, least = kinds[model]
                if not least <= len(flat) <= len(terminals):
                    raise ValueError(f"{path}: {name} has {len(flat)} nodes, a {model} has {len(terminals)}")
                devices.append((name, dict(zip(terminals, flat))))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(flat):
                    raise ValueError(f"{path}: {name} has {len(flat)} nodes, {model} has {len(ports)} ports")
                walk(body, name + ".", dict(zip(ports, flat)), depth + 1)

    walk(top, "", {}, 0)
    if not devices:
        raise ValueError(f"{path}: no {' or '.join(sorted(kinds))} found")
    return devices


# ==============================================================================
# Raw file
# ==============================================================================

def read_raw(path):
    """Every plot of an ngspice raw file, binary or ASCII, as (name, {vector: array})."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not data:
        raise ValueError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise ValueError(f"{path}: header ends early")
            line = data[position:end].decode("ascii", "replace")
            position = end + 1
            if line.startswith("\t") or line.startswith(" "):
                fields = line.split()
                if len(fields) < 3 or not fields[0].isdigit():
                    raise ValueError(f"{path}: garbled variable line {line!r}")
                names.append(fields[1].lower())
                continue
            key, _, value = line.partition(":")
            key = key.strip()
            if key in ("Binary", "Values"):
                break
            header[key] = value.strip()

        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
            name = header["Plotname"]
        except (KeyError, ValueError):
            raise ValueError(f"{path}: header lacks its plot name, variables or points") from None
        if len(names) != count:
            raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")
        if "complex" in header.get("Flags", ""):
            raise ValueError(f"{path}: plot {name!r} is complex; only DC and transient plots are read")

        if key == "Binary":
            size = count * points * 8
            if position + size > len(data):
                raise ValueError(f"{path}: plot {name!r} holds fewer points than its header says")
            values = numpy.frombuffer(data[position:position + size], dtype="<f8").reshape(points, count)
            position += size
        else:
            raise ValueError(f"{path}: ASCII raw files are not read; write them binary")
        if not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"{path}: plot {name!r} holds a value that is not finite")
        plots.append((name, {vector: values[:, index] for index, vector in enumerate(names)}))
    return plots


# ==============================================================================
# Figures
# ==============================================================================

def node_wave(vectors, node, label):
    if node in GROUND:
        return 0.0
    try:
        return vectors[f"v({node})"]
    except KeyError:
        raise ValueError(f"{label}: node {node} was not saved") from None


def stress(devices, plots, pairs=PAIRS):
    """Highest terminal-pair voltage over the whole of each plot and at its DC points.

    Operating points and DC sweeps are DC points; so is a transient's first point,
    its own operating point. Returns (all, dc, worst device, worst pair)."""
    if not plots:
        raise ValueError("no plot to read")
    highest = highest_dc = -1.0
    worst = ("", "")
    for name, vectors in plots:
        if name not in DC_PLOTS and name != TRAN_PLOT:
            raise ValueError(f"plot {name!r} is neither DC nor transient")
        for device, nodes in devices:
            for first, second in pairs:
                wave = numpy.abs(node_wave(vectors, nodes[first], name) - node_wave(vectors, nodes[second], name))
                wave = numpy.atleast_1d(wave)
                peak = float(numpy.max(wave))
                dc = peak if name in DC_PLOTS else float(wave[0])
                if peak > highest:
                    highest = peak
                    worst = (device, f"v{first}{second}")
                highest_dc = max(highest_dc, dc)
    return highest, highest_dc, worst[0], worst[1]


def highest_difference(devices, plots, first, second):
    """Highest v(first) - v(second) of any device over every plot, with its device."""
    if not plots:
        raise ValueError("no plot to read")
    highest = None
    worst = ""
    for name, vectors in plots:
        for device, nodes in devices:
            wave = node_wave(vectors, nodes[first], name) - node_wave(vectors, nodes[second], name)
            peak = float(numpy.max(numpy.atleast_1d(wave)))
            if highest is None or peak > highest:
                highest = peak
                worst = device
    return highest, worst


def rail_node(devices, rail):
    nodes = {node for _, terminals in devices for node in terminals.values()}
    found = sorted(node for node in nodes if node == rail or node.endswith("." + rail))
    if len(found) != 1:
        raise ValueError(f"{len(found)} nodes named {rail} ({', '.join(found) or 'none'}), one expected")
    return found[0]


def rail_extremes(plots, node):
    """Highest VPRE anywhere, and its lowest and highest at DC points."""
    highest = None
    dc_values = []
    for name, vectors in plots:
        wave = numpy.atleast_1d(node_wave(vectors, node, name))
        highest = float(numpy.max(wave)) if highest is None else max(highest, float(numpy.max(wave)))
        dc_values += list(wave) if name in DC_PLOTS else [float(wave[0])]
    return highest, min(dc_values), max(dc_values)


def rise_time(times, rail, enable, level, tolerance=0.05):
    """Time from enable's rising crossing of level to rail's last entry into its band.

    The band is tolerance of the rail's value just before enable falls again,
    or at the end, and the rail must then stay in it for the last fifth of that
    span. None when enable never rises."""
    times = numpy.asarray(times)
    rail = numpy.asarray(rail)
    enable = numpy.asarray(enable)
    above = enable > level
    rising = numpy.nonzero(~above[:-1] & above[1:])[0]
    if not len(rising):
        return None
    start_index = rising[0] + 1
    falling = numpy.nonzero(above[start_index:-1] & ~above[start_index + 1:])[0]
    stop_index = start_index + falling[0] if len(falling) else len(times) - 1
    final = rail[stop_index]
    if not final > 0:
        raise ValueError(f"rail at {final:g} V when the enabled span ends")
    outside = numpy.nonzero(numpy.abs(rail[start_index:stop_index + 1] - final) > tolerance * final)[0]
    if not len(outside):
        return 0.0
    last = start_index + outside[-1]
    span = times[stop_index] - times[start_index]
    if times[stop_index] - times[last + 1] < 0.2 * span:
        raise ValueError("rail never settles in the enabled span")
    return float(times[last + 1] - times[start_index])


def recovery_time(times, supply, rail, floor, high, low):
    """Longest time from the start of a falling supply step to the rail's last rise above floor.

    A step falls through the midpoint of high and low; it starts where the supply
    last stood within 1% of the swing from high. None when the supply never falls."""
    times = numpy.asarray(times)
    supply = numpy.asarray(supply)
    rail = numpy.asarray(rail)
    middle = (high + low) / 2
    above = supply >= middle
    falls = numpy.nonzero(above[:-1] & ~above[1:])[0]
    rises = numpy.nonzero(~above[:-1] & above[1:])[0]
    near_high = supply >= high - 0.01 * (high - low)

    longest = None
    for fall in falls:
        before = numpy.nonzero(near_high[:fall + 1])[0]
        start = before[-1] if len(before) else 0
        later = rises[rises > fall]
        stop = later[0] + 1 if len(later) else len(times)
        below = numpy.nonzero(rail[start:stop] < floor)[0]
        if not len(below):
            took = 0.0
        elif start + below[-1] + 1 >= stop:
            raise ValueError(f"rail still below {floor:g} V when the supply rises again or the run ends")
        else:
            took = float(times[start + below[-1] + 1] - times[start])
        longest = took if longest is None else max(longest, took)
    return longest
