"""Fit the filter's nodeset (spice/avelo_opstart.spice) to its solved operating points.

Newton reaches the extracted filter's operating point from a start within some tens of mV of it
(docs/failures/operating-point.md). Each named net of avelo_core moves with the supply and the
temperature far more than with the process, so one nodeset serves every point of the cube when
each net is written as

    v = a + b vdd + c (T - 27) / 100

(and + d dvdd for a net of the logic supply's domain, bias_ok and the level shifter's nodes, where
no fit without it meets), with the
coefficients fitted by least squares to the opstart bench's runs at the corners' supply and
temperature ends and at the typical point, one set for each range. Run by `make opstart`:

    python3 tools/opstart.py OUT_DIR RUN_DIR...

which writes OUT_DIR/avelo_opstart.spice, the nodeset of avelo_core, and
OUT_DIR/avelo_opstart_m.spice, its lines for integrator M and the references alone (for a rig of
one integrator named as in avelo_core, such as integ_gm's),

where each RUN_DIR is a run folder of the opstart bench (its deck run.sp, and nets_1.dat for the
fast range and nets_0.dat for light-load). It fails on a missing or garbled
file, and on a net whose fit misses a run by more than LIMIT_V.
"""
import os
import re
import sys

import numpy as np

LIMIT_V = 0.06          # a fit further than this from any run is no start: stop
SKIP = {"avdd", "avss", "dvdd", "range"}   # driven by the rig, or the reference node


def read_nets(path):
    """the node voltages that the opstart bench's wrdata wrote: {name: volts}"""
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or len(lines[0]) < 2:
        raise ValueError(f"{path}: not one header and one row of equal length")
    # with wr_singlescale the first column is the scale; every other one is a vector
    return {name: float(value) for name, value in zip(lines[0][1:], lines[1][1:])}


def point(run_dir):
    """(vdd, temp, dvdd) of a run, from its deck's .param and .temp lines"""
    with open(os.path.join(run_dir, "run.sp")) as f:
        deck = f.read()
    found = [re.search(rf"(?m)^\.{key}\s*(-?[0-9.]+)\s*$", deck) for key in ("param vdd=", "temp", "param dvdd=")]
    if not all(found):
        raise ValueError(f"{run_dir}/run.sp: no .param vdd, .temp or .param dvdd line")
    return tuple(float(m.group(1)) for m in found)


def core_name(net):
    """the net's name inside avelo_core, or None where it is not one of the core's named nets"""
    if "#" in net or net.startswith("n.") or re.search(r"(^|\.)(net|well)_[0-9_]+", net):
        return None      # device-internal nodes and nets named only by their coordinates
    if net.startswith("xdut.xcore."):
        name = net[len("xdut.xcore."):]
    elif net in ("inp", "inn", "outp", "outn", "vcm", "bias_ok"):
        name = net
    elif net in ("xdut.cm_m", "xdut.cm_o"):
        name = "cmo_" + net[-1]
    else:
        return None
    return None if name in SKIP else name


def fit(points, values, logic=False):
    """least-squares a, b, c (and d with logic) of v = a + b vdd + c (T - 27) / 100 (+ d dvdd),
    and the largest miss"""
    A = np.array([[1.0, vdd, (t - 27.0) / 100.0] + ([dvdd] if logic else []) for vdd, t, dvdd in points])
    y = np.array(values)
    coef, *_ = np.linalg.lstsq(A, y, rcond=None)
    miss = float(np.abs(A @ coef - y).max())
    return list(coef) + ([] if logic else [0.0]), miss


# the nets of the logic supply's domain: the supply-good output and the level shifter's nodes
def logic(name):
    return name == "bias_ok" or name.startswith("xls.")


def fit_net(name, points, values):
    """a net's fit; with dvdd for a net of the logic supply's domain where the fit without it
    misses by more than LIMIT_V"""
    coef, miss = fit(points, values)
    return (coef, miss) if miss <= LIMIT_V or not logic(name) else fit(points, values, logic=True)


# the nets of integrator M and the references: all but integrator O's, Cm's and the filter's output
# common mode of integrator O
def in_m(name):
    return not (name.startswith(("xint_o.", "xcm_", "ib_o")) or name == "cmo_o")


def main(out_dir, run_dirs):
    if len(run_dirs) < 4:
        raise SystemExit("opstart: at least four runs are needed for three coefficients")
    points = [point(d) for d in run_dirs]
    ranges = {}
    for level in ("1", "0"):
        runs = [read_nets(os.path.join(d, f"nets_{level}.dat")) for d in run_dirs]
        nets = {}
        for full in runs[0]:
            name = core_name(full)
            if name is None:
                continue
            if any(full not in r for r in runs):
                raise SystemExit(f"opstart: {full} missing from a run")
            nets[name] = fit_net(name, points, [r[full] for r in runs])
        ranges[level] = nets
    if set(ranges["1"]) != set(ranges["0"]):
        raise SystemExit("opstart: the two ranges name different nets")
    worst = max((miss, name) for nets in ranges.values() for name, (_, miss) in nets.items())
    if worst[0] > LIMIT_V:
        raise SystemExit(f"opstart: {worst[1]} fitted {worst[0]:.3f} V from a run (limit {LIMIT_V} V)")
    c0 = lambda c: [round(x, 4) + 0.0 for x in c]     # no -0.0000
    term = lambda c: f"{c[0]:.4f}{c[1]:+.4f}*vdd{c[2]:+.4f}*(opstart_temp-27)/100" + (
        f"{c[3]:+.4f}*dvdd" if c[3] else "")
    head = [
        f"* fitted to {len(run_dirs)} opstart runs: " + ", ".join(
            os.path.basename(os.path.normpath(d)) for d in run_dirs),
        f"* each net a + b vdd + c (T - 27)/100 (+ d dvdd) in both ranges; largest miss {worst[0] * 1000:.1f} mV ({worst[1]})",
        "* opstart_fast selects the range, opstart_temp is the run's temperature (benches set both)",
    ]
    for fname, title, keep in (
            ("avelo_opstart.spice", "the nodeset of avelo_core", lambda n: True),
            ("avelo_opstart_m.spice", "avelo_core's nodeset for integrator M and the references alone", in_m)):
        out = [f"* {fname[:-6]}: {title}, generated by tools/opstart.py (make opstart); do not edit"] + head
        for name in sorted(n for n in ranges["1"] if keep(n)):
            f1, f0 = ranges["1"][name][0], ranges["0"][name][0]
            out.append(f".nodeset v({name})={{opstart_fast ? {term(c0(f1))} : {term(c0(f0))}}}")
        with open(os.path.join(out_dir, fname), "w") as f:
            f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: opstart.py OUT_DIR RUN_DIR...")
    main(sys.argv[1], sys.argv[2:])
