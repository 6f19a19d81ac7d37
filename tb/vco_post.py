"""VCO transfer figures from the table that tb/vco.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop_post import MeasureError, column, environment_number, read_table  # noqa: E402
from loop_post import crossings as one_way_crossings  # noqa: E402

EDGES_PER_CLOCK_PER_MHZ = 0.3    # ring edges in one 10 ns clock per MHz
COUNT_LIMIT = 15                 # edges a clock before the count wraps
SWING_COUNT = 7.07               # count difference of a -3 dBFS tone (FS is 10)
SETTLE = 40e-9                   # skipped after each input step
LEVEL_TOLERANCE = 1e-3           # drive points within 1 mV are one level
SATURATION_DRIVE = 0.4           # a level at or above this steers the pairs fully
PHASES = ("0", "3", "6", "9", "12")  # saved phases, three stages apart
EDGES_PER_PERIOD = 2 * len(PHASES)
STAGES = 15
PAIR_TOLERANCE = 0.5             # an edge pair within 50 % of two edges of the period


def crossings(time, value, level):
    """Times where value crosses level in either direction, linearly interpolated."""
    above = value > level
    index = np.flatnonzero(above[:-1] != above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def levels(time, drive):
    """(start, end, drive) of each stretch where the drive holds one value."""
    jumps = np.flatnonzero(np.abs(np.diff(drive)) > LEVEL_TOLERANCE / 10)
    stretches = []
    start = 0
    for jump in list(jumps) + [len(time) - 1]:
        if jump > start and abs(drive[jump] - drive[start]) < LEVEL_TOLERANCE:
            stretches.append((time[start], time[jump], float(drive[start])))
        start = jump + 1
    if not stretches:
        raise MeasureError("the drive holds no level")
    return stretches


def frequency(edges, start, end):
    """Mean frequency from the phase edges of one ring between start and end.

    The edges of five phases three stages apart come ten a period. An even number of edge
    intervals is used, so rising and falling stage delays weigh equally. A ring with fewer
    than three edges in the window is taken as stopped.
    """
    inside = edges[(edges >= start) & (edges <= end)]
    if len(inside) < 3:
        return 0.0
    intervals = len(inside) - 1
    intervals -= intervals % 2
    return intervals / (EDGES_PER_PERIOD * (inside[intervals] - inside[0]))


def ring_edges(table, prefix, level, phases=PHASES):
    """Sorted times of every crossing of level by the ring's saved phases."""
    time = column(table, "time")
    edges = [crossings(time, column(table, f"v({prefix}{phase})"), level) for phase in phases]
    return np.sort(np.concatenate(edges))


def ring_sweep(table, vdd, prefix):
    """(drive, f) of one ring at each level after the first, in Hz.

    The first level holds while the bias starts, so it is not measured.
    """
    time = column(table, "time")
    drive = column(table, "v(u)")
    edges = ring_edges(table, prefix, vdd / 2)
    points = []
    for start, end, value in levels(time, drive)[1:]:
        if end - start < SETTLE + 20e-9:
            raise MeasureError(f"level {value * 1e3:.0f} mV holds only {(end - start) * 1e9:.0f} ns")
        points.append((value, frequency(edges, start + SETTLE, end)))
    return points


def has_ring_n(table):
    return "v(pn0)" in table


def sweep(table, vdd):
    """(drive, f_P, f_N) of each level after the first, frequencies in Hz.

    A table with VCO P alone (the deck without VCO N, for a corner without mismatch) gives f_N
    at drive u as f_P at -u, since VCO N is the same cell with its input on the other side of
    VCM. A level with no level of the other sign is then left out.
    """
    return pairs(table, vdd, ring_sweep(table, vdd, "pp"))


