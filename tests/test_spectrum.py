import math
from pathlib import Path

import numpy as np
import pytest

from avelo import post, spectrum

CASES = Path(__file__).parent / "cases"


def write_case(name, columns):
    """Write a waveform as ngspice's wrdata does, into tests/cases."""
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def jittered_time(stop, step, seed=7):
    """Uneven time points, as a variable-step transient gives."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.1 * step], stop)


# TONE AMPLITUDE

def test_tone_amplitude_is_the_peak_value():
    time = jittered_time(20e-6, 5e-9)
    value = 0.3 * np.sin(2 * math.pi * 200e3 * time + 0.4) + 1.0
    amplitude = spectrum.tone_amplitude(time, value, 200e3, 5e-6, 15e-6)
    assert amplitude == pytest.approx(0.3, rel=1e-3)


def test_tone_amplitude_separates_two_tones():
    time = jittered_time(20e-6, 2e-9)
    value = 0.3 * np.sin(2 * math.pi * 200e3 * time) + 0.006 * np.cos(2 * math.pi * 10e6 * time)
    assert spectrum.tone_amplitude(time, value, 200e3, 5e-6, 15e-6) == pytest.approx(0.3, rel=1e-3)
    assert spectrum.tone_amplitude(time, value, 10e6, 5e-6, 15e-6) == pytest.approx(0.006, rel=1e-2)


def test_window_of_broken_periods_fails():
    time = np.linspace(0, 20e-6, 4001)
    value = np.sin(2 * math.pi * 200e3 * time)
    with pytest.raises(spectrum.WaveformError, match="whole number of periods"):
        spectrum.tone_amplitude(time, value, 200e3, 5e-6, 12.5e-6)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 10e-6, 2001)
    value = np.sin(2 * math.pi * 200e3 * time)
    with pytest.raises(spectrum.WaveformError, match="outside the run"):
        spectrum.tone_amplitude(time, value, 200e3, 5e-6, 15e-6)


# DISTORTION

def harmonic_signal(time, f0, fundamental, second, third, start_amplitude=None, switch=None):
    amplitude = np.full_like(time, fundamental)
    if start_amplitude is not None:
        amplitude[time < switch] = start_amplitude
    phase = 2 * math.pi * f0 * time
    return amplitude * np.sin(phase) + second * np.cos(2 * phase + 0.3) + third * np.sin(3 * phase - 1.1)


def test_distortion_of_known_harmonics():
    time = jittered_time(30e-6, 4e-9)
    value = harmonic_signal(time, 200e3, 0.5, 0.005, 0.0025)
    amplitudes = spectrum.harmonics(time, value, 200e3, 20e-6, 2)
    figures = spectrum.distortion(amplitudes)
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-3)
    assert figures["hd2_db"] == pytest.approx(-40.0, abs=0.05)
    assert figures["hd3_db"] == pytest.approx(-20 * math.log10(200), abs=0.05)
    expected = 20 * math.log10(math.hypot(0.005, 0.0025) / 0.5)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.05)


def test_distortion_does_not_swap_second_and_third():
    time = jittered_time(30e-6, 4e-9)
    value = harmonic_signal(time, 200e3, 0.5, 0.0005, 0.005)
    figures = spectrum.distortion(spectrum.harmonics(time, value, 200e3, 20e-6, 2))
    assert figures["hd2_db"] == pytest.approx(-60.0, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(-40.0, abs=0.05)


def test_thd_uses_the_last_periods():
    time = jittered_time(30e-6, 4e-9)
    value = harmonic_signal(time, 200e3, 0.5, 0.005, 0.0, start_amplitude=0.05, switch=20e-6)
    path = write_case("thd_settling.dat", {"time": time, "vout": value, "margin_m": 0.2 + 0 * time})
    figures = post.thd_figures(spectrum.read_waveform(path))
    assert figures["vout_pk"] == pytest.approx(0.5, rel=1e-3)
    assert figures["hd2_db"] == pytest.approx(-40.0, abs=0.05)


def test_no_fundamental_fails():
    with pytest.raises(spectrum.WaveformError, match="fundamental"):
        spectrum.distortion(np.zeros(9))


# LEAST MARGIN

def test_least_margin_in_both_orders():
    assert spectrum.least({"m_low": 0.12, "o_high": 0.31}) == ("m_low", 0.12)
    assert spectrum.least({"m_low": 0.31, "o_high": 0.12}) == ("o_high", 0.12)


def test_margin_is_the_least_over_the_window():
    time = jittered_time(30e-6, 4e-9)
    falling = 0.4 - 0.3 * time / time[-1]
    for first, second, expected in ((falling, 0.25 + 0 * time, "a"), (0.25 + 0 * time, falling, "b")):
        path = write_case("thd_margin.dat", {"time": time, "margin_a": first, "margin_b": second})
        figures = post.margin_figures(spectrum.read_waveform(path))
        assert figures["margin_at"] == expected
        assert figures["margin_v"] == pytest.approx(0.1, abs=1e-3)


def test_margin_ignores_the_settling_before_the_window():
    time = jittered_time(30e-6, 4e-9)
    dip = np.where(time < 15e-6, -0.5, 0.2)
    path = write_case("thd_margin.dat", {"time": time, "margin_a": dip})
    assert post.margin_figures(spectrum.read_waveform(path))["margin_v"] == pytest.approx(0.2)


def test_margin_without_columns_fails():
    time = jittered_time(30e-6, 4e-9)
    path = write_case("thd_margin.dat", {"time": time, "vout": 0 * time})
    with pytest.raises(spectrum.WaveformError, match="no margin_"):
        post.margin_figures(spectrum.read_waveform(path))


# FUNC WINDOWS

READY_AT = (71e-6, 145e-6, 205e-6)   # reset released at 21 us + 50 us; 10 us after 135 us; 50 us after 155 us


def func_run(ripple=(0.01, 0.02, 0.01), gain=(1.0, 1.0, 1.0), ready_at=READY_AT):
    """Power-up in light-load, fast from 135 us, light-load from 155 us; known tones in each, and ready
    rising at ready_at in each segment (None: not at all) and falling at each change."""
    time = jittered_time(265e-6, 5e-9)
    avdd = np.minimum(time / 20e-6, 1.0) * 3.3
    dvdd = np.minimum(time / 20e-6, 1.0) * 1.2
    fast = (time >= 135e-6) & (time < 155e-6)
    level = np.where(fast, dvdd, 0.0)
    segment = np.where(time < 135e-6, 0, np.where(fast, 1, 2))
    ends = np.take(np.array([135e-6, 155e-6, np.inf]), segment)
    rises = np.take(np.array([np.inf if at is None else at for at in ready_at]), segment)
    ready = np.where((time >= rises) & (time < ends), dvdd, 0.0)
    f0 = np.where(fast, 1e6, 100e3)
    vin = 0.3 * np.sin(2 * math.pi * f0 / 5 * time) + 0.3 * np.sin(2 * math.pi * 10 * f0 * time)
    scale = np.take(np.array(gain), segment)
    residue = np.take(np.array(ripple), segment)
    vout = scale * 0.3 * np.sin(2 * math.pi * f0 / 5 * time) + scale * 0.3 * residue * np.sin(2 * math.pi * 10 * f0 * time)
    return {"time": time, "avdd": avdd, "dvdd": dvdd, "range": level, "ready": ready, "vin": vin, "vout": vout}


def test_func_windows_open_at_ready():
    windows = post.func_windows(func_run())
    assert [window[0] for window in windows] == ["light0", "fast1", "light2"]
    assert [window[1] for window in windows] == pytest.approx(READY_AT, abs=1e-8)
    assert windows[0][2] - windows[0][1] == pytest.approx(50e-6)
    assert windows[1][2] - windows[1][1] == pytest.approx(5e-6)
    assert windows[1][3] == pytest.approx(200e3) and windows[1][4] == pytest.approx(10e6)


def test_func_later_ready_moves_the_window():
    windows = post.func_windows(func_run(ready_at=(80e-6, 147.5e-6, 210e-6)))
    assert [window[1] for window in windows] == pytest.approx((80e-6, 147.5e-6, 210e-6), abs=1e-8)


def test_func_ready_before_power_is_not_a_window():
    run = func_run()
    run["ready"] = np.where(run["time"] < 10e-6, 1.2, run["ready"])
    assert post.func_windows(run)[0][1] == pytest.approx(READY_AT[0], abs=1e-8)


@pytest.mark.parametrize("ready_at, name", [
    ((None, 145e-6, 205e-6), "light segment"),
    ((71e-6, None, 205e-6), "fast segment"),
    ((71e-6, 145e-6, None), "light segment"),
])
def test_func_without_ready_rise_fails(ready_at, name):
    with pytest.raises(spectrum.WaveformError, match=f"ready does not rise in the {name}"):
        post.func_windows(func_run(ready_at=ready_at))


def test_func_ready_held_through_a_change_fails():
    run = func_run()
    run["ready"] = np.where(run["time"] >= 145e-6, run["dvdd"], run["ready"])
    with pytest.raises(spectrum.WaveformError, match="ready does not rise in the light segment"):
        post.func_windows(run)


@pytest.mark.parametrize("ready_at, name", [
    ((71e-6, 142.5e-6, 205e-6), "fast"),
    ((71e-6, 145e-6, 180e-6), "light"),
])
def test_func_ready_before_its_settling_count_fails(ready_at, name):
    with pytest.raises(spectrum.WaveformError, match=f"after the change to {name}, before its settling"):
        post.func_windows(func_run(ready_at=ready_at))


def test_func_ready_just_inside_its_tolerance_passes():
    # the range pin crosses after the controller's clock edge; ready counts from that edge
    windows = post.func_windows(func_run(ready_at=(71e-6, 144.98e-6, 204.8e-6)))
    assert [window[1] for window in windows] == pytest.approx((71e-6, 144.98e-6, 204.8e-6), abs=1e-8)


def test_func_window_past_the_segment_fails():
    with pytest.raises(spectrum.WaveformError, match="too short"):
        post.func_windows(func_run(ready_at=(71e-6, 151e-6, 205e-6)))


def test_func_ready_never_rising_fails(capsys):
    run = func_run()
    run["ready"] = 0 * run["ready"]
    write_case("func.dat", run)
    assert post.main(["post", "func", str(CASES)]) == 1
    assert "ready never rises" in capsys.readouterr().err


def test_func_without_ready_column_fails(capsys):
    run = func_run()
    del run["ready"]
    write_case("func.dat", run)
    assert post.main(["post", "func", str(CASES)]) == 1
    assert "no ready column" in capsys.readouterr().err


def test_func_ripple_and_gain_in_each_window():
    path = write_case("func_known.dat", func_run(ripple=(0.01, 0.025, 0.005), gain=(1.0, 0.5, 1.0)))
    results = post.func_figures(spectrum.read_waveform(path))
    assert [result["ripple_pct"] for result in results] == pytest.approx([1.0, 2.5, 0.5], rel=2e-2)
    assert [result["gain_db"] for result in results] == pytest.approx([0.0, -6.0206, 0.0], abs=0.02)


def test_func_fails_when_fast_range_loses_gain(capsys):
    write_case("func.dat", func_run(gain=(1.0, 0.5, 1.0)))
    assert post.main(["post", "func", str(CASES)]) == 1
    assert "passband gain" in capsys.readouterr().err


def test_func_passes_with_unity_gain(capsys):
    write_case("func.dat", func_run())
    assert post.main(["post", "func", str(CASES)]) == 0
    printed = capsys.readouterr().out
    assert printed.count("ripple_pct = ") == 3 and printed.count("gain_db = ") == 3


def test_func_needs_both_ranges():
    run = func_run()
    run["range"] = 0 * run["range"]
    with pytest.raises(spectrum.WaveformError, match="both ranges"):
        post.func_windows(run)


# BAD FILES

def test_missing_file_fails():
    with pytest.raises(spectrum.WaveformError, match="cannot read"):
        spectrum.read_waveform(CASES / "no_such_file.dat")


@pytest.mark.parametrize("name, message", [
    ("empty.dat", "no data"),
    ("garbled.dat", "line 4"),
    ("headless.dat", "header"),
    ("backwards.dat", "does not rise"),
    ("short_row.dat", "fields"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(spectrum.WaveformError, match=message):
        spectrum.read_waveform(CASES / name)


def test_post_reports_a_bad_file(capsys):
    assert post.main(["post", "thd", str(CASES / "no_such_folder")]) == 1
    assert "cannot read" in capsys.readouterr().err
