"""tools/opstart.py: the nodeset's fit, its names, and its refusals."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import opstart  # noqa: E402

CASES = Path(__file__).parent / "cases"
POINTS = [(3.3, 27, 1.2), (2.7, -40, 1.08), (3.6, 125, 1.32), (2.7, 125, 1.2), (3.6, -40, 1.08)]


def nets(vdd, t, dvdd, fast):
    dt = (t - 27) / 100
    return {
        "avdd": vdd,                                                  # driven: not in the nodeset
        "xdut.xcore.ib_ma": (0.5 + 0.6 * vdd - 0.2 * dt) if fast else (0.4 + 0.6 * vdd + 0.1 * dt),
        "bias_ok": 3 * dvdd - 2.4,                                    # the logic supply's domain
        "inp": 1.0,
        "xdut.cm_m": 0.7 - 0.05 * dt,
        "xdut.xcore.xint_o.xgm_a_xs2_cs": 1.9 + 0.3 * dt,
        "xdut.xcore.xint_m.net_12_3_4": 0.3,                          # named by coordinates: left out
        "n.xdut.xcore.xbias.xmn1.nsg13_hv_nmos#BI": 0.1,              # device-internal: left out
    }


def write_run(folder, vdd, t, dvdd, shift=None):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.temp {t}\n.param vdd={vdd}\n.param dvdd={dvdd}\n")
    for level, fast in (("1", True), ("0", False)):
        values = nets(vdd, t, dvdd, fast)
        if shift:
            values[shift[0]] += shift[1]
        names = list(values)
        (folder / f"nets_{level}.dat").write_text(
            " ".join(["avdd"] + names) + "\n" + " ".join(f"{v:.9e}" for v in [vdd] + [values[n] for n in names]) + "\n")


def runs(tmp_path, shift_at=None, shift=None):
    dirs = []
    for k, (vdd, t, dvdd) in enumerate(POINTS):
        d = tmp_path / "runs" / f"p{k}"
        write_run(d, vdd, t, dvdd, shift if k == shift_at else None)
        dirs.append(str(d))
    return dirs


def evaluate(line, vdd, t, dvdd, fast):
    m = re.fullmatch(r"\.nodeset v\(([^)]+)\)=\{opstart_fast \? (.+) : (.+)\}", line)
    assert m, line
    expr = (m.group(2) if fast else m.group(3)).replace("opstart_temp", str(t))
    return m.group(1), eval(expr, {"vdd": vdd, "dvdd": dvdd})


def nodeset(tmp_path, name="avelo_opstart.spice"):
    return [ln for ln in (tmp_path / name).read_text().splitlines() if ln.startswith(".nodeset")]


def test_known_answer_both_ranges(tmp_path):
    opstart.main(str(tmp_path), runs(tmp_path))
    lines = nodeset(tmp_path)
    # the core's names; driven, device-internal and coordinate-named nets left out
    names = sorted(evaluate(ln, 3.3, 27, 1.2, True)[0] for ln in lines)
    assert names == ["bias_ok", "cmo_m", "ib_ma", "inp", "xint_o.xgm_a_xs2_cs"]
    # a point that no run had: each range's own equation, the temperature's sign kept
    for fast in (True, False):
        got = dict(evaluate(ln, 3.0, 100, 1.1, fast) for ln in lines)
        want = nets(3.0, 100, 1.1, fast)
        assert got["ib_ma"] == pytest.approx(want["xdut.xcore.ib_ma"], abs=2e-4)
        assert got["bias_ok"] == pytest.approx(0.9, abs=2e-4)
        assert got["cmo_m"] == pytest.approx(want["xdut.cm_m"], abs=2e-4)
        assert got["xint_o.xgm_a_xs2_cs"] == pytest.approx(1.9 + 0.3 * 0.73, abs=2e-4)


def test_integrator_m_file_leaves_out_integrator_o(tmp_path):
    opstart.main(str(tmp_path), runs(tmp_path))
    names = sorted(evaluate(ln, 3.3, 27, 1.2, True)[0] for ln in nodeset(tmp_path, "avelo_opstart_m.spice"))
    assert names == ["bias_ok", "cmo_m", "ib_ma", "inp"]


def test_a_net_off_its_equation_stops_the_fit(tmp_path):
    # 0.3 V off at one run: no equation of supply and temperature meets it within 60 mV
    with pytest.raises(SystemExit, match="ib_ma"):
        opstart.main(str(tmp_path), runs(tmp_path, shift_at=3, shift=("xdut.xcore.ib_ma", 0.3)))


def test_the_logic_supply_term_only_for_logic_nets(tmp_path):
    # cmo_m made to follow dvdd as bias_ok does: not a logic net, so the fit refuses it
    with pytest.raises(SystemExit, match="cmo_m"):
        opstart.main(str(tmp_path), runs(tmp_path, shift_at=1, shift=("xdut.cm_m", 0.3)))


def test_too_few_runs(tmp_path):
    with pytest.raises(SystemExit):
        opstart.main(str(tmp_path), runs(tmp_path)[:3])


def test_garbled_nets_file_fails():
    with pytest.raises(ValueError):
        opstart.read_nets(CASES / "opstart_garbled.dat")


def test_missing_nets_file_fails(tmp_path):
    dirs = runs(tmp_path)
    (Path(dirs[2]) / "nets_0.dat").unlink()
    with pytest.raises(FileNotFoundError):
        opstart.main(str(tmp_path), dirs)


def test_deck_without_temperature_fails(tmp_path):
    dirs = runs(tmp_path)
    (Path(dirs[1]) / "run.sp").write_text("* run\n.param vdd=2.7\n.param dvdd=1.08\n")
    with pytest.raises(ValueError):
        opstart.main(str(tmp_path), dirs)
