"""Deck expansion, ngspice runs and figure reading for the command benches."""
import os
import re
import subprocess
import sys


class SpiceError(Exception):
    pass


INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


def environment():
    """(folder, header, netlist, vdd) of the run, from the variables signoff sets."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SpiceError(f"environment not set: {missing}")
    except ValueError as garbled:
        raise SpiceError(f"unreadable SIGNOFF_VDD: {garbled}")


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
    holds. Each name in params sets that .param line to a new value, and a name the deck does
    not define is an error, so a renamed parameter cannot leave the deck's own value in place.
    """
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise SpiceError("the deck has no title line")
    params = params or {}
    set_params = set()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        found = INCLUDE.match(line.strip())
        if found:
            path = os.path.join(root, found.group(1))
            try:
                with open(path) as handle:
                    text = handle.read()
            except OSError as missing:
                raise SpiceError(f"cannot read {path}: {missing}")
            out += without(text, set(supplied))
            continue
        for name, value in params.items():
            if re.match(rf"^\.param\s+{re.escape(name)}\s*=", line.strip(), re.IGNORECASE):
                line = f".param {name}={value}"
                set_params.add(name)
        out.append(line.replace("$ROOT", root))
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
    unset = sorted(set(params) - set_params)
    if unset:
        raise SpiceError(f"the deck has no .param line for {', '.join(unset)}")
    return "\n".join(out) + "\n"


def read_figures(log, names):
    """The value printed as 'name = number' for each name, exactly once each."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise SpiceError(f"no single {name} figure in the ngspice output")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SpiceError(f"unreadable {name} figure {found[0]!r}")
    return values


def run_ngspice(deck, workdir):
    """(exit code, stdout and stderr) of one batch run of deck in workdir."""
    try:
        run = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    except OSError as failure:
        raise SpiceError(f"cannot start ngspice: {failure}")
    return run.returncode, run.stdout + run.stderr


def expanded(deck_path, root, header, netlist, params=None):
    """Run copy of the project's deck_path, as expand() writes it."""
    try:
        with open(os.path.join(root, deck_path)) as handle:
            deck = handle.read()
    except OSError as missing:
        raise SpiceError(f"cannot read {deck_path}: {missing}")
    try:
        with open(netlist) as handle:
            supplied = subcircuits(handle.read())
    except OSError as missing:
        raise SpiceError(f"cannot read the netlist {netlist}: {missing}")
    return expand(deck, root, header, netlist, params, supplied)


def simulate(deck_path, name, workdir, root, header, netlist, params=None, edit=None):
    """Expand the project's deck_path into workdir/name.sp, run it there and return its log.

    edit, where given, rewrites the expanded text before the run. The log is kept as
    workdir/name.log. A non-zero exit or an error line fails the run.
    """
    text = expanded(deck_path, root, header, netlist, params)
    return run_text(edit(text) if edit else text, name, workdir)


def run_text(text, name, workdir, failure=SpiceError, errors=r"^\s*Error"):
    """Write text to workdir/name.sp, run it there and return its log, kept as workdir/name.log.

    A non-zero exit or a line matching errors raises failure.
    """
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    returncode, log = run_ngspice(path, workdir)
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    if returncode != 0:
        raise failure(f"ngspice failed in {name} (exit {returncode})")
    if re.search(errors, log, re.MULTILINE):
        raise failure(f"ngspice reported an error in {name}")
    return log


def cpu_seconds():
    """User and system CPU of this process and of every child it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def print_cpu(stream=None):
    print(f"cpu_s = {cpu_seconds():.1f}", file=stream or sys.stdout)
