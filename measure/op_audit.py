import argparse
import os
import re
import sys
from typing import NamedTuple

from measure.record import RecordError, device_dump, record_path

CELL = "drosa_core"
SCHEMATIC = "build/xschem/drosa_core.spice"
NETLIST = "op_audit_netlist.txt"
INPUTS = ((0.35, "op_audit_035.txt"), (0.6, "op_audit_060.txt"), (0.85, "op_audit_085.txt"))

# Folded branches and the pair, in drosa_ota (instance x1 of the core)
DEVICES = tuple(f"x1.xm{number}" for number in range(1, 14))

MOSFET = re.compile(r"sky130_fd_pr__[np]fet\w*$")
LISTING_LINE = re.compile(r"\s*\d+ : (.*)$")


class Device(NamedTuple):
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


# NETLIST TEXT

def read_text(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    with open(path) as file:
        return file.read().splitlines()


def spice_lines(path):
    """Logical lines of a SPICE file, lower case, continuations joined and comments dropped."""
    lines = []
    for text in read_text(path):
        text = text.strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise RecordError(f"{path}: continuation before the first line")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def listing_lines(path):
    """Lines of `listing logical`: a title, then every line numbered."""
    lines = []
    texts = read_text(path)
    for number, text in enumerate(texts[1:], start=2):
        if not text.strip():
            continue
        found = LISTING_LINE.match(text)
        if not found:
            raise RecordError(f"{path}:{number}: unparsed line {text[:60]!r}")
        lines.append(found.group(1).strip().lower())
    if not lines:
        raise RecordError(f"{path}: empty listing")
    return lines


# SUBCIRCUITS AND FLAT DEVICES

def subcircuits(lines, path):
    """Ports and body of every .subckt, and the lines outside them."""
    cells = {}
    top = []
    body = None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            if body is not None:
                raise RecordError(f"{path}: .subckt {tokens[1]} inside another")
            ports = []
            for token in tokens[2:]:
                if token == "params:" or "=" in token:
                    break
                ports.append(token)
            body = []
            cells[tokens[1]] = (ports, body)
        elif tokens[0] == ".ends":
            body = None
        elif body is not None:
            body.append(tokens)
        else:
            top.append(tokens)
    return cells, top


def instance(tokens, cells, path):
    """Subcircuit and nets of an x line, positional or named parameters alike."""
    for position, token in enumerate(tokens[1:], start=1):
        if "=" in token:
            break
        if MOSFET.match(token) and position == 5:
            return token, tokens[1:5]
        if token in cells and len(cells[token][0]) == position - 1:
            return token, tokens[1:position]
    raise RecordError(f"{path}: no subcircuit found in {' '.join(tokens)[:80]!r}")


def flatten(cells, cell, path):
    """Every MOSFET under cell, by instance path (x1.xm3), with nets named as Magic names
    them (x1_src); the ports keep the cell's own names."""
    if cell not in cells:
        raise RecordError(f"{path}: no .subckt {cell}")
    devices = {}

    def expand(name, outer, prefix):
        for tokens in cells[name][1]:
            if not tokens[0].startswith("x"):
                continue
            target, nets = instance(tokens, cells, path)
            flat = [outer.get(net, net if net == "0" else "_".join(prefix + [net])) for net in nets]
            where = prefix + [tokens[0]]
            if MOSFET.match(target):
                device = Device(target, *flat)
                key = ".".join(where)
                if devices.get(key, device) != device:
                    raise RecordError(f"{path}: {key} appears twice with different nets")
                devices[key] = device
            elif target in cells:
                expand(target, dict(zip(cells[target][0], flat)), where)

    ports = cells[cell][0]
    expand(cell, {port: port for port in ports}, [])
    return devices


def core_instance(top, cells, cell, path):
    names = [tokens[0] for tokens in top
             if tokens[0].startswith("x") and cell in tokens and instance(tokens, cells, path)[0] == cell]
    if len(names) != 1:
        raise RecordError(f"{path}: expected one instance of {cell}, found {len(names)}")
    return names[0]


def simulated_devices(path, cell=CELL):
    cells, top = subcircuits(listing_lines(path), path)
    return core_instance(top, cells, cell, path), flatten(cells, cell, path)


def schematic_devices(path, cell=CELL):
    cells, _ = subcircuits(spice_lines(path), path)
    return flatten(cells, cell, path)


# OPERATING POINTS

def operating_points(path):
    """vds and vdsat of every device in an ngspice `show` dump written with altshow."""
    return device_dump("\n".join(read_text(path)), path, ("vds", "vdsat"))


def core_points(points, core, devices, path):
    """Operating points of the core's devices, by instance path."""
    found = {}
    for name, values in points.items():
        parts = name.split(".")
        if len(parts) < 4 or parts[0] != "m" or parts[1] != core:
            continue
        key = ".".join(parts[2:-1])
        if key not in devices or parts[-1] != "m" + devices[key].kind:
            raise RecordError(f"{path}: {name} is not a device of the netlist")
        found[key] = (values["vds"], values["vdsat"])
    return found


# MATCHING AND MARGINS

def orientation(simulated, wanted):
    """+1 where the nets agree, -1 where drain and source are swapped, 0 for no match."""
    if (simulated.kind, simulated.gate, simulated.bulk) != (wanted.kind, wanted.gate, wanted.bulk):
        return 0
    if (simulated.drain, simulated.source) == (wanted.drain, wanted.source):
        return 1
    if (simulated.drain, simulated.source) == (wanted.source, wanted.drain):
        return -1
    return 0


def match(schematic, simulated, names=DEVICES):
    """Simulated devices of each schematic device, with their orientations. Fingers of one
    device, and devices that the schematic itself puts in parallel, all match."""
    matches = {}
    for name in names:
        if name not in schematic:
            raise RecordError(f"schematic has no device {name}")
        found = [(key, orientation(device, schematic[name])) for key, device in simulated.items()]
        found = [(key, sign) for key, sign in found if sign]
        if not found:
            raise RecordError(f"{name}: no simulated device has its type and nets {schematic[name]}")
        matches[name] = found
    return matches


def margin(vds, vdsat, sign):
    """Saturation margin in volts. A pfet's vds is positive from source to drain in this
    model, and flips sign with the device's drain and source."""
    return sign * vds - vdsat


def margins(matches, inputs):
    """Smallest margin of each schematic device at each input; inputs holds one
    {path: (vds, vdsat)} an input."""
    table = {}
    for name, found in matches.items():
        row = []
        for points in inputs:
            missing = [key for key, _ in found if key not in points]
            if missing:
                raise RecordError(f"{name}: no operating point for {missing[0]}")
            row.append(min(margin(*points[key], sign) for key, sign in found))
        table[name] = row
    return table


def worst(table, levels):
    """Smallest margin of all devices, and the input where it occurs."""
    value, level = min((value, level) for row in table.values() for value, level in zip(row, levels))
    return value, level


# FIGURES

def main(argv=None):
    parser = argparse.ArgumentParser(description="Saturation margin of the folded branches and the pair")
    parser.add_argument("--schematic", default=SCHEMATIC,
                        help="schematic netlist of the core, relative to the project's root")
    args = parser.parse_args(argv)

    try:
        schematic = schematic_devices(args.schematic)
        netlist = record_path(NETLIST)
        core, simulated = simulated_devices(netlist)
        inputs = []
        for _, name in INPUTS:
            path = record_path(name)
            inputs.append(core_points(operating_points(path), core, simulated, path))
        table = margins(match(schematic, simulated), inputs)
        value, level = worst(table, [level for level, _ in INPUTS])
    except RecordError as error:
        print(f"op_audit: {error}", file=sys.stderr)
        return 1

    for name, row in table.items():
        print(f"margin_{name.split('.')[-1]}_mv = {min(row) * 1e3:.3f}")
    print(f"margin_mv = {value * 1e3:.3f}")
    print(f"margin_input_v = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
