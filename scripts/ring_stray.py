#!/usr/bin/env python3
"""How far each ring's count in a loop run strays from what the vco bench's curve predicts."""
import argparse
import os
import sys

import numpy as np
from scipy import signal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, ROOT)
import vco_post  # noqa: E402
from loop_post import MeasureError, column, crossings, read_table, side_counts  # noqa: E402
from model_bench import vco_table  # noqa: E402

from model.params import VcoTable  # noqa: E402
from model.vco import EDGES_PER_PERIOD, Curves  # noqa: E402

GRID = 10e-12                # resampling step of the loop's VP and VN
LATENCY = 2                  # the count read at edge j holds the ring edges from j - 2 to j - 1
SIDES = (("p", "v(xcore.vp)", "dp"), ("n", "v(xcore.vn)", "dn"))


def bench_curves(table, vdd):
    """Both rings' curves (model.vco.Curves) and the V-to-F delay in s from a vco bench table."""
    points = [point for point in vco_post.sweep(table, vdd) if point[0] < vco_post.SATURATION_DRIVE]
    tables = []
    for side in ("p", "n"):
        curve = vco_table(points, side)
        if len(curve["u_v"]) < 6:
            raise MeasureError(f"VCO {side.upper()} has {len(curve['u_v'])} running levels, 6 needed")
        tables.append(VcoTable(tuple(curve["u_v"]), tuple(curve["f_hz"])))
    delay = vco_post.step_delay(table)
    if not delay > 0:
        raise MeasureError(f"V-to-F delay {delay * 1e9:.3f} ns is not positive")
    return Curves(tables), delay


def one_pole(values, tau):
    """values on the GRID through one pole of time constant tau, starting settled."""
    decay = np.exp(-GRID / tau)
    numerator, denominator = [1 - decay], [1, -decay]
    start = signal.lfilter_zi(numerator, denominator) * values[0]
    return signal.lfilter(numerator, denominator, values, zi=start)[0]


def predicted_phase(table, curves, delay):
    """Uniform time grid and each ring's predicted edge count from the start, shape (n, 2).

    Each ring's input (VP - VCM or VN - VCM) reaches its frequency through one pole of the
    measured delay, as in the model.
    """
    time = column(table, "time")
    grid = np.arange(time[0], time[-1], GRID)
    common = column(table, "v(xcore.vcm)")
    inputs = [np.interp(grid, time, column(table, node) - common) for _, node, _ in SIDES]
    delayed = np.stack([one_pole(u, delay) for u in inputs], axis=-1)
    rate = EDGES_PER_PERIOD * curves.frequency(delayed)
    phase = np.concatenate([np.zeros((1, 2)), np.cumsum((rate[1:] + rate[:-1]) / 2, axis=0) * GRID])
    return grid, phase


def read_edges(table, vdd):
    """All rising clock edges and the index of the first one after READY."""
    time = column(table, "time")
    ready = crossings(time, column(table, "v(ready)"), vdd / 2, rising=True)
    if len(ready) == 0:
        raise MeasureError("READY never rises")
    edges = crossings(time, column(table, "v(clk)"), vdd / 2, rising=True)
    first = int(np.searchsorted(edges, ready[0], side="right"))
    if first < LATENCY:
        raise MeasureError("READY rises before the second clock")
    if len(edges) - first < 3:
        raise MeasureError(f"{len(edges) - first} clocks after READY, 3 needed")
    return edges, first


def count_windows(table, curves, delay, vdd):
    """The clock edges after READY, the start and end of the ring edges that each one reads
    (LATENCY clocks back), and each ring's predicted count in those windows, shape (2, clocks)."""
    edges, first = read_edges(table, vdd)
    grid, phase = predicted_phase(table, curves, delay)
    reads = edges[first:]
    starts, ends = edges[first - LATENCY:-LATENCY], edges[first - LATENCY + 1:len(edges) - LATENCY + 1]
    expected = [np.interp(ends, grid, phase[:, index]) - np.interp(starts, grid, phase[:, index])
                for index in range(len(SIDES))]
    return reads, starts, ends, expected


def stray(table, curves, delay, vdd):
    """Per ring: peak-to-peak of the cumulative count error (edges) after its mean per clock is
    taken out, that mean (edges a clock), and the clock count."""
    reads, _, _, expected = count_windows(table, curves, delay, vdd)
    results = {"clocks": len(reads)}
    for index, (side, _, bits) in enumerate(SIDES):
        counts = side_counts(table, bits, reads, vdd / 2)
        results[f"stray_{side}_edges"], results[f"offset_{side}_edges"] = walk(counts - expected[index])
    return results


def walk(error):
    """Peak to peak of the cumulative count error after its mean per clock is taken out, and
    that mean."""
    offset = float(np.mean(error))
    path = np.concatenate([[0.0], np.cumsum(error - offset)])
    return float(path.max() - path.min()), offset


def print_figures(delay, results):
    print(f"delay_ns = {delay * 1e9:.4f}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/ring_stray.py")
    parser.add_argument("loop", help="loop.dat of tb/loop.sp with VP, VN and VCM saved")
    parser.add_argument("vco", help="vco.dat of tb/vco.sp at the same corner and trim code")
    parser.add_argument("--vdd", type=float, default=1.8)
    options = parser.parse_args(argv)
    try:
        curves, delay = bench_curves(read_table(options.vco), options.vdd)
        results = stray(read_table(options.loop), curves, delay, options.vdd)
    except MeasureError as failure:
        print(f"ring_stray: {failure}", file=sys.stderr)
        return 1
    print_figures(delay, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
