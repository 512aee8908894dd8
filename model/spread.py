"""The model's cutoff under mismatch: one sample's draw of both integrators and their references.

python3 -m model.spread fast|slow, through signoff as the command benches model_ac_fast and
model_ac_slow, once a mismatch sample. The pair run (blocks.pair_deck) holds integrators M and O on
their shared avelo_bias, avelo_cbias and avelo_ls, each cell its own draw, and Cm's two capacitors;
the biquad takes M's and O's parameters apart:

    w0 = sqrt(gm_M gm_O / (C_M C_out)),   Q = sqrt(gm_M C_out / (gm_O C_M))

so over the samples the model's cutoff spreads as sigma(f)/f = (1/2) sigma(ln gm_M + ln gm_O - ln C_M
- ln C_out) to first order. It prints f3db_hz as ac_fast and ac_slow do, with gm_m_us, gm_o_us and
cm_pf, and exits non-zero when a run or a reading fails.
"""

import sys
from pathlib import Path

from model import ModelError, blocks, spice
from model.bench import START_HZ, environment, predicted_cutoff, print_figures, read_cells


def main(argv):
    if len(argv) != 2 or argv[1] not in START_HZ:
        raise ModelError(f"give the range, one of {', '.join(START_HZ)}")
    range_name = argv[1]
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    _, _, loads = read_cells(netlist)

    deck = folder / "pair.sp"
    deck.write_text(blocks.pair_deck(header, netlist, range_name, loads["cm_instance"]))
    spice.run(deck.name, folder, "pair.log")
    cell_m, cell_o = (blocks.read_admittance(folder, cell) for cell in blocks.PAIR)

    cutoff, model = predicted_cutoff(cell_m, loads, START_HZ[range_name], cell_o)
    figures = {
        "f3db_hz": cutoff,
        "gm_m_us": model.M.gm * 1e6,
        "gm_o_us": model.O.gm * 1e6,
        "cm_pf": model.Cm * 1e12,
    }
    print_figures(figures)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
