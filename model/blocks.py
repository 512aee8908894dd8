"""Block runs of avelo_integ at the point, and the integrator's parameters read from them.

One cell with its references, every port pair held at vcm by a source that also reads its current.
Three ac runs drive x, y and z differentially in turn, giving the cell's half-circuit port
admittance; a noise run reads z's short-circuit noise current; a DC sweep drives gm_a alone
(p = xp, n = yp) over its differential and common-mode input with gm_b's inputs at vcm.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import ModelError, spice
from model.biquad import Integrator

PORTS = ("x", "y", "z")
AC_START_HZ, AC_STOP_HZ, AC_POINTS = 10e3, 10e6, 20
NOISE_START_HZ, NOISE_STOP_HZ, NOISE_POINTS = 500, 4e6, 20
SWEEP_VD = (-0.8, 0.8, 0.05)       # gm_a's differential input (V), beyond the conventional connection's swing
SWEEP_VC = (-0.35, 0.35, 0.05)     # its common mode about vcm (V), beyond the swapped connection's swing
PROBE_VD = 0.02                    # the differential step that reads gm against common mode
VCM = 1.0

RANGES = {"fast": "{dvdd}", "slow": "0"}
# the control block's opening: one thread, tables with their vectors' names, gmin stepping for the op,
# and the Sparse solver, since ngspice's noise analysis does not run with KLU (the point's header asks KLU)
CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noopiter",
           "option sparse"]
PAIR = ("m_", "o_")        # integrators M and O in the mismatch run


# DECK

def references(title, header, netlist, range_name, currents):
    """A block deck's opening: the point's header and cells, supplies, range and vcm, and avelo_bias
    (its six integrator currents on the nets named), avelo_cbias and avelo_ls."""
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        "",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        f"vrange range_drive 0 {RANGES[range_name]}",
        "rrange range_drive range 1k",
        f"vcm vcm 0 {VCM}",
        "",
        "* REFERENCES",
        f"xbias avdd 0 dvdd bias_ok {currents} ib_cb avelo_bias",
        "xcbias avdd 0 ib_cb vbpc vbnc avelo_cbias",
        "xls avdd 0 dvdd range en en_b avelo_ls",
    ]


def deck(header, netlist, range_name, cm_instance, noise):
    """The block run's deck for one range; cm_instance holds Cm's own cap_cmim parameters."""
    lines = references(f"avelo_integ block run, {range_name} range", header, netlist, range_name,
                       "ib_a ib_b ib_c ib_u1 ib_u2 ib_u3")
    lines += [
        "rpull1 avdd ib_u1 100k",
        "rpull2 avdd ib_u2 100k",
        "rpull3 avdd ib_u3 100k",
        "",
        "* PORTS",
        "vcs vc 0 0",
        "vds vd 0 0",
        "exq xq vcm poly(2) vc 0 vd 0 0 1 0.5",
        "eyq yq vcm poly(2) vc 0 vd 0 0 1 -0.5",
        "vxp xp xq dc 0 ac 0.5",
        "vxn xn vcm dc 0 ac -0.5",
        "vyp yp yq dc 0 ac 0",
        "vyn yn vcm dc 0 ac 0",
        "vzp zp vcm dc 0 ac 0",
        "vzn zn vcm dc 0 ac 0",
        "* z's current as a voltage for the noise run, through noiseless sources",
        "hzp nzp 0 vzp 1",
        "hzn nzn 0 vzn 1",
        "xint avdd 0 xp xn yp yn zp zn en en_b ib_a ib_b ib_c vcm vbpc vbnc cm cm avelo_integ",
        "",
        "* Cm's capacitor alone",
        "vcm_test cm_test 0 dc 0 ac 1",
        f"xcm_test cm_test 0 {cm_instance}",
        "",
    ] + CONTROL

    lines += ac_runs([""], "imag(-i(vcm_test)) / (2 * pi * hz)")

    if noise:
        lines += [
            "destroy all",
            "alter vxp acmag=0.5",
            "alter vxn acmag=-0.5",
            f"noise v(nzp,nzn) vxp dec {NOISE_POINTS} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
            "setplot previous",
            "let hz = real(frequency)",
            "let in_z = onoise_spectrum",
            "wrdata noise.dat hz in_z",
        ]

    # gm_a's transfer at vcm, then its small-signal gm against common mode
    lines += [
        "destroy all",
        f"dc vds {SWEEP_VD[0]} {SWEEP_VD[1]} {SWEEP_VD[2]}",
        "let vd_in = v(vd)",
        "let i_gm = (i(vzp) - i(vzn)) / 2",
        "wrdata dc_vd.dat vd_in i_gm",
        "destroy all",
        f"dc vcs {SWEEP_VC[0]} {SWEEP_VC[1]} {SWEEP_VC[2]} vds {-PROBE_VD} {PROBE_VD} {2 * PROBE_VD}",
        "let vd_in = v(vd)",
        "let vc_in = v(vc)",
        "let i_gm = (i(vzp) - i(vzn)) / 2",
        "wrdata dc_vc.dat vd_in vc_in i_gm",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pair_deck(header, netlist, range_name, cm_instance):
    """The mismatch run's deck for one range: both integrators M and O on one avelo_bias, avelo_cbias
    and avelo_ls, wired as in avelo_core, each its own mismatch draw, and Cm's two capacitors; ac only.
    Both cells' same port pair is driven at once: at no mismatch the differential drive leaves the
    shared nodes still, so the cells do not see each other."""
    lines = references(f"avelo_integ pair run, {range_name} range", header, netlist, range_name,
                       "ib_ma ib_mb ib_mc ib_oa ib_ob ib_oc")
    lines += ["", "* PORTS, each pair held at vcm by sources that read its current"]
    for cell in PAIR:
        lines += [f"v{cell}{port}{side} {cell}{port}{side} vcm dc 0 ac 0" for port in PORTS for side in "pn"]
    lines += [
        "xint_m avdd 0 m_xp m_xn m_yp m_yn m_zp m_zn en en_b ib_ma ib_mb ib_mc vcm vbpc vbnc cm_m cm_m avelo_integ",
        "xint_o avdd 0 o_xp o_xn o_yp o_yn o_zp o_zn en en_b ib_oa ib_ob ib_oc vcm vbpc vbnc cm_o cm_o avelo_integ",
        "",
        "* Cm's two capacitors alone",
        "vcm_test_p cm_test_p 0 dc 0 ac 1",
        "vcm_test_n cm_test_n 0 dc 0 ac 1",
        f"xcm_test_p cm_test_p 0 {cm_instance}",
        f"xcm_test_n cm_test_n 0 {cm_instance}",
        "",
    ] + CONTROL
    lines += ac_runs(PAIR, "(imag(-i(vcm_test_p)) + imag(-i(vcm_test_n))) / (4 * pi * hz)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_runs(cells, cm):
    """One ac run a driven port pair, each with its own operating point, the same pair driven in every
    cell (prefix) at once; cm is the expression of Cm's capacitance, written into each cell's x table.
    Each analysis starts with no plot left, so that one that fails leaves no vectors for a table."""
    lines = []
    for driven in PORTS:
        lines.append("destroy all")
        for cell in cells:
            for port in PORTS:
                level = 0.5 if port == driven else 0
                lines.append(f"alter v{cell}{port}p acmag={level}")
                lines.append(f"alter v{cell}{port}n acmag={-level}")
        lines.append(f"ac dec {AC_POINTS} {AC_START_HZ:g} {AC_STOP_HZ:g}")
        lines.append("let hz = real(frequency)")
        if driven == "x":
            lines.append(f"let cm = {cm}")
        for cell in cells:
            names = ["hz"]
            for port in PORTS:
                y = f"{cell}y{port}{driven}"
                lines.append(f"let {y} = -(i(v{cell}{port}p) - i(v{cell}{port}n))")
                lines.append(f"let {y}_re = real({y})")
                lines.append(f"let {y}_im = imag({y})")
                names += [f"{y}_re", f"{y}_im"]
            if driven == "x":
                names.append("cm")
            lines.append(f"wrdata {cell}ac_{driven}.dat {' '.join(names)}")
    return lines


# READING

@dataclass
class PortAdmittance:
    """The cell's half-circuit port admittance Y[k][j] (current into port k per volt at port j) against frequency."""
    frequency: np.ndarray
    y: dict               # (k, j) -> complex array
    cm: np.ndarray        # Cm's capacitor alone, against frequency

    def at(self, frequency):
        """Y[k][j] at one frequency, interpolated on log frequency."""
        lf = np.log(self.frequency)
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ModelError(f"{frequency:g} Hz lies outside the block run's {self.frequency[0]:g} to "
                             f"{self.frequency[-1]:g} Hz")
        return {key: complex(np.interp(math.log(frequency), lf, values.real),
                             np.interp(math.log(frequency), lf, values.imag)) for key, values in self.y.items()}


