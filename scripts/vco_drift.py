#!/usr/bin/env python3
"""VCO common-frequency drift over supply and temperature with the 27 C trim code."""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tb"))
import trim  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK, "sky130A", "libs.tech", "combined")
RESCAP = {"ss": "high", "ff": "low", "tt": "typical"}
TRIM_LIMIT_PCT = 15
CODE16_LIMIT_PCT = 35

HEADER = """\
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {c}/continuous/parameters_fet_{p}.spice
.include {c}/continuous/parameters_res_{r}.spice
.include {c}/continuous/parameters_cap_{r}.spice
.include {c}/continuous/models_global.spice
.include {c}/continuous/models_fet.spice
.include {c}/continuous/models_resistors.spice
.include {c}/continuous/models_capacitors.spice
.include {c}/corners/{p}.spice
.include {c}/corners/{p}/specialized_cells.spice
.include {c}/rescap/res_{rr}__cap_{rr}.spice
.include {c}/rescap/res_{rr}__cap_{rr}__lin.spice
.temp {temp}
"""

DECK = """\
vco drift, {process} {temp} C {vdd} V code {code}

* includes
{header}
.include {root}/cells/bias.spice
.include {vco}

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 1.2
vrefn vrefn 0 0.6

* enable with real edges
ven enx 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren enx en 300
venb enbx 0 pulse({vdd} 0 5n 100p 100p 1 2)
renb enbx enb 300

* VCO input at VCM through the pi-network resistance
rin vcm vin 4k

* trim word
{trim_sources}

* device under test
xbias vdd 0 vrefp vrefn en enb vcm vbn vbv bias
xvco vdd 0 vcm vbv en enb vin t0 t1 t2 t3 t4 {phases} vco
{loads}

""" + trim.MEASURE



def frequency(process, temp, vdd, code, workdir, vco=os.path.join(ROOT, "cells", "vco.spice")):
    rescap = RESCAP[process]
    header = HEADER.format(c=COMBINED, p=process, r=rescap.replace("typical", "nom"), rr=rescap, temp=temp)
    text = DECK.format(
        process=process, temp=temp, vdd=vdd, code=code, header=header, root=ROOT, vco=vco,
        trim_sources="\n".join(f"vt{b} t{b} 0 {vdd if code >> b & 1 else 0}" for b in range(5)),
        phases=" ".join(f"ph{k}" for k in range(15)),
        loads="\n".join(f"cph{k} ph{k} 0 4f" for k in range(15)),
        half=vdd / 2, settle=trim.SETTLE_NS, last_edge=2 + trim.EDGES, edges=trim.EDGES,
        stop_ns=trim.SETTLE_NS + 700)
    name = f"drift_{process}_{temp}_{vdd}_{code}"
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    returncode, log = trim.run_ngspice(deck, workdir)
    with open(os.path.join(workdir, name + ".log"), "w") as handle:
        handle.write(log)
    if returncode != 0:
        raise trim.TrimError(f"ngspice failed for {name}")
    value = trim.read_frequency(log)
    print(f"{name}: {value / 1e6:.3f} MHz", file=sys.stderr)
    return value


def deviation_pct(value):
    return (value - trim.TARGET_HZ) / trim.TARGET_HZ * 100


def worst(rows):
    """Largest absolute error with the trim code and at code 16, in percent."""
    if not rows:
        raise trim.TrimError("no drift results")
    return max(abs(row["err"]) for row in rows), max(abs(row["err16"]) for row in rows)


def table(rows):
    lines = ["| Process | Temp (C) | VDD (V) | Code | f (MHz) | Error (%) | Code 16 f (MHz) | Code 16 error (%) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append("| {process} | {temp} | {vdd} | {code} | {f:.2f} | {err:+.1f} | {f16:.2f} | {err16:+.1f} |".format(**row))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", nargs="+", default=["ss", "ff"])
    parser.add_argument("--temps", nargs="+", type=float, default=[-40, 125])
    parser.add_argument("--vdds", nargs="+", type=float, default=[1.62, 1.98])
    parser.add_argument("--workdir", default=os.path.join(ROOT, "build", "vco_drift"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "vco_drift.md"))
    parser.add_argument("--vco", default=os.path.join(ROOT, "cells", "vco.spice"),
                        help="VCO netlist, for trying a variant cell without touching the product one")
    args = parser.parse_args()
    # ngspice runs inside the work folder, so both paths must not be relative
    args.workdir, args.vco = os.path.abspath(args.workdir), os.path.abspath(args.vco)
    os.makedirs(args.workdir, exist_ok=True)
    # the start-up settings that signoff gives its own runs
    with open(os.path.join(args.workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")

    rows = []
    try:
        for process in args.process:
            code, _ = trim.search_code(lambda c: frequency(process, 27, 1.8, c, args.workdir, args.vco))
            for temp in args.temps:
                for vdd in args.vdds:
                    trimmed = frequency(process, temp, vdd, code, args.workdir, args.vco)
                    mid = frequency(process, temp, vdd, 16, args.workdir, args.vco)
                    rows.append(dict(process=process, temp=f"{temp:g}", vdd=f"{vdd:g}", code=code,
                                     f=trimmed / 1e6, err=deviation_pct(trimmed),
                                     f16=mid / 1e6, err16=deviation_pct(mid)))
        worst_trim, worst_code16 = worst(rows)
    except trim.SpiceError as failure:
        print(f"vco_drift: {failure}", file=sys.stderr)
        return 1

    verdict = "within" if worst_trim <= TRIM_LIMIT_PCT and worst_code16 <= CODE16_LIMIT_PCT else "outside"
    text = (
        "# VCO drift\n\n"
        "This file is generated by `" + " ".join(["python3 scripts/vco_drift.py"] + sys.argv[1:]) + "`, which runs\n"
        f"cells/bias.spice and {os.path.relpath(args.vco, ROOT)} in ngspice with the VCO input at VCM through 4 kOhm and 4 fF on\n"
        "each phase. The code is the one found at 27 C and 1.8 V for each process, with res and cap at the\n"
        "corner's side (ss high, ff low).\n\n"
        f"{table(rows)}\n\n"
        f"The worst error is {worst_trim:.1f} % with the 27 C code and {worst_code16:.1f} % at code 16, "
        f"{verdict} the budget of {TRIM_LIMIT_PCT} % and {CODE16_LIMIT_PCT} %.\n")
    with open(args.out, "w") as handle:
        handle.write(text)
    print(text)
    return 0 if verdict == "within" else 1


if __name__ == "__main__":
    sys.exit(main())
