#!/usr/bin/env python3
"""CPU of every bench run and fault run of a sign-off folder, in loop-run equivalents."""
import argparse
import os
import re
import sys

CPU = re.compile(r"^[ \t]*cpu_s[ \t]*=[ \t]*(\S*)[ \t]*$", re.MULTILINE)
LOGS = ("command.log", "run.log")
UNIT_BENCH = "loop"
UNIT_CORNER = "tt"


class CpuError(Exception):
    pass


def read_cpu(folder):
    """CPU seconds that a run printed as cpu_s in its log, exactly once."""
    logs = [os.path.join(folder, name) for name in LOGS if os.path.exists(os.path.join(folder, name))]
    if len(logs) != 1:
        raise CpuError(f"{folder}: {len(logs)} logs of {' and '.join(LOGS)}, not one")
    with open(logs[0], errors="replace") as handle:
        found = CPU.findall(handle.read())
    if len(found) != 1:
        raise CpuError(f"{logs[0]}: {len(found)} cpu_s lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise CpuError(f"{logs[0]}: unreadable cpu_s {found[0]!r}")
    if not value >= 0:
        raise CpuError(f"{logs[0]}: cpu_s {value} is not a time")
    return value


def runs_of(spec):
    """{bench: {run: seconds}} of a spec folder (BENCH/RUN/)."""
    if not os.path.isdir(spec):
        raise CpuError(f"no folder {spec}")
    benches = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = sorted(name for name in os.listdir(path) if os.path.isdir(os.path.join(path, name)))
        if not runs:
            raise CpuError(f"{path}: no run folder")
        benches[bench] = {run: read_cpu(os.path.join(path, run)) for run in runs}
    return benches


def fault_runs(out):
    """{fault: {bench: {run: seconds}}} of the fault folders (faults/NAME/run/spec/)."""
    folder = os.path.join(out, "faults")
    if not os.path.isdir(folder):
        return {}
    faults = {}
    for name in sorted(os.listdir(folder)):
        spec = os.path.join(folder, name, "run", "spec")
        if os.path.isdir(os.path.join(folder, name)):
            faults[name] = runs_of(spec)
    return faults


def is_unit_run(run, corner=UNIT_CORNER):
    return run == corner or run.startswith(corner + "_")


def unit_seconds(spec_runs, bench=UNIT_BENCH, corner=UNIT_CORNER):
    """Mean CPU of the unit bench's runs at the unit corner: one loop-run equivalent."""
    times = [seconds for run, seconds in spec_runs.get(bench, {}).items() if is_unit_run(run, corner)]
    if not times:
        raise CpuError(f"no {bench} run at {corner}, so there is no unit")
    unit = sum(times) / len(times)
    if not unit > 0:
        raise CpuError(f"the {bench} runs at {corner} took no CPU")
    return unit


def rows(spec_runs, faults, unit):
    """(group, name, runs, seconds, equivalents) for every bench and fault, largest first."""
    table = []
    for bench, runs in spec_runs.items():
        seconds = sum(runs.values())
        table.append(("spec", bench, len(runs), seconds, seconds / unit))
    for fault, benches in faults.items():
        for bench, runs in benches.items():
            seconds = sum(runs.values())
            table.append(("fault", f"{fault} ({bench})", len(runs), seconds, seconds / unit))
    return sorted(table, key=lambda row: (row[0] != "spec", -row[3], row[1]))


def markdown(table, unit):
    lines = [f"One loop-run equivalent is the mean {UNIT_BENCH} run at {UNIT_CORNER}, "
             f"{unit / 60:.1f} CPU minutes.", "",
             "| Group | Bench or fault | Runs | CPU (min) | Loop-run equivalents |",
             "| --- | --- | --- | --- | --- |"]
    for group, name, runs, seconds, equivalents in table:
        lines.append(f"| {group} | {name} | {runs} | {seconds / 60:.1f} | {equivalents:.2f} |")
    for group in ("spec", "fault"):
        chosen = [row for row in table if row[0] == group]
        lines.append(f"| {group} | total | {sum(row[2] for row in chosen)} | "
                     f"{sum(row[3] for row in chosen) / 60:.1f} | {sum(row[4] for row in chosen):.2f} |")
    lines.append(f"| all | total | {sum(row[2] for row in table)} | {sum(row[3] for row in table) / 60:.1f} | "
                 f"{sum(row[4] for row in table):.2f} |")
    return "\n".join(lines) + "\n"


def report(out):
    spec_runs = runs_of(os.path.join(out, "spec"))
    unit = unit_seconds(spec_runs)
    return markdown(rows(spec_runs, fault_runs(out), unit), unit)


# deck runs: the ngspice that runs this script from its control block
def ngspice_cpu(pid=None, proc="/proc"):
    """CPU seconds of the nearest ancestor process named ngspice."""
    pid = os.getppid() if pid is None else pid
    ticks = os.sysconf("SC_CLK_TCK")
    for _ in range(4):
        try:
            with open(os.path.join(proc, str(pid), "stat")) as handle:
                stat = handle.read()
        except OSError as missing:
            raise CpuError(f"cannot read the stat of process {pid}: {missing}")
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if name == "ngspice":
            # utime and stime are fields 14 and 15 of the line, 12 and 13 after the name
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
    raise CpuError("no ngspice among the parents of this process")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", help="sign-off output folder, e.g. build/signoff/norsigma")
    parser.add_argument("--ngspice", action="store_true",
                        help="print cpu_s of the ngspice that runs this (a deck's shell line)")
    options = parser.parse_args(argv)
    try:
        if options.ngspice:
            print(f"cpu_s = {ngspice_cpu():.1f}")
            return 0
        if not options.out:
            parser.error("give the sign-off output folder")
        sys.stdout.write(report(options.out))
    except CpuError as failure:
        print(f"bench_cpu: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
