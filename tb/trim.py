#!/usr/bin/env python3
"""VCO trim search on bias, clamped frontend and one VCO."""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_run import SpiceError, environment, run_ngspice  # noqa: E402

TARGET_HZ = 25e6
CODES = 32
TRIM_STEP = 0.026
SETTLE_NS = 250
EDGES = 2
FLOORS_HZ = (16e6, 5e6)


class TrimError(SpiceError):
    pass


def search_code(frequency_of, target=TARGET_HZ, codes=CODES):
    """Return (code, frequency) closest to target.

    frequency_of(code) gives the frequency in Hz, which must rise with the code. The search
    stops once two neighbouring codes straddle the target, and a tie goes to the lower code.
    A target outside the trim range gives the nearer end code, whose error is then the
    trimmed error.
    """
    known = {}

    def measure(code):
        value = frequency_of(code)
        if value is None or not value > 0:
            raise TrimError(f"no frequency at code {code}")
        known[code] = value
        ordered = sorted(known.items())
        for (low, f_low), (high, f_high) in zip(ordered, ordered[1:]):
            if f_high <= f_low:
                raise TrimError(f"frequency does not rise with code: {f_low:.4g} Hz at {low}, "
                                f"{f_high:.4g} Hz at {high}")

    def clamp(code, lowest, highest):
        return min(max(code, lowest), highest)

    # middle code, then the code a nominal step puts nearest the target
    middle = codes // 2
    measure(middle)
    second = middle + nearest((target - known[middle]) / (TRIM_STEP * known[middle]))
    if second == middle:
        second += 1 if known[middle] < target else -1
    measure(clamp(second, 0, codes - 1))

    while True:
        below = sorted(code for code in known if known[code] < target)
        above = sorted(code for code in known if known[code] >= target)
        if above and above[0] == 0:
            return 0, known[0]
        if below and below[-1] == codes - 1:
            return codes - 1, known[codes - 1]
        if below and above and above[0] - below[-1] == 1:
            best = min((below[-1], above[0]), key=lambda code: abs(known[code] - target))
            return best, known[best]

        # next code on a line between known codes
        # Outside the known span the line runs through the widest pair, because the DAC's steps
        # alternate between about 0.2 and 1 MHz and a neighbouring pair gives a poor slope.
        if below and above:
            first, last = below[-1], above[0]
            lowest, highest = below[-1] + 1, above[0] - 1
        elif above:
            first, last = above[0], above[-1]
            lowest, highest = 0, above[0] - 1
        else:
            first, last = below[0], below[-1]
            lowest, highest = below[-1] + 1, codes - 1
        slope = (known[last] - known[first]) / (last - first)
        crossing = first + (target - known[first]) / slope
        measure(clamp(nearest(crossing), lowest, highest))


def nearest(value):
    return math.floor(value + 0.5)


def error_pct(frequency, target=TARGET_HZ):
    return abs(frequency - target) / target * 100


