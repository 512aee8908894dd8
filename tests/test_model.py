import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import ModelError, blocks, distortion, noise, spice
from model import biquad as bq

CASES = Path(__file__).parent / "cases"

GM = 19.6e-6
CO = 2.35e-12
F0 = GM / (2 * math.pi * math.sqrt(2 * CO * CO))


def ideal_cell(gm=GM, **parasitics):
    values = dict(gm=gm, phase=0.0, f_at=1e6, go=0.0, Cz=0.0, gx=0.0, Cgx=0.0, gy=0.0, Cgy=0.0, Cb=0.0,
                  Cxz=0.0, Cyz=0.0)
    values.update(parasitics)
    return bq.Integrator(**values)


def ideal_biquad(Cm=2 * CO, Co=CO, cell=None, Rs=500.0):
    cell = cell or ideal_cell()
    return bq.Biquad(M=cell, O=cell, Cm=Cm, Cadc=Co, Cw_in=0.0, Cw_M=0.0, Cw_out=0.0, Rs=Rs)


HALF_POWER_DB = -10 * math.log10(2)


# IDEAL BIQUAD

def test_cm_twice_co_is_butterworth():
    assert bq.quality(2 * CO, CO) == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert bq.quality(CO, CO) == pytest.approx(1.0, rel=1e-12)


def test_ideal_butterworth_half_power_frequency_is_w0():
    w0 = bq.w0(GM, 2 * CO, CO)
    f3db = bq.f3db(lambda f: bq.ideal_response(2j * math.pi * f, GM, 2 * CO, CO), level_db=HALF_POWER_DB)
    assert f3db == pytest.approx(w0 / (2 * math.pi), rel=1e-6)


def test_biquad_of_two_ideal_cells_is_the_ideal_response():
    model = ideal_biquad()
    frequency = np.array([1e4, 3e5, 1e6, 3e6])
    expected = bq.ideal_response(2j * math.pi * frequency, GM, 2 * CO, CO)
    assert np.allclose(bq.response(model, frequency), expected, rtol=1e-9)
    assert bq.f3db(lambda f: bq.response(model, f)[0], level_db=HALF_POWER_DB) == pytest.approx(F0, rel=1e-6)


def test_bench_cutoff_is_the_3db_point_of_the_butterworth():
    # -3 dB is a little above half power: |H|^2 = 1/(1 + (f/f0)^4) = 10^-0.3
    assert bq.cutoff(ideal_biquad()) == pytest.approx(F0 * (10 ** 0.3 - 1) ** 0.25, rel=1e-6)


def test_double_gm_doubles_the_cutoff():
    assert bq.cutoff(ideal_biquad(cell=ideal_cell(2 * GM))) == pytest.approx(2 * bq.cutoff(ideal_biquad()), rel=1e-6)


def test_unequal_cells_give_the_biquad_of_their_own_gm():
    # 1 / (1 + s Cm/gm_M + s^2 Cm Co/(gm_M gm_O)): w0 from the product, Q from the ratio
    cell_m, cell_o = ideal_cell(1.2 * GM), ideal_cell(0.9 * GM)
    model = bq.Biquad(M=cell_m, O=cell_o, Cm=2 * CO, Cadc=CO, Cw_in=0.0, Cw_M=0.0, Cw_out=0.0, Rs=500.0)
    s = 2j * math.pi * np.array([1e4, 5e5, 1e6, 2e6])
    expected = 1 / (1 + s * 2 * CO / (1.2 * GM) + s ** 2 * 2 * CO * CO / (1.2 * GM * 0.9 * GM))
    assert np.allclose(bq.response(model, s.imag / (2 * math.pi)), expected, rtol=1e-9)
    swapped = bq.Biquad(M=cell_o, O=cell_m, Cm=2 * CO, Cadc=CO, Cw_in=0.0, Cw_M=0.0, Cw_out=0.0, Rs=500.0)
    assert abs(bq.cutoff(swapped) / bq.cutoff(model) - 1) > 0.05


