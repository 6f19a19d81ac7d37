#!/usr/bin/env python3
"""VCO trim: the production count on the loop deck, then the free-running frequency at its code."""
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import loop_post  # noqa: E402
import production_trim  # noqa: E402
import spice_run  # noqa: E402
import vco  # noqa: E402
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


# production count
LOOP_DECK = "tb/loop.sp"
SEQUENCER = "build/sequencer.vvp"
PRODUCTION_VDD = 1.8
PRODUCTION_TEMP = 27
# READY rises 1076 ns into the loop deck at every corner, because the sequencer counts clocks.
READY_NS = 1080
MARGIN_NS = 40

# In doc/trim_release.md the released ring runs 0.6 to 0.8 % slower than the clamped one, more
# than the 0.5 % that would let the short clamped deck stand in. So the final frequency comes
# from a second loop run at the found code, and the clamped deck only guards against a fold.
RELEASED_FINAL = True
FOLD_LIMIT = 0.05
# A ring above 50 MHz passes more than 15 edges a clock, and its count folds.
COUNT_LIMIT_HZ = 15 * 100e6 / 30 * (1 - FOLD_LIMIT)


class OutOfRange(TrimError):
    def __init__(self, message, count, nearest):
        super().__init__(message)
        self.count = count
        self.nearest = nearest


def production_header(header, path):
    """Copy header to path at 1.8 V and 27 C with vin = 0, the conditions of the production count."""
    try:
        with open(header) as handle:
            lines = handle.read().splitlines()
    except OSError as missing:
        raise TrimError(f"cannot read the header {header}: {missing}")
    out, temps, supplies = [], 0, 0
    for line in lines:
        stripped = line.strip().lower()
        if re.match(r"^\.temp\s+\S+$", stripped):
            line, temps = f".temp {PRODUCTION_TEMP}", temps + 1
        elif re.match(r"^\.param\s+vdd\s*=\s*\S+$", stripped):
            line, supplies = f".param vdd={PRODUCTION_VDD}", supplies + 1
        elif re.match(r"^\.param\s+vin\s*=", stripped):
            continue
        elif stripped.startswith(".temp") or re.match(r"^\.param\b.*\bvdd\s*=", stripped):
            raise TrimError(f"unexpected line in the header {header}: {line.strip()}")
        out.append(line)
    if temps != 1 or supplies != 1:
        raise TrimError(f"the header {header} has {temps} .temp and {supplies} vdd lines, not one each")
    out.insert(0, f"* production count: {PRODUCTION_VDD} V, {PRODUCTION_TEMP} C, vin = 0")
    out.append(".param vin=0")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


def loop_stop_ns(clocks):
    return READY_NS + clocks * 10 + MARGIN_NS


def count_after_ready(table, clocks, vdd):
    """sum(DP) + sum(DN) at the first `clocks` rising clock edges after READY."""
    time = loop_post.column(table, "time")
    level = vdd / 2
    ready = loop_post.crossings(time, loop_post.column(table, "v(ready)"), level, rising=True)
    if len(ready) == 0:
        raise TrimError("READY never rises in the loop run")
    edges = loop_post.crossings(time, loop_post.column(table, "v(clk)"), level, rising=True)
    after = edges[edges > ready[0]][:clocks]
    if len(after) < clocks:
        raise TrimError(f"{len(after)} clocks after READY in the loop run, {clocks} needed")
    plus = loop_post.side_counts(table, "dp", after, level)
    minus = loop_post.side_counts(table, "dn", after, level)
    return int(plus.sum() + minus.sum())


