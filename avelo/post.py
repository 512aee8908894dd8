"""Figures from the transient benches' waveforms: python3 -m avelo.post thd|margin|func|ready [--phases] [DIR].

func --phases prints the func run's phases in the order they end (power-up, each range change and
each window), for make run; the figures are func's own. ready reads the ready_light and ready_fast
runs: the output's error at ready's rise after the power-up and after the range change, and the
time the output takes to settle after each.
"""

import math
import os
import subprocess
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
    1: ("fast", 1e6, 10e-6),
}
SETTLE_TOLERANCE = 0.01    # ready may rise this share of the settling count early: the range pin's own delay
SIGNAL_PERIODS = 1         # whole periods of f0/5 in each window: both tones whole, so each is read alone
GAIN_DB_TOLERANCE = 0.5    # a window whose passband gain is off by more fails the run
RANGE_LABELS = {0: "light-load", 1: "fast"}

# READY BENCHES
SETTLE_BAND = 6e-3        # V differential: 1% of the 0.6 V peak full scale, the range-change budget's "settled to 1%"
SETTLED_SPAN = 5e-6       # the last 5 us of a segment must be flat to FLAT_BAND: its last 1 us is the settled output
SETTLED_AVERAGE = 1e-6
FLAT_BAND = 0.6e-3        # a tenth of SETTLE_BAND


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


def settled_value(time, vout, begin, stop, what):
    """The output's mean over the last SETTLED_AVERAGE before stop; fails unless the last SETTLED_SPAN is flat."""
    if stop - SETTLED_SPAN < begin:
        raise spectrum.WaveformError(f"{what}: the segment is shorter than {SETTLED_SPAN * 1e6:g} us")
    # a segment's stop is its neighbour's first point, or the run's last
    before = (time < stop) | (stop == time[-1])
    tail = (time >= stop - SETTLED_SPAN) & before
    last = (time >= stop - SETTLED_AVERAGE) & before
    if np.count_nonzero(last) < 2:
        raise spectrum.WaveformError(f"{what}: too few points in the last {SETTLED_AVERAGE * 1e6:g} us")
    span = float(np.ptp(vout[tail]))
    if span > FLAT_BAND:
        raise spectrum.WaveformError(
            f"{what}: the output moves {span * 1e3:.2f} mV in the last {SETTLED_SPAN * 1e6:g} us of its segment, "
            f"more than {FLAT_BAND * 1e3:g} mV: not settled, so no error can be read")
    return float(np.mean(vout[last]))


def crossing(time, level, at, threshold):
    """The instant, between the point before at and at, where level crosses threshold (at: a first point past it)."""
    j = int(np.searchsorted(time, at))
    if j == 0:
        return float(at)
    v0, v1 = level[j - 1], level[j]
    if v0 == v1:
        return float(at)
    return float(time[j - 1] + (time[j] - time[j - 1]) * (threshold - v0) / (v1 - v0))


def value_at(time, value, at):
    """value linearly interpolated at the instant at."""
    return float(np.interp(at, time, value))


def settling_time(time, vout, settled, begin, stop):
    """Time from begin until the output stays within SETTLE_BAND of settled up to stop (0 if it already is)."""
    inside = (time >= begin) & ((time < stop) | (stop == time[-1]))
    outside = inside & (np.abs(vout - settled) > SETTLE_BAND)
    if not np.any(outside):
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last + 1 >= len(time):
        return float(time[last] - begin)
    # the crossing back into the band, between the last point outside and the next
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(vout[last] - settled), abs(vout[last + 1] - settled)
    back = t0 + (t1 - t0) * (e0 - SETTLE_BAND) / (e0 - e1) if e0 != e1 else t1
    return float(back - begin)


REPLAY = os.path.join("build", "cosim", "ready_replay.vvp")   # made by make netlists
RANGE_MATCH = 10e-9      # s: the range pin's move, past the controller's buffer, against the controller's