def test_cell_delivers_gm_times_x_less_y_into_z():
    cell = bq.admittance(ideal_cell(), 0.0)
    # current into z's port is minus what the cell delivers to the node
    assert cell[2] @ np.array([1.0, 0.0, 0.0]) == pytest.approx(-GM, rel=1e-12, abs=0)
    assert cell[2] @ np.array([0.0, 1.0, 0.0]) == pytest.approx(GM, rel=1e-12, abs=0)


def test_excess_phase_lag_raises_the_peak():
    lagging = ideal_biquad(cell=ideal_cell(phase=math.radians(1.0)))
    plain = ideal_biquad()
    peak = lambda model: max(abs(bq.response(model, np.geomspace(1e5, 2e6, 200))))
    assert peak(lagging) > peak(plain)
    assert bq.cutoff(lagging) > bq.cutoff(plain)


def test_bridging_capacitance_leaks_the_input_to_the_output_at_high_frequency():
    # the pair's Cgs/2 from in to out in integrator M: a floor near Cb/(Co + Cb) far above f0
    bridged = ideal_biquad(cell=ideal_cell(Cb=30e-15), Rs=1e-3)
    floor = abs(bq.response(bridged, 1e9)[0])
    assert floor == pytest.approx(30e-15 / (CO + 2 * 30e-15), rel=0.05)


# PARAMETERS FROM THE CELL'S ADMITTANCE

def test_parameters_come_back_from_their_own_admittance():
    cell = ideal_cell(phase=0.015, go=12e-9, Cz=230e-15, gx=1e-11, Cgx=140e-15, Cgy=120e-15, Cb=39e-15,
                      Cxz=0.4e-15, Cyz=-0.2e-15)
    frequency = np.geomspace(1e4, 1e7, 61)
    measured = {}
    for row, port in enumerate(blocks.PORTS):
        for column, driven in enumerate(blocks.PORTS):
            measured[(port, driven)] = np.array([bq.admittance(cell, 2j * math.pi * f)[row, column]
                                                 for f in frequency])
    ports = blocks.PortAdmittance(frequency, measured, np.full(len(frequency), 4.4e-12))
    back = blocks.integrator(ports, 1e6)
    for name in ("gm", "go", "Cz", "Cgx", "Cgy", "Cb", "Cxz", "Cyz"):
        assert getattr(back, name) == pytest.approx(getattr(cell, name), rel=1e-3, abs=1e-19), name
    assert back.phase == pytest.approx(cell.phase, rel=1e-3)
    assert blocks.gm_asymmetry(ports, 1e6) == pytest.approx(0, abs=1e-9)


# DISTORTION

def test_hd3_of_a_known_third_order_coefficient():
    # i = gm (v + a3 v^3) at 0.12 V with a3 = -0.8 /V^2: 0.00288 / (1 - 0.00864)
    assert distortion.hd3_from_a3(-0.8, 0.12) == pytest.approx(0.00288 / (1 - 0.00864), rel=1e-9)
    assert distortion.hd3_from_a3(-0.8, 0.24) == pytest.approx(4 * 0.00288 / (1 - 4 * 0.00864), rel=1e-9)


def test_third_order_fit_reads_its_coefficient_and_sign():
    vd = np.arange(-0.8, 0.8001, 0.05)
    current = GM / 2 * (vd - 0.8 * vd ** 3)
    assert distortion.third_order(vd, current) == pytest.approx(-0.8, rel=1e-6)
    assert distortion.third_order(vd, GM / 2 * (vd + 0.5 * vd ** 3)) == pytest.approx(0.5, rel=1e-6)


def test_cm_sensitivity_reads_both_terms():
    vc = np.arange(-0.35, 0.3501, 0.05)
    k1, k2 = distortion.cm_sensitivity(vc, GM * (1 + 0.02 * vc - 0.3 * vc ** 2))
    assert (k1, k2) == (pytest.approx(0.02, rel=1e-6), pytest.approx(-0.3, rel=1e-6))


def polynomial_transfer(a3, k1=0.0, k2=0.0):
    vd = np.arange(-1.0, 1.0001, 0.01)
    return distortion.Transfer(vd, GM / 2 * (vd + a3 * vd ** 3), k1, k2)


