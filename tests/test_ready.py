import math

import numpy as np
import pytest

from avelo import post, spectrum
from test_spectrum import CASES, jittered_time

OK_AT = 15e-6        # bias_ok's rise
RST_AT = 21e-6       # reset's release
CHANGE_AT = 75e-6    # the range pin's move, 125 ns after the request
END = 95e-6


def ready_run(up_error=0.0, change_error=0.0, tau=(2e-6, 1e-6), ready_at=(65e-6, 85e-6), up_level=0,
              settled=(0.30, 0.29), flat=True, up_move_at=None):
    """Power-up then one range change, with a known decaying error after each.

    After bias_ok's rise the output is settled[0] plus an error that starts at 0.3 V and decays with tau[0],
    plus up_error held until ready's first rise; after the change, settled[1] plus 0.3 V decaying with
    tau[1], plus change_error held until ready's second rise. flat=False adds a drift to the run's end.
    """
    time = jittered_time(END, 10e-9)
    dvdd = np.minimum(time / 5e-6, 1.0) * 1.2
    bias_ok = np.where(time >= OK_AT, 1.2, 0.0)
    level = np.where(time >= CHANGE_AT, 1 - up_level, up_level)
    if up_move_at is not None:
        level = np.where(time < up_move_at, 0, level)
    range_pin = level * dvdd
    ready = np.where(((time >= ready_at[0]) & (time < CHANGE_AT)) | (time >= ready_at[1]), 1.2, 0.0)
    vout = np.where(time < OK_AT, 0.0,
                    settled[0] + 0.3 * np.exp(-(time - OK_AT) / tau[0]) + np.where(time < ready_at[0] + 1e-6, up_error, 0.0))
    after = time >= CHANGE_AT
    vout = np.where(after, settled[1] + 0.3 * np.exp(-(time - CHANGE_AT) / tau[1])
                    + np.where(time < ready_at[1] + 1e-6, change_error, 0.0), vout)
    if not flat:
        vout = vout + np.where(after, 4e-3 * (time - CHANGE_AT) / (END - CHANGE_AT), 0.0)
    if up_error or change_error:
        assert ready_at[0] + 1e-6 < CHANGE_AT - post.SETTLED_SPAN and ready_at[1] + 1e-6 < END - post.SETTLED_SPAN
    rst_n = np.where(time >= RST_AT, 1.2, 0.0)
    request = np.where(time >= CHANGE_AT - 125e-9, 1 - up_level, up_level) * 1.2
    # "ready" is the stand-in controller's, not a column of the run
    return {"time": time, "dvdd": dvdd, "rst_n": rst_n, "range_req": request, "range": range_pin,
            "bias_ok": bias_ok, "vout": vout, "ready": ready}


def controller_of(time, ctrl_range, ready):
    """A stand-in for the replay: the given range and ready changes, checking what it is given."""
    def edges_of(level):
        high = level > 0.6
        at = np.flatnonzero(np.diff(high.astype(int))) + 1
        return [(float(time[i]), int(high[i])) for i in at]

    def controller(rst_at, req0, req_at, ok_at, stop):
        assert rst_at == pytest.approx(RST_AT, abs=20e-9) and ok_at == pytest.approx(OK_AT, abs=20e-9)
        assert req_at == pytest.approx(CHANGE_AT - 125e-9, abs=20e-9) and stop == pytest.approx(END)
        return {"range": edges_of(ctrl_range), "ready": edges_of(ready)}
    return controller


def figures_of(run):
    """The figures, with the controller's range the run's range pin unless the run gives ctrl_range."""
    run = dict(run)
    ready = run.pop("ready")
    ctrl_range = run.pop("ctrl_range", run["range"])
    return post.ready_figures(run, controller_of(run["time"], ctrl_range, ready))


# KNOWN ANSWER

def test_error_at_ready_is_read_against_the_settled_output():
    figures = figures_of(ready_run(up_error=4e-3, change_error=-9e-3))
    assert figures["err_up_mv"] == pytest.approx(4.0, abs=0.01)
    # the change's decay, 0.3 V exp(-10 us / 1 us), is still there at ready's rise
    assert figures["err_change_mv"] == pytest.approx(abs(-9.0 + 300 * math.exp(-10)), abs=0.01)
    assert figures["ready_up_us"] == pytest.approx(50.0, abs=0.02)
    assert figures["ready_change_us"] == pytest.approx(10.0, abs=0.02)


def test_settling_time_is_the_exponential_to_the_band():
    # 0.3 V decaying with tau reaches 6 mV after tau ln(50)
    figures = figures_of(ready_run(tau=(2e-6, 1e-6)))
    assert figures["settle_up_us"] == pytest.approx(2 * math.log(50), rel=2e-3)
    assert figures["settle_change_us"] == pytest.approx(1 * math.log(50), rel=2e-3)
    assert figures["err_up_mv"] == pytest.approx(0.0, abs=1e-3)


