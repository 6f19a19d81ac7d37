#!/usr/bin/env python3
"""VCO transfer bench: tb/vco.sp with the 27 C trim code of the corner's process or its own."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_run  # noqa: E402
import vco_post  # noqa: E402
from loop_post import MeasureError  # noqa: E402
from spice_run import SpiceError  # noqa: E402

DECK = "tb/vco.sp"

# 27 C code of each process, from the trim search (search_code in tb/trim.py) on bias and vco
# at 1.8 V and 27 C with the process's res and cap, as scripts/vco_drift.py runs it
CODES = {"tt": 14, "ss": 23, "ff": 7}


def process_code(process):
    """Trim code of a process. A process with no code fails, because any other code would give
    figures that look right and are not."""
    if process not in CODES:
        raise SpiceError(f"no 27 C trim code for process {process!r} (known: {', '.join(sorted(CODES))})")
    return CODES[process]


def corner_code(text):
    """Trim code a configuration sets for its corner (params trim_code), or None where unset.

    Production trims each die at 27 C and 1.8 V, so a corner whose resistors differ from the
    locked corner of its process carries the code that the trim bench finds there.
    """
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"trim_code {text!r} is not a number")
    if value != int(value) or not 0 <= value <= 31:
        raise SpiceError(f"trim_code {text!r} is not a 5-bit code")
    return int(value)


def table_code(process, corner_text=None):
    """The code the model and vco benches take for this corner: its own trim_code, or its process's."""
    code = corner_code(corner_text)
    return process_code(process) if code is None else code


# f0 and Kv alone: the bench's settings before the third harmonic needed tighter ones. They
# hold f0 and Kv within about 1 % at a seventh of the cost (doc/vco_bench.md).
LOOSE = (".option method=gear klu bypass=1", "100p")


def with_settings(text, settings):
    """text with its one .option line swapped for settings[0] and the step cap of its one .tran
    line (tstep tstop tstart tmax) for settings[1]."""
    option, step_cap = settings
    lines = text.splitlines()
    for prefix in (".option", ".tran"):
        found = [index for index, line in enumerate(lines) if line.strip().lower().startswith(prefix)]
        if len(found) != 1:
            raise SpiceError(f"the vco deck has {len(found)} {prefix} lines, not one")
        if prefix == ".option":
            lines[found[0]] = option
            continue
        words = lines[found[0]].split()
        if len(words) != 5:
            raise SpiceError(f"the vco deck's .tran line has no step cap: {lines[found[0]].strip()}")
        lines[found[0]] = " ".join(words[:4] + [step_cap])
    return "\n".join(lines) + "\n"


def run(workdir, root, header, netlist, vdd, process, code=None, settings=None):
    """VCO figures at code (or the process's code). settings (option, step cap) replaces the deck's."""
    if code is None:
        code = process_code(process)

    # a table left by an earlier run must not stand in for this one
    table = os.path.join(workdir, "vco.dat")
    if os.path.exists(table):
        os.remove(table)

    edit = None if settings is None else (lambda text: with_settings(text, settings))
    spice_run.simulate(DECK, "vco", workdir, root, header, netlist, {"code": code}, edit)
    results = vco_post.measure(workdir, vdd)
    if results["trim_code"] != code:
        raise SpiceError(f"the trim pins read code {results['trim_code']:.0f}, not {code}")
    return results


def main():
    try:
        workdir, header, netlist, vdd = spice_run.environment()
        process = os.environ.get("SIGNOFF_PROCESS")
        if not process:
            raise SpiceError("environment not set: 'SIGNOFF_PROCESS'")
        code = corner_code(os.environ.get("SIGNOFF_TRIM_CODE"))
    except SpiceError as missing:
        print(f"vco: {missing}", file=sys.stderr)
        return 2
    try:
        results = run(workdir, os.getcwd(), header, netlist, vdd, process, code)
    except (SpiceError, MeasureError) as failure:
        print(f"vco: {failure}", file=sys.stderr)
        return 1
    vco_post.print_figures(results)
    return 0


if __name__ == "__main__":
    status = main()
    spice_run.print_cpu()
    sys.exit(status)
