import shutil
from pathlib import Path

import pytest

from avelo import mismatch

CASES = Path(__file__).parent / "cases"
OK_LINE = "f3db_hz             =  1.010817e+06"


def sweep(folder, bench, values, corner="tt"):
    """A corner's sweep folder as signoff sim leaves it: one run log a sample, None for a failed run;
    the model's benches in the corner's own model folder, with a command's log."""
    model = bench.startswith("model_")
    runs = folder / (f"{corner}_model" if model else corner) / "spec" / bench
    log = "command.log" if model else "run.log"
    for number, value in enumerate(values, start=1):
        run = runs / f"{corner}_temp_27.0_vdd_3.3_sample_{number}"
        run.mkdir(parents=True)
        if value is None:
            shutil.copy(CASES / "mismatch_failed.log", run / log)
        else:
            text = (CASES / "mismatch_ok.log").read_text()
            assert OK_LINE in text
            (run / log).write_text(text.replace(OK_LINE, f"f3db_hz             =  {value:.6e}"))
    return folder / corner


# READING

def test_figure_from_a_run_log():
    assert mismatch.read_figure(CASES / "mismatch_ok.log", "f3db_hz") == pytest.approx(1.010817e6, rel=1e-9)


def test_run_that_stopped_gives_no_figure():
    assert mismatch.read_figure(CASES / "mismatch_failed.log", "f3db_hz") is None


def test_garbled_value_fails():
    with pytest.raises(mismatch.SweepError, match="not a number"):
        mismatch.read_figure(CASES / "mismatch_garbled.log", "f3db_hz")


def test_figure_printed_twice_fails():
    with pytest.raises(mismatch.SweepError, match="2 times"):
        mismatch.read_figure(CASES / "mismatch_twice.log", "f3db_hz")


def test_missing_log_fails(tmp_path):
    with pytest.raises(mismatch.SweepError, match="cannot read"):
        mismatch.read_figure(tmp_path / "run.log", "f3db_hz")


def test_missing_bench_folder_fails(tmp_path):
    sweep(tmp_path, "ac_fast", [1e6, 1e6])
    with pytest.raises(mismatch.SweepError, match="no run folder"):
        mismatch.read_samples(tmp_path / "tt", "ac_slow", 2)


def test_sample_folder_without_log_fails(tmp_path):
    corner = sweep(tmp_path, "ac_fast", [1e6, 1e6])
    (corner / "spec" / "ac_fast" / "tt_temp_27.0_vdd_3.3_sample_2" / "run.log").unlink()
    with pytest.raises(mismatch.SweepError, match="cannot read"):
        mismatch.read_samples(corner, "ac_fast", 2)


def test_sample_beyond_the_count_fails(tmp_path):
    corner = sweep(tmp_path, "ac_fast", [1e6, 1e6, 1e6])
    with pytest.raises(mismatch.SweepError, match="outside 1 to 2"):
        mismatch.read_samples(corner, "ac_fast", 2)


def test_run_without_mismatch_beside_the_samples_is_not_one(tmp_path):
    corner = sweep(tmp_path, "ac_fast", [1e6, 2e6])
    nominal = corner / "spec" / "ac_fast" / "tt_temp_27.0_vdd_3.3"
    nominal.mkdir()
    (nominal / "run.log").write_text((CASES / "mismatch_ok.log").read_text())
    assert mismatch.read_samples(corner, "ac_fast", 2) == {1: pytest.approx(1e6), 2: pytest.approx(2e6)}


def test_garbled_run_folder_name_fails(tmp_path):
    corner = sweep(tmp_path, "ac_fast", [1e6, 1e6])
    (corner / "spec" / "ac_fast" / "tt_temp_27.0_vdd_3.3_sampel_3").mkdir()
    with pytest.raises(mismatch.SweepError, match="not a sample's run folder"):
        mismatch.read_samples(corner, "ac_fast", 2)


# SUMMARY

def test_known_values_give_mean_and_sigma(tmp_path):
    corner = sweep(tmp_path, "ac_fast", [0.9e6, 1.0e6, 1.1e6, 1.0e6])
    summary = mismatch.summarise(mismatch.read_samples(corner, "ac_fast", 4), 4)
    assert summary["mean"] == pytest.approx(1.0e6, rel=1e-9)
    assert summary["sigma"] == pytest.approx(81649.66, rel=1e-6)      # n - 1, not n (70710.7)
    assert summary["ran"] == 4 and summary["failed"] == [] and summary["not_run"] == []


@pytest.mark.parametrize("values", [[95e3, 105e3, 100e3], [105e3, 95e3, 100e3]])
def test_least_and_greatest_in_either_order(tmp_path, values):
    corner = sweep(tmp_path, "ac_slow", values)
    summary = mismatch.summarise(mismatch.read_samples(corner, "ac_slow", 3), 3)
    assert summary["least"] == pytest.approx(95e3, rel=1e-9)
    assert summary["greatest"] == pytest.approx(105e3, rel=1e-9)