def first_order_hd3(model, linear, third_harmonic_currents, frequency):
    """HD3 at out from third-harmonic currents injected at M and out, each found from the linear solution."""
    current_m, current_o = third_harmonic_currents(linear)
    out3 = (bq.transimpedance(model, 3 * frequency, bq.M)[0] * current_m
            + bq.transimpedance(model, 3 * frequency, bq.OUT)[0] * current_o)
    return abs(out3) / abs(linear[bq.OUT])


def test_balance_matches_first_order_injection_in_the_conventional_connection():
    a3, amplitude, frequency = -0.05, 0.05, 200e3
    model = ideal_biquad()
    linear = bq.node_voltages(model, frequency) * amplitude

    def currents(v):
        # gm_a sees 2x and gm_b -2y, each (gm/2) a3 vd^3: third harmonic phasor V^3/4
        cube = lambda x, y: GM / 2 * a3 * ((2 * x) ** 3 - (2 * y) ** 3) / 4
        return cube(v[bq.IN], v[bq.OUT]), cube(v[bq.M], v[bq.OUT])

    expected = first_order_hd3(model, linear, currents, frequency)
    harmonics = distortion.balance(model, (polynomial_transfer(a3),) * 2, "conventional", amplitude, frequency)
    assert abs(harmonics[3, bq.OUT]) / abs(harmonics[1, bq.OUT]) == pytest.approx(expected, rel=0.01)


def test_balance_matches_first_order_injection_in_the_swapped_connection():
    k2, amplitude, frequency = -0.3, 0.1, 200e3
    model = ideal_biquad()
    linear = bq.node_voltages(model, frequency) * amplitude

    def currents(v):
        # both gm: gm (x - y)(1 + k2 ((x + y)/2)^2); third harmonic of a b^2 is A B^2/4
        cm = lambda x, y: GM * k2 * (x - y) * ((x + y) / 2) ** 2 / 4
        return cm(v[bq.IN], v[bq.OUT]), cm(v[bq.M], v[bq.OUT])

    expected = first_order_hd3(model, linear, currents, frequency)
    harmonics = distortion.balance(model, (polynomial_transfer(0.0, k2=k2),) * 2, "swapped", amplitude, frequency)
    assert abs(harmonics[3, bq.OUT]) / abs(harmonics[1, bq.OUT]) == pytest.approx(expected, rel=0.01)


def test_first_order_cm_sensitivity_cancels_in_the_swapped_connection():
    model = ideal_biquad()
    plain = distortion.thd(model, (polynomial_transfer(-0.8),) * 2, "swapped", 0.3, 200e3)[0]
    tilted = distortion.thd(model, (polynomial_transfer(-0.8, k1=0.5),) * 2, "swapped", 0.3, 200e3)[0]
    assert tilted == pytest.approx(plain, abs=0.01)


def test_swapped_connection_beats_the_conventional_one():
    model = ideal_biquad()
    transfers = (polynomial_transfer(-0.8),) * 2
    swapped = distortion.thd(model, transfers, "swapped", 0.3, 200e3)[0]
    conventional = distortion.thd(model, transfers, "conventional", 0.3, 200e3)[0]
    assert swapped < conventional - 20


# NOISE

def test_flat_density_gives_its_rms_over_the_band():
    frequency = noise.band()
    assert noise.rms(frequency, np.full(len(frequency), 1e-14)) == pytest.approx(math.sqrt(1e-14 * (2e6 - 1e3)),
                                                                               rel=1e-9)


def test_source_noise_through_the_butterworth():
    # the integral of 1/(1 + (f/f0)^4) over all f is f0 pi/(2 sqrt 2)
    model = ideal_biquad()
    frequency = np.geomspace(1.0, 1e4 * F0, 20000)
    zero = np.zeros(len(frequency))
    density = noise.output_density(model, frequency, zero, zero, 27.0)
    expected = 2 * noise.thermal(500.0, 27.0) * F0 * math.pi / (2 * math.sqrt(2))
    assert noise.rms(frequency, density) ** 2 == pytest.approx(expected, rel=2e-3, abs=0)


