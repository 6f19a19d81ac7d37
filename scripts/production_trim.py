#!/usr/bin/env python3
"""Trim code from the free-running count that production reads at code 16."""
import argparse
import math
import re
import sys
from fractions import Fraction

CLOCKS = 32                # clocks counted after READY
MIDDLE = 16                # code of the count run
CODES = 32
OFFSET = 25                # a in f(code) proportional to code + a, 24 to 26 in the clamped runs
EDGES_PER_PERIOD = 30      # 15 stages, two edges each
VCOS = 2
CLOCK_HZ = 100e6
TARGET_HZ = 25e6

# edges of both rings in one clock at 25 MHz
TARGET_PER_CLOCK = Fraction(VCOS * EDGES_PER_PERIOD * int(TARGET_HZ), int(CLOCK_HZ))


class TrimRangeError(ValueError):
    """A count whose ideal code lies beyond half a step outside 0..31."""

    def __init__(self, message, count, nearest):
        super().__init__(message)
        self.count = count
        self.nearest = nearest


def frequency_hz(count, clocks=CLOCKS):
    """Mean frequency of the two rings over the counted clocks."""
    return count * CLOCK_HZ / (VCOS * EDGES_PER_PERIOD * clocks)


def ideal_code(count, clocks=CLOCKS):
    """Code, as an exact fraction, that f(code) = f16 (code + a) / (16 + a) puts at 25 MHz."""
    return (MIDDLE + OFFSET) * TARGET_PER_CLOCK * clocks / count - OFFSET


def code_for_count(count, clocks=CLOCKS):
    """Trim code for a count of both rings over `clocks` clocks at code 16.

    The nearest code is taken and an exact half step goes to the lower code. A count for which
    no code lies within half a step of 25 MHz raises TrimRangeError.
    """
    if isinstance(count, bool) or not isinstance(count, int):
        raise ValueError(f"count {count!r} is not a whole number")
    if isinstance(clocks, bool) or not isinstance(clocks, int) or clocks < 1:
        raise ValueError(f"clocks {clocks!r} is not a positive whole number")
    if count < 0:
        raise ValueError(f"count {count} is negative")
    if count == 0:
        raise TrimRangeError("count 0: the rings did not run", count, nearest=CODES - 1)

    ideal = ideal_code(count, clocks)
    code = math.ceil(ideal - Fraction(1, 2))
    if not 0 <= code < CODES:
        speed = "fast" if code < 0 else "slow"
        raise TrimRangeError(
            f"count {count} over {clocks} clocks ({frequency_hz(count, clocks) / 1e6:.2f} MHz at "
            f"code {MIDDLE}) runs too {speed} for the trim range: the ideal code is "
            f"{float(ideal):.3f}, more than half a step beyond 0 to {CODES - 1}",
            count, nearest=0 if code < 0 else CODES - 1)
    return code


WHOLE = re.compile(r"^\s*\d+\s*$")


def parse_count(text):
    if not WHOLE.match(text):
        raise ValueError(f"count {text!r} is not a whole number")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("count", help="sum(DP) + sum(DN) over the counted clocks after READY")
    parser.add_argument("--clocks", type=int, default=CLOCKS,
                        help=f"clocks counted after READY (default {CLOCKS})")
    args = parser.parse_args(argv)
    try:
        code = code_for_count(parse_count(args.count), args.clocks)
    except ValueError as failure:
        print(f"production_trim: {failure}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
