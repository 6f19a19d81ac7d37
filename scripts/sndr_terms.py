#!/usr/bin/env python3
"""Which term sets the model's SNDR: one seed's tone with each term switched off in turn."""
import argparse
import dataclasses
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import figures, loop, params, vco  # noqa: E402

POINTS = 16384


def straight(values):
    """values with each VCO curve replaced by its own f0 + Kv u."""
    curves = vco.Curves([values.vco_p, values.vco_n])
    tables = []
    for side, table in enumerate((values.vco_p, values.vco_n)):
        u = np.array(table.u_v)
        tables.append(params.VcoTable(tuple(u), tuple(curves.f0_hz[side] + curves.kv_hz_per_v[side] * u)))
    return values.replace(vco_p=tables[0], vco_n=tables[1])


def variants(values):
    return {
        "as measured": values,
        "straight VCO curves": straight(values),
        "Gm cubic term off": values.replace(gm3_a_per_v3=0.0),
        "even ring edges": values.replace(vco_odd_fraction=0.5),
    }


LANES = {
    "all on": {},
    "VCO mismatch off": {"vco_mismatch": False},
    "noise off": {"noise": False},
    "both off": {"vco_mismatch": False, "noise": False},
}


def table(values, seed, points=POINTS):
    """{variant: {lane: SNDR in dB}} for the high tone under one mismatch seed."""
    tone_bin = figures.high_bin(values, points)
    results = {}
    for name, changed in variants(values).items():
        base = dataclasses.replace(figures.tone_lane(changed, tone_bin, points), mismatch_seed=seed)
        lanes = [dataclasses.replace(base, **switches) for switches in LANES.values()]
        codes = loop.simulate(changed, lanes, figures.SETTLE + points).code[:, figures.SETTLE:]
        results[name] = dict(zip(LANES, (float(x) for x in figures.sndr_of(codes, tone_bin, changed))))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/sndr_terms.py")
    parser.add_argument("params", help="model_params.json of a model bench run")
    parser.add_argument("--seed", type=int, default=figures.SNDR_SEED, help="mismatch seed")
    parser.add_argument("--points", type=int, default=POINTS)
    options = parser.parse_args(argv)
    try:
        values = params.load(options.params)
    except (OSError, params.ParameterError) as error:
        print(f"sndr_terms: {error}", file=sys.stderr)
        return 2
    results = table(values, options.seed, options.points)
    print(f"| {values.corner or '-'}, seed {options.seed}, {options.points} points | " + " | ".join(LANES) + " |")
    print("| --- " * (len(LANES) + 1) + "|")
    for name, row in results.items():
        print(f"| {name} | " + " | ".join(f"{row[lane]:.2f}" for lane in LANES) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