def test_failed_sample_is_counted_not_dropped(tmp_path):
    corner = sweep(tmp_path, "ac_fast", [0.9e6, None, 1.1e6])
    summary = mismatch.summarise(mismatch.read_samples(corner, "ac_fast", 3), 3)
    assert summary["failed"] == [2]
    assert summary["ran"] == 2
    assert summary["mean"] == pytest.approx(1.0e6, rel=1e-9)
    assert "| ac_fast | tt | 3 | 2 | 2 | none |" in mismatch.table([("ac_fast", "tt", summary)])


def test_sample_numbers_fold_into_spans():
    assert mismatch.numbers([9, 3, 5, 6, 7, 8]) == "3, 5 to 9"
    assert mismatch.numbers([]) == "none"


def test_sample_not_run_is_listed(tmp_path):
    corner = sweep(tmp_path, "ac_fast", [0.9e6, 1.1e6])
    summary = mismatch.summarise(mismatch.read_samples(corner, "ac_fast", 4), 4)
    assert summary["not_run"] == [3, 4]
    assert summary["ran"] == 2


# COMMAND

def test_whole_sweep_exits_zero_with_its_table(tmp_path, capsys):
    sweep(tmp_path, "ac_fast", [0.9e6, 1.1e6])
    sweep(tmp_path, "ac_slow", [90e3, 110e3])
    assert mismatch.main(["mismatch", str(tmp_path), "--samples", "2", "--corners", "tt"]) == 0
    output = capsys.readouterr().out
    assert "| ac_fast | tt | 2 | 2 | none | none | 1000 | 141.4 | 14.14% | 900 | 1100 | kHz |" in output
    assert "| ac_slow | tt | 2 | 2 | none | none | 100 | 14.14 | 14.14% | 90 | 110 | kHz |" in output


def test_failed_sample_makes_the_command_fail(tmp_path, capsys):
    sweep(tmp_path, "ac_fast", [0.9e6, None, 1.1e6])
    sweep(tmp_path, "ac_slow", [90e3, 100e3, 110e3])
    assert mismatch.main(["mismatch", str(tmp_path), "--samples", "3", "--corners", "tt"]) == 1
    captured = capsys.readouterr()
    assert "| ac_fast | tt | 3 | 2 | 2 | none |" in captured.out
    assert "1 samples failed or did not run" in captured.err


def test_corner_not_run_makes_the_command_fail(tmp_path, capsys):
    sweep(tmp_path, "ac_fast", [0.9e6, 1.1e6])
    sweep(tmp_path, "ac_slow", [90e3, 110e3])
    assert mismatch.main(["mismatch", str(tmp_path), "--samples", "2", "--corners", "tt", "slow"]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_model_rows_stand_beside_their_benches(tmp_path, capsys):
    sweep(tmp_path, "ac_fast", [0.9e6, 1.1e6])
    sweep(tmp_path, "ac_slow", [90e3, 110e3])
    sweep(tmp_path, "model_ac_fast", [0.95e6, 1.05e6, 1.0e6])
    sweep(tmp_path, "model_ac_slow", [99e3, 101e3, 100e3])
    assert mismatch.main(["mismatch", str(tmp_path), "--samples", "2", "--model-samples", "3", "--corners", "tt"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| ac_") or
            line.startswith("| model_")]
    assert rows[0].startswith("| ac_fast | tt | 2 | 2 |")
    assert rows[1] == "| model_ac_fast | tt | 3 | 3 | none | none | 1000 | 50 | 5.00% | 950 | 1050 | kHz |"
    assert rows[2].startswith("| ac_slow | tt | 2 | 2 |")
    assert rows[3] == "| model_ac_slow | tt | 3 | 3 | none | none | 100 | 1 | 1.00% | 99 | 101 | kHz |"


def test_model_run_without_its_figure_fails(tmp_path, capsys):
    sweep(tmp_path, "ac_fast", [0.9e6, 1.1e6])
    sweep(tmp_path, "ac_slow", [90e3, 110e3])
    sweep(tmp_path, "model_ac_fast", [0.95e6, None])
    sweep(tmp_path, "model_ac_slow", [99e3, 101e3])
    assert mismatch.main(["mismatch", str(tmp_path), "--samples", "2", "--model-samples", "2", "--corners", "tt"]) == 1
    captured = capsys.readouterr()
    assert "| model_ac_fast | tt | 2 | 1 | 2 | none |" in captured.out
    assert "1 samples failed or did not run" in captured.err


def test_model_sweep_not_run_fails(tmp_path, capsys):
    sweep(tmp_path, "ac_fast", [0.9e6, 1.1e6])
    sweep(tmp_path, "ac_slow", [90e3, 110e3])
    assert mismatch.main(["mismatch", str(tmp_path), "--samples", "2", "--model-samples", "2", "--corners", "tt"]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_transistor_log_in_a_model_folder_is_not_read(tmp_path):
    runs = tmp_path / "tt_model" / "spec" / "model_ac_fast" / "tt_temp_27.0_vdd_3.3_sample_1"
    runs.mkdir(parents=True)
    shutil.copy(CASES / "mismatch_ok.log", runs / "run.log")
    with pytest.raises(mismatch.SweepError, match="command.log"):
        mismatch.read_samples(tmp_path / "tt_model", "model_ac_fast", 1)


def test_one_model_sample_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        mismatch.main(["mismatch", str(tmp_path), "--samples", "2", "--model-samples", "1", "--corners", "tt"])
