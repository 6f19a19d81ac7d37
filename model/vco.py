"""VCO curves: a fifth-order fit of each measured table, with f0 and Kv as its first two terms."""

import numpy as np
from numpy.polynomial import polynomial

ORDER = 5
EDGES_PER_PERIOD = 30
STAGES = 15


class Curves:
    """Both VCO curves, evaluated together on arrays whose last axis is (P, N).

    Outside its table a curve goes on along its end slope, and a frequency below zero reads as
    zero because a starved ring stops rather than running backwards.
    """

    def __init__(self, tables):
        fits = [polynomial.Polynomial.fit(t.u_v, t.f_hz, ORDER).convert().coef for t in tables]
        self.coefficients = np.array(fits).T
        self.f0_hz = self.coefficients[0].copy()
        self.kv_hz_per_v = self.coefficients[1].copy()
        self.u_low = np.array([t.u_v[0] for t in tables])
        self.u_high = np.array([t.u_v[-1] for t in tables])
        slopes = np.array([polynomial.polyder(c) for c in fits]).T
        self.slope_low = self.horner(slopes, self.u_low)
        self.slope_high = self.horner(slopes, self.u_high)

    @staticmethod
    def horner(coefficients, u):
        value = np.zeros_like(u) + coefficients[-1]
        for c in coefficients[-2::-1]:
            value = value * u + c
        return value

    def frequency(self, u, clip=True):
        inside = np.clip(u, self.u_low, self.u_high)
        f = self.horner(self.coefficients, inside)
        f = f + np.where(u > self.u_high, self.slope_high, self.slope_low) * (u - inside)
        return np.maximum(f, 0.0) if clip else f


def fit_error_hz(table):
    """Largest distance of a table point from its fit."""
    curves = Curves([table, table])
    u = np.array(table.u_v)
    return float(np.max(np.abs(curves.frequency(np.stack([u, u], -1))[:, 0] - table.f_hz)))
