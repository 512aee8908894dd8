"""Output noise of the biquad: each cell's short-circuit noise current and the source resistors, through the filter."""

import math

import numpy as np

from model import biquad as bq

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e3, 2e6)
POINTS = 400


def thermal(resistance, temperature_c):
    """4 k T R, V^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def input_density(current_density, gm):
    """One gm's input-referred noise, V^2/Hz, from its cell's differential current i(zp) - i(zn).

    Each gm gives (gm/2) e_n into zp and its negative into zn, so two independent gm give
    S(i(zp) - i(zn)) = 2 gm^2 e_n^2.
    """
    return current_density / (2 * gm ** 2)


def output_density(biquad, frequency, current_m, current_o, temperature_c):
    """S(vout differential), V^2/Hz: a differential current i_d drives the half circuit with i_d/2 per side,
    so vout_d = 2 Z i_d/2 = Z i_d; the two source resistors give 2 x 4kTRs across the input."""
    z_m = bq.transimpedance(biquad, frequency, bq.M)
    z_o = bq.transimpedance(biquad, frequency, bq.OUT)
    h = bq.response(biquad, frequency)
    return (np.abs(z_m) ** 2 * current_m + np.abs(z_o) ** 2 * current_o
            + np.abs(h) ** 2 * 2 * thermal(biquad.Rs, temperature_c))


def rms(frequency, density):
    """sqrt of the integral of density over frequency (trapezoids)."""
    return math.sqrt(np.trapezoid(density, frequency))


def band():
    return np.geomspace(BAND_HZ[0], BAND_HZ[1], POINTS)
