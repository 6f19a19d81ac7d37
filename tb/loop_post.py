"""Loop bench figures from the table that tb/loop.sp writes."""

import os
import sys

import numpy as np

CODE_FULL_SCALE = 10       # mean code at vin = 1: Ru / Rin
AFTER_READY = 64           # clocks averaged after READY
BEFORE_READY = 32          # last clocks of the settling count
EDGES_PER_PERIOD = 30      # 15 stages, two edges each
BITS = 15


class MeasureError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no vector names in the first line")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    return {name.lower(): rows[:, column] for column, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name}")
    return table[name]


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Value at each time in `at`, from the last point at or before it."""
    index = np.searchsorted(time, at, side="right") - 1
    return value[np.clip(index, 0, len(time) - 1)]


def side_counts(table, side, edges, level):
    time = column(table, "time")
    bits = [sample(time, column(table, f"v({side}{k})"), edges) > level for k in range(BITS)]
    return np.sum(bits, axis=0)


def loop_figures(table, vin, vdd, clock_period=10e-9):
    time = column(table, "time")
    level = vdd / 2

    pd_falls = crossings(time, column(table, "v(pd)"), level, rising=False)
    ready_rises = crossings(time, column(table, "v(ready)"), level, rising=True)
    if len(pd_falls) == 0:
        raise MeasureError("PD never falls")
    if len(ready_rises) == 0:
        raise MeasureError("READY never rises")
    pd_fall, ready = pd_falls[0], ready_rises[0]

    # Codes are read at each rising clock edge, where the retimed bits have held since the
    # falling edge before it.
    edges = crossings(time, column(table, "v(clk)"), level, rising=True)
    after = edges[edges > ready][:AFTER_READY]
    before = edges[edges < ready][-BEFORE_READY:]
    if len(after) < AFTER_READY:
        raise MeasureError(f"{len(after)} clocks after READY, {AFTER_READY} needed")
    if len(before) < BEFORE_READY:
        raise MeasureError(f"{len(before)} clocks before READY, {BEFORE_READY} needed")

    plus_after = side_counts(table, "dp", after, level)
    minus_after = side_counts(table, "dn", after, level)
    code_after = plus_after - minus_after
    code_before = side_counts(table, "dp", before, level) - side_counts(table, "dn", before, level)
    mean_after = code_after.mean()

    # supply current over the averaging window, trapezoidal
    start, stop = after[0], after[-1] + clock_period
    inside = (time >= start) & (time <= stop)
    current = column(table, "i(vidd)")
    idd = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    summing = column(table, "v(xcore.sp)") - column(table, "v(xcore.sn)")
    common_edges = (plus_after + minus_after).mean() / 2

    return {
        "code_mean": mean_after,
        "code_rms": code_after.std(),
        "code_error_pct": abs(mean_after / CODE_FULL_SCALE - vin) * 100,
        "settle_error_pct": abs(code_before.mean() - mean_after) / CODE_FULL_SCALE * 100,
        "wake_us": (ready - pd_fall) * 1e6,
        "idd_ma": idd * 1e3,
        "f0_loop_mhz": common_edges / (EDGES_PER_PERIOD * clock_period) / 1e6,
        "count_max": int(max(plus_after.max(), minus_after.max())),
        "count_min": int(min(plus_after.min(), minus_after.min())),
        "sum_offset_mv": summing[inside].mean() * 1e3,
    }


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError as error:
        raise MeasureError(f"{name} = {text!r} is not a number") from error


def main():
    try:
        run_folder = os.environ.get("SIGNOFF_DIR", ".")
        table = read_table(os.path.join(run_folder, "loop.dat"))
        figures = loop_figures(table, environment_number("SIGNOFF_VIN"),
                               environment_number("SIGNOFF_VDD"))
    except MeasureError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
