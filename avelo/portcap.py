"""Port capacitances of the extracted avelo_integ by side.

For each differential pair of ports, the capacitance of each side to avdd, to avss, to the other
side and in total, summed over every capacitor of the cell's extracted netlist, and the difference
by side (p minus n). Unequal sides let avdd ripple into the differential output.

    python3 -m avelo.portcap build/extracted/avelo_integ.spice
"""
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

CELL = "avelo_integ"
SUPPLIES = ("avdd", "avss")
# pair: (p side, n side, what it is)
PAIRS = {
    "x": ("xp", "xn", "integrator input"),
    "y": ("yp", "yn", "integrator input, swapped; the outputs in both instances"),
    "z": ("zp", "zn", "integrator output node, the CM amplifier's input pair"),
}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.IGNORECASE)

INLINE_COMMENT = re.compile(r"\s[$;].*")


class PortcapError(ValueError):
    """A netlist that cannot give the port capacitances."""


# READING

def spice_number(text):
    """A SPICE value such as 1.5f, 2e-15 or 3.2fF, in its base unit."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is not finite")
    return value


def logical_lines(text):
    """(line number, line) with continuation lines joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = INLINE_COMMENT.sub("", raw)
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PortcapError(f"line {number}: continuation with no line before it")
            first, joined = lines[-1]
            lines[-1] = (first, joined + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def read_cell(path, cell=CELL):
    """The cell's ports and its capacitors, as (ports, {(net, net): farads}) with each pair sorted."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PortcapError(f"cannot read {path}: {error.strerror}") from error

    ports = None
    caps = defaultdict(float)
    ended = False
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            ended = True
            break
        if keyword[0] != "c":
            continue
        if len(words) < 4:
            raise PortcapError(f"{path}: line {number}: garbled capacitor '{line}'")
        try:
            value = spice_number(words[3])
        except ValueError as error:
            raise PortcapError(f"{path}: line {number}: garbled capacitor '{line}': {error}") from None
        if value < 0:
            raise PortcapError(f"{path}: line {number}: negative capacitor '{line}'")
        a, b = words[1].lower(), words[2].lower()
        if a != b:
            caps[tuple(sorted((a, b)))] += value
    if ports is None:
        raise PortcapError(f"{path}: no .subckt {cell}")
    if not ended:
        raise PortcapError(f"{path}: .subckt {cell} has no .ends")
    return ports, dict(caps)


# MEASUREMENT

def between(caps, a, b):
    return caps.get(tuple(sorted((a, b))), 0.0)


def total(caps, net):
    return sum(value for pair, value in caps.items() if net in pair)


def side(caps, net, other):
    """One side's capacitance to avdd, to avss, to the other side and in total."""
    return {"avdd": between(caps, net, "avdd"), "avss": between(caps, net, "avss"),
            "other": between(caps, net, other), "total": total(caps, net)}


def measure(ports, caps, pairs=PAIRS):
    """pair name to (p figures, n figures, p minus n), all in farads; every net must be a port."""
    for supply in SUPPLIES:
        if supply not in ports:
            raise PortcapError(f"supply {supply} is not a port of the cell")
    result = {}
    for name, (p, n, _) in pairs.items():
        for net in (p, n):
            if net not in ports:
                raise PortcapError(f"port {net} of pair {name} is absent from the cell's ports")
        pside, nside = side(caps, p, n), side(caps, n, p)
        result[name] = (pside, nside, {key: pside[key] - nside[key] for key in pside})
    return result


# REPORT

COLUMNS = ("avdd", "avss", "other", "total")


def table(result, pairs=PAIRS):
    lines = ["| pair | side | to avdd fF | to avss fF | to the other side fF | total fF |",
             "|---|---|---|---|---|---|"]
    for name, (pside, nside, diff) in result.items():
        p, n, _ = pairs[name]
        for label, figures in ((p, pside), (n, nside), (f"{p} - {n}", diff)):
            # the other side's coupling is shared: no difference
            cells = " | ".join("" if figures is diff and key == "other" else f"{figures[key] * 1e15:.1f}"
                               for key in COLUMNS)
            lines.append(f"| {name} | {label} | {cells} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m avelo.portcap", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the extracted netlist of the cell")
    parser.add_argument("--cell", default=CELL, help=f"the subcircuit (default {CELL})")
    args = parser.parse_args(argv)
    try:
        ports, caps = read_cell(args.netlist, args.cell)
        result = measure(ports, caps)
    except PortcapError as error:
        print(f"portcap: {error}", file=sys.stderr)
        return 1
    print(f"Port capacitances of {args.cell} by side, from {args.netlist}")
    print()
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