def test_each_segment_has_its_own_settled_output():
    # settled values far apart: each error is read against its own segment
    figures = figures_of(ready_run(settled=(0.30, 0.10), up_error=2e-3, change_error=3e-3))
    assert figures["err_up_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["err_change_mv"] == pytest.approx(3.0 + 300 * math.exp(-10), abs=0.01)


def test_the_slower_segment_is_not_swapped_with_the_faster():
    one = figures_of(ready_run(tau=(2e-6, 0.4e-6)))
    other = figures_of(ready_run(tau=(0.4e-6, 2e-6)))
    assert one["settle_up_us"] > 4.5 * one["settle_change_us"]
    assert other["settle_change_us"] > 4.5 * other["settle_up_us"]
    assert one["settle_up_us"] == pytest.approx(other["settle_change_us"], rel=2e-3)


def test_ready_early_shows_as_an_error():
    # ready 1 us after the change, with the decay still at 0.3 exp(-1) V (the edges' instants are read
    # to a few ns on the 10 ns grid, where the decay moves 0.11 mV a ns)
    figures = figures_of(ready_run(ready_at=(65e-6, 76e-6)))
    assert figures["err_change_mv"] == pytest.approx(300 * math.exp(-1), rel=5e-3)


def test_power_up_in_fast_is_named():
    figures = figures_of(ready_run(up_level=1))
    assert (figures["up_range"], figures["change_range"]) == ("fast", "light-load")


def test_power_up_in_fast_after_reset_release():
    # range moves to fast at reset's release, after bias_ok's rise: part of the power-up
    figures = figures_of(ready_run(up_level=1, up_move_at=21e-6, up_error=5e-3))
    assert (figures["up_range"], figures["change_range"]) == ("fast", "light-load")
    assert figures["change_us"] == pytest.approx(75.0, abs=0.01)
    assert figures["err_up_mv"] == pytest.approx(5.0, abs=0.01)


def test_a_dip_in_range_fails():
    run = ready_run(up_level=1, up_move_at=21e-6)
    run["ctrl_range"] = run["range"]
    run["range"] = np.where((run["time"] > 30e-6) & (run["time"] < 31e-6), 0.0, run["range"])
    with pytest.raises(spectrum.WaveformError, match="moves 4 times"):
        figures_of(run)


def test_pin_moved_away_from_the_controller_fails():
    run = ready_run()
    run["ctrl_range"] = run["range"]
    run["range"] = np.where(run["time"] >= CHANGE_AT + 30e-9, 1.2, 0.0)   # 30 ns late
    with pytest.raises(spectrum.WaveformError, match="did not move where the controller moves it"):
        figures_of(run)


def test_printout(capsys, tmp_path, monkeypatch):
    run = ready_run(up_error=4e-3)
    monkeypatch.setattr(post, "replay_controller", controller_of(run["time"], run["range"], run.pop("ready")))
    with open(tmp_path / "ready.dat", "w") as handle:
        handle.write(" ".join(run) + "\n")
        for row in np.column_stack(list(run.values())):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    assert post.main(["post", "ready", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "err_up_mv = 4.0000" in out
    assert out.count(" = ") == 4


# INPUTS THAT MUST FAIL

def test_drifting_end_fails():
    with pytest.raises(spectrum.WaveformError, match="not settled"):
        figures_of(ready_run(flat=False))


def test_ready_that_never_rises_after_the_change_fails():
    run = ready_run()
    run["ready"] = np.where(run["time"] < CHANGE_AT, run["ready"], 0.0)
    with pytest.raises(spectrum.WaveformError, match="ready rises 0 times after the range change"):
        figures_of(run)


def test_no_range_change_fails():
    run = ready_run()
    run["ctrl_range"] = run["range"]
    run["range"] = np.zeros_like(run["time"])
    with pytest.raises(spectrum.WaveformError, match="not once"):
        figures_of(run)


def test_missing_column_fails():
    run = ready_run()
    del run["bias_ok"]
    with pytest.raises(spectrum.WaveformError, match="no bias_ok column"):
        figures_of(run)


# THE REPLAY OF avelo_ctrl (Icarus, build/cosim/ready_replay.vvp)

def test_replay_of_a_power_up_in_fast():
    # reset released at 21.001 us with fast asked for, bias_ok already up: range at the third clk edge
    # (21.125 us), ready 1000 cycles later; light-load asked for at 78.005 us
    edges = post.replay_controller(21.001e-6, 1, 78.005e-6, 18.92e-6, 140e-6)
    assert [at for _, at in post.changes(edges["range"])] == pytest.approx([21.125e-6, 78.125e-6], abs=1e-12)
    assert [level for level, _ in post.changes(edges["range"])] == [1, 0]
    ready = post.changes(edges["ready"])
    assert [level for level, _ in ready] == [1, 0, 1]
    assert [at for _, at in ready] == pytest.approx([71.125e-6, 78.125e-6, 128.125e-6], abs=1e-12)


def test_replay_of_a_change_to_fast():
    # light-load from the start, bias_ok seen at reset's release, fast asked for at 78.005 us: 200 cycles
    edges = post.replay_controller(21.001e-6, 0, 78.005e-6, 18.92e-6, 100e-6)
    assert [at for _, at in post.changes(edges["range"])] == pytest.approx([78.125e-6], abs=1e-12)
    rises = [at for level, at in post.changes(edges["ready"]) if level == 1]
    assert rises == pytest.approx([71.125e-6, 88.125e-6], abs=1e-12)


def test_replay_lines_that_are_not_its_own_fail():
    with pytest.raises(spectrum.WaveformError, match="unreadable"):
        post.parse_replay("range 1 21125.000\nready 1 71x125\n")
    with pytest.raises(spectrum.WaveformError, match="unexpected"):
        post.parse_replay("range 1 21125.000\nerror: give +rst\n")


def test_replay_without_its_build_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(post, "REPLAY", str(tmp_path / "none.vvp"))
    with pytest.raises(spectrum.WaveformError, match="missing"):
        post.replay_controller(21e-6, 0, 78e-6, 18e-6, 100e-6)


def test_missing_file_fails(tmp_path):
    assert post.main(["post", "ready", str(tmp_path)]) == 1


def test_garbled_file_fails():
    assert post.main(["post", "ready", str(CASES / "ready_garbled")]) == 1
