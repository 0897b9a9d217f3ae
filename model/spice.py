"""Decks of the model benches: filled from templates in benches/, run by ngspice in batch, and read back."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

from measure.waves import MeasureError, refuse_fallback

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# ngspice goes on after some of these and still exits 0. A singular matrix that gmin stepping then
# solves is not among them.
FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"no simulations run|measure .* failed|could not find|unknown subckt|\bnan\b", re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PLACEHOLDER = re.compile(r"@([A-Z_]+)@")


class SimulationError(MeasureError):
    """A simulation that failed or printed nothing usable."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; the model benches run under signoff")
    return value


def fill(template, **values):
    """A deck from benches/TEMPLATE.sp, every @KEY@ replaced by values[key]."""
    text = (BENCHES / template).read_text()

    def replace(match):
        key = match.group(1).lower()
        if key not in values:
            raise KeyError(f"{template}: no value for @{match.group(1)}@")
        return str(values[key])

    return PLACEHOLDER.sub(replace, text)


def simulate(deck, folder, name):
    """Run one deck in folder with ngspice -b and return its log. Any sign of failure raises."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    with open(folder / "cpu.txt", "a") as times:
        times.write(f"{name} {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.2f}\n")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    return check_log(log, name)


def check_log(log, name):
    if found := FAILURES.search(log):
        raise SimulationError(f"{name}: ngspice reported '{found.group(0).strip()}', see {name}.log")
    try:
        refuse_fallback(log)
    except MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
    return log


def printed(log, names):
    """Values that a deck printed as 'name = number', by name, the last where a measure printed it first;
    each must be present and finite."""
    found = {}
    for key, word in PRINTED.findall(log):
        key = key.lower()
        try:
            found[key] = float(word)
        except ValueError:
            raise SimulationError(f"{key} = {word} is not a number") from None
    values = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"{name} was not printed")
        if not math.isfinite(found[name]):
            raise SimulationError(f"{name} = {found[name]} is not finite")
        values[name] = found[name]
    return values


def subcircuits(text):
    """{lower-case name: text of .subckt to .ends} of a netlist."""
    found, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            name, lines = words[1].lower(), [line]
        elif name is not None:
            lines.append(line)
            if keyword == ".ends":
                found[name] = "\n".join(lines) + "\n"
                name = None
    if name is not None:
        raise SimulationError(f"subcircuit {name} has no .ends")
    return found


def port_capacitance(text, cell, port):
    """Farads of the capacitors in a netlist's subcircuit that have one end on a port, as an extraction
    writes them (Cw0 D LE 4.2e-16)."""
    body = subcircuits(text).get(cell.lower())
    if body is None:
        raise SimulationError(f"the netlist holds no subcircuit {cell}")
    total, found = 0.0, 0
    for line in body.splitlines()[1:]:
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        if port.lower() in (words[1].lower(), words[2].lower()):
            try:
                total += spice_number(words[3])
            except ValueError:
                raise SimulationError(f"{cell}: capacitor {words[0]} has no value ({words[3]})") from None
            found += 1
    if not found:
        raise SimulationError(f"{cell}: no capacitor on {port}")
    return total


def without_includes(path):
    """A hand-written level of the macro without its .include lines, whose cells the netlist supplies."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def couplings(text, cell, nets):
    """Farads of the capacitors in a netlist's subcircuit between each two of the nets, keyed by the pair in
    the order of nets, read in one pass."""
    body = subcircuits(text).get(cell.lower())
    if body is None:
        raise SimulationError(f"the netlist holds no subcircuit {cell}")
    order = {net.lower(): index for index, net in enumerate(nets)}
    found = {(first, second): 0.0 for index, first in enumerate(nets) for second in nets[index + 1:]}
    for line in body.splitlines()[1:]:
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        ends = sorted({words[1].lower(), words[2].lower()} & order.keys(), key=order.get)
        if len(ends) == 2 and ends[0] != ends[1]:
            found[nets[order[ends[0]]], nets[order[ends[1]]]] += spice_number(words[3])
    return found


def spice_number(word):
    """A SPICE number with its scale suffix (0.15u, 74.2f, 2e-9)."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.strip().lower())
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)