def test_output_cell_noise_through_the_butterworth():
    # vout = Z i_d, |Z|^2 = (f/f0)^2 / (gm Q)^2 / (1 + (f/f0)^4): the same integral, over (gm Q)^2 = gm^2/2
    model = ideal_biquad(Rs=1e-6)
    frequency = np.geomspace(1.0, 1e4 * F0, 20000)
    zero = np.zeros(len(frequency))
    current = np.full(len(frequency), 1e-24)
    density = noise.output_density(model, frequency, zero, current, -273.15)
    expected = 1e-24 * F0 * math.pi / (2 * math.sqrt(2)) * 2 / GM ** 2
    assert noise.rms(frequency, density) ** 2 == pytest.approx(expected, rel=2e-3, abs=0)


def test_input_density_of_one_gm():
    # two gm each (gm/2) e_n into zp and minus that into zn: S(i_d) = 2 gm^2 e_n^2
    assert noise.input_density(2 * GM ** 2 * (50e-9) ** 2, GM) == pytest.approx((50e-9) ** 2, rel=1e-12, abs=0)


# READING BLOCK RUNS

def block_folder(tmp_path, **replaced):
    """A fast block run's tables from tests/cases, some replaced by other cases."""
    folder = tmp_path / "block_fast"
    folder.mkdir()
    for name in ("ac_x.dat", "ac_y.dat", "ac_z.dat", "noise.dat", "dc_vd.dat", "dc_vc.dat"):
        source = replaced.get(name.split(".")[0], f"model_{name}")
        if source is not None:
            shutil.copy(CASES / source, folder / name)
    return folder


def test_a_block_run_gives_its_parameters(tmp_path):
    folder = block_folder(tmp_path)
    cell = blocks.integrator(blocks.read_admittance(folder), 1e6)
    assert cell.gm == pytest.approx(20.0e-6, rel=1e-6, abs=0)
    assert cell.Cz == pytest.approx(230e-15, rel=1e-4, abs=0)
    assert cell.Cb == pytest.approx(40e-15, rel=1e-4, abs=0)
    vd, current, vc, gm = blocks.read_transfer(folder)
    assert distortion.third_order(vd, current) == pytest.approx(-0.8, rel=1e-4)
    assert distortion.cm_sensitivity(vc, gm)[1] == pytest.approx(-0.3, rel=1e-4)
    assert blocks.read_noise(folder).at(1e6) == pytest.approx(4e-24, rel=1e-6, abs=0)


def test_missing_block_run_table_fails(tmp_path):
    folder = block_folder(tmp_path, ac_y=None)
    with pytest.raises(ModelError, match="cannot read block run table .*ac_y.dat"):
        blocks.read_admittance(folder)


def test_garbled_block_run_table_fails(tmp_path):
    folder = block_folder(tmp_path, ac_z="model_garbled.dat")
    with pytest.raises(ModelError, match="ac_z.dat line 3 is not numbers"):
        blocks.read_admittance(folder)


def test_table_without_its_columns_fails(tmp_path):
    folder = block_folder(tmp_path, dc_vd="model_headless.dat")
    with pytest.raises(ModelError, match="dc_vd.dat lacks vd_in, i_gm"):
        blocks.read_transfer(folder)


def test_short_row_fails(tmp_path):
    folder = block_folder(tmp_path, noise="model_short_row.dat")
    with pytest.raises(ModelError, match="noise.dat line 4: 2 fields, header has 3"):
        blocks.read_noise(folder)


def test_unpaired_common_mode_sweep_fails(tmp_path):
    folder = block_folder(tmp_path, dc_vc="model_dc_vc_unpaired.dat")
    with pytest.raises(ModelError, match="same common-mode points"):
        blocks.read_transfer(folder)


def test_frequency_outside_the_block_run_fails(tmp_path):
    ports = blocks.read_admittance(block_folder(tmp_path))
    with pytest.raises(ModelError, match="outside"):
        ports.at(50e6)


# NETLISTS

