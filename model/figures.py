"""Model figures: SNDR at two tones, worst SQNR over mismatch seeds, count range, DC code."""

import time

import numpy as np

from . import loop, spectrum

POINTS = 65536
SHORT_POINTS = 8192
SETTLE = 1024            # clocks dropped before every spectrum
TONE_DBFS = -3.0
HIGH_TONE_HZ = 333e3     # the high tone is the odd coherent bin just below this
LOW_TONE_HZ = 50e3       # the low tone is the odd coherent bin nearest this
BAND_HZ = 1e6
SNDR_SEED = 1            # unit mismatch draw of the SNDR runs
SEEDS = range(1, 101)
DC_SETTLE = 256          # clocks from rest before the DC window, 2.56 us at 100 MHz
DC_WINDOW = 64


def amplitude(dbfs):
    return 10 ** (dbfs / 20)


def high_bin(params, points):
    return spectrum.coherent_bin(points, params.clock_hz, HIGH_TONE_HZ)


def low_bin(params, points):
    nearest = LOW_TONE_HZ / params.clock_hz * points
    return int(2 * np.round((nearest - 1) / 2) + 1)


def tone_lane(params, tone_bin, points, dbfs=TONE_DBFS, mismatch_seed=SNDR_SEED):
    return loop.Lane(tone_bin / points * params.clock_hz, amplitude(dbfs), mismatch_seed)


def tone_record(params, clocks, tone_bin, points, dbfs=TONE_DBFS, mismatch_seed=None, noise=False):
    """Codes and counts of one tone run from rest, clocks long, tone at tone_bin of points.

    Mismatch and noise are off unless asked for, to match a transistor loop run without
    mismatch, whose devices are silent in transient.
    """
    lane = tone_lane(params, tone_bin, points, dbfs, mismatch_seed)
    return loop.simulate(params, [lane], clocks, noise=noise)


def dc_code(params, vin=0.5, settle=DC_SETTLE, window=DC_WINDOW, mismatch_seed=None, noise=False):
    """Mean and standard deviation of D over window clocks after settle clocks from rest, with
    mismatch and noise off unless asked for (as tone_record)."""
    record = loop.simulate(params, [loop.Lane(0.0, vin, mismatch_seed)], settle + window, noise=noise)
    codes = record.code[0, settle:]
    return float(codes.mean()), float(codes.std())


def worst(values, seeds):
    """Lowest value and its seed."""
    index = int(np.argmin(values))
    return float(values[index]), seeds[index]


def count_range(count):
    """(min, max) of each VCO's count, and how many clocks are flagged."""
    ranges = [(int(count[:, side].min()), int(count[:, side].max())) for side in (0, 1)]
    return ranges, int(loop.flagged(count).sum())


def sndr_figures(params, points=POINTS):
    start = time.process_time()
    bins = (high_bin(params, points), low_bin(params, points))
    lanes = [tone_lane(params, b, points) for b in bins]
    record = loop.simulate(params, lanes, SETTLE + points)
    codes = record.code[:, SETTLE:]
    high = spectrum.sndr(codes[0], bins[0], params.clock_hz, BAND_HZ)[2]
    low = spectrum.sndr(codes[1], bins[1], params.clock_hz, BAND_HZ)[2]
    return {"sndr_333k_db": float(high), "sndr_50k_db": float(low), "sndr_db": float(min(high, low)),
            "high_bin": bins[0], "low_bin": bins[1],
            "count": record.count[:, :, SETTLE:], "seconds": time.process_time() - start}


def sqnr_figures(params, points=POINTS, seeds=SEEDS):
    start = time.process_time()
    seeds = list(seeds)
    tone_bin = high_bin(params, points)
    lanes = [tone_lane(params, tone_bin, points, mismatch_seed=seed) for seed in seeds]
    record = loop.simulate(params, lanes, SETTLE + points, noise=False)
    values = spectrum.sndr(record.code[:, SETTLE:], tone_bin, params.clock_hz, BAND_HZ)[2]
    value, seed = worst(values, seeds)
    return {"sqnr_worst_db": value, "sqnr_worst_seed": seed, "sqnr_median_db": float(np.median(values)),
            "count": record.count[:, :, SETTLE:], "seconds": time.process_time() - start}


def all_figures(params, points=POINTS):
    tones = sndr_figures(params, points)
    seeds = sqnr_figures(params, points)
    (p_low, p_high), (n_low, n_high) = count_range(np.concatenate([tones["count"], seeds["count"]]))[0]
    flagged = count_range(tones["count"])[1] + count_range(seeds["count"])[1]
    return {
        "corner": params.corner or "-",
        "points": points,
        "high_bin": tones["high_bin"],
        "low_bin": tones["low_bin"],
        "sndr_333k_db": round(tones["sndr_333k_db"], 2),
        "sndr_50k_db": round(tones["sndr_50k_db"], 2),
        "sndr_db": round(tones["sndr_db"], 2),
        "sqnr_worst_db": round(seeds["sqnr_worst_db"], 2),
        "sqnr_worst_seed": seeds["sqnr_worst_seed"],
        "sqnr_median_db": round(seeds["sqnr_median_db"], 2),
        "count_min_p": p_low,
        "count_max_p": p_high,
        "count_min_n": n_low,
        "count_max_n": n_high,
        "count_min": min(p_low, n_low),
        "count_max": max(p_high, n_high),
        "flagged_clocks": flagged,
        "sndr_run_s": round(tones["seconds"], 1),
        "sqnr_run_s": round(seeds["seconds"], 1),
    }