def run_loop(name, workdir, root, header, netlist, params):
    """Expand the loop deck into workdir/name.sp and run it, as spice_run.simulate does.

    ngspice lowercases the sim_args path of d_cosim, so a project root with capitals loses the
    sequencer. The deck is pointed at a link in the run folder instead.
    """
    text = spice_run.expanded(LOOP_DECK, root, header, netlist, params)

    sequencer = os.path.join(root, SEQUENCER)
    link = os.path.join(workdir, "sequencer.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(sequencer, link)
    text = text.replace(f'"{sequencer}"', '"sequencer.vvp"')

    spice_run.run_text(text, name, workdir, TrimError, r"^\s*Error|Unable to open")


def loop_table(workdir, header, netlist, root, code, clocks, name):
    """Table of the loop deck at a trim code, run long enough to count `clocks` clocks after READY.

    The deck runs with vin = 0 and the clamp released as usual. header must hold vin and run at
    1.8 V (production_header writes one).
    """
    # the deck always writes loop.dat, and a table left by an earlier run must not stand in
    written = os.path.join(workdir, "loop.dat")
    table_path = os.path.join(workdir, f"{name}.dat")
    for path in (written, table_path):
        if os.path.exists(path):
            os.remove(path)
    run_loop(name, workdir, root, header, netlist, {"trim": code, "tstop": f"{loop_stop_ns(clocks)}n"})
    if not os.path.exists(written):
        raise TrimError(f"the loop run {name} wrote no loop.dat")
    os.replace(written, table_path)
    return read_loop_table(table_path)


def read_loop_table(path):
    try:
        return loop_post.read_table(path)
    except loop_post.MeasureError as garbled:
        raise TrimError(str(garbled))


def loop_count(workdir, header, netlist, root, code, clocks, name):
    """Count of the loop deck at a trim code over `clocks` clocks after READY."""
    table = loop_table(workdir, header, netlist, root, code, clocks, name)
    return count_after_ready(table, clocks, PRODUCTION_VDD)


def production_code(workdir, header, netlist, root):
    """(code, count) that production sets for the header's process, at 1.8 V and 27 C.

    A count outside the trim range raises OutOfRange, which carries the count and the nearer
    end code.
    """
    path = os.path.join(workdir, "production_header.spice")
    production_header(header, path)
    count = loop_count(workdir, path, netlist, root, production_trim.MIDDLE, production_trim.CLOCKS,
                       "production")
    print(f"production count {count} at code {production_trim.MIDDLE}", file=sys.stderr)
    try:
        return production_trim.code_for_count(count), count
    except production_trim.TrimRangeError as outside:
        raise OutOfRange(str(outside), outside.count, outside.nearest)


def released_frequency(code, workdir, header, netlist, root):
    path = os.path.join(workdir, "production_header.spice")
    production_header(header, path)
    count = loop_count(workdir, path, netlist, root, code, production_trim.CLOCKS, f"released_{code}")
    return production_trim.frequency_hz(count)


def check_fold(clamped, released):
    """Raise TrimError when the loop count and the ring's own period disagree.

    A ring above 50 MHz passes more than 15 edges a clock, so its count folds and can read
    near 25 MHz. The clamped deck times the ring's period and cannot fold.
    """
    if abs(released - clamped) > FOLD_LIMIT * clamped:
        raise TrimError(f"the loop count reads {released / 1e6:.3f} MHz and the clamped ring runs at "
                        f"{clamped / 1e6:.3f} MHz: the count has folded")


def main():
    try:
        workdir, header, netlist, vdd = environment()
        process = os.environ.get("SIGNOFF_PROCESS")
        if not process:
            raise TrimError("environment not set: 'SIGNOFF_PROCESS'")
        expected = vco.table_code(process, os.environ.get("SIGNOFF_TRIM_CODE"))
    except SpiceError as missing:
        print(f"trim: {missing}", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        try:
            code, count = production_code(workdir, header, netlist, root)
        except OutOfRange as outside:
            # Production rejects such a die. The end code's frequency shows how far off it is,
            # and that figure fails the row.
            code, count = outside.nearest, outside.count
            print(f"trim: {outside}, so production rejects the die (figure at end code {code})",
                  file=sys.stderr)
        clamped = simulate(code, workdir, vdd, root, header, netlist)
        frequency = clamped
        if RELEASED_FINAL and clamped < COUNT_LIMIT_HZ:
            frequency = released_frequency(code, workdir, header, netlist, root)
            print(f"f_clamped_mhz = {clamped / 1e6:.4f}")
            check_fold(clamped, frequency)
        elif RELEASED_FINAL:
            print(f"trim: the ring runs at {clamped / 1e6:.3f} MHz at code {code}, beyond what a "
                  f"count can read, so the clamped frequency stands", file=sys.stderr)
    except SpiceError as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1
    print(f"count = {count}")
    print(f"f16_loop_mhz = {production_trim.frequency_hz(count) / 1e6:.4f}")
    print(f"code = {code}")
    # the model and vco benches take their code from the table, so CI holds it to production
    print(f"table_code = {expected}")
    print(f"code_from_table = {code - expected}")
    print(f"f_trim_mhz = {frequency / 1e6:.4f}")
    print(f"f0_error_pct = {error_pct(frequency):.4f}")
    return 0


if __name__ == "__main__":
    status = main()
    spice_run.print_cpu()
    sys.exit(status)
