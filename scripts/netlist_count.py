"""MOSFET count of a flattened SPICE hierarchy."""

import argparse
import re
import sys
from collections import Counter


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    """Instance lines of every .subckt, by lower-case name."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f".subckt {words[1]} inside {current}")
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends with no .subckt")
                current = None
            elif current is not None and not keyword.startswith("."):
                subcircuits[current].append(words)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return subcircuits


def instance_model(words):
    """The subcircuit or model an X line instantiates: the last word before parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return plain[-1].lower()


def multiplier(words):
    for word in words:
        match = re.fullmatch(r"(?i)m=(\d+)", word)
        if match:
            return int(match.group(1))
    return 1


def count_devices(subcircuits, top, kit_prefix="sky130_fd_pr__"):
    """Kit devices under `top`, flattened, as a Counter of kit model names."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    totals = Counter()
    for words in subcircuits[top]:
        name = words[0].lower()
        if name.startswith("cwire"):
            totals["wire_load"] += 1
            continue
        if name[0] != "x":
            totals["other:" + name[0]] += 1
            continue
        model = instance_model(words)
        copies = multiplier(words)
        if model.startswith(kit_prefix):
            totals[model] += copies
        elif model in subcircuits:
            for name, number in count_devices(subcircuits, model, kit_prefix).items():
                totals[name] += number * copies
        else:
            raise NetlistError(f"{top}: {words[0]} instantiates unknown {model}")
    return totals


def mosfets(totals):
    return sum(number for name, number in totals.items() if "fet_" in name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top")
    parser.add_argument("files", nargs="+")
    arguments = parser.parse_args()
    try:
        texts = [open(path).read() for path in arguments.files]
        totals = count_devices(read_subcircuits(texts), arguments.top.lower())
    except (OSError, NetlistError) as error:
        print(f"netlist_count: {error}", file=sys.stderr)
        return 1
    for name, number in sorted(totals.items()):
        print(f"{name} = {number}")
    print(f"mosfets = {mosfets(totals)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