FIGURE = re.compile(r"^[ \t]*freq_hz[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)


def read_frequency(log):
    """Frequency printed by one deck, or TrimError when it is missing or garbled."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise TrimError("no single freq_hz figure in the ngspice output")
    try:
        value = float(found[0])
    except ValueError:
        raise TrimError(f"unreadable freq_hz figure {found[0]!r}")
    if not value > 0:
        raise TrimError(f"frequency {value} is not positive")
    return value


MEASURE = """\
.save v(ph0)
* Trap with a 100 ps step cap keeps the ring frequency within 0.1 % of gear at reltol 1e-4 with a
* 50 ps cap. Without the cap it moves by 2.5 to 4 %, so keep it.
.option method=trap reltol=1e-3
.control
set num_threads=1
tran 100p {stop_ns}n 0 100p
meas tran tfirst when v(ph0)={half} rise=2 from={settle}n
meas tran tlast when v(ph0)={half} rise={last_edge} from={settle}n
let freq = {edges}/(tlast - tfirst)
echo "freq_hz = $&freq"
.endc
.end
"""

DECK = """\
trim search, code {code}

* includes
.include {header}
.include {netlist}

* supplies and references
vdd vdd 0 {{vdd}}
vrefp vrefp 0 {{vrefp}}
vrefn vrefn 0 {{vrefn}}

* enable with real edges, clamp held
ven enx 0 pulse(0 {{vdd}} 5n 100p 100p 1 2)
ren enx en 300
venb enbx 0 pulse({{vdd}} 0 5n 100p 100p 1 2)
renb enbx enb 300
vclamp clampx 0 {{vdd}}
rclamp clampx clamp 300
vclampb clampbx 0 0
rclampb clampbx clampb 300

* summing nodes at zero input, 4 kOhm source
vsum sum 0 {{vcm}}
rsp sum sp 4k
rsn sum sn 4k

* trim word
{trim_sources}

* device under test
xbias vdd 0 vrefp vrefn en enb vcm vbn vbv bias
xfront vdd 0 vcm vbn en enb clamp clampb sp sn vp vn cmc cmc frontend
xvco vdd 0 vcm vbv en enb vp t0 t1 t2 t3 t4 {phases} vco
{loads}

""" + MEASURE



def stop_ns(floor_hz):
    # room for 2 + EDGES rising edges after the settle time
    return SETTLE_NS + math.ceil((2 + EDGES) / floor_hz * 1e9)


def write_deck(path, code, vdd, root, header, netlist, stop):
    phases = " ".join(f"ph{k}" for k in range(15))
    trim = "\n".join(f"vt{bit} t{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))
    # quantizer flip-flop input, estimated
    loads = "\n".join(f"cph{k} ph{k} 0 4f" for k in range(15))
    text = DECK.format(code=code, header=header, netlist=netlist, root=root, trim_sources=trim,
                       phases=phases, loads=loads, half=vdd / 2, settle=SETTLE_NS,
                       last_edge=2 + EDGES, edges=EDGES, stop_ns=stop)
    with open(path, "w") as handle:
        handle.write(text)


ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted")
SHORT = re.compile(r"^\s*Error: measure\s+t(first|last)\b.*out of interval", re.MULTILINE)
# lines that follow a missing edge
FOLLOWING = re.compile(r"out of interval|RHS .*invalid|&freq: no such variable")


def simulate(code, workdir, vdd, root, header, netlist):
    # A short window serves every code near 25 MHz. A slower ring is run again over the long one.
    for attempt, floor in enumerate(FLOORS_HZ):
        name = f"trim_{code}" + ("_long" if attempt else "")
        deck = os.path.join(workdir, name + ".sp")
        write_deck(deck, code, vdd, root, header, netlist, stop_ns(floor))
        returncode, log = run_ngspice(deck, workdir)
        with open(os.path.join(workdir, name + ".log"), "w") as handle:
            handle.write(log)
        if returncode != 0:
            raise TrimError(f"ngspice failed at code {code} (exit {returncode})")
        if ABORTED.search(log):
            raise TrimError(f"ngspice aborted the transient at code {code}")

        errors = [line.strip() for line in log.splitlines() if line.lstrip().startswith("Error")]
        other = [line for line in errors if not FOLLOWING.search(line)]
        if other or (errors and not SHORT.search(log)):
            raise TrimError(f"ngspice reported an error at code {code}: {(other or errors)[0]}")
        if not errors:
            break
    else:
        raise TrimError(f"fewer than {2 + EDGES} rising edges of ph0 from {SETTLE_NS} to "
                        f"{stop_ns(FLOORS_HZ[-1])} ns at code {code}: the ring is below "
                        f"{FLOORS_HZ[-1] / 1e6:g} MHz or stopped")

    frequency = read_frequency(log)
    print(f"code {code}: {frequency / 1e6:.3f} MHz", file=sys.stderr)
    return frequency


def main():
    try:
        workdir, header, netlist, vdd = environment()
    except SpiceError as missing:
        print(f"trim: {missing}", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        code, frequency = search_code(lambda c: simulate(c, workdir, vdd, root, header, netlist))
    except SpiceError as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1
    if code in (0, CODES - 1):
        print(f"trim: code {code} is an end of the trim range", file=sys.stderr)
    print(f"code = {code}")
    print(f"f_trim_mhz = {frequency / 1e6:.4f}")
    print(f"f0_error_pct = {error_pct(frequency):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