def replay_controller(rst_at, req0, req_at, ok_at, stop):
    """avelo_ctrl replayed in Icarus (benches/ready_replay.sv): each change of range and ready as (time, level)."""
    if not os.path.exists(REPLAY):
        raise spectrum.WaveformError(f"{REPLAY} is missing: make netlists builds it")
    args = ["vvp", "-n", REPLAY, f"+rst={rst_at * 1e9:.3f}", f"+req0={req0}", f"+req={req_at * 1e9:.3f}",
            f"+ok={ok_at * 1e9:.3f}", f"+stop={stop * 1e9:.3f}"]
    try:
        done = subprocess.run(args, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise spectrum.WaveformError(f"the controller's replay did not run: {error}") from error
    if done.returncode != 0:
        raise spectrum.WaveformError(f"the controller's replay ended with status {done.returncode}: {done.stdout.strip()}")
    return parse_replay(done.stdout)


def parse_replay(text):
    """The replay's lines 'range|ready LEVEL NS' as {"range": [(s, level)], "ready": [...]}; others must be Icarus's own."""
    edges = {"range": [], "ready": []}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in edges:
            if len(fields) != 3 or fields[1] not in ("0", "1"):
                raise spectrum.WaveformError(f"the controller's replay printed an unreadable line: {line!r}")
            try:
                at = float(fields[2]) * 1e-9
            except ValueError as error:
                raise spectrum.WaveformError(f"the controller's replay printed an unreadable line: {line!r}") from error
            edges[fields[0]].append((at, int(fields[1])))
        elif line.strip() and "$finish called" not in line:
            raise spectrum.WaveformError(f"the controller's replay printed an unexpected line: {line!r}")
    return edges


def changes(edges):
    """A reset-low signal's (time, level) list as (level, time) at each change of level (repeats dropped)."""
    now, out = 0, []
    for at, level in edges:
        if level != now:
            out.append((level, at))
            now = level
    return out


def ready_figures(columns, controller=None):
    """Power-up, then one range change: the output's error at ready's rise after each and its settling time.

    The run gives rst_n's release, range_req's level and its one change, and bias_ok's rise; controller(rst_at,
    req0, req_at, ok_at, stop) replays avelo_ctrl on them and gives its range and ready changes. The range pin's
    moves in the run must be the controller's. The power-up segment runs from bias_ok's rise to the last move,
    the change's from that move to the end of the run; in a power-up in fast, range moves to fast inside the
    first segment, at reset's release. Each segment's settled output is its last SETTLED_AVERAGE. Settling
    after the power-up is counted from bias_ok's rise, after the change from the range pin's move.
    """
    time = columns["time"]
    for name in ("dvdd", "rst_n", "range_req", "range", "bias_ok", "vout"):
        if name not in columns:
            raise spectrum.WaveformError(f"the run has no {name} column")
    vout = columns["vout"]
    dvdd_level = columns["dvdd"][-1]
    if not dvdd_level > 0:
        raise spectrum.WaveformError("dvdd never rises")
    half = dvdd_level / 2

    def one_rise(name):
        rises = rising_edges(time, columns[name], half)
        if rises.size != 1:
            raise spectrum.WaveformError(f"{name} rises {rises.size} times, not once")
        return crossing(time, columns[name], rises[0], half)

    rst_at = one_rise("rst_n")
    ok_at = one_rise("bias_ok")
    request = columns["range_req"]
    req0 = int(request[0] > half)
    req_edges = level_segments(time, request, half)
    if len(req_edges) != 2:
        raise spectrum.WaveformError(f"range_req changes {len(req_edges) - 1} times, not once")
    req_at = crossing(time, request, req_edges[1][0], half)

    # after bias_ok's rise: the power-up's range (reached, in a power-up in fast, at reset's release),
    # then the change that the run asks for
    moves = level_segments(time, columns["range"], half)
    pin_moves = [crossing(time, columns["range"], start, half) for start, _, _ in moves[1:]]
    segments = [segment for segment in moves if segment[1] > ok_at]
    if len(segments) not in (2, 3):
        raise spectrum.WaveformError(
            f"the range pin moves {len(segments) - 1} times after bias_ok's rise, not once or twice")
    (_, change_point, up_level), (_, end, change_level) = segments[-2:]
    change = crossing(time, columns["range"], change_point, half)

    edges = (controller or replay_controller)(rst_at, req0, req_at, ok_at, time[-1])
    ctrl_moves = [at for _, at in changes(edges["range"])]
    if len(ctrl_moves) != len(pin_moves) or any(abs(a - b) > RANGE_MATCH for a, b in zip(ctrl_moves, pin_moves)):
        raise spectrum.WaveformError(
            "the range pin did not move where the controller moves it: pin at "
            + ", ".join(f"{at * 1e6:.4f}" for at in pin_moves) + " us, controller at "
            + ", ".join(f"{at * 1e6:.4f}" for at in ctrl_moves) + " us")
    rises = np.array([at for level, at in changes(edges["ready"]) if level == 1])

    figures = {"up_range": RANGE_LABELS[up_level], "change_range": RANGE_LABELS[change_level],
               "bias_ok_us": ok_at * 1e6, "change_us": change * 1e6}
    for key, begin, stop in (("up", ok_at, change), ("change", change, end)):
        inside = rises[(rises > begin) & (rises <= stop)]
        what = "power-up" if key == "up" else "range change"
        if inside.size != 1:
            raise spectrum.WaveformError(f"ready rises {inside.size} times after the {what}, not once")
        ready_at = float(inside[0])
        settled = settled_value(time, vout, ready_at, stop, what)
        figures[f"ready_{key}_us"] = (ready_at - begin) * 1e6
        figures[f"err_{key}_mv"] = abs(value_at(time, vout, ready_at) - settled) * 1e3
        figures[f"settle_{key}_us"] = settling_time(time, vout, settled, begin, stop) * 1e6
    return figures


def print_ready(figures):
    print(f"power-up in {figures['up_range']}: bias_ok rises at {figures['bias_ok_us']:.2f} us, ready "
          f"{figures['ready_up_us']:.2f} us later; the output settles to {SETTLE_BAND * 1e3:g} mV "
          f"{figures['settle_up_us']:.2f} us after bias_ok's rise")
    print(f"change to {figures['change_range']}: the range pin moves at {figures['change_us']:.2f} us, ready rises "
          f"{figures['ready_change_us']:.2f} us later; the output settles {figures['settle_change_us']:.2f} us "
          f"after the move")
    for key in ("err_up_mv", "settle_up_us", "err_change_mv", "settle_change_us"):
        print(f"{key} = {figures[key]:.4f}")


def main(argv):
    phases = len(argv) > 2 and argv[1] == "func" and argv[2] == "--phases"
    if phases:
        argv = argv[:2] + argv[3:]
    if len(argv) not in (2, 3) or argv[1] not in ("thd", "margin", "func", "ready"):
        print("usage: python3 -m avelo.post thd|margin|func|ready [--phases] [DIR]", file=sys.stderr)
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
        if argv[1] == "ready":
            print_ready(ready_figures(columns))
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
