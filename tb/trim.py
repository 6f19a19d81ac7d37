#!/usr/bin/env python3
"""VCO trim search on bias, clamped frontend and one VCO."""
import os
import re
import subprocess
import sys

TARGET_HZ = 25e6
CODES = 32
EDGES = 5
SETTLE_NS = 250


class TrimError(Exception):
    pass


def search_code(frequency_of, target=TARGET_HZ, codes=CODES):
    """Return (code, frequency) closest to target.

    frequency_of(code) gives the frequency in Hz, which must rise with the code. A target
    outside the trim range gives the nearer end code, whose error is then the trimmed error.
    """
    known = {}

    def freq(code):
        if code not in known:
            value = frequency_of(code)
            if value is None or not value > 0:
                raise TrimError(f"no frequency at code {code}")
            known[code] = value
        return known[code]

    low, high = 0, codes - 1
    if freq(high) <= freq(low):
        raise TrimError(f"frequency does not rise with code: {freq(low):.4g} Hz at 0, {freq(high):.4g} Hz at {high}")
    if target <= freq(low):
        return low, freq(low)
    if target >= freq(high):
        return high, freq(high)

    # smallest code at or above the target
    while high - low > 1:
        middle = (low + high) // 2
        if freq(middle) >= target:
            high = middle
        else:
            low = middle

    best = min((low, high), key=lambda code: abs(freq(code) - target))
    return best, freq(best)


def error_pct(frequency, target=TARGET_HZ):
    return abs(frequency - target) / target * 100


FIGURE = re.compile(r"^\s*freq_hz\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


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
* The ring frequency moves by up to 15 % with the default reltol, so tighten it and cap the step.
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 50p {stop_ns}n 0 50p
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



def write_deck(path, code, vdd, root, header, netlist):
    phases = " ".join(f"ph{k}" for k in range(15))
    trim = "\n".join(f"vt{bit} t{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))
    # quantizer flip-flop input, estimated
    loads = "\n".join(f"cph{k} ph{k} 0 4f" for k in range(15))
    text = DECK.format(code=code, header=header, netlist=netlist, root=root, trim_sources=trim,
                       phases=phases, loads=loads, half=vdd / 2, settle=SETTLE_NS,
                       last_edge=2 + EDGES, edges=EDGES, stop_ns=SETTLE_NS + 700)
    with open(path, "w") as handle:
        handle.write(text)


def simulate(code, workdir, vdd, root, header, netlist):
    deck = os.path.join(workdir, f"trim_{code}.sp")
    write_deck(deck, code, vdd, root, header, netlist)
    run = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(workdir, f"trim_{code}.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        raise TrimError(f"ngspice failed at code {code} (exit {run.returncode})")
    if re.search(r"^\s*Error", log, re.MULTILINE):
        raise TrimError(f"ngspice reported an error at code {code}")
    frequency = read_frequency(log)
    print(f"code {code}: {frequency / 1e6:.3f} MHz", file=sys.stderr)
    return frequency


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"trim: environment not set: {missing}", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        code, frequency = search_code(lambda c: simulate(c, workdir, vdd, root, header, netlist))
    except TrimError as failure:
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
