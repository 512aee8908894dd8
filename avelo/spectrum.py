"""Tone amplitudes and distortion from a simulated waveform."""

import math

import numpy as np


class WaveformError(ValueError):
    """A waveform file or window that cannot give a measurement."""


# READING

def read_waveform(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to numpy array; the first column is time.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read waveform {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise WaveformError(f"waveform {path} holds no data")

    names = lines[0]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise WaveformError(f"waveform {path} has no header line of vector names")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"waveform {path} line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"waveform {path} line {number}: {error}") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"waveform {path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"waveform {path}: time does not rise strictly")
    return {name: data[:, column] for column, name in enumerate(names)}


# WINDOW

def uniform_window(time, value, start, stop, points, periods):
    """Resample value onto `points` uniform instants in [start, stop) holding `periods` of the highest tone."""
    if stop <= start:
        raise WaveformError(f"empty window {start:g} to {stop:g} s")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 8 * periods:
        raise WaveformError(f"window {start:g} to {stop:g} s holds {inside} samples, too few for {periods} periods")
    instants = start + (stop - start) * np.arange(points) / points
    return instants, np.interp(instants, time, value)


def whole_periods(frequency, start, stop):
    """Number of periods of `frequency` in the window; it must be whole."""
    periods = (stop - start) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * max(1.0, periods):
        raise WaveformError(f"window {start:g} to {stop:g} s is not a whole number of periods of {frequency:g} Hz")
    return whole


# AMPLITUDES

def tone_amplitude(time, value, frequency, start, stop, points_per_period=256):
    """Peak amplitude of the tone at `frequency` over a window of whole periods."""
    periods = whole_periods(frequency, start, stop)
    points = max(periods * points_per_period, 64)
    instants, samples = uniform_window(time, value, start, stop, points, periods)
    phasor = np.exp(-2j * math.pi * frequency * (instants - start))
    return 2.0 * abs(np.mean(samples * phasor))


def harmonics(time, value, fundamental, start, periods, count=9, points_per_period=1024):
    """Peak amplitudes of harmonics 1..count of `fundamental`, over `periods` whole periods from `start`."""
    if periods < 1 or int(periods) != periods:
        raise WaveformError(f"{periods} is not a whole number of periods")
    stop = start + periods / fundamental
    points = int(periods) * points_per_period
    if count >= points_per_period // 2:
        raise WaveformError(f"{count} harmonics need more than {points_per_period} points a period")
    instants, samples = uniform_window(time, value, start, stop, points, int(periods) * count)
    samples = samples - np.mean(samples)
    spectrum = np.fft.rfft(samples) * 2.0 / points
    return np.abs(spectrum[int(periods) * np.arange(1, count + 1)])


def distortion(amplitudes):
    """THD, HD2 and HD3 in dB from harmonic amplitudes (first entry the fundamental)."""
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise WaveformError("the fundamental has no amplitude")
    floor = 1e-30
    total = math.sqrt(float(np.sum(np.square(amplitudes[1:]))))
    return {
        "thd_db": 20 * math.log10(max(total, floor) / fundamental),
        "hd2_db": 20 * math.log10(max(amplitudes[1], floor) / fundamental),
        "hd3_db": 20 * math.log10(max(amplitudes[2], floor) / fundamental),
    }


def least(margins):
    """The least of named margins, with its name: (name, value)."""
    if not margins:
        raise WaveformError("no margin to compare")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]
