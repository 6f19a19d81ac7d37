#!/usr/bin/env python3
"""The two rings of the vco deck driven by the VP and VN of a loop run, against their static curve.

`deck` writes a copy of a written vco deck (tb/vco.sp as a bench run left it, with its header,
cells and trim code) in which VP - VCM and VN - VCM follow a loop run's VP - VCM and VN - VCM, and
every phase of both rings is saved. `measure` counts each ring's edges in every clock of the loop
run after READY and prints how far those counts stray from what the vco bench's static curve
predicts through the V-to-F delay (as scripts/ring_stray.py does for the loop's own counts), and
how far the loop's own counts stray from the driven ring's.
"""
import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from loop_post import MeasureError, column, read_table, side_counts  # noqa: E402
import ring_stray  # noqa: E402
import vco_post  # noqa: E402

STAGES = 15
DRIVE_STEP = 100e-12          # grid of the PWL drive
DRIVE_NODES = ("up", "un")    # VP - VCM and VN - VCM of the loop
LOOP_NODES = ("v(xcore.vp)", "v(xcore.vn)")
RINGS = (("p", "pp"), ("n", "pn"))
# lines of the vco deck that set its own drive, replaced by the loop's
DRIVE_LINE = re.compile(r"^(vu|edp|edn|rp|rn)\s", re.IGNORECASE)


def pwl(name, node, time, value):
    """A PWL voltage source of node to ground, eight points a line."""
    pairs = [f"{t:.4e} {v:.6e}" for t, v in zip(time, value)]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def drive(loop, step=DRIVE_STEP):
    """(grid, VP - VCM, VN - VCM) of a loop table on a uniform grid."""
    time = column(loop, "time")
    grid = np.arange(time[0], time[-1], step)
    common = column(loop, "v(xcore.vcm)")
    return grid, [np.interp(grid, time, column(loop, node) - common) for node in LOOP_NODES]


def driven_deck(text, loop, step=DRIVE_STEP, step_cap="20p"):
    """The vco deck text with its drive replaced by the loop's and every phase saved.

    The deck's own drive (vu and its continuation lines, the two followers and the two series
    resistors) goes, and each ring's input follows VCM plus the loop's VP - VCM or VN - VCM
    through an ideal follower. The run lasts as long as the loop record.
    """
    grid, inputs = drive(loop, step)
    lines = text.splitlines()
    kept, dropped, skipping = [], [], False
    for line in lines:
        stripped = line.strip()
        if skipping and stripped.startswith("+"):
            continue
        skipping = False
        if DRIVE_LINE.match(stripped):
            dropped.append(stripped.split()[0].lower())
            skipping = stripped.lower().startswith("vu ")
            continue
        kept.append(line)
    if sorted(dropped) != ["edn", "edp", "rn", "rp", "vu"]:
        raise MeasureError(f"the vco deck's drive lines are {sorted(dropped)}, not vu, edp, edn, rp, rn")
    phases = " ".join(f"v({prefix}{k})" for _, prefix in RINGS for k in range(STAGES))
    saved = f"v(vp) v(vn) v(vcm) {phases}"
    out, found = [], {"tran": 0, "save": 0, "wrdata": 0}
    for line in kept:
        lower = line.strip().lower()
        if lower.startswith(".tran"):
            words = line.split()
            if len(words) != 5:
                raise MeasureError(f"the vco deck's .tran line has no step cap: {line.strip()}")
            line = f".tran {words[1]} {grid[-1]:.6e} 0 {step_cap}"
            found["tran"] += 1
        elif lower.startswith(".save"):
            line = f".save {saved}"
            found["save"] += 1
        elif lower.startswith("wrdata"):
            line = f"wrdata driven.dat {saved}"
            found["wrdata"] += 1
        elif lower.startswith("* device under test"):
            out.append("* drive: VCM plus the loop run's VP - VCM and VN - VCM (scripts/driven_ring.py)")
            out.append(pwl("vup", DRIVE_NODES[0], grid, inputs[0]))
            out.append(pwl("vun", DRIVE_NODES[1], grid, inputs[1]))
            out.append(f"edp vp vcm {DRIVE_NODES[0]} 0 1")
            out.append(f"edn vn vcm {DRIVE_NODES[1]} 0 1")
            out.append("")
        out.append(line)
    if any(count != 1 for count in found.values()) or "edp vp vcm" not in "\n".join(out):
        raise MeasureError(f"the vco deck needs one .tran, .save and wrdata line and a device "
                           f"section: found {found}")
    return "\n".join(out) + "\n"


def counts_in(edges, starts, ends):
    """Number of edges in each window [start, end)."""
    return np.searchsorted(edges, ends) - np.searchsorted(edges, starts)


def compare(loop, driven, curves, delay, vdd):
    """Per ring: the driven ring's straying from its static curve, and the loop's counts'
    straying from the driven ring's, over the clocks after READY (edges)."""
    reads, starts, ends, expected = ring_stray.count_windows(loop, curves, delay, vdd)
    if column(driven, "time")[-1] < ends[-1]:
        raise MeasureError("the driven run ends before the loop record's last clock")
    results = {"clocks": len(reads)}
    for index, (side, prefix) in enumerate(RINGS):
        # all fifteen phases: 30 edges a period
        ring = counts_in(vco_post.ring_edges(driven, prefix, vdd / 2, range(STAGES)), starts, ends)
        loop_counts = side_counts(loop, f"d{side}", reads, vdd / 2)
        results[f"driven_stray_{side}_edges"], results[f"driven_offset_{side}_edges"] = \
            ring_stray.walk(ring - expected[index])
        results[f"loop_stray_{side}_edges"], results[f"loop_offset_{side}_edges"] = ring_stray.walk(loop_counts - ring)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/driven_ring.py")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("deck", help="write the driven deck")
    make.add_argument("loop", help="loop.dat of tb/loop.sp with VP, VN and VCM saved")
    make.add_argument("vco_deck", help="a vco deck as a bench run wrote it (header, cells and code in place)")
    make.add_argument("out", help="the driven deck to write")
    judge = commands.add_parser("measure", help="the figures of a driven run")
    judge.add_argument("loop", help="the loop.dat that drove the run")
    judge.add_argument("driven", help="driven.dat of the driven run")
    judge.add_argument("vco", help="vco.dat of tb/vco.sp at the same corner and trim code, both rings")
    judge.add_argument("--vdd", type=float, default=1.8)
    options = parser.parse_args(argv)
    try:
        loop = read_table(options.loop)
        if options.command == "deck":
            try:
                with open(options.vco_deck) as handle:
                    text = handle.read()
            except OSError as missing:
                raise MeasureError(f"cannot read {options.vco_deck}: {missing}")
            with open(options.out, "w") as handle:
                handle.write(driven_deck(text, loop))
            return 0
        curves, delay = ring_stray.bench_curves(read_table(options.vco), options.vdd)
        results = compare(loop, read_table(options.driven), curves, delay, options.vdd)
    except MeasureError as failure:
        print(f"driven_ring: {failure}", file=sys.stderr)
        return 1
    ring_stray.print_figures(delay, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
