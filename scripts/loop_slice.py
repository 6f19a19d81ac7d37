#!/usr/bin/env python3
"""Accuracy and cost of a short slice of the loop deck, for checking simulator settings."""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tb"))
import loop_post  # noqa: E402

CLOCK_PERIOD = 10e-9
CLAMPED = (200e-9, 430e-9)     # VCOs at VCM, before the clamp releases near 435 ns
CONVERTING_FROM = 480e-9       # four clocks after the release
CLOCKS = 24
USAGE = {
    "timepoints": r"Transient timepoints\s*=\s*(\d+)",
    "iterations": r"Transient iterations\s*=\s*(\d+)",
    "rejected": r"Rejected timepoints\s*=\s*(\d+)",
    "cpu_s": r"Transient analysis time\s*=\s*([0-9.eE+-]+)",
}


def slice_figures(table, vdd):
    time = loop_post.column(table, "time")
    level = vdd / 2
    edges = loop_post.crossings(time, loop_post.column(table, "v(clk)"), level, rising=True)

    clamped = edges[(edges > CLAMPED[0]) & (edges < CLAMPED[1])]
    converting = edges[edges > CONVERTING_FROM][:CLOCKS]
    if len(clamped) < 10:
        raise loop_post.MeasureError(f"{len(clamped)} clamped clocks, 10 needed")
    if len(converting) < CLOCKS:
        raise loop_post.MeasureError(f"{len(converting)} clocks after the release, {CLOCKS} needed")

    common = (loop_post.side_counts(table, "dp", clamped, level)
              + loop_post.side_counts(table, "dn", clamped, level)) / 2
    code = (loop_post.side_counts(table, "dp", converting, level)
            - loop_post.side_counts(table, "dn", converting, level))
    return {
        "f0_mhz": common.mean() / (loop_post.EDGES_PER_PERIOD * CLOCK_PERIOD) / 1e6,
        "code_mean": code.mean(),
        "code_rms": code.std(),
    }


def run_usage(log_text):
    usage = {}
    for name, pattern in USAGE.items():
        match = re.search(pattern, log_text)
        if match is None:
            raise loop_post.MeasureError(f"run.log has no '{pattern.split(chr(92))[0]}' line")
        usage[name] = float(match.group(1))
    return usage


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="run folders holding loop.dat and run.log")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args()

    status = 0
    for folder in arguments.folders:
        try:
            figures = slice_figures(loop_post.read_table(os.path.join(folder, "loop.dat")), arguments.vdd)
            with open(os.path.join(folder, "run.log"), errors="replace") as handle:
                figures.update(run_usage(handle.read()))
        except (OSError, loop_post.MeasureError) as error:
            print(f"loop_slice: {folder}: {error}", file=sys.stderr)
            status = 1
            continue
        print(folder + ": " + ", ".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return status


if __name__ == "__main__":
    sys.exit(main())
