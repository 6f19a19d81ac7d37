"""Model figures: SNDR at two tones, worst SQNR over mismatch seeds, count range, DC code."""

import dataclasses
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
GM_SCALES = np.round(np.arange(1.0, 3.001, 0.05), 2)
COUNT_RANGE = (1, 14)    # counts a VCO may reach in a clock without being flagged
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


def tone_lanes(params, points):
    """The high and low tones of the SNDR figure, each with the mismatch of SNDR_SEED and noise."""
    return [tone_lane(params, high_bin(params, points), points), tone_lane(params, low_bin(params, points), points)]


def sqnr_lanes(params, points, seeds=SEEDS):
    """The high tone under each seed of RDAC unit mismatch, with the VCOs nominal and noise off."""
    tone = tone_lane(params, high_bin(params, points), points)
    return [dataclasses.replace(tone, mismatch_seed=seed, vco_mismatch=False, noise=False) for seed in seeds]


def spread_lanes(params, points, seeds=SEEDS):
    """The high tone under each seed of RDAC and VCO mismatch, with every noise source on."""
    tone = tone_lane(params, high_bin(params, points), points)
    return [dataclasses.replace(tone, mismatch_seed=seed) for seed in seeds]


def margin_lanes(params, points, scales=GM_SCALES):
    """The high tone of the SNDR run with Gm (and its cubic term) scaled."""
    tone = tone_lane(params, high_bin(params, points), points)
    return [dataclasses.replace(tone, gm_scale=float(scale)) for scale in scales]


def sndr_of(codes, tone_bin, params):
    return spectrum.sndr(codes, tone_bin, params.clock_hz, BAND_HZ)[2]


def margin(scales, within):
    """Largest scale up to which every scale keeps its counts within range, or 0 if the first
    does not. scales must rise."""
    best = 0.0
    for scale, good in zip(scales, within):
        if not good:
            break
        best = float(scale)
    return best


def gm_margin(count, scales=GM_SCALES):
    """Largest scale of Gm whose lane (counts of shape (lanes, 2, clocks)) keeps every count of
    either VCO within COUNT_RANGE."""
    low, high = COUNT_RANGE
    return margin(scales, np.all((count >= low) & (count <= high), axis=(1, 2)))


def all_figures(params, points=POINTS, seeds=SEEDS, scales=GM_SCALES):
    """Every model figure from one run of all lanes, which costs far less than a run each
    because the time goes into the clock loop rather than the lanes."""
    start = time.process_time()
    groups = {"tones": tone_lanes(params, points), "sqnr": sqnr_lanes(params, points, seeds),
              "spread": spread_lanes(params, points, seeds), "margin": margin_lanes(params, points, scales)}
    record = loop.simulate(params, [lane for lanes in groups.values() for lane in lanes], SETTLE + points)
    codes, counts, first = {}, {}, 0
    for name, lanes in groups.items():
        codes[name] = record.code[first:first + len(lanes), SETTLE:]
        counts[name] = record.count[first:first + len(lanes), :, SETTLE:]
        first += len(lanes)

    seeds = list(seeds)
    bins = (high_bin(params, points), low_bin(params, points))
    high, low = (float(sndr_of(codes["tones"][k], bins[k], params)) for k in (0, 1))
    sqnr = sndr_of(codes["sqnr"], bins[0], params)
    spread = sndr_of(codes["spread"], bins[0], params)
    sqnr_worst, sqnr_seed = worst(sqnr, seeds)
    spread_worst, spread_seed = worst(spread, seeds)

    judged = np.concatenate([counts["tones"], counts["sqnr"], counts["spread"]])
    (p_low, p_high), (n_low, n_high) = count_range(judged)[0]
    return {
        "corner": params.corner or "-",
        "points": points,
        "high_bin": bins[0],
        "low_bin": bins[1],
        "sndr_333k_db": round(high, 2),
        "sndr_50k_db": round(low, 2),
        "sndr_db": round(min(high, low), 2),
        "sqnr_worst_db": round(sqnr_worst, 2),
        "sqnr_worst_seed": sqnr_seed,
        "sqnr_median_db": round(float(np.median(sqnr)), 2),
        "sndr_mismatch_worst_db": round(spread_worst, 2),
        "sndr_mismatch_worst_seed": spread_seed,
        "sndr_mismatch_median_db": round(float(np.median(spread)), 2),
        "gm_margin": gm_margin(counts["margin"], scales),
        "count_min_p": p_low,
        "count_max_p": p_high,
        "count_min_n": n_low,
        "count_max_n": n_high,
        "count_min": min(p_low, n_low),
        "count_max": max(p_high, n_high),
        "flagged_clocks": count_range(judged)[1],
        "lanes": first,
        "model_run_s": round(time.process_time() - start, 1),
    }
