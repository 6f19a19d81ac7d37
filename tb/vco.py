#!/usr/bin/env python3
"""VCO transfer bench: tb/vco.sp with the 27 C trim code of the corner's process or its own.

At a corner without mismatch VCO N is VCO P with its input on the other side of VCM, so the bench
runs VCO P alone over both signs of the drive unless --pair (or --quantizers) keeps both rings, as
a run with mismatch needs (doc/vco_bench.md)."""
import argparse
import os
import re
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


QUANTIZER = "cells/quantizer.spice"
LOADS_START = "* quantizer loads"
LOADS_END = "* saved nodes"

# In the loop the rings drive the quantizers, clocked at 100 MHz. The D outputs go to the DACs,
# which do not load the rings, so they are left open.
QUANTIZERS = """\
* quantizers, clocked at 100 MHz through an edge as sharp as the ctrl cell's buffer gives
vclk clkx 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clkx clk 50
cclk clk 0 80f
xqp vdd 0 clk en enb pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 quantizer
xqn vdd 0 clk en enb pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 quantizer
"""


def with_quantizers(text, quantizer):
    """text with its gate loads on the phases swapped for the quantizer cell on each ring."""
    start, end = text.find(LOADS_START), text.find(LOADS_END)
    if start < 0 or end < start:
        raise SpiceError("the vco deck has no quantizer loads section before its saved nodes")
    if ".subckt quantizer " not in quantizer.lower():
        raise SpiceError("the quantizer text holds no quantizer subcircuit")
    return text[:start] + quantizer.rstrip() + "\n\n" + QUANTIZERS + "\n" + text[end:]


RING_N = re.compile(r"^(xvcon|xln\d+)\s", re.IGNORECASE)
RING_N_VECTOR = re.compile(r"^v\(pn\d+\)$", re.IGNORECASE)


def without_ring_n(text):
    """text with VCO N, its gate loads and its saved phases taken out.

    At a corner without mismatch VCO N is VCO P with its input on the other side of VCM, so
    tb/vco_post.py reads f_N at a drive from f_P at the opposite drive, and the run simulates
    half the ring devices.
    """
    lines = text.splitlines()
    kept = [line for line in lines if not RING_N.match(line.strip())]
    if not any(line.strip().lower().startswith("xvcon ") for line in lines):
        raise SpiceError("the vco deck has no VCO N (xvcon) to take out")
    if any(re.search(r"\bpn\d+\b", line, re.IGNORECASE) and not line.lstrip().startswith("*")
           and not line.strip().lower().startswith((".save", "wrdata")) for line in kept):
        raise SpiceError("the vco deck still names a VCO N phase after VCO N is taken out")
    out = []
    for line in kept:
        if line.strip().lower().startswith((".save", "wrdata")):
            line = " ".join(word for word in line.split() if not RING_N_VECTOR.match(word))
        out.append(line)
    return "\n".join(out) + "\n"


MISMATCH_ON = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*1\b", re.IGNORECASE | re.MULTILINE)


def check_no_mismatch(header):
    """Fail where the run's header switches the kit's mismatch on: VCO N then differs from VCO P,
    and VCO P alone cannot stand for both."""
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError as missing:
        raise SpiceError(f"cannot read the header {header}: {missing}")
    if MISMATCH_ON.search(text):
        raise SpiceError("the header switches mismatch on, so VCO N is not VCO P mirrored: run with --pair")


def read_quantizer(root):
    try:
        with open(os.path.join(root, QUANTIZER)) as handle:
            return handle.read()
    except OSError as missing:
        raise SpiceError(f"cannot read {QUANTIZER}: {missing}")


def run(workdir, root, header, netlist, vdd, process, code=None, settings=None, quantizers=False,
        ring_n=True):
    """VCO figures at code (or the process's code). settings (option, step cap) replaces the
    deck's, quantizers puts the quantizer cells on the phases in place of gate loads, and
    ring_n=False runs VCO P alone, for a corner without mismatch."""
    if code is None:
        code = process_code(process)

    # a table left by an earlier run must not stand in for this one
    table = os.path.join(workdir, "vco.dat")
    if os.path.exists(table):
        os.remove(table)

    edits = []
    if settings is not None:
        edits.append(lambda text: with_settings(text, settings))
    if quantizers:
        if not ring_n:
            raise SpiceError("the quantizers go on both rings, so VCO N stays with them")
        quantizer = read_quantizer(root)
        edits.append(lambda text: with_quantizers(text, quantizer))
    if not ring_n:
        check_no_mismatch(header)
        edits.append(without_ring_n)

    def edit(text):
        for change in edits:
            text = change(text)
        return text

    spice_run.simulate(DECK, "vco", workdir, root, header, netlist, {"code": code}, edit)
    results = vco_post.measure(workdir, vdd)
    if results["trim_code"] != code:
        raise SpiceError(f"the trim pins read code {results['trim_code']:.0f}, not {code}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="VCO transfer bench")
    parser.add_argument("--quantizers", action="store_true",
                        help="the quantizer cells on the phases, clocked at 100 MHz, in place of gate loads "
                             "(both VCOs)")
    parser.add_argument("--pair", action="store_true",
                        help="both VCOs, for runs with mismatch; without it VCO N is read from VCO P "
                             "at the opposite drive")
    options = parser.parse_args(argv)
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
        results = run(workdir, os.getcwd(), header, netlist, vdd, process, code,
                      quantizers=options.quantizers, ring_n=options.pair or options.quantizers)
    except (SpiceError, MeasureError) as failure:
        print(f"vco: {failure}", file=sys.stderr)
        return 1
    vco_post.print_figures(results)
    return 0


if __name__ == "__main__":
    status = main()
    spice_run.print_cpu()
    sys.exit(status)
