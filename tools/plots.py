import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

from avelo import mismatch

USAGE = """usage: python3 tools/plots.py response RUNS PNG    (RUNS/{tt,slow,fast} from signoff sim ac_fast ac_slow)
       python3 tools/plots.py noise RUNS PNG       (RUNS/tt from signoff sim noise_fast)
       python3 tools/plots.py mismatch SWEEP PNG   (SWEEP from make mismatch)"""

RANGES = {
    # bench: (title, f3db window of the specification, Hz)
    "ac_fast": ("fast range", (0.65e6, 1.35e6)),
    "ac_slow": ("light-load range", (65e3, 135e3)),
}
SETS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
SIZE = (7.5, 3.2)
DPI = 100


class PlotError(ValueError):
    """A run folder or data file that cannot give a curve."""


# READING

def read_curve(path, least_rows=20):
    """Two columns from ngspice's wrdata with wr_singlescale: frequency and value."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < least_rows:
        raise PlotError(f"{path} holds {len(lines)} rows, fewer than {least_rows}")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2:
        raise PlotError(f"{path} does not hold two columns on every row")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: a value that is not finite, or a frequency that does not rise")
    return data[:, 0], data[:, 1]


def only_run(runs, bench):
    """The one run folder of a bench under a signoff sim output folder."""
    folders = sorted(path for path in (Path(runs) / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise PlotError(f"{Path(runs) / 'spec' / bench} holds {len(folders)} run folders, not one")
    return folders[0]


def point_label(folder):
    """'slow_temp_125.0_vdd_2.7' -> 'slow, 125 C, 2.7 V'."""
    match = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)_vdd_([\d.]+)(_sample_\d+)?", folder.name)
    if not match:
        raise PlotError(f"{folder} does not name its corner, temperature and supply")
    corner, temp, vdd, _ = match.groups()
    return f"{corner}, {float(temp):g} C, {float(vdd):g} V"


def figure_of(folder, name):
    value = mismatch.read_figure(folder / "run.log", name)
    if value is None:
        raise PlotError(f"{folder / 'run.log'} prints no {name}: the run failed")
    return value


def netlist_of(log):
    """Whether signoff ran avelo_integ as its schematic or extracted, from its printed summary."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {log}: {error.strerror}") from error
    match = re.search(r"^Not a sign-off\. (.*)$", text, re.MULTILINE)
    if not match:
        raise PlotError(f"{log} has no closing line of signoff sim")
    schematic = re.search(r"[Ss]chematic of ([\w, ]+)", match.group(1))
    return "schematic" if schematic and "avelo_integ" in schematic.group(1) else "extracted"


def frequency_label(hertz):
    return f"{hertz / 1e6:.3f} MHz" if hertz >= 1e6 else f"{hertz / 1e3:.1f} kHz"


# PLOTS

def response(runs, png):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axis, (bench, (title, _)) in zip(axes, RANGES.items()):
        for name in SETS:
            folder = only_run(Path(runs) / name, bench)
            frequency, magnitude = read_curve(folder / "response.dat")
            f3db = figure_of(folder, "f3db_hz")
            axis.semilogx(frequency, magnitude, color=COLOURS[name], linewidth=1.2,
                          label=f"{point_label(folder)}: {frequency_label(f3db)}")
        axis.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
        axis.set_title(f"{title}, {netlist_of(Path(runs) / 'tt.txt')}, no mismatch", fontsize=9)
        axis.set_xlabel("frequency (Hz)", fontsize=8)
        axis.set_ylim(-80, 5)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6, loc="lower left")
    axes[0].set_ylabel("gain relative to DC (dB)", fontsize=8)
    save(figure, png)


def noise(runs, png):
    folder = only_run(Path(runs) / "tt", "noise_fast")
    frequency, density = read_curve(folder / "density.dat")
    total = figure_of(folder, "vn_uv")
    figure, axis = plt.subplots(figsize=(SIZE[0] * 0.7, SIZE[1]), dpi=DPI)
    axis.loglog(frequency, density * 1e9, color="black", linewidth=1.2)
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_yticks([50, 100, 200, 500, 1000])
    axis.set_title(f"fast range, {point_label(folder)}, {netlist_of(Path(runs) / 'tt.txt')}\n"
                   f"{total:.1f} uV rms from 1 kHz to 2 MHz", fontsize=8)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("output noise, differential (nV/rtHz)", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.tick_params(labelsize=7)
    save(figure, png)


def histogram(sweep, png):
    corners = [name for name in SETS if (Path(sweep) / name / "spec").is_dir()]
    if not corners:
        raise PlotError(f"{sweep} holds no corner's sweep")
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axis, (bench, (title, window)) in zip(axes, RANGES.items()):
        for corner in corners:
            runs = Path(sweep) / corner
            folders = sorted((runs / "spec" / bench).glob("*_sample_*"))
            if not folders:
                raise PlotError(f"{runs / 'spec' / bench} holds no sample")
            values = [mismatch.read_figure(folder / "run.log", "f3db_hz") for folder in folders]
            failed = sum(value is None for value in values)
            values = np.array([value for value in values if value is not None])
            if len(values) < 2:
                raise PlotError(f"{runs / 'spec' / bench}: fewer than two samples ran")
            scale = 1e-3
            label = (f"{point_label(folders[0])}, {netlist_of(Path(sweep) / (corner + '.txt'))}: "
                     f"{len(values)} samples, sigma {100 * values.std(ddof=1) / values.mean():.2f}%"
                     + (f", {failed} failed" if failed else ""))
            axis.hist(values * scale, bins=max(10, int(math.sqrt(len(values)))), color=COLOURS[corner],
                      alpha=0.6, label=label)
        for number, edge in enumerate(window):
            axis.axvline(edge * scale, color="grey", linewidth=0.8, linestyle="--",
                         label="limits" if number == 0 else None)
        axis.set_title(f"{title}, -3 dB frequency with mismatch", fontsize=9)
        axis.set_xlabel("f3db (kHz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6, loc="upper left")
    axes[0].set_ylabel("samples", fontsize=8)
    save(figure, png)


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def main(argv):
    plots = {"response": response, "noise": noise, "mismatch": histogram}
    if len(argv) != 4 or argv[1] not in plots:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        plots[argv[1]](argv[2], argv[3])
    except (PlotError, mismatch.SweepError) as error:
        print(f"plots {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
