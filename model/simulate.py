import os
import re
import subprocess
from pathlib import Path

from measure.record import RecordError
from model.netlist import assemble, held_controller, log_errors

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_KEYS = ("DIR", "HEADER", "NETLIST", "CORNER", "TEMP", "VDD")
HELD = {"drosa_held.spice": False, "drosa_held_offset.spice": True}   # file, series offset source
TOLERANCES = r"(?m)^\.include \$ROOT/benches/tolerances\.spice[ \t]*$"


class SimulationError(RuntimeError):
    pass


def signoff_environment():
    """What signoff tells a command bench about its run; a missing key fails."""
    missing = [key for key in SIGNOFF_KEYS if not os.environ.get(f"SIGNOFF_{key}")]
    if missing:
        raise RecordError(f"not run by signoff: SIGNOFF_{missing[0]} is not set")
    told = {key.lower(): os.environ[f"SIGNOFF_{key}"] for key in SIGNOFF_KEYS}
    told["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return told


def run(deck_text, name, folder):
    """Write a deck to the run folder and simulate it; any ngspice error or a non-zero exit
    raises. Returns the log's text."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as output:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = log_errors(text)
    if errors or done.returncode:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: {reason}; see {log}")
    return text


def transistor_deck(told):
    """The calibration deck as it stands, with a dump of every device's threshold shift."""
    body = (ROOT / "benches/calibration.sp").read_text()
    dump = ".control\nset altshow\nshow m : delvto > devices_transistor.txt\n.endc\n"
    return assemble(body, told["header"], told["netlist"], ROOT, dump)


def model_deck(told, name="model_sweep", tolerances=None):
    """A deck of the model's own, with the controller of spice/drosa.spice held by sources,
    and with another tolerance file in place of benches/tolerances.spice where one is given."""
    top = (ROOT / "spice/drosa.spice").read_text()
    analog = (ROOT / "spice/drosa_analog.spice").read_text()
    for file, offset in HELD.items():
        held, _ = held_controller(top, analog, offset=offset)
        (Path(told["dir"]) / file).write_text(held)
    body = (ROOT / f"benches/{name}.sp").read_text()
    if tolerances:
        body = swap_tolerances(body, tolerances)
    return assemble(body, told["header"], told["netlist"], ROOT)


def swap_tolerances(body, tolerances):
    """A deck's text with its include of benches/tolerances.spice pointing at another file."""
    path = Path(tolerances).resolve()
    if not path.is_file():
        raise RecordError(f"{tolerances}: no such tolerance file")
    found = re.findall(TOLERANCES, body)
    if len(found) != 1:
        raise RecordError(f"expected one include of benches/tolerances.spice, found {len(found)}")
    return re.sub(TOLERANCES, f".include {path}", body)
