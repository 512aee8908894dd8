import math
import re
import subprocess
from pathlib import Path

import numpy as np

from model import ModelError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# VALUES AND NETLISTS

def value(text):
    """A SPICE number with its scale suffix: 20f, 4.4p, 1k, 10Meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE value")
    number = float(match.group(1))
    return number * SCALE[match.group(2)] if match.group(2) else number


def subcircuits(text):
    """Subcircuit name to (ports, body lines), lower case, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {}
    name = None
    for line in lines:
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            if name is not None:
                raise ModelError(f"subcircuit {fields[1]} opens inside {name}")
            name, ports, body = fields[1], [field for field in fields[2:] if "=" not in field], []
        elif fields[0] == ".ends":
            if name is None:
                raise ModelError(".ends without .subckt")
            found[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(fields)
    if name is not None:
        raise ModelError(f"subcircuit {name} has no .ends")
    return found


def capacitors(body, node):
    """Sum of the plain capacitors (C lines with a value) from node to anywhere else."""
    total = 0.0
    for fields in body:
        if fields[0].startswith("c") and len(fields) >= 4 and node in fields[1:3] and fields[1] != fields[2]:
            total += value(fields[3])
    return total


def instance(body, name):
    """One instance's nodes and parameters: (fields without parameters, {parameter: text})."""
    for fields in body:
        if fields[0] == name:
            return [field for field in fields if "=" not in field], dict(
                field.split("=", 1) for field in fields if "=" in field)
    raise ModelError(f"no instance {name}")


def expand(deck, cells, seen=()):
    """A deck's text with its .include files inlined, minus those that define a cell the netlist holds."""
    deck = Path(deck)
    if deck in seen:
        raise ModelError(f"{deck} includes itself")
    try:
        text = deck.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {deck}: {error.strerror}") from error

    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            included = deck.parent / fields[1].strip("'\"")
            inner = expand(included, cells, seen + (deck,))
            if set(subcircuits(inner)) & set(cells):
                continue
            lines.append(f"* {fields[1]}")
            lines.extend(inner.splitlines())
        elif fields and fields[0].lower() == ".end":
            continue
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


# RUNS

def run(deck, folder, log):
    """Run ngspice in batch on one deck in folder; its output goes to log. A failed run raises."""
    folder = Path(folder)
    with open(folder / log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|.*simulation\(s\) aborted|.*Simulation interrupted)", text,
                                           re.MULTILINE | re.IGNORECASE):
        lines = [line for line in text.splitlines() if re.search(r"error|abort|interrupt|fail", line, re.IGNORECASE)]
        raise ModelError(f"ngspice failed on {deck} (exit {result.returncode}): " + " | ".join(lines[-4:]))
    return text


def figure(text, name, source):
    """A 'name = number' line that a run printed, once."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != 1:
        raise ModelError(f"{source} prints {name} {len(values)} times, not once")
    try:
        number = float(values[0])
    except ValueError:
        raise ModelError(f"{source}: {name} = {values[0]} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{source}: {name} = {values[0]} is not finite")
    return number


def table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read block run table {path}: {error.strerror}") from error
    if len(lines) < 2:
        raise ModelError(f"block run table {path} holds no data")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ModelError(f"block run table {path} lacks {', '.join(missing)} (header: {' '.join(lines[0])})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ModelError(f"block run table {path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"block run table {path} line {number} is not numbers") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"block run table {path} holds a value that is not finite")
    return {name: data[:, header.index(name.lower())] for name in names}
