"""The swapped-input biquad in its half circuit: per-side voltages and currents, x, y, z as in avelo_integ.

An integrator's cell takes the currents I = Y (x, y, z) into its ports. Integrator M has x = in,
y = out, z = M; integrator O has x = M and y = z = out. Node in is fed from the source through Rs.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from model import ModelError


@dataclass
class Integrator:
    """One avelo_integ cell in the half circuit, its parameters taken at frequency f_at."""
    gm: float            # one avelo_gm: I(zp) = -I(zn) = (gm/2)(p - n), so the cell gives gm (x - y) per side
    phase: float         # gm's excess phase lag at f_at (rad), carried as a delay
    f_at: float
    go: float            # output conductance at z
    Cz: float            # z to ground: fold drains, the CM amplifier's gates, wires
    gx: float            # x to ground
    Cgx: float
    gy: float            # y to ground
    Cgy: float
    Cb: float            # x to y: the pairs' Cgs/2, bridging p to n
    Cxz: float           # x to z
    Cyz: float           # y to z


@dataclass
class Biquad:
    """The filter around its two integrators, per side."""
    M: Integrator
    O: Integrator
    Cm: float            # cap_cmim at M
    Cadc: float          # the ADC's sampling capacitor at out
    Cw_in: float         # wire loads between the cells
    Cw_M: float
    Cw_out: float
    Rs: float            # source resistance per side


# IDEAL BIQUAD

def w0(gm, Cm, Co):
    """w0 = gm / sqrt(Cm Co)."""
    return gm / math.sqrt(Cm * Co)


def quality(Cm, Co):
    """Q = sqrt(Co / Cm)."""
    return math.sqrt(Co / Cm)


def ideal_response(s, gm, Cm, Co):
    """Vout/Vin = 1 / (1 + s Cm/gm + s^2 Cm Co/gm^2)."""
    return 1 / (1 + s * Cm / gm + s ** 2 * Cm * Co / gm ** 2)


# INTEGRATOR

def transconductance(integrator, s):
    """gm(s) = gm exp(-s tau), tau = phase / (2 pi f_at): the fold pole's excess phase, linear in f near f0."""
    tau = integrator.phase / (2 * math.pi * integrator.f_at)
    return integrator.gm * np.exp(-s * tau)


def admittance(integrator, s):
    """The cell's 3x3 port admittance over (x, y, z)."""
    i = integrator
    gm = transconductance(i, s)
    return np.array([
        [i.gx + s * (i.Cgx + i.Cb + i.Cxz), -s * i.Cb, -s * i.Cxz],
        [-s * i.Cb, i.gy + s * (i.Cgy + i.Cb + i.Cyz), -s * i.Cyz],
        [-gm - s * i.Cxz, gm - s * i.Cyz, i.go + s * (i.Cz + i.Cxz + i.Cyz)],
    ])


# BIQUAD

IN, M, OUT = 0, 1, 2
PORTS_M = (IN, OUT, M)       # x, y, z of integrator M
PORTS_O = (M, OUT, OUT)      # x, y, z of integrator O


def node_matrix(biquad, s):
    """Nodal admittance over (in, M, out): the passives plus both cells stamped on their nodes."""
    b = biquad
    matrix = np.diag([1 / b.Rs + s * b.Cw_in, s * (b.Cm + b.Cw_M), s * (b.Cadc + b.Cw_out)]).astype(complex)
    for integrator, ports in ((b.M, PORTS_M), (b.O, PORTS_O)):
        cell = admittance(integrator, s)
        for row, node_row in enumerate(ports):
            for column, node_column in enumerate(ports):
                matrix[node_row, node_column] += cell[row, column]
    return matrix


def node_capacitance(biquad, node, frequency):
    """All the capacitance on one node, to ground and bridging: Im(Y[node, node]) / w."""
    w = 2 * math.pi * frequency
    return node_matrix(biquad, 1j * w)[node, node].imag / w


def source_vector(biquad):
    """The source vs = 1 through Rs, as a current into node in."""
    return np.array([1 / biquad.Rs, 0, 0], dtype=complex)


def node_voltages(biquad, frequency):
    """Node voltages over (in, M, out) for vs = 1, at one frequency."""
    s = 2j * math.pi * frequency
    return np.linalg.solve(node_matrix(biquad, s), source_vector(biquad))


def response(biquad, frequency):
    """Vout/Vs at each frequency."""
    return np.array([node_voltages(biquad, f)[OUT] for f in np.atleast_1d(frequency)])


def transimpedance(biquad, frequency, node):
    """Vout per unit current injected into node, at each frequency."""
    values = []
    for f in np.atleast_1d(frequency):
        current = np.zeros(3, dtype=complex)
        current[node] = 1
        values.append(np.linalg.solve(node_matrix(biquad, 2j * math.pi * f), current)[OUT])
    return np.array(values)


# CUTOFF

def f3db(gain, level_db=-3.0, reference_hz=1e3, start_hz=1e3, stop_hz=100e6):
    """First frequency where |gain(f)| / |gain(reference_hz)| falls through level_db (the ac bench's -3 dB)."""
    reference = abs(gain(reference_hz))
    level = 10 ** (level_db / 20)
    grid = np.geomspace(start_hz, stop_hz, 400)
    relative = np.array([abs(gain(f)) / reference for f in grid]) - level
    below = np.flatnonzero((relative[:-1] >= 0) & (relative[1:] < 0))
    if not below.size:
        raise ModelError(f"the response does not fall through {level_db:g} dB between {start_hz:g} and {stop_hz:g} Hz")
    first = below[0]
    return optimize.brentq(lambda f: abs(gain(f)) / reference - level, grid[first], grid[first + 1], xtol=1e-6)


def cutoff(biquad):
    """The biquad's -3 dB frequency, relative to its gain at 1 kHz as the ac bench takes it."""
    return f3db(lambda f: response(biquad, f)[0])
