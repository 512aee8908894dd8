"""The model bench: block runs of avelo_integ at the point, the model's figures, and the transistors' fast-range ac.

python3 -m model.bench, from the project's root, with signoff's SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_TEMP set. It prints 'name = number' figures and exits non-zero when a
run or a reading fails.
"""

import math
import os
import sys
from pathlib import Path

from model import ModelError, blocks, distortion, noise, spice
from model import biquad as bq

ROOT = Path(__file__).resolve().parent.parent
AC_BENCH = ROOT / "benches" / "ac_fast.spice"
CELLS = ("avelo_integ", "avelo_bias", "avelo_cbias", "avelo_ls")

THD_HZ = 200e3
THD_AMPLITUDE_V = 0.3       # per side: 1.2 Vpp differential at the source
HD3_PROBE_V = 0.12          # one gm's differential input for its own HD3 figure
START_HZ = {"fast": 1e6, "slow": 1e5}
ITERATIONS = 6


# THE POINT

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: run the model through signoff")
    return value


def passives(filter_text):
    """Cm's instance and the loads around the cells, per side, from the filter's own subcircuits."""
    above = spice.subcircuits(filter_text)
    for name in ("avelo_core", "avelo_ports"):
        if name not in above:
            raise ModelError(f"the ac bench's circuit holds no subcircuit {name}")
    core = above["avelo_core"][1]
    ports = above["avelo_ports"][1]

    # Cm is the cap_cmim on M's node pair; others (the bias lines' decoupling) are not in the signal path
    cm = [fields for fields in core if len(fields) > 3 and fields[3] == "cap_cmim" and {"mp", "mn"} & set(fields[1:3])]
    sides = {fields[1]: fields for fields in cm}
    if len(cm) != 2 or set(sides) != {"mp", "mn"} or sides["mp"][2:] != sides["mn"][2:]:
        raise ModelError("avelo_core does not hold one equal cap_cmim on each of mp and mn")

    def per_side(body, p, n):
        return (spice.capacitors(body, p) + spice.capacitors(body, n)) / 2

    resistors = [fields for fields in ports if fields[0].startswith("r") and set(fields[1:3]) in ({"sp", "inp"},
                                                                                                 {"sn", "inn"})]
    if len(resistors) != 2:
        raise ModelError("avelo_ports does not hold one source resistor on each side")
    return {
        "cm_instance": " ".join(sides["mp"][3:]),
        "Cw_in": per_side(core, "inp", "inn"),
        "Cw_M": per_side(core, "mp", "mn"),
        "Cw_out": per_side(core, "outp", "outn"),
        "Cadc": per_side(ports, "outp", "outn"),
        "Rs": sum(spice.value(fields[3]) for fields in resistors) / 2,
    }


def port_wiring(cells):
    """The extracted cell's own wiring capacitance on each port pair, per side (already in the block runs)."""
    body = cells["avelo_integ"][1]
    return {port: (spice.capacitors(body, port + "p") + spice.capacitors(body, port + "n")) / 2 for port in "xyz"}


# PREDICTIONS

def filter_model(ports, loads, frequency, ports_o=None):
    """The biquad with both cells' parameters taken at frequency, and Cm from its own run; integrator O
    is the same cell unless its own run ports_o is given."""
    cell = blocks.integrator(ports, frequency)
    other = cell if ports_o is None else blocks.integrator(ports_o, frequency)
    return bq.Biquad(M=cell, O=other, Cm=blocks.capacitance_cm(ports, frequency), Cadc=loads["Cadc"],
                     Cw_in=loads["Cw_in"], Cw_M=loads["Cw_M"], Cw_out=loads["Cw_out"], Rs=loads["Rs"])


def predicted_cutoff(ports, loads, start, ports_o=None):
    """f3db with the parameters taken at the cutoff itself."""
    frequency = start
    for _ in range(ITERATIONS):
        model = filter_model(ports, loads, frequency, ports_o)
        cutoff = bq.cutoff(model)
        if abs(cutoff - frequency) < 1e-6 * frequency:
            return cutoff, model
        frequency = cutoff
    raise ModelError(f"the cutoff did not settle in {ITERATIONS} passes ({frequency:g} Hz)")


