"""Figures from the transient benches' waveforms: python3 -m avelo.post thd|margin|func [--phases] [DIR].

func --phases prints the func run's phases in the order they end (power-up, each range change and
each window), for make run; the figures are func's own.
"""

import math
import os
import sys

import numpy as np

from avelo import spectrum

# THD BENCH
THD_FUNDAMENTAL_HZ = 200e3
THD_PERIODS = 2
THD_HARMONICS = 9

# FUNC BENCH
RANGES = {
    # range level: (name, f0, avelo_ctrl's settling count after a change)
    0: ("light", 100e3, 50e-6),
    1: ("fast", 1e6, 5e-6),
}
SETTLE_TOLERANCE = 0.01    # ready may rise this share of the settling count early: the range pin's own delay
SIGNAL_PERIODS = 1         # whole periods of f0/5 in each window: both tones whole, so each is read alone
GAIN_DB_TOLERANCE = 0.5    # a window whose passband gain is off by more fails the run
RANGE_LABELS = {0: "light-load", 1: "fast"}


def thd_figures(columns):
    """THD, HD2, HD3 over the last whole periods."""
    time = columns["time"]
    start = time[-1] - THD_PERIODS / THD_FUNDAMENTAL_HZ
    amplitudes = spectrum.harmonics(time, columns["vout"], THD_FUNDAMENTAL_HZ, start, THD_PERIODS, THD_HARMONICS)
    figures = spectrum.distortion(amplitudes)
    figures["vout_pk"] = amplitudes[0]
    return figures


def margin_figures(columns):
    """The least stack margin over the same last whole periods, and where it is."""
    time = columns["time"]
    if time[-1] - time[0] < THD_PERIODS / THD_FUNDAMENTAL_HZ:
        raise spectrum.WaveformError("the margin waveform is shorter than its window")
    inside = time >= time[-1] - THD_PERIODS / THD_FUNDAMENTAL_HZ
    margins = {name: float(np.min(values[inside])) for name, values in columns.items() if name.startswith("margin_")}
    if not margins:
        raise spectrum.WaveformError("the margin waveform has no margin_ column")
    name, value = spectrum.least(margins)
    return {"margin_v": value, "margin_at": name[len("margin_"):]}


def level_segments(time, level, threshold):
    """Spans of constant logic level: list of (start, stop, level)."""
    high = level > threshold
    edges = np.flatnonzero(np.diff(high.astype(int))) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [len(time) - 1]))
    return [(time[first], time[last], int(high[first])) for first, last in zip(starts, stops)]


def rising_edges(time, level, threshold):
    """Times where level first reaches threshold from below."""
    high = level >= threshold
    return time[np.flatnonzero(~high[:-1] & high[1:]) + 1]


def func_windows(columns):
    """One window a range segment: from ready's first rise in it, whole periods of its f0/5.

    Each is (name, begin, end, signal_hz, ripple_hz, change, level): change is the segment's start.
    """
    time = columns["time"]
    supply = columns["avdd"]
    final = supply[-1]
    if not final > 0:
        raise spectrum.WaveformError("avdd never rises")
    powered = time[np.argmax(supply >= 0.99 * final)]
    if "ready" not in columns:
        raise spectrum.WaveformError("the run has no ready column")

    dvdd_level = columns["dvdd"][-1]
    if not dvdd_level > 0:
        raise spectrum.WaveformError("dvdd never rises")
    rises = rising_edges(time, columns["ready"], dvdd_level / 2)
    if not rises.size:
        raise spectrum.WaveformError("ready never rises: avelo_ctrl did not run (d_cosim) or never counted out")
    segments = level_segments(time, columns["range"], dvdd_level / 2)
    if {level for _, _, level in segments} != {0, 1}:
        raise spectrum.WaveformError("the run does not visit both ranges")

    windows = []
    for number, (start, stop, level) in enumerate(segments):
        name, f0, settle = RANGES[level]
        inside = rises[(rises > max(start, powered)) & (rises <= stop)]
        if not inside.size:
            raise spectrum.WaveformError(
                f"ready does not rise in the {name} segment {start * 1e6:.1f} to {stop * 1e6:.1f} us")
        begin = inside[0]
        if number > 0 and begin - start < (1 - SETTLE_TOLERANCE) * settle:
            raise spectrum.WaveformError(
                f"ready rises {(begin - start) * 1e6:.2f} us after the change to {name}, "
                f"before its settling count of {settle * 1e6:g} us")
        end = begin + SIGNAL_PERIODS * 5 / f0
        if end > stop:
            raise spectrum.WaveformError(
                f"{name} segment {start * 1e6:.1f} to {stop * 1e6:.1f} us is too short for its window "
                f"from ready's rise at {begin * 1e6:.1f} us")
        windows.append((f"{name}{number}", begin, end, f0 / 5, 10 * f0, start, level))
    return windows


