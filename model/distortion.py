"""Distortion of the biquad from each gm's DC transfer, by harmonic balance on the half circuit.

One gm gives (I(zp) - I(zn))/2 = F(vd) (1 + k1 vc + k2 vc^2), vd = p - n and vc = (p + n)/2 - vcm.
In the half circuit the n side of a node carries minus its p side. The swapped connection gives
gm_a p = x, n = y and gm_b p = -y, n = -x: both see vd = x - y, with common modes +-(x + y)/2.
The conventional one gives gm_a p = x, n = -x and gm_b p = -y, n = y: vd = 2x and -2y, no common mode.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import interpolate, optimize

from model import ModelError
from model import biquad as bq

SPAN_A3_V = 0.15        # differential input over which a3 is fitted: the swapped gm's passband swing
HARMONICS = 15
SAMPLES = 128

CONNECTIONS = {
    # each gm's (p, n) from the cell's (x, y), half circuit
    "swapped": (lambda x, y: (x, y), lambda x, y: (-y, -x)),
    "conventional": (lambda x, y: (x, -x), lambda x, y: (-y, y)),
}


@dataclass
class Transfer:
    """One gm's DC transfer: F(vd) at vcm, odd, and its gm's common-mode dependence."""
    vd: np.ndarray
    current: np.ndarray
    k1: float            # (1/gm) dgm/dvc, 1/V
    k2: float            # (1/gm) d2gm/dvc2 / 2, 1/V^2

    def __post_init__(self):
        odd = (self.current - np.interp(-self.vd, self.vd, self.current)) / 2
        self.spline = interpolate.CubicSpline(self.vd, odd)

    def __call__(self, vd, vc):
        """(I(zp) - I(zn))/2; outside the sweep the pair is fully steered and F is held at its end."""
        vd = np.clip(vd, self.vd[0], self.vd[-1])
        return self.spline(vd) * (1 + self.k1 * vc + self.k2 * vc ** 2)

    @property
    def gm(self):
        """Small-signal gm of one avelo_gm: F'(0) = gm/2."""
        return 2 * float(self.spline(0.0, 1))


def third_order(vd, current, span=SPAN_A3_V):
    """a3 of F(vd) = (gm/2)(vd + a2 vd^2 + a3 vd^3), least squares over |vd| <= span."""
    inside = np.abs(vd) <= span + 1e-9
    if inside.sum() < 5:
        raise ModelError(f"fewer than 5 sweep points within {span} V for the third-order fit")
    c3, c2, c1, c0 = np.polyfit(vd[inside], current[inside], 3)
    return c3 / c1


def cm_sensitivity(vc, gm):
    """k1, k2 of gm(vc) = gm(0) (1 + k1 vc + k2 vc^2), least squares."""
    if len(vc) < 3:
        raise ModelError("fewer than 3 common-mode points for the sensitivity fit")
    c2, c1, c0 = np.polyfit(vc, gm, 2)
    return c1 / c0, c2 / c0


def hd3_from_a3(a3, amplitude):
    """HD3 of i = gm (v + a3 v^3) at v = A cos(wt): (a3 A^2/4) / (1 + 3 a3 A^2/4)."""
    return abs(a3 * amplitude ** 2 / 4 / (1 + 3 * a3 * amplitude ** 2 / 4))


# HARMONIC BALANCE

def cell_current(transfer, connection, x, y):
    """The nonlinear part of a cell's current delivered to z: both gm's F less the linear gm (x - y)."""
    total = 0
    for gm_side in CONNECTIONS[connection]:
        p, n = gm_side(x, y)
        total = total + transfer(p - n, (p + n) / 2)
    return total - transfer.gm * (x - y)


def to_time(phasors):
    """v(t) = Re sum_k V_k exp(j k w t) at SAMPLES instants of one period; phasors[k, node]."""
    spectrum = np.zeros((SAMPLES // 2 + 1, phasors.shape[1]), dtype=complex)
    spectrum[:phasors.shape[0]] = phasors
    spectrum[0] *= 2
    return np.fft.irfft(spectrum, n=SAMPLES, axis=0) * SAMPLES / 2


def to_phasors(waveform):
    """Inverse of to_time over the harmonics 0..HARMONICS."""
    spectrum = np.fft.rfft(waveform, axis=0) * 2 / SAMPLES
    spectrum[0] /= 2
    return spectrum[:HARMONICS + 1]


def balance(biquad, transfers, connection, amplitude, frequency):
    """Node phasors over (in, M, out) for a source of amplitude (per side) at frequency, harmonics 0..HARMONICS."""
    matrices = [bq.node_matrix(biquad, 2j * math.pi * k * frequency) for k in range(HARMONICS + 1)]
    source = np.zeros((HARMONICS + 1, 3), dtype=complex)
    source[1] = bq.source_vector(biquad) * amplitude
    transfer_m, transfer_o = transfers

    def injected(phasors):
        v = to_time(phasors)
        current = np.zeros_like(v)
        current[:, bq.M] = cell_current(transfer_m, connection, v[:, bq.IN], v[:, bq.OUT])
        current[:, bq.OUT] = cell_current(transfer_o, connection, v[:, bq.M], v[:, bq.OUT])
        return to_phasors(current)

    def unpack(vector):
        phasors = vector[:3 * (HARMONICS + 1)] + 0j
        phasors[3:] += 1j * vector[3 * (HARMONICS + 1):]
        return phasors.reshape(HARMONICS + 1, 3)

    def pack(phasors):
        flat = phasors.reshape(-1)
        return np.concatenate((flat.real, flat[3:].imag))

    def residual(vector):
        phasors = unpack(vector)
        currents = injected(phasors)
        error = np.array([matrices[k] @ phasors[k] - source[k] - currents[k] for k in range(HARMONICS + 1)])
        return pack(error) * biquad.Rs

    linear = np.array([np.linalg.solve(matrices[k], source[k]) for k in range(HARMONICS + 1)])
    result = optimize.root(residual, pack(linear), method="hybr", options={"xtol": 1e-10})
    if not result.success:
        raise ModelError(f"harmonic balance of the {connection} connection did not converge: {result.message}")
    return unpack(result.x)


def thd(biquad, transfers, connection, amplitude, frequency):
    """THD of vout, and its HD3, in dB."""
    out = np.abs(balance(biquad, transfers, connection, amplitude, frequency)[:, bq.OUT])
    if not out[1] > 0:
        raise ModelError("the output holds no fundamental")
    return 20 * math.log10(math.sqrt(np.sum(out[2:] ** 2)) / out[1]), 20 * math.log10(out[3] / out[1])