def pairs(table, vdd, ring_p):
    """sweep's (drive, f_P, f_N) from VCO P's own (drive, f_P) levels."""
    if has_ring_n(table):
        ring_n = ring_sweep(table, vdd, "pn")
        return [(u, fp, fn) for (u, fp), (_, fn) in zip(ring_p, ring_n)]
    points = []
    for u, fp in ring_p:
        mirrored = [f for value, f in ring_p if abs(value + u) < LEVEL_TOLERANCE]
        if mirrored:
            points.append((u, fp, mirrored[-1]))
    return points


def odd_fit(drive, difference):
    """Coefficients a1, a3, a5 of the odd polynomial through (drive, difference)."""
    drive = np.asarray(drive, dtype=float)
    if len(np.unique(np.round(np.abs(drive[np.abs(drive) >= LEVEL_TOLERANCE]), 6))) < 3:
        raise MeasureError("fewer than three drive amplitudes for the odd fit")
    basis = np.column_stack([drive, drive ** 3, drive ** 5])
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(difference, dtype=float), rcond=None)
    return coefficients


def harmonics(coefficients, amplitude):
    """First and third harmonic amplitudes of the odd polynomial for a sine of that amplitude."""
    a1, a3, a5 = coefficients
    first = a1 * amplitude + 0.75 * a3 * amplitude ** 3 + 0.625 * a5 * amplitude ** 5
    third = 0.25 * a3 * amplitude ** 3 + 0.3125 * a5 * amplitude ** 5
    return first, third


def third_harmonic_db(points, swing_hz):
    """Third harmonic of f_P - f_N relative to the fundamental at a fundamental of swing_hz.

    The difference at zero drive is the offset of the two rings' free-running frequencies. An
    odd fit would read it as curvature, so it is taken out first. The fit then takes the
    levels whose difference stays within 1.25 times the swing.
    """
    f0_p, f0_n = at_drive(points, 0.0)
    offset = f0_p - f0_n
    used = [(u, fp - fn - offset) for u, fp, fn in points
            if abs(fp - fn - offset) <= 1.25 * swing_hz and u < SATURATION_DRIVE]
    coefficients = odd_fit([u for u, _ in used], [d for _, d in used])
    if not coefficients[0] > 0:
        raise MeasureError("f_P - f_N does not rise with the drive")

    # Beyond the last level the fit can turn over, so the amplitude is the first one on a grid
    # whose fundamental reaches the swing, refined by bisection below it.
    grid = np.linspace(0.0, 2 * max(abs(u) for u, _ in used), 201)
    reached = [amplitude for amplitude in grid if harmonics(coefficients, amplitude)[0] >= swing_hz]
    if not reached:
        raise MeasureError("the fit does not reach the swing")
    low, high = reached[0] - grid[1], reached[0]
    for _ in range(60):
        middle = (low + high) / 2
        if harmonics(coefficients, middle)[0] < swing_hz:
            low = middle
        else:
            high = middle
    first, third = harmonics(coefficients, (low + high) / 2)
    return 20 * np.log10(max(abs(third), 1e-12) / first)


def one_side_reach(points, limit_hz):
    """Largest count difference on the side of points (drive rising away from zero) before
    the faster VCO passes limit_hz; points are (drive, f_fast, f_slow) sorted by |drive|."""
    best = 0.0
    previous = None
    for drive, fast, slow in points:
        count = EDGES_PER_CLOCK_PER_MHZ * (fast - slow) / 1e6
        if max(fast, slow) > limit_hz:
            if previous is not None:
                last_fast, last_count = previous
                share = (limit_hz - last_fast) / (max(fast, slow) - last_fast)
                best = max(best, last_count + share * (count - last_count))
            return best
        best = max(best, count)
        previous = (max(fast, slow), count)
    return best


def reach(points, limit_hz):
    """Smaller of the two sides' reach, in edges a clock."""
    positive = sorted((u, fp, fn) for u, fp, fn in points if u >= 0)
    negative = sorted(((-u, fn, fp) for u, fp, fn in points if u <= 0))
    if len(positive) < 2 or len(negative) < 2:
        raise MeasureError("the sweep needs levels on both sides of zero")
    return min(one_side_reach(positive, limit_hz), one_side_reach(negative, limit_hz))


