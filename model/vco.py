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

    def for_lanes(self, lanes):
        """A copy with every coefficient and limit repeated over lanes rows of (P, N).

        A (P, N) pair that broadcasts along a (lanes, 2) array makes numpy loop row by row, which
        costs several times more than arrays of the full shape, so the clock loop takes this copy.
        """
        copy = Curves.__new__(Curves)
        for name, value in vars(self).items():
            setattr(copy, name, np.broadcast_to(value[..., None, :], value.shape[:-1] + (lanes, 2)).copy())
        return copy

    @staticmethod
    def horner(coefficients, u):
        value = coefficients[-1] * u
        value += coefficients[-2]
        for c in coefficients[-3::-1]:
            value *= u
            value += c
        return value

    def frequency(self, u, clip=True):
        inside = np.minimum(np.maximum(u, self.u_low), self.u_high)
        f = self.horner(self.coefficients, inside)
        outside = u - inside
        if np.count_nonzero(outside):
            f += np.where(u > self.u_high, self.slope_high, self.slope_low) * outside
        return np.maximum(f, 0.0) if clip else f


def fit_error_hz(table):
    """Largest distance of a table point from its fit."""
    curves = Curves([table, table])
    u = np.array(table.u_v)
    return float(np.max(np.abs(curves.frequency(np.stack([u, u], -1))[:, 0] - table.f_hz)))