def func_figures(columns):
    """Ripple over signal and passband gain in each window."""
    time = columns["time"]
    results = []
    for name, begin, end, signal_hz, ripple_hz, change, _ in func_windows(columns):
        signal = spectrum.tone_amplitude(time, columns["vout"], signal_hz, begin, end)
        ripple = spectrum.tone_amplitude(time, columns["vout"], ripple_hz, begin, end)
        drive = spectrum.tone_amplitude(time, columns["vin"], signal_hz, begin, end)
        if not drive > 0 or not signal > 0:
            raise spectrum.WaveformError(f"window {name}: no signal at {signal_hz:g} Hz")
        results.append({
            "window": name,
            "begin_us": begin * 1e6,
            "change_us": change * 1e6,
            "ripple_pct": 100 * ripple / signal,
            "gain_db": 20 * math.log10(signal / drive),
        })
    return results


def func_phases(columns):
    """The func run's phases in the order they end: list of (end, text, (window, gain_db) or None).

    Power-up ends at ready's first rise, after bias_ok's; each range change at ready's rise after it;
    each window at its end, with func's own figures.
    """
    if "bias_ok" not in columns:
        raise spectrum.WaveformError("the run has no bias_ok column")
    time = columns["time"]
    windows = func_windows(columns)
    figures = func_figures(columns)
    powered = time[np.argmax(columns["avdd"] >= 0.99 * columns["avdd"][-1])]
    ok_rises = rising_edges(time, columns["bias_ok"], columns["dvdd"][-1] / 2)
    if not ok_rises.size:
        raise spectrum.WaveformError("bias_ok never rises")
    ok_at = ok_rises[0]

    phases = []
    for number, ((name, begin, end, _, _, change, level), result) in enumerate(zip(windows, figures)):
        label = RANGE_LABELS[level]
        if number == 0:
            if not ok_at < begin:
                raise spectrum.WaveformError(
                    f"ready rises at {begin * 1e6:.2f} us, before bias_ok's rise at {ok_at * 1e6:.2f} us")
            phases.append((begin, f"power-up in {label}: avdd up at {powered * 1e6:.2f} us, "
                                  f"bias_ok rises at {ok_at * 1e6:.2f} us, ready rises at {begin * 1e6:.2f} us",
                           None))
        else:
            edge = "rises" if level else "falls"
            phases.append((begin, f"change to {label}: range {edge} at {change * 1e6:.2f} us, ready rises "
                                  f"again at {begin * 1e6:.2f} us, {(begin - change) * 1e6:.2f} us later", None))
        phases.append((end, f"window {name} ({label}, {begin * 1e6:.2f} to {end * 1e6:.2f} us): "
                            f"ripple_pct = {result['ripple_pct']:.4f}, gain_db = {result['gain_db']:.4f}",
                       (name, result["gain_db"])))
    return sorted(phases, key=lambda phase: phase[0])


def print_phases(columns):
    """func --phases: a line a phase, from the time it ends; 1 if a window's gain is off."""
    failed = False
    for end, text, window in func_phases(columns):
        print(f"{end * 1e6:8.2f} us  {text}")
        if window is not None and abs(window[1]) > GAIN_DB_TOLERANCE:
            print(f"window {window[0]}: passband gain {window[1]:.2f} dB is off by more than "
                  f"{GAIN_DB_TOLERANCE} dB", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def main(argv):
    phases = len(argv) > 2 and argv[1] == "func" and argv[2] == "--phases"
    if phases:
        argv = argv[:2] + argv[3:]
    if len(argv) not in (2, 3) or argv[1] not in ("thd", "margin", "func"):
        print("usage: python3 -m avelo.post thd|margin|func [--phases] [DIR]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, f"{argv[1]}.dat")
    try:
        columns = spectrum.read_waveform(path)
        if phases:
            return print_phases(columns)
        if argv[1] == "thd":
            figures = thd_figures(columns)
            for key in ("thd_db", "hd2_db", "hd3_db"):
                print(f"{key} = {figures[key]:.3f}")
            print(f"vout_pk = {figures['vout_pk']:.5f}")
            return 0
        if argv[1] == "margin":
            figures = margin_figures(columns)
            print(f"margin_v = {figures['margin_v']:.4f}")
            print(f"least margin on {figures['margin_at']}")
            return 0

        failed = False
        for result in func_figures(columns):
            after = result["begin_us"] - result["change_us"]
            since = f", {after:.2f} us after the range pin's change" if result["change_us"] > 0 else ""
            print(f"window {result['window']} opens at ready's rise, {result['begin_us']:.2f} us{since}")
            print(f"ripple_pct = {result['ripple_pct']:.4f}")
            print(f"gain_db = {result['gain_db']:.4f}")
            if abs(result["gain_db"]) > GAIN_DB_TOLERANCE:
                print(f"window {result['window']}: passband gain {result['gain_db']:.2f} dB is off by more "
                      f"than {GAIN_DB_TOLERANCE} dB", file=sys.stderr)
                failed = True
        return 1 if failed else 0
    except (spectrum.WaveformError, KeyError) as error:
        print(f"avelo.post {argv[1]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
