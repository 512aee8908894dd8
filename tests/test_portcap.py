from pathlib import Path

import pytest

from avelo import portcap

CASES = Path(__file__).parent / "cases"
F = 1e-15


def measured(case):
    return portcap.measure(*portcap.read_cell(CASES / case))


# VALUES

@pytest.mark.parametrize("text, farads", [
    ("1.5f", 1.5e-15), ("2e-15", 2e-15), ("2E-15", 2e-15), ("0.5fF", 0.5e-15), ("3F", 3e-15),
    ("0.001p", 1e-15), (".2n", 0.2e-9), ("1meg", 1e6), ("7", 7.0),
])
def test_spice_numbers(text, farads):
    assert portcap.spice_number(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.5x", "abc", "f", "1.5f2", "", "1e", "--1f"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        portcap.spice_number(text)


# KNOWN ANSWER

def test_known_answer():
    result = measured("portcap_known.spice")
    xp, xn, diff = result["x"]
    # only the cell's own capacitors: the other subcircuit and the line after .ends are not counted
    assert xp == pytest.approx({"avdd": 10 * F, "avss": 3 * F, "other": 2 * F, "total": 16 * F})
    assert xn == pytest.approx({"avdd": 4 * F, "avss": 7 * F, "other": 2 * F, "total": 13 * F})
    assert diff == pytest.approx({"avdd": 6 * F, "avss": -4 * F, "other": 0.0, "total": 3 * F})
    yp, yn, diff = result["y"]
    assert yp["avdd"] == pytest.approx(17 * F) and yn["avdd"] == pytest.approx(52 * F)
    assert diff["avdd"] == pytest.approx(-35 * F) and diff["avss"] == pytest.approx(31 * F)
    zp, zn, diff = result["z"]
    assert zp["other"] == zn["other"] == pytest.approx(1.5 * F)
    assert diff["total"] == pytest.approx(9 * F)


def test_swapped_side_shows_with_its_sign():
    known, swapped = measured("portcap_known.spice"), measured("portcap_swapped.spice")
    assert swapped["x"][0] == pytest.approx(known["x"][1])
    assert swapped["x"][1] == pytest.approx(known["x"][0])
    assert swapped["x"][2]["avdd"] == pytest.approx(-6 * F)
    assert swapped["x"][2]["avss"] == pytest.approx(4 * F)
    assert swapped["x"][2]["total"] == pytest.approx(-3 * F)
    for part in range(3):
        assert swapped["y"][part] == pytest.approx(known["y"][part])


def test_split_capacitors_add():
    yp, yn, diff = measured("portcap_split.spice")["y"]
    assert yn["avdd"] == pytest.approx(54 * F, rel=1e-9)
    assert yn["total"] == pytest.approx(54 * F, rel=1e-9)
    # the commented line is not counted
    assert yp["avdd"] == pytest.approx(2 * F, rel=1e-9)
    assert diff["avdd"] == pytest.approx(-52 * F, rel=1e-9)


def test_table_prints_the_difference_by_side():
    text = portcap.table(measured("portcap_known.spice"))
    assert "| x | xp | 10.0 | 3.0 | 2.0 | 16.0 |" in text
    assert "| x | xn | 4.0 | 7.0 | 2.0 | 13.0 |" in text
    assert "| x | xp - xn | 6.0 | -4.0 |  | 3.0 |" in text
    assert "| y | yp - yn | -35.0 | 31.0 |" in text


def test_command_prints_the_table(capsys):
    assert portcap.main([str(CASES / "portcap_known.spice")]) == 0
    assert "| z | zp - zn | 9.0 | 0.0 |  | 9.0 |" in capsys.readouterr().out


# FAILURES

@pytest.mark.parametrize("case, message", [
    ("portcap_garbled.spice", "line 4: garbled capacitor 'C1 xn avdd'"),
    ("portcap_garbled_value.spice", "line 4: garbled capacitor 'C1 xn avdd 1.5x'"),
    ("portcap_no_port.spice", "port zn of pair z is absent"),
    ("portcap_no_ends.spice", "has no .ends"),
    ("missing.spice", "cannot read"),
    ("portcap_known.spice --cell avelo_gm", "no .subckt avelo_gm"),
])
def test_bad_input_fails(case, message, capsys):
    name, *rest = case.split()
    assert portcap.main([str(CASES / name), *rest]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


def test_absent_supply_fails():
    with pytest.raises(portcap.PortcapError, match="supply avss is not a port"):
        portcap.measure(["avdd", "xp", "xn", "yp", "yn", "zp", "zn"], {})
