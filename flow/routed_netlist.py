import argparse
import re
import sys
from pathlib import Path

PORTS = ["clk", "en", "trim_en", "cmp", "en_bias", "cal", "rst", "lclk", "half", "done",
         "code[5]", "code[4]", "code[3]", "code[2]", "code[1]", "code[0]", "VDD", "VSS"]
CAP_UNITS = {"PF": 1e-12, "FF": 1e-15}


class NetlistError(RuntimeError):
    pass


def node_name(name):
    name = name.replace("\\", "")
    return re.sub(r"\[(\d+)\]", r"_\1", name)


def spice_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before the first line")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def read_cdl(text):
    ports = None
    instances = []
    for line in spice_lines(text):
        fields = line.split()
        keyword = fields[0].upper()
        if keyword == ".SUBCKT":
            ports = fields[2:]
        elif keyword == ".ENDS":
            continue
        elif keyword.startswith("X"):
            if len(fields) < 3:
                raise NetlistError(f"short instance line: {line}")
            instances.append((fields[0], fields[1:-1], fields[-1]))
        else:
            raise NetlistError(f"unexpected line: {line}")
    if ports is None or not instances:
        raise NetlistError("no subcircuit with instances")
    return ports, instances


def read_spef_caps(text):
    unit = None
    names = {}
    caps = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in CAP_UNITS:
                raise NetlistError(f"unknown capacitance unit: {line}")
            unit = float(fields[1]) * CAP_UNITS[fields[2].upper()]
        elif re.fullmatch(r"\*\d+", fields[0]) and len(fields) == 2:
            names[fields[0]] = fields[1]
        elif fields[0] == "*D_NET":
            if unit is None:
                raise NetlistError("*D_NET before *C_UNIT")
            if len(fields) != 3:
                raise NetlistError(f"unreadable net: {line}")
            net = names.get(fields[1], fields[1]) if fields[1].startswith("*") else fields[1]
            if net.startswith("*"):
                raise NetlistError(f"net {net} is not in the name map")
            try:
                caps[net] = float(fields[2]) * unit
            except ValueError:
                raise NetlistError(f"unreadable capacitance: {line}") from None
    if not caps:
        raise NetlistError("no net capacitance")
    return caps


def write_netlist(ports, instances, caps, name):
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise NetlistError(f"ports missing: {', '.join(missing)}")
    nets = {node for _, nodes, _ in instances for node in nodes} | set(ports)
    known = {node_name(net) for net in nets}
    unknown = [net for net in caps if node_name(net) not in known]
    if unknown:
        raise NetlistError(f"nets of the parasitics not in the netlist: {', '.join(unknown[:5])}")

    lines = [f".subckt {name} " + " ".join(node_name(port) for port in PORTS)]
    for instance, nodes, master in instances:
        lines.append(f"x{node_name(instance[1:]).replace('$', '_')} "
                     + " ".join(node_name(node) for node in nodes) + f" {master}")

    # WIRE CAPACITANCE
    for count, (net, cap) in enumerate(sorted(caps.items()), 1):
        if cap > 0.0:
            lines.append(f"cwire{count} {node_name(net)} VSS {cap:.4e}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cdl")
    parser.add_argument("spef")
    parser.add_argument("output")
    parser.add_argument("--name", default="sar_ctrl_routed")
    args = parser.parse_args()
    try:
        ports, instances = read_cdl(Path(args.cdl).read_text())
        caps = read_spef_caps(Path(args.spef).read_text())
        text = write_netlist(ports, instances, caps, args.name)
    except (NetlistError, OSError) as error:
        print(f"routed_netlist: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