def read_admittance(folder, cell=""):
    """The three ac runs' tables of one cell (its prefix in a pair run)."""
    y = {}
    frequency = cm = None
    for driven in PORTS:
        names = ["hz"] + [f"{cell}y{port}{driven}_{part}" for port in PORTS for part in ("re", "im")]
        if driven == "x":
            names.append("cm")
        columns = spice.table(folder / f"{cell}ac_{driven}.dat", names)
        if frequency is None:
            frequency = columns["hz"]
        elif len(columns["hz"]) != len(frequency) or not np.allclose(columns["hz"], frequency):
            raise ModelError(f"{cell}ac_{driven}.dat has another frequency grid than {cell}ac_x.dat")
        if np.any(np.diff(frequency) <= 0):
            raise ModelError(f"{cell}ac_{driven}.dat: frequency does not rise")
        for port in PORTS:
            y[(port, driven)] = columns[f"{cell}y{port}{driven}_re"] + 1j * columns[f"{cell}y{port}{driven}_im"]
        if driven == "x":
            cm = columns["cm"]
    return PortAdmittance(frequency, y, cm)


def integrator(ports, frequency):
    """The cell's parameters at one frequency, split so that admittance() gives back the measured Y."""
    y = ports.at(frequency)
    w = 2 * math.pi * frequency
    Cxz = -y[("x", "z")].imag / w
    Cyz = -y[("y", "z")].imag / w
    Cb = -(y[("x", "y")].imag + y[("y", "x")].imag) / (2 * w)
    grounded_x = y[("x", "x")] + y[("x", "y")] + y[("x", "z")]
    grounded_y = y[("y", "y")] + y[("y", "x")] + y[("y", "z")]

    gm_x, gm_y = transconductances(y)
    gm = (gm_x + gm_y) / 2
    if gm.real <= 0:
        raise ModelError(f"the integrator's transconductance at {frequency:g} Hz is {gm.real:.3g} S, not positive")

    return Integrator(
        gm=abs(gm), phase=-math.atan2(gm.imag, gm.real), f_at=frequency,
        go=y[("z", "z")].real, Cz=y[("z", "z")].imag / w - Cxz - Cyz,
        gx=grounded_x.real, Cgx=grounded_x.imag / w,
        gy=grounded_y.real, Cgy=grounded_y.imag / w,
        Cb=Cb, Cxz=Cxz, Cyz=Cyz)


