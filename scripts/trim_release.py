#!/usr/bin/env python3
"""Writes doc/trim_release.md: clamped against released free-running frequency at the trim code."""
import argparse
import os
import re
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import trim  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
RECORD_CLOCKS = 64
LIMIT_PCT = 0.5


class RecordError(Exception):
    pass


def bench_folder(runs, corner):
    """Run folder of the trim bench at one corner, as `signoff sim ... --out runs/CORNER` leaves it."""
    path = os.path.join(os.path.abspath(runs), corner, "spec", "trim", f"{corner}_temp_27_vdd_1.8")
    if not os.path.isdir(path):
        raise RecordError(f"no trim run at {corner} in {path}")
    return path


def bench_result(log):
    """(code, count) that the trim bench printed."""
    values = {}
    for name in ("code", "count"):
        found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"no single '{name} = N' line in the trim bench's log")
        values[name] = int(found[0])
    return values["code"], values["count"]


def difference_pct(clamped, released):
    return (released - clamped) / clamped * 100


def measure(runs, corner, workdir, reuse=False):
    folder = bench_folder(runs, corner)
    try:
        with open(os.path.join(folder, "command.log")) as handle:
            code, count = bench_result(handle.read())
    except OSError as missing:
        raise RecordError(f"cannot read the trim bench's log at {corner}: {missing}")
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    os.makedirs(workdir, exist_ok=True)

    # the start-up settings of the bench's own runs
    settings = os.path.join(os.path.abspath(runs), corner, "spice", ".spiceinit")
    if not os.path.exists(settings):
        raise RecordError(f"no ngspice settings in {settings}")
    shutil.copy(settings, os.path.join(workdir, ".spiceinit"))

    name = f"released_{code}"
    if reuse:
        clamped = trim.read_frequency(read_log(os.path.join(workdir, f"trim_{code}.log")))
        table = trim.read_loop_table(os.path.join(workdir, f"{name}.dat"))
    else:
        clamped = trim.simulate(code, workdir, trim.PRODUCTION_VDD, ROOT, header, netlist)
        production = os.path.join(workdir, "production_header.spice")
        trim.production_header(header, production)
        table = trim.loop_table(workdir, production, netlist, ROOT, code, RECORD_CLOCKS, name)
    released_count = trim.count_after_ready(table, RECORD_CLOCKS, trim.PRODUCTION_VDD)
    released = trim.production_trim.frequency_hz(released_count, RECORD_CLOCKS)
    # what the bench would print from a released run of its own 32 clocks
    bench_count = trim.count_after_ready(table, trim.production_trim.CLOCKS, trim.PRODUCTION_VDD)
    bench_frequency = trim.production_trim.frequency_hz(bench_count)
    return dict(corner=corner, code=code, count=count,
                f16=trim.production_trim.frequency_hz(count) / 1e6,
                clamped=clamped / 1e6, released=released / 1e6, released_count=released_count,
                difference=difference_pct(clamped, released),
                bench_count=bench_count, bench_error=trim.error_pct(bench_frequency))


def read_log(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as missing:
        raise RecordError(f"cannot read {path}: {missing}")


def table(rows):
    clocks = trim.production_trim.CLOCKS
    lines = ["| Corner | Count at code 16 | Loop f at code 16 (MHz) | Code | Clamped f (MHz) "
             f"| Released count ({RECORD_CLOCKS} clocks) | Released f (MHz) | Difference (%) "
             f"| Released count ({clocks} clocks) | Its error from 25 MHz (%) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append("| {corner} | {count} | {f16:.3f} | {code} | {clamped:.3f} | {released_count} "
                     "| {released:.3f} | {difference:+.2f} | {bench_count} | {bench_error:.2f} |"
                     .format(**row))
    return "\n".join(lines)


def worst(rows):
    """Row with the largest absolute difference."""
    if not rows:
        raise RecordError("no corner measured")
    return max(rows, key=lambda row: abs(row["difference"]))


def document(rows, command):
    largest = worst(rows)
    within = abs(largest["difference"]) <= LIMIT_PCT
    if within:
        verdict = (f"Every corner lies within {LIMIT_PCT} %, so the trim bench can take its final "
                   "frequency from the\nshort clamped deck at the code it found.")
    else:
        verdict = (f"At {largest['corner']} the two differ by more than {LIMIT_PCT} %, so the trim "
                   "bench must take its final\nfrequency from a loop run at the code it found.")
    resolution = 100 * 2 / (trim.production_trim.TARGET_PER_CLOCK * RECORD_CLOCKS)
    return (
        "# Trim: clamped against released frequency\n\n"
        f"This file is generated by `{command}`, which runs the trim bench at each corner and\n"
        "then `scripts/trim_release.py`. At the code that the production count gave, the\n"
        "free-running frequency is measured twice at 1.8 V and 27 C with zero input. The clamped\n"
        "figure comes from the short trap deck of `tb/trim.py` (bias, frontend clamped at VCM and\n"
        "one VCO). The released figure comes from `tb/loop.sp` with the clamp released by the\n"
        f"sequencer, as sum(DP) + sum(DN) over {RECORD_CLOCKS} clocks after READY. That count can be "
        "off by one\n"
        f"edge of each ring, about {float(resolution):.2f} %. The difference is released less "
        "clamped, over clamped.\n"
        f"The last two columns take the first {trim.production_trim.CLOCKS} clocks of the same run, "
        "which is what the bench\nprints when it takes the released frequency.\n\n"
        f"{table(rows)}\n\n"
        f"The largest difference is {largest['difference']:+.2f} % at {largest['corner']}.\n"
        f"{verdict}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding one signoff --out folder per corner")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--workdir", default=os.path.join(ROOT, "build", "trim_record"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "trim_release.md"))
    parser.add_argument("--command", default="make trim-release")
    parser.add_argument("--reuse", action="store_true",
                        help="read the clamped logs and loop tables already in --workdir")
    args = parser.parse_args()

    rows = []
    try:
        for corner in args.corners:
            rows.append(measure(args.runs, corner, os.path.join(args.workdir, corner), args.reuse))
            print("{corner}: code {code}, clamped {clamped:.3f} MHz, released {released:.3f} MHz, "
                  "{difference:+.2f} %".format(**rows[-1]), file=sys.stderr)
        text = document(rows, args.command)
    except (RecordError, trim.SpiceError) as failure:
        print(f"trim_release: {failure}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(text)

    # the bench's choice must follow the record
    if abs(worst(rows)["difference"]) > LIMIT_PCT and not trim.RELEASED_FINAL:
        print("trim_release: tb/trim.py takes the clamped frequency, which this record does not "
              "allow", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
