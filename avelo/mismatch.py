import argparse
import math
import re
import statistics
import sys
from pathlib import Path

# bench: (figure, unit of the table, scale from the printed unit, the run's log)
BENCHES = {
    "ac_fast": ("f3db_hz", "kHz", 1e-3, "run.log"),
    "ac_slow": ("f3db_hz", "kHz", 1e-3, "run.log"),
    "model_ac_fast": ("f3db_hz", "kHz", 1e-3, "command.log"),
    "model_ac_slow": ("f3db_hz", "kHz", 1e-3, "command.log"),
}
TRANSISTORS = ("ac_fast", "ac_slow")
MODEL = {"ac_fast": "model_ac_fast", "ac_slow": "model_ac_slow"}   # the model's own sweep of each bench
CORNERS = ("tt", "slow", "fast")


class SweepError(ValueError):
    """A sweep folder or run log that cannot give a figure."""


# READING

def read_figure(log, name):
    """The figure's value from one run's log, or None when the run printed none (a failed sample)."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {log}: {error.strerror}") from error
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not values:
        return None
    if len(values) > 1:
        raise SweepError(f"{log} prints {name} {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise SweepError(f"{log}: {name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{log}: {name} = {values[0]} is not finite")
    return value


# the run folder of a point without a sample: corner, temperature and supply, nothing after them
NOMINAL_RUN = r"[a-z]+_temp_-?[0-9.]+_vdd_[0-9.]+"


def read_samples(folder, bench, samples):
    """Sample number to its value, None (failed) or absent (not run), from one corner's sweep folder."""
    figure, _, _, log = BENCHES[bench]
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise SweepError(f"no run folder {runs}")

    found = {}
    for run in runs.iterdir():
        if re.fullmatch(NOMINAL_RUN, run.name):
            continue            # a row's run at the point without mismatch (f3db_fast_tt), not a sample
        match = re.fullmatch(r".+_sample_(\d+)", run.name)
        if not match:
            raise SweepError(f"{run} is not a sample's run folder")
        number = int(match.group(1))
        if not 1 <= number <= samples:
            raise SweepError(f"{run}: sample {number} is outside 1 to {samples}")
        if number in found:
            raise SweepError(f"{runs} holds sample {number} twice (more than one point)")
        found[number] = read_figure(run / log, figure)
    return found


# SUMMARY

def summarise(found, samples):
    """Mean, sigma (of a sample, n - 1), least and greatest; failed and not-run samples by number."""
    values = [found[number] for number in sorted(found) if found[number] is not None]
    summary = {
        "samples": samples,
        "ran": len(values),
        "failed": sorted(number for number, value in found.items() if value is None),
        "not_run": [number for number in range(1, samples + 1) if number not in found],
        "mean": None, "sigma": None, "least": None, "greatest": None,
    }
    if values:
        summary.update(mean=statistics.fmean(values), least=min(values), greatest=max(values))
    if len(values) >= 2:
        summary["sigma"] = statistics.stdev(values)
    return summary


def numbers(samples):
    """Sample numbers with runs folded: 3, 5 to 9."""
    if not samples:
        return "none"
    spans = []
    for number in sorted(samples):
        if spans and number == spans[-1][1] + 1:
            spans[-1][1] = number
        else:
            spans.append([number, number])
    return ", ".join(str(first) if first == last else f"{first} to {last}" for first, last in spans)


def table(rows):
    """Markdown table; rows are (bench, corner, summary)."""
    lines = [
        "| bench | corner | samples | ran | failed | not run | mean | sigma | sigma/mean | least | greatest | unit |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for bench, corner, summary in rows:
        _, unit, scale, _ = BENCHES[bench]

        def shown(value):
            return "" if value is None else f"{value * scale:.4g}"

        spread = "" if summary["sigma"] is None else f"{100 * summary['sigma'] / summary['mean']:.2f}%"
        lines.append(
            f"| {bench} | {corner} | {summary['samples']} | {summary['ran']} | {numbers(summary['failed'])} | "
            f"{numbers(summary['not_run'])} | {shown(summary['mean'])} | {shown(summary['sigma'])} | {spread} | "
            f"{shown(summary['least'])} | {shown(summary['greatest'])} | {unit} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m avelo.mismatch",
                                     description="summary of the cutoff's mismatch sweep")
    parser.add_argument("folder", help="the sweep's folder, one sub-folder a corner")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corners", nargs="+", choices=CORNERS, required=True)
    parser.add_argument("--benches", nargs="+", choices=TRANSISTORS, default=list(TRANSISTORS))
    parser.add_argument("--model-samples", type=int, default=0,
                        help="the model's own sweep of each bench, in the corner's folder CORNER_model")
    options = parser.parse_args(argv[1:])
    if options.samples < 2:
        parser.error("--samples must be 2 or more")
    if options.model_samples == 1 or options.model_samples < 0:
        parser.error("--model-samples must be 0 (no model sweep), or 2 or more")

    rows = []
    try:
        for corner in options.corners:
            for bench in options.benches:
                found = read_samples(Path(options.folder) / corner, bench, options.samples)
                rows.append((bench, corner, summarise(found, options.samples)))
                if options.model_samples:
                    found = read_samples(Path(options.folder) / f"{corner}_model", MODEL[bench],
                                         options.model_samples)
                    rows.append((MODEL[bench], corner, summarise(found, options.model_samples)))
    except SweepError as error:
        print(f"avelo.mismatch: {error}", file=sys.stderr)
        return 1

    print(table(rows))
    missing = sum(len(summary["failed"]) + len(summary["not_run"]) for _, _, summary in rows)
    if missing:
        print(f"avelo.mismatch: {missing} samples failed or did not run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