def transconductances(y):
    """gm from x and from y, less the capacitive feed-through to z; the pair makes them equal but for wiring."""
    gm_x = -(y[("z", "x")] - 1j * y[("x", "z")].imag)
    gm_y = y[("z", "y")] - 1j * y[("y", "z")].imag
    return gm_x, gm_y


def gm_asymmetry(ports, frequency):
    """|gm from x - gm from y| / |gm|: a check on the cell's symmetry."""
    gm_x, gm_y = transconductances(ports.at(frequency))
    return abs(gm_x - gm_y) / abs(gm_x + gm_y) * 2


def capacitance_cm(ports, frequency):
    """Cm's cap_cmim at the point, from its own ac run."""
    return float(np.interp(math.log(frequency), np.log(ports.frequency), ports.cm))


@dataclass
class NoiseCurrent:
    """z's short-circuit noise current, differential (i(zp) - i(zn)), A^2/Hz against frequency."""
    frequency: np.ndarray
    density: np.ndarray

    def at(self, frequency):
        """Interpolated on log-log axes."""
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < self.frequency[0] * 0.999) or np.any(frequency > self.frequency[-1] * 1.001):
            raise ModelError("a noise frequency lies outside the block run's band")
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.density)))


def read_noise(folder):
    columns = spice.table(folder / "noise.dat", ["hz", "in_z"])
    if np.any(columns["in_z"] <= 0):
        raise ModelError("noise.dat holds a density that is not positive")
    return NoiseCurrent(columns["hz"], columns["in_z"] ** 2)


def read_transfer(folder):
    """gm_a's DC output (I(zp) - I(zn))/2 against vd at vcm, and its small-signal gm against common mode."""
    sweep = spice.table(folder / "dc_vd.dat", ["vd_in", "i_gm"])
    if len(sweep["vd_in"]) < 9 or np.any(np.diff(sweep["vd_in"]) <= 0):
        raise ModelError("dc_vd.dat is not a rising sweep of vd")

    probe = spice.table(folder / "dc_vc.dat", ["vd_in", "vc_in", "i_gm"])
    low = probe["vd_in"] < 0
    high = probe["vd_in"] > 0
    if low.sum() != high.sum() or low.sum() < 3 or not np.allclose(probe["vc_in"][low], probe["vc_in"][high]):
        raise ModelError("dc_vc.dat does not hold the same common-mode points at both differential steps")
    vc = probe["vc_in"][low]
    gm = (probe["i_gm"][high] - probe["i_gm"][low]) / (probe["vd_in"][high] - probe["vd_in"][low]) * 2
    return sweep["vd_in"], sweep["i_gm"], vc, gm