def at_drive(points, value):
    """Frequencies at the last level that holds value."""
    found = [(fp, fn) for u, fp, fn in points if abs(u - value) < LEVEL_TOLERANCE]
    if not found:
        raise MeasureError(f"no level at {value * 1e3:.0f} mV")
    return found[-1]


def slope_level(points):
    """Smallest nonzero drive that has a level of either sign."""
    values = sorted({round(abs(u), 6) for u, _, _ in points if abs(u) >= LEVEL_TOLERANCE})
    for value in values:
        if any(abs(u + value) < LEVEL_TOLERANCE for u, _, _ in points) and \
                any(abs(u - value) < LEVEL_TOLERANCE for u, _, _ in points):
            return value
    raise MeasureError("no pair of levels of opposite sign for Kv")


def settle_time(time, value, start, end, fraction):
    """Time after start at which value has covered fraction of its change from start to end.

    Each end value is the mean over the last 10 ns before it, so the ring's kick-back averages
    out.
    """
    window = 10e-9
    before = value[(time >= start - window) & (time < start)]
    after = value[(time >= end - window) & (time < end)]
    if len(before) == 0 or len(after) == 0:
        raise MeasureError("no samples around the step")
    initial, final = before.mean(), after.mean()
    target = initial + fraction * (final - initial)
    span = (time >= start) & (time < end)
    moved = (value[span] - target) * np.sign(final - initial) >= 0
    if not moved.any():
        raise MeasureError("the node never settles toward its final value")
    return time[span][np.argmax(moved)] - start


def step_delay(table):
    """Delay from the VCO input pin to 63 % of the slower of the PB and NB steps, in seconds.

    The step is the last change of the drive from zero to a small nonzero level.
    """
    time = column(table, "time")
    stretches = levels(time, column(table, "v(u)"))
    for previous, step in zip(stretches[-2::-1], stretches[:0:-1]):
        if abs(previous[2]) < LEVEL_TOLERANCE and 0 < abs(step[2]) < SATURATION_DRIVE:
            break
    else:
        raise MeasureError("no step from zero")
    start, end = step[0], step[1]
    pin = settle_time(time, column(table, "v(vp)"), start, end, 0.5)
    nodes = [settle_time(time, column(table, name), start, end, 1 - np.exp(-1))
             for name in ("v(xvcop.pb)", "v(xvcop.nb)")]
    return max(nodes) - pin


def last_zero_level(table):
    """(start, end) of the last zero-input level, and the mask of its samples after SETTLE."""
    time = column(table, "time")
    stretches = levels(time, column(table, "v(u)"))[1:]
    zero = [(start, end) for start, end, value in stretches if abs(value) < LEVEL_TOLERANCE]
    if not zero:
        raise MeasureError("no zero-input level")
    start, end = zero[-1]
    return start, end, (time >= start + SETTLE) & (time <= end)


def supply_current(table, points):
    """Mean supply current of VCO P over the last zero-input level, in A."""
    time = column(table, "time")
    start, end, span = last_zero_level(table)
    # ngspice gives the current into the source's positive node
    current = -column(table, "i(vddp)")
    return np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0])


def trim_code(table, vdd):
    """Trim word from the levels of T0 to T4 at the end of the run."""
    return sum(1 << bit for bit in range(5) if column(table, f"v(t{bit})")[-1] > vdd / 2)


def following(starts, edges):
    """For each start, the delay to the first edge after it; starts with none are dropped."""
    index = np.searchsorted(edges, starts, side="right")
    keep = index < len(edges)
    return edges[index[keep]] - starts[keep]