def test_spice_values():
    assert spice.value("20f") == pytest.approx(20e-15, rel=1e-12, abs=0)
    assert spice.value("4.39p") == pytest.approx(4.39e-12, rel=1e-12, abs=0)
    assert spice.value("1k") == pytest.approx(1e3)
    assert spice.value("10Meg") == pytest.approx(10e6)
    assert spice.value("3.3") == pytest.approx(3.3)
    with pytest.raises(ModelError):
        spice.value("two")


def test_capacitors_on_a_node():
    body = spice.subcircuits(".subckt a p n\ncw1 p 0 20f\ncw2 n p 5f\nx1 p 0 cap_cmim w=54u l=54u\n.ends\n")["a"][1]
    assert spice.capacitors(body, "p") == pytest.approx(25e-15, rel=1e-12, abs=0)


def test_expand_drops_the_cells_that_the_netlist_holds(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
    (tmp_path / "above.spice").write_text("* above\n.include cell.spice\n.subckt above a\nxc a 0 cell\n.ends\n")
    (tmp_path / "deck.spice").write_text("* deck\n.include above.spice\nx1 n above\n.end\n")
    text = spice.expand(tmp_path / "deck.spice", {"cell"})
    assert ".subckt above" in text and ".subckt cell" not in text and ".end\n" not in text


def test_figure_printed_twice_fails():
    with pytest.raises(ModelError, match="2 times"):
        spice.figure("f3db_hz = 1e6\nf3db_hz = 1e6\n", "f3db_hz", "run.log")
    with pytest.raises(ModelError, match="0 times"):
        spice.figure("gain_db = 0\n", "f3db_hz", "run.log")


# THE PAIR RUN OF THE MISMATCH SWEEP

def pair_folder(tmp_path, scale_o=2.0, drop=None):
    """A pair run's tables: M's are the fast block run's, O's the same with every admittance scaled."""
    folder = tmp_path / "pair"
    folder.mkdir(parents=True)
    for driven in "xyz":
        lines = (CASES / f"model_ac_{driven}.dat").read_text().splitlines()
        header = lines[0].split()
        for cell, scale in (("m_", 1.0), ("o_", scale_o)):
            if f"{cell}ac_{driven}.dat" == drop:
                continue
            names = [name if name in ("frequency", "hz", "cm") else cell + name for name in header]
            rows = [" ".join(f"{float(v) * (scale if name.startswith(cell) else 1):.10e}" for name, v in
                             zip(names, line.split())) for line in lines[1:]]
            (folder / f"{cell}ac_{driven}.dat").write_text("\n".join([" ".join(names)] + rows) + "\n")
    return folder


def test_pair_run_reads_each_cell_by_its_prefix(tmp_path):
    folder = pair_folder(tmp_path)
    cell_m = blocks.integrator(blocks.read_admittance(folder, "m_"), 1e6)
    cell_o = blocks.integrator(blocks.read_admittance(folder, "o_"), 1e6)
    assert cell_m.gm == pytest.approx(20.0e-6, rel=1e-6, abs=0)
    assert cell_o.gm == pytest.approx(40.0e-6, rel=1e-6, abs=0)
    assert cell_o.Cz == pytest.approx(2 * cell_m.Cz, rel=1e-6)


def test_pair_with_equal_cells_gives_the_single_cell_cutoff(tmp_path):
    from model import bench
    folder = pair_folder(tmp_path, scale_o=1.0)
    loads = dict(Cadc=2e-12, Cw_in=20e-15, Cw_M=40e-15, Cw_out=40e-15, Rs=500.0)
    cell_m, cell_o = blocks.read_admittance(folder, "m_"), blocks.read_admittance(folder, "o_")
    single, _ = bench.predicted_cutoff(cell_m, loads, 1e6)
    pair, model = bench.predicted_cutoff(cell_m, loads, 1e6, cell_o)
    assert pair == pytest.approx(single, rel=1e-9)
    # O's own run is used: doubling all of O's admittance moves the cutoff
    other, _ = bench.predicted_cutoff(cell_m, loads, 1e6, blocks.read_admittance(pair_folder(tmp_path / "o2"), "o_"))
    assert abs(other / pair - 1) > 0.05


def test_pair_run_without_a_table_of_o_fails(tmp_path):
    folder = pair_folder(tmp_path, drop="o_ac_y.dat")
    blocks.read_admittance(folder, "m_")
    with pytest.raises(ModelError, match="cannot read block run table .*o_ac_y.dat"):
        blocks.read_admittance(folder, "o_")


def test_single_cell_tables_are_not_a_pair_run(tmp_path):
    with pytest.raises(ModelError, match="cannot read block run table .*m_ac_x.dat"):
        blocks.read_admittance(block_folder(tmp_path), "m_")


def test_pair_deck_wires_both_integrators_as_the_core_does():
    deck = blocks.pair_deck("header.spice", "cells.spice", "slow", "cap_cmim w=54u l=54u m=1")
    assert "xbias avdd 0 dvdd bias_ok ib_ma ib_mb ib_mc ib_oa ib_ob ib_oc ib_cb avelo_bias" in deck
    assert " ib_ma ib_mb ib_mc vcm vbpc vbnc cm_m cm_m avelo_integ" in deck
    assert " ib_oa ib_ob ib_oc vcm vbpc vbnc cm_o cm_o avelo_integ" in deck
    assert "vrange range_drive 0 0" in deck
    for cell in ("m_", "o_"):
        for driven in "xyz":
            assert f"wrdata {cell}ac_{driven}.dat hz {cell}yx{driven}_re" in deck
    assert deck.count("alter vm_xp acmag=0.5") == 1 and deck.count("alter vo_xp acmag=0.5") == 1


def test_spread_outside_signoff_fails(monkeypatch):
    from model import spread
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError, match="SIGNOFF_HEADER is not set"):
        spread.main(["spread", "fast"])
    with pytest.raises(ModelError, match="give the range"):
        spread.main(["spread", "medium"])