def range_figures(name, folder, loads, temperature, with_noise):
    ports = blocks.read_admittance(folder)
    vd, current, vc, gm_vc = blocks.read_transfer(folder)
    k1, k2 = distortion.cm_sensitivity(vc, gm_vc)
    transfer = distortion.Transfer(vd, current, k1, k2)
    a3 = distortion.third_order(vd, current)

    cutoff, model = predicted_cutoff(ports, loads, START_HZ[name])
    cell = model.M
    node_m = bq.node_capacitance(model, bq.M, cutoff)
    node_out = bq.node_capacitance(model, bq.OUT, cutoff)
    figures = {
        f"f3db_{name}_hz": cutoff,
        f"f0_naive_{name}_hz": bq.w0(cell.gm, model.Cm, loads["Cadc"]) / (2 * math.pi),
        f"f0_{name}_hz": bq.w0(cell.gm, node_m, node_out) / (2 * math.pi),
        f"q_{name}": bq.quality(node_m, node_out),
        f"cm_{name}_pf": model.Cm * 1e12,
        f"c_node_m_{name}_pf": node_m * 1e12,
        f"c_node_out_{name}_pf": node_out * 1e12,
        f"gm_{name}_us": cell.gm * 1e6,
        f"gm_dc_{name}_us": transfer.gm * 1e6,
        f"gm_phase_{name}_deg": math.degrees(cell.phase),
        f"gm_xy_asymmetry_{name}_pct": 100 * blocks.gm_asymmetry(ports, cutoff),
        f"go_{name}_ns": cell.go * 1e9,
        f"cz_{name}_ff": cell.Cz * 1e15,
        f"cgx_{name}_ff": cell.Cgx * 1e15,
        f"cgy_{name}_ff": cell.Cgy * 1e15,
        f"cb_{name}_ff": cell.Cb * 1e15,
        f"cxz_{name}_ff": cell.Cxz * 1e15,
        f"cyz_{name}_ff": cell.Cyz * 1e15,
        f"a3_{name}_per_v2": a3,
        f"hd3_gm_{name}_db": 20 * math.log10(distortion.hd3_from_a3(a3, HD3_PROBE_V)),
        f"k1_{name}_per_v": k1,
        f"k2_{name}_per_v2": k2,
    }

    linear = filter_model(ports, loads, THD_HZ)
    for connection in ("swapped", "conventional"):
        thd, hd3 = distortion.thd(linear, (transfer, transfer), connection, THD_AMPLITUDE_V, THD_HZ)
        label = name if connection == "swapped" else f"conventional_{name}"
        figures[f"thd_{label}_db"] = thd
        figures[f"hd3_{label}_db"] = hd3

    if with_noise:
        current = blocks.read_noise(folder)
        frequency = noise.band()
        density = current.at(frequency)
        output = noise.output_density(model, frequency, density, density, temperature)
        figures["vn_uv"] = noise.rms(frequency, output) * 1e6
        figures[f"en_{name}_nv"] = math.sqrt(noise.input_density(current.at(cutoff), cell.gm)) * 1e9
    return figures


# RUNS

def run_blocks(folder, header, netlist, loads):
    for name in ("fast", "slow"):
        run_folder = folder / f"block_{name}"
        run_folder.mkdir(exist_ok=True)
        deck = run_folder / "integ.sp"
        deck.write_text(blocks.deck(header, netlist, name, loads["cm_instance"], noise=name == "fast"))
        spice.run(deck.name, run_folder, "integ.log")


def run_transistors(folder, header, netlist, filter_text):
    """The ac bench's own circuit and analysis, on the point's netlist."""
    title, _, rest = filter_text.partition("\n")
    deck = folder / "ac_fast.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}.end\n")
    text = spice.run(deck.name, folder, "ac_fast.log")
    return spice.figure(text, "f3db_hz", "ac_fast.log")


def read_cells(netlist):
    """The point's cells from $SIGNOFF_NETLIST, the ac bench's circuit around them and its passives."""
    try:
        cells = spice.subcircuits(Path(netlist).read_text())
    except OSError as error:
        raise ModelError(f"cannot read {netlist}: {error.strerror}") from error
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise ModelError(f"{netlist} holds no {', '.join(missing)}")
    filter_text = spice.expand(AC_BENCH, cells)
    return cells, filter_text, passives(filter_text)


def print_figures(figures):
    """'name = number' lines, for signoff; a figure that is not finite fails the run."""
    for name, number in figures.items():
        if not math.isfinite(number):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {number:.6g}")


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))
    cells, filter_text, loads = read_cells(netlist)

    run_blocks(folder, header, netlist, loads)
    figures = {}
    figures.update(range_figures("fast", folder / "block_fast", loads, temperature, with_noise=True))
    figures.update(range_figures("slow", folder / "block_slow", loads, temperature, with_noise=False))
    for port, capacitance in port_wiring(cells).items():
        figures[f"cw_{port}_ff"] = capacitance * 1e15

    transistors = run_transistors(folder, header, netlist, filter_text)
    figures["f3db_transistors_hz"] = transistors
    figures["f3db_err_pct"] = 100 * abs(figures["f3db_fast_hz"] - transistors) / transistors

    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
