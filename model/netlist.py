import math
import re
from pathlib import Path

from measure.record import RecordError


# CONTROLLER HELD BY SOURCES

def logical_lines(text):
    """Lines of a SPICE file with continuations joined; comments and blank lines kept apart."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(lines, cell):
    """Index of the .subckt line of a cell and of its .ends."""
    starts = [n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    if len(starts) != 1:
        raise RecordError(f"expected one .subckt {cell}, found {len(starts)}")
    ends = [n for n, line in enumerate(lines) if n > starts[0] and re.match(r"\.ends\b", line, re.I)]
    if not ends:
        raise RecordError(f".subckt {cell} has no .ends")
    return starts[0], ends[0]


def held_controller(top_text, analog_text, probes=("ota_out",), offset=False):
    """drosa and drosa_analog as drosa_held and drosa_analog_held: the XSPICE controller and
    bridges taken out, the analog sides of the output bridge made ports so that a deck holds
    every control line with a source, and the probed nets of drosa_analog brought out as
    ports too. Every other line, and so the order of the kit devices, is kept. With offset,
    a source of {offset} volts sits between the switches' inp_int and the core's."""
    lines = logical_lines(analog_text)
    start, end = subcircuit(lines, "drosa_analog")
    header = lines[start].split()
    missing = [net for net in probes if not any(net in line.split() for line in lines[start + 1:end])]
    if missing:
        raise RecordError(f"drosa_analog has no net {missing[0]}")
    body = [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]
    if offset:
        body = series_offset(body)
    analog = [" ".join(["".join(header[:1]), "drosa_analog_held", *header[2:], *probes]),
              *body, ".ends drosa_analog_held"]

    lines = logical_lines(top_text)
    start, end = subcircuit(lines, "drosa")
    body = lines[start + 1:end]
    bridges = [line for line in body if re.match(r"a\w*\s.*\bdrosa_to_analog\s*$", line, re.I)]
    if len(bridges) != 1:
        raise RecordError(f"expected one output bridge in drosa, found {len(bridges)}")
    vectors = re.findall(r"\[([^\]]*)\]", bridges[0])
    if len(vectors) != 2:
        raise RecordError(f"unparsed output bridge {bridges[0][:60]!r}")
    controls = vectors[1].split()

    kept = []
    for line in body:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if re.match(r"(a\w*|\.model)$", tokens[0] if tokens else "", re.I):
            continue
        if tokens and tokens[-1].lower() == "drosa_analog":
            line = " ".join(tokens[:-1] + list(probes) + ["drosa_analog_held"])
        kept.append(line)
    if sum(line.split()[-1] == "drosa_analog_held" for line in kept if line.split()) != 1:
        raise RecordError("drosa holds no single instance of drosa_analog")
    header = lines[start].split()
    top = [" ".join(header[:1] + ["drosa_held"] + header[2:] + controls + list(probes)),
           *kept, ".ends drosa_held"]
    return "\n".join(analog + [""] + top) + "\n", controls


def series_offset(body):
    """Body lines of drosa_analog with the core's inp_int moved to inp_core and a source from
    inp_int to it. A voltage source draws no mismatch, so every kit device keeps its draw."""
    cores = [n for n, line in enumerate(body) if line.split()[-1].lower() == "drosa_core"]
    if len(cores) != 1:
        raise RecordError(f"expected one instance of drosa_core in drosa_analog, found {len(cores)}")
    tokens = body[cores[0]].split()
    if tokens.count("inp_int") != 1:
        raise RecordError("the instance of drosa_core does not take inp_int once")
    tokens[tokens.index("inp_int")] = "inp_core"
    body = list(body)
    body[cores[0]] = " ".join(tokens)
    return body + ["voffset inp_core inp_int {offset}"]


# DECKS

def inline(text, root):
    """Text with $ROOT spelled out and each file that it includes from $ROOT written in
    place, as signoff does for a deck, so that those files may use $ROOT too."""
    def expand(found):
        path = Path(str(root) + found.group(1))
        if not path.is_file():
            raise RecordError(f"{path}: no such file to include")
        return inline(path.read_text(), root)
    text = re.sub(r"(?im)^\.include\s+\$ROOT(\S+)\s*$", expand, text)
    return text.replace("$ROOT", str(root))


def assemble(body, header, netlist, root, control=""):
    """A deck from a plain bench deck: its title, the corner's models and cells, its own lines
    with $ROOT spelled out, and more control lines ahead of .end."""
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise RecordError("a bench deck starts with its title line")
    rest = inline("\n".join(lines[1:]), root)
    found = list(re.finditer(r"(?im)^\.end\s*$", rest))
    if not found:
        raise RecordError("a bench deck ends with .end")
    rest = rest[:found[-1].start()]
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{rest}\n{control}.end\n"


# NGSPICE LOGS AND DUMPS

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open|^Undefined parameter|"
                   r"^Too (few|many) parameters for subcircuit|measure\s+\S+\s+failed")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def log_values(text, names):
    """The last value printed as 'name = number' for each name; a missing one fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise RecordError(f"unreadable value in {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"the log printed no {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise RecordError(f"{name} is not finite")
    return found


def threshold_check(model, transistor, prefix="m.xdut.xanalog."):
    """Largest difference of delvto, in volts, between the devices of the analog blocks in two
    dumps, and how many were compared. A device in one dump alone fails."""
    left = {name for name in model if name.startswith(prefix)}
    right = {name for name in transistor if name.startswith(prefix)}
    if not left:
        raise RecordError(f"no device under {prefix} to compare")
    if left != right:
        extra = sorted(left ^ right)
        raise RecordError(f"{len(extra)} devices are in one run only, {extra[0]} first")
    worst = max(abs(model[name]["delvto"] - transistor[name]["delvto"]) for name in left)
    return worst, len(left)
