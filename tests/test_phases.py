import re

import numpy as np
import pytest

from avelo import post, spectrum
from test_spectrum import CASES, func_run, write_case

BIAS_OK_AT = 15e-6   # avdd at 2.48 V on the 20 us ramp


def phases_run(bias_ok_at=BIAS_OK_AT, **options):
    """func_run with bias_ok rising at bias_ok_at (None: never)."""
    run = func_run(**options)
    at = np.inf if bias_ok_at is None else bias_ok_at
    run["bias_ok"] = np.where(run["time"] >= at, run["dvdd"], 0.0)
    return run


def figures(text):
    return [float(value) for value in re.findall(r"= (-?[0-9.]+)", text)]


# KNOWN ANSWER

def test_phases_in_the_order_they_end():
    phases = post.func_phases(phases_run(ripple=(0.01, 0.025, 0.005), gain=(1.0, 0.5, 1.0)))
    ends = [end for end, _, _ in phases]
    assert ends == pytest.approx([71e-6, 121e-6, 145e-6, 150e-6, 205e-6, 255e-6], abs=1e-8)
    texts = [text for _, text, _ in phases]
    assert texts[0].startswith("power-up in light-load")
    assert "avdd up at 19.80 us" in texts[0] and "bias_ok rises at 15.00 us" in texts[0]
    assert "ready rises at 71.00 us" in texts[0]
    assert texts[2].startswith("change to fast: range rises at 135.00 us")
    assert "ready rises again at 145.00 us, 10.00 us later" in texts[2]
    assert texts[4].startswith("change to light-load: range falls at 155.00 us")
    assert "ready rises again at 205.00 us, 50.00 us later" in texts[4]
    assert [texts[1][:13], texts[3][:12], texts[5][:13]] == ["window light0", "window fast1", "window light2"]


def test_phases_carry_each_windows_figures():
    phases = post.func_phases(phases_run(ripple=(0.01, 0.025, 0.005), gain=(1.0, 0.5, 1.0)))
    windows = [figures(text) for _, text, window in phases if window is not None]
    assert [ripple for ripple, _ in windows] == pytest.approx([1.0, 2.5, 0.5], rel=2e-2)
    assert [gain for _, gain in windows] == pytest.approx([0.0, -6.0206, 0.0], abs=0.02)


def test_phases_printout(capsys):
    write_case("func.dat", phases_run())
    assert post.main(["post", "func", "--phases", str(CASES)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 6
    assert lines[0].split()[:2] == ["71.00", "us"] and lines[-1].split()[:2] == ["255.00", "us"]
    assert sum("ripple_pct = " in line and "gain_db = " in line for line in lines) == 3


def test_func_figures_do_not_read_bias_ok(capsys):
    write_case("func.dat", func_run())
    assert post.main(["post", "func", str(CASES)]) == 0
    without = capsys.readouterr().out
    write_case("func.dat", phases_run())
    assert post.main(["post", "func", str(CASES)]) == 0
    assert capsys.readouterr().out == without


def test_phases_fail_on_lost_gain(capsys):
    write_case("func.dat", phases_run(gain=(1.0, 0.5, 1.0)))
    assert post.main(["post", "func", "--phases", str(CASES)]) == 1
    captured = capsys.readouterr()
    assert captured.out.count("ripple_pct = ") == 3
    assert "window fast1: passband gain" in captured.err


# BAD RUNS

def test_phases_without_bias_ok_column_fail(capsys):
    write_case("func.dat", func_run())
    assert post.main(["post", "func", "--phases", str(CASES)]) == 1
    assert "no bias_ok column" in capsys.readouterr().err


def test_phases_bias_ok_never_rising_fail():
    with pytest.raises(spectrum.WaveformError, match="bias_ok never rises"):
        post.func_phases(phases_run(bias_ok_at=None))


def test_phases_ready_before_bias_ok_fail():
    with pytest.raises(spectrum.WaveformError, match="before bias_ok's rise"):
        post.func_phases(phases_run(bias_ok_at=80e-6))


def test_phases_garbled_run_fails(capsys):
    assert post.main(["post", "func", "--phases", str(CASES / "phases_garbled")]) == 1
    assert "line 4" in capsys.readouterr().err


def test_phases_missing_run_fails(capsys):
    assert post.main(["post", "func", "--phases", str(CASES / "no_such_folder")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_phases_flag_only_after_func(capsys):
    assert post.main(["post", "thd", "--phases", str(CASES)]) == 2
    assert "usage" in capsys.readouterr().err