# RUNS

def test_failed_ngspice_run_fails(tmp_path):
    (tmp_path / "broken.sp").write_text("* broken\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ModelError, match="ngspice failed on broken.sp"):
        spice.run("broken.sp", tmp_path, "broken.log")


def test_bench_outside_signoff_fails(monkeypatch):
    from model import bench
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError, match="SIGNOFF_HEADER is not set"):
        bench.main()


# CM FROM THE FILTER'S OWN NETLIST

PORTS = ".subckt avelo_ports ref sp sn inp inn vcm outp outn\nrinp sp inp 500\nrinn sn inn 500\ncadc_p outp 0 2p\ncadc_n outn 0 2p\n.ends\n"


def core_with(*lines):
    return ".subckt avelo_core inp inn outp outn\n" + "\n".join(lines) + "\n.ends\n" + PORTS


def test_cm_read_beside_a_bias_line_decoupling_cap():
    from model import bench
    text = core_with("xcm_p mp avss cap_cmim w=53u l=53u m=1", "xcm_n mn avss cap_cmim w=53u l=53u m=1",
                     "xcd_mc ib_mc avdd cap_cmim w=58u l=58u m=1", "cw_mp mp avss 40f")
    read = bench.passives(text)
    assert read["cm_instance"] == "cap_cmim w=53u l=53u m=1"
    assert read["Cw_M"] == pytest.approx(40e-15)
    assert read["Cadc"] == pytest.approx(2e-12)


@pytest.mark.parametrize("lines", [
    ("xcm_p mp avss cap_cmim w=53u l=53u m=1", "xcm_n mn avss cap_cmim w=54u l=53u m=1"),
    ("xcm_n mn avss cap_cmim w=54u l=53u m=1", "xcm_p mp avss cap_cmim w=53u l=53u m=1"),
    ("xcm_p mp avss cap_cmim w=53u l=53u m=1", "xcd_mc ib_mc avdd cap_cmim w=53u l=53u m=1"),
    ("xcm_p mp avss cap_cmim w=53u l=53u m=1", "xcm_q mp avss cap_cmim w=53u l=53u m=1",
     "xcm_n mn avss cap_cmim w=53u l=53u m=1"),
])
def test_cm_unequal_missing_or_doubled_fails(lines):
    from model import bench
    with pytest.raises(ModelError):
        bench.passives(core_with(*lines))
