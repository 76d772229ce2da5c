"""Running ngspice decks from a command bench, with signoff's header and cells."""

import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FALLBACK = "Transient op started"

# a deck that hangs (a missing d_cosim file does) is stopped here and fails
TIMEOUT_S = 1800


class BenchError(RuntimeError):
    pass


def compose(deck, header, netlist, extra=""):
    """The bench deck with signoff's header and cells in place of its title line."""
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        title, body = handle.read().split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", extra, body.replace("$ROOT", ROOT)])


def simulate(folder, name, text, fallback_ok=False):
    """Runs the deck in folder as name.sp and returns its log; any error fails, and so does an
    op that fell back to a transient one, unless the caller checks the result another way."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {TIMEOUT_S} s") from error
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(?m)^\s*Error", log):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    if FALLBACK in log and not fallback_ok:
        raise BenchError(f"{name}: the operating point fell back to a transient one, see {name}.log")
    return log


def printed(log, name):
    """The one finite value that the log prints as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s+=\s+(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"expected one value of {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {value}")
    return value
