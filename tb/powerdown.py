#!/usr/bin/env python3
"""Power-down supply current: the transient after PD rises, and the DC solutions with the clock stopped."""
import os
import re
import subprocess
import sys

TRAN_DECK = "tb/powerdown.sp"
OP_DECK = "tb/powerdown_op.sp"
LEVEL_MARGIN = 0.1


class PowerdownError(Exception):
    pass


INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


def subcircuits(text):
    return {found.group(1).lower() for found in map(SUBCKT.match, text.splitlines()) if found}


def without(text, names):
    """The lines of text less its includes and the subcircuits named in names."""
    kept, skipping = [], False
    for line in text.splitlines():
        stripped = line.strip().lower()
        found = SUBCKT.match(line.strip())
        if found and found.group(1).lower() in names:
            skipping = True
        if not skipping and not stripped.startswith(".include"):
            kept.append(line)
        if skipping and stripped.startswith(".ends"):
            skipping = False
    return kept


def expand(deck, root, header, netlist, params=None, supplied=()):
    """Run copy of a deck: the corner's header and cells after the title line.

    Files that the deck includes from the project (the levels above the cells) are copied in
    without their own includes and without the subcircuits in supplied, which the netlist
    holds. Each name in params sets that .param line to a new value.
    """
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise PowerdownError("the deck has no title line")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        found = INCLUDE.match(line.strip())
        if found:
            path = os.path.join(root, found.group(1))
            try:
                with open(path) as handle:
                    text = handle.read()
            except OSError as missing:
                raise PowerdownError(f"cannot read {path}: {missing}")
            out += without(text, set(supplied))
            continue
        for name, value in (params or {}).items():
            if re.match(rf"^\.param\s+{re.escape(name)}\s*=", line.strip(), re.IGNORECASE):
                line = f".param {name}={value}"
        out.append(line.replace("$ROOT", root))
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
    return "\n".join(out) + "\n"


def read_figures(log, names):
    """The value printed as 'name = number' for each name, exactly once each."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise PowerdownError(f"no single {name} figure in the ngspice output")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise PowerdownError(f"unreadable {name} figure {found[0]!r}")
    return values


def check_op(figures, vdd, clock_high):
    """Raise PowerdownError unless the operating point converged in power-down with the clock set."""
    if figures["op_converged"] != 1:
        raise PowerdownError("the operating point did not converge (transient operating point used)")
    if figures["op_en_v"] > LEVEL_MARGIN:
        raise PowerdownError(f"EN is {figures['op_en_v']:.3g} V at the operating point, not low")
    if figures["op_clamp_v"] < vdd - LEVEL_MARGIN:
        raise PowerdownError(f"CLAMP is {figures['op_clamp_v']:.3g} V at the operating point, not high")
    clock = figures["op_clk_v"]
    if clock_high and clock < vdd - LEVEL_MARGIN or not clock_high and clock > LEVEL_MARGIN:
        raise PowerdownError(f"the clock is {clock:.3g} V at the operating point, not {'high' if clock_high else 'low'}")


def worst(currents):
    """Largest current of a dict of name to current, with its name."""
    if not currents:
        raise PowerdownError("no current to judge")
    name = max(currents, key=lambda key: currents[key])
    return name, currents[name]


def simulate(deck_path, name, workdir, root, header, netlist, params=None):
    try:
        with open(os.path.join(root, deck_path)) as handle:
            deck = handle.read()
    except OSError as missing:
        raise PowerdownError(f"cannot read {deck_path}: {missing}")
    try:
        with open(netlist) as handle:
            supplied = subcircuits(handle.read())
    except OSError as missing:
        raise PowerdownError(f"cannot read the netlist {netlist}: {missing}")
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(expand(deck, root, header, netlist, params, supplied))
    run = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        raise PowerdownError(f"ngspice failed in {name} (exit {run.returncode})")
    if re.search(r"^\s*Error", log, re.MULTILINE):
        raise PowerdownError(f"ngspice reported an error in {name}")
    return log


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"powerdown: environment not set: {missing}", file=sys.stderr)
        return 2
    root = os.getcwd()
    op_names = ["idd_op_ua", "op_converged", "op_clk_v", "op_en_v", "op_clamp_v"]
    try:
        # operating points first, they take a minute each
        currents = {}
        for level, clock_high in (("low", 0), ("high", 1)):
            log = simulate(OP_DECK, f"op_{level}", workdir, root, header, netlist, {"clock_high": clock_high})
            figures = read_figures(log, op_names)
            check_op(figures, vdd, clock_high)
            currents[f"idd_op_{level}_ua"] = figures["idd_op_ua"]
            print(f"op_{level}_en_v = {figures['op_en_v']:.4g}")
            print(f"op_{level}_clamp_v = {figures['op_clamp_v']:.4g}")

        log = simulate(TRAN_DECK, "tran", workdir, root, header, netlist)
        currents["idd_tran_ua"] = read_figures(log, ["idd_tran_ua"])["idd_tran_ua"]
        name, largest = worst(currents)
    except PowerdownError as failure:
        print(f"powerdown: {failure}", file=sys.stderr)
        return 1
    for key, value in currents.items():
        print(f"{key} = {value:.6g}")
    print(f"powerdown: the largest is {name}", file=sys.stderr)
    print(f"idd_ua = {largest:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