def odd_edge_fraction(table, vdd):
    """Where the odd edge of an edge pair of VCO P falls at zero input, as a fraction of the pair.

    An even edge is a falling phase output (its ring node rises on the PMOS-starved current),
    and the odd edge is the next stage's rising phase output. The pair is measured on phases 0
    and 1 over the last zero-input level: PH0 falling to PH1 rising is the even-to-odd
    interval, PH0 rising to PH1 falling the odd-to-even one. Their sum must be two edges of
    the ring's period, which a wrong phase order or polarity breaks.
    """
    start, end, span = last_zero_level(table)
    time = column(table, "time")[span]
    first = column(table, "v(pp0)")[span]
    second = column(table, "v(pp1)")[span]
    level = vdd / 2

    second_rises = one_way_crossings(time, second, level, True)
    second_falls = one_way_crossings(time, second, level, False)
    to_odd = following(one_way_crossings(time, first, level, False), second_rises)
    to_even = following(one_way_crossings(time, first, level, True), second_falls)
    if len(to_odd) == 0 or len(to_even) == 0:
        raise MeasureError("no edge pair at zero input")
    odd, even = to_odd.mean(), to_even.mean()

    ring = frequency(ring_edges(table, "pp", level), start + SETTLE, end)
    if ring <= 0:
        raise MeasureError("VCO P is stopped at zero input")
    pair = 1 / (STAGES * ring)
    if abs(odd + even - pair) > PAIR_TOLERANCE * pair:
        raise MeasureError(f"an edge pair of {(odd + even) * 1e9:.3f} ns against {pair * 1e9:.3f} ns "
                           "from the period: phases out of order")
    return odd / (odd + even)


def figures(table, vdd):
    ring_p = ring_sweep(table, vdd, "pp")
    points = pairs(table, vdd, ring_p)
    f0_p, f0_n = at_drive(points, 0.0)
    level = slope_level(points)
    plus_p, plus_n = at_drive(points, level)
    minus_p, minus_n = at_drive(points, -level)
    # VIN of each VCO moves by the drive
    kv_p = (plus_p - minus_p) / (2 * level)
    kv_n = (minus_n - plus_n) / (2 * level)
    saturated = [fp for u, fp in ring_p if u >= SATURATION_DRIVE]
    if not saturated:
        raise MeasureError("no saturation level")
    current = supply_current(table, points)
    swing = SWING_COUNT / EDGES_PER_CLOCK_PER_MHZ * 1e6
    limit = COUNT_LIMIT / EDGES_PER_CLOCK_PER_MHZ * 1e6
    delay = step_delay(table)
    return {
        "trim_code": trim_code(table, vdd),
        "f0_p_mhz": f0_p / 1e6,
        "f0_n_mhz": f0_n / 1e6,
        "f0_mhz": (f0_p + f0_n) / 2e6,
        "kv_p": kv_p / 1e6,
        "kv_n": kv_n / 1e6,
        "kv_mhz_per_v": (kv_p + kv_n) / 2e6,
        "h3_db": third_harmonic_db([p for p in points if p[0] < SATURATION_DRIVE], swing),
        "reach": reach([p for p in points if p[0] < SATURATION_DRIVE], limit),
        "fsat_mhz": max(saturated) / 1e6,
        "delay_ns": delay * 1e9,
        "ivco_ua": current * 1e6,
        "pole_mhz": 1e3 / (2 * np.pi * delay * 1e9),
        "odd_edge_fraction": odd_edge_fraction(table, vdd),
    }


def measure(folder, vdd):
    """Figures of the table in folder, with each level's frequencies on stderr."""
    table = read_table(os.path.join(folder, "vco.dat"))
    results = figures(table, vdd)
    for u, fp, fn in sweep(table, vdd):
        print(f"level {u * 1e3:+6.0f} mV: f_P {fp / 1e6:7.3f} MHz, f_N {fn / 1e6:7.3f} MHz", file=sys.stderr)
    return results


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


def main():
    try:
        vdd = environment_number("SIGNOFF_VDD")
        results = measure(os.environ.get("SIGNOFF_DIR", "."), vdd)
    except MeasureError as failure:
        print(f"vco_post: {failure}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
