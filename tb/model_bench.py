#!/usr/bin/env python3
"""Model bench: block runs at the corner give the model its parameters, then SNDR and SQNR."""
import argparse
import json
import math
import os
import re
import sys

import numpy as np

TB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, TB)
sys.path.insert(0, os.path.dirname(TB))
import spice_run  # noqa: E402
import vco  # noqa: E402
import vco_post  # noqa: E402
from loop_post import MeasureError, environment_number  # noqa: E402
from spice_run import SpiceError  # noqa: E402

from model import figures as model_figures  # noqa: E402
from model import params as model_params  # noqa: E402

BLOCKS_DECK = "tb/model_blocks.sp"
LOAD_DECK = "tb/model_load.sp"
NOISE_DECK = "tb/noise.sp"
GM_SPAN = 0.1                  # V of vd over which Gm and its cubic term are fitted
PI_BAND = (3e4, 1e7)           # Hz, around the RB pole, for the pi network's pole and zero
OUTPUT_BAND = (1e3, 2e7)       # Hz, for the output conductance and CL
FOLLOWER_BAND = (2e6, 5e8)     # Hz, above the RB pole, for the follower's gain and pole
NOISE_POWER_TONE = 0.09        # V^2 of a -3 dBFS tone, as tb/noise.sp takes it
NOISE_BAND = (1e3, 1e6)
BOLTZMANN = 1.380649e-23
CLOCK_JITTER = 1e-12           # s rms of the clock source, assumed
# f0 and Kv of VCO P against VCO N, relative sigma over 30 mismatch samples at tt (make mismatch,
# doc/mismatch.md); each VCO draws its own offset at sigma / sqrt(2)
VCO_F0_SPREAD = 0.124
VCO_KV_SPREAD = 0.038
CLOCK_HZ = 100e6
FULL_SCALE = 0.6               # V, differential peak at vin = 1
RDAC_UNITS = 100


class ModelBenchError(SpiceError):
    pass


# netlist with the integrator outputs as pins

FRONTEND = re.compile(r"^(\.subckt\s+frontend\s.*?)\s*$", re.IGNORECASE | re.MULTILINE)


def probe_netlist(text):
    """The netlist with OP and ON added to the frontend's pins.

    Both the schematic and the extracted frontend name these nodes op and on (the layout labels
    them), so the Gm-C can be driven and held at its outputs.
    """
    found = FRONTEND.findall(text)
    if len(found) != 1:
        raise ModelBenchError("the netlist has no single .subckt frontend line")
    if re.search(r"\+\s", text[text.lower().index(found[0].lower()) + len(found[0]):][:3]):
        raise ModelBenchError("the frontend's pin list runs on to a continuation line")
    return FRONTEND.sub(lambda match: match.group(1) + " op on", text, count=1)


# tables written by wrdata

def read_columns(path, first):
    """Columns of a wrdata table by name; the first must be `first`."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelBenchError(f"{path}: {error}")
    if not names or names[0] != first:
        raise ModelBenchError(f"{path}: the first column is not {first}")
    if rows.shape[0] < 3 or rows.shape[1] != len(names):
        raise ModelBenchError(f"{path}: {rows.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise ModelBenchError(f"{path}: a value is not a number")
    return {name: rows[:, index] for index, name in enumerate(names)}


def complex_column(table, name):
    return table[f"real({name})"] + 1j * table[f"imag({name})"]


# fits

def gm_fit(vd, i_op, i_on, span=GM_SPAN):
    """(gm, gm3) of the differential output current i = gm vd + gm3 vd^3 over |vd| <= span."""
    vd = np.asarray(vd, dtype=float)
    inside = np.abs(vd) <= span + 1e-9
    if np.count_nonzero(inside) < 5:
        raise ModelBenchError("fewer than five sweep points for the Gm fit")
    current = (np.asarray(i_op, dtype=float) - np.asarray(i_on, dtype=float)) / 2
    basis = np.column_stack([np.ones(np.count_nonzero(inside)), vd[inside], vd[inside] ** 2,
                             vd[inside] ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    gm, gm3 = coefficients[1], coefficients[3]
    if not gm > 0:
        raise ModelBenchError(f"the output current falls with vd (gm {gm:.3g} S): a sign is swapped")
    return float(gm), float(gm3)


def in_band(frequency, band):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise ModelBenchError(f"fewer than four AC points from {band[0]:g} to {band[1]:g} Hz")
    return inside


def pi_fit(frequency, h_pi, band=PI_BAND):
    """(tau_zero, tau_pole) of VP/OP = (1 + s tau_zero) / (1 + s tau_pole)."""
    inside = in_band(frequency, band)
    s = 2j * np.pi * frequency[inside]
    h = h_pi[inside]
    # tau_pole h - tau_zero = (1 - h) / s, in real and imaginary parts
    rhs = (1 - h) / s
    basis = np.vstack([np.column_stack([h.real, -np.ones(len(h))]),
                       np.column_stack([h.imag, np.zeros(len(h))])])
    solution, *_ = np.linalg.lstsq(basis, np.concatenate([rhs.real, rhs.imag]), rcond=None)
    tau_pole, tau_zero = solution
    if not 0 < tau_zero < tau_pole:
        raise ModelBenchError(f"pi network fit gives zero {tau_zero:.3g} s and pole {tau_pole:.3g} s")
    return float(tau_zero), float(tau_pole)


def output_fit(frequency, y_out, tau_zero, tau_pole, band=OUTPUT_BAND):
    """(go, cl, 1/rb) of the admittance at OP with VP floating on the pi network.

    Y = go + s CL + (1/RB)(1 + s tau_zero)(1 - H), with H the pi network's VP/OP.
    """
    inside = in_band(frequency, band)
    s = 2j * np.pi * frequency[inside]
    h = (1 + s * tau_zero) / (1 + s * tau_pole)
    through_rb = (1 + s * tau_zero) * (1 - h)
    basis = np.vstack([np.column_stack([np.ones(len(s)), np.zeros(len(s)), through_rb.real]),
                       np.column_stack([np.zeros(len(s)), s.imag, through_rb.imag])])
    y = y_out[inside]
    solution, *_ = np.linalg.lstsq(basis, np.concatenate([y.real, y.imag]), rcond=None)
    go, cl, g_rb = solution
    if not (go > 0 and cl > 0 and g_rb > 0):
        raise ModelBenchError(f"output fit gives go {go:.3g} S, CL {cl:.3g} F, 1/RB {g_rb:.3g} S")
    return float(go), float(cl), float(g_rb)


def follower_fit(frequency, h_ff, tau_pole, band=FOLLOWER_BAND):
    """(k, tau_f) of the direct path VP/vd = k s tau_pole / (1 + s tau_pole) / (1 + s tau_f)."""
    inside = in_band(frequency, band)
    s = 2j * np.pi * frequency[inside]
    g = h_ff[inside] * (1 + s * tau_pole) / (s * tau_pole)
    inverse = 1 / g
    # 1/g = 1/k + s tau_f / k
    gain = 1 / np.mean(inverse.real)
    tau_f = float(np.sum(inverse.imag * s.imag) / np.sum(s.imag ** 2)) * gain
    if not (gain > 0 and tau_f > 0):
        raise ModelBenchError(f"follower fit gives gain {gain:.3g} and pole {tau_f:.3g} s")
    return float(gain), tau_f


def cdac_unit(time, current, vdd, step=5e-9):
    """Capacitance of one CDAC unit from the charge its bit moves into a held output."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time[0] > step - 1e-9 or time[-1] < step + 20e-9:
        raise ModelBenchError("the CDAC run does not span its bit step")
    after = time >= step - 1e-9
    charge = np.trapezoid(current[after], time[after])
    if not charge > 0:
        raise ModelBenchError(f"a rising bit moves {charge:.3g} C into the output: a sign is swapped")
    return float(charge / vdd)


def rdac_spread(unit_currents, input_current, span):
    """(Rin, Ru with its driver, relative sigma of a unit) from the mismatch run.

    Each unit and the input resistor carry span volts. A unit's current enters its ammeter at
    the positive pin and reads positive, and the input current leaves its source's positive
    pin and reads negative.
    """
    units = np.asarray(unit_currents, dtype=float)
    if len(units) < 10:
        raise ModelBenchError("fewer than ten unit currents")
    if not (np.all(units > 0) and -input_current > 0):
        raise ModelBenchError("a resistor current has the wrong sign: the run is not as drawn")
    return (float(span / -input_current), float(span / np.mean(units)),
            float(np.std(units, ddof=1) / np.mean(units)))


def phase_noise_estimate(power, f0, vdd, temperature_c, offset=1e6):
    """Ring phase noise in dBc/Hz at offset, an estimate from the ring's power.

    The ring-oscillator expression of Hajimiri, Limotyrakis and Lee (Jitter and phase noise in
    ring oscillators, section on the design trade-offs), L = (8/3) (kT/P) (VDD/Vchar) (f0/df)^2,
    with Vchar taken as VDD/4 (an overdrive near 0.3 V with gamma 2/3), because the ring's own
    devices are silent in a transient.
    """
    if not (power > 0 and f0 > 0):
        raise ModelBenchError("no ring power or frequency for the phase-noise estimate")
    kt = BOLTZMANN * (temperature_c + 273.15)
    return float(10 * math.log10(8 / 3 * kt / power * 4 * (f0 / offset) ** 2))


# runs

def run_blocks(workdir, root, header, netlist, code):
    """Paths of the tables of the two block decks, run on the netlist with OP and ON as pins."""
    with open(netlist) as handle:
        text = handle.read()
    probe = os.path.join(workdir, "netlist_probe.spice")
    with open(probe, "w") as handle:
        handle.write(probe_netlist(text))
    names = ("gm", "ff", "pi", "cdac", "load")
    for name in names:
        if os.path.exists(os.path.join(workdir, f"model_{name}.dat")):
            os.remove(os.path.join(workdir, f"model_{name}.dat"))
    spice_run.simulate(BLOCKS_DECK, "model_blocks", workdir, root, header, probe)
    spice_run.simulate(LOAD_DECK, "model_load", workdir, root, header, probe, {"code": code})
    return {name: os.path.join(workdir, f"model_{name}.dat") for name in names}


RDAC_DECK = """\
model parameters: resistor DAC unit spread from the kit's mismatch

.include {header}
.include {netlist}
* every unit is its own instance, so each draws its own mismatch
.param MC_MM_SWITCH=1

vdd vdd 0 {{vdd}}
vrefp vrefp 0 {{vrefp}}
vrefn vrefn 0 {{vrefn}}
ven en 0 {{vdd}}
venb enb 0 0
vlow low 0 0
vsum sumhold 0 {{vrefn}}

* input resistor of one whole side, every unit low
vin in 0 {{vrefp}}
vinsum insum sumhold 0
xside vdd 0 vrefp vrefn en enb in insum {lows} rdac

{units}

.control
set num_threads=1
op
{prints}
let iin = i(vin)
echo "i_in = $&iin"
.endc
.end
"""


def run_rdac(workdir, header, netlist, references, units=RDAC_UNITS):
    body = "\n".join(f"xu{k} 0 vrefp vrefn en enb low s{k} rdac_unit\nvs{k} s{k} sumhold 0"
                     for k in range(units))
    prints = "\n".join(f'let unit{k} = i(vs{k})\necho "i_unit{k} = $&unit{k}"' for k in range(units))
    text = RDAC_DECK.format(header=header, netlist=netlist, lows=" ".join(["low"] * 15),
                            units=body, prints=prints)
    log = spice_run.run_text(text, "model_rdac", workdir, ModelBenchError)
    figures = spice_run.read_figures(log, [f"i_unit{k}" for k in range(units)] + ["i_in"])
    vrefp, vrefn = references
    return rdac_spread([figures[f"i_unit{k}"] for k in range(units)], figures["i_in"], vrefp - vrefn)


def noise_density(workdir, root, header, netlist):
    """One-sided input-referred differential density, V^2/Hz, flat over 1 kHz to 1 MHz."""
    log = spice_run.simulate(NOISE_DECK, "noise", workdir, root, header, netlist)
    snr = spice_run.read_figures(log, ["snr_db"])["snr_db"]
    return NOISE_POWER_TONE * 10 ** (-snr / 10) / (NOISE_BAND[1] - NOISE_BAND[0]), snr


def vco_table(points, side):
    """One VCO's curve against its own input, levels met twice averaged, u rising.

    Levels where the ring stopped are left out. The loop never drives a ring that far, and the
    model's polynomial fit would bend its whole curve to meet the kink at 0 Hz.
    """
    sign, column = (1, 1) if side == "p" else (-1, 2)
    levels = {}
    for point in points:
        if point[column] <= 0:
            continue
        levels.setdefault(round(sign * point[0], 6), []).append(point[column])
    u = sorted(levels)
    return {"u_v": u, "f_hz": [float(np.mean(levels[value])) for value in u]}


def block_parameters(workdir, root, header, netlist, vdd, temperature, process, code, references,
                     vco_settings=None):
    """The model's parameters (model/params.py) at this corner, from the block runs."""
    tables = run_blocks(workdir, root, header, netlist, code)

    gm_table = read_columns(tables["gm"], "v-sweep")
    gm, gm3 = gm_fit(gm_table["v-sweep"], gm_table["iop"], gm_table["ion"])

    # output node and pi network without the VCO inputs
    pi_table = read_columns(tables["pi"], "frequency")
    tau_zero, tau_pole = pi_fit(pi_table["frequency"], complex_column(pi_table, "hpi"))
    go, cl, g_rb = output_fit(pi_table["frequency"], complex_column(pi_table, "yout"), tau_zero, tau_pole)
    rb = 1 / g_rb
    cc = tau_zero / rb

    # The direct path's gain is CF times the follower gain over the total at VP, so its product
    # with that total stands as an effective CF on a follower of unit gain.
    ff_table = read_columns(tables["ff"], "frequency")
    direct, tau_f = follower_fit(ff_table["frequency"], complex_column(ff_table, "hff"), tau_pole)
    cf = direct * tau_pole / rb

    # total at VP with the VCO inputs
    load_table = read_columns(tables["load"], "frequency")
    _, tau_pole_loaded = pi_fit(load_table["frequency"], complex_column(load_table, "hpi"))
    c_total = tau_pole_loaded / rb

    cdac_table = read_columns(tables["cdac"], "time")
    cu = cdac_unit(cdac_table["time"], cdac_table["icd"], vdd)
    c2 = c_total - cc - cf - 15 * cu
    if not c2 > 0:
        raise ModelBenchError(f"the capacitance at VP ({c_total:.3g} F) is less than its known parts")

    rin, ru, sigma_ru = run_rdac(workdir, header, netlist, references)
    density, _ = noise_density(workdir, root, header, netlist)

    # The block runs are at a corner without mismatch, where VCO N is VCO P with its input on
    # the other side of VCM, so the vco deck runs VCO P alone over both signs of the drive, at
    # about half the cost. The model draws the VCOs' mismatch from the measured spread.
    ring = vco.run(workdir, root, header, netlist, vdd, process, code, vco_settings, ring_n=False)
    points = [point for point in vco_post.sweep(vco_post.read_table(os.path.join(workdir, "vco.dat")), vdd)
              if point[0] < vco_post.SATURATION_DRIVE]
    power = ring["ivco_ua"] * 1e-6 * vdd
    f0 = ring["f0_mhz"] * 1e6

    vrefp, vrefn = references
    return {
        "corner": f"{process} {vdd:g} V {temperature:g} C code {code}",
        "clock_hz": CLOCK_HZ, "full_scale_v": FULL_SCALE, "vrefp_v": vrefp, "vrefn_v": vrefn,
        "vdd_v": vdd, "rin_ohm": rin, "ru_ohm": ru, "ru_sigma": sigma_ru,
        "gm_s": gm, "gm3_a_per_v3": gm3, "ro_ohm": 1 / go, "cl_f": cl, "cc_f": cc, "rb_ohm": rb,
        "cf_f": cf, "c2_f": c2, "cu_f": cu, "follower_gain": 1.0, "follower_tau_s": tau_f,
        "vco_tau_s": ring["delay_ns"] * 1e-9,
        "vco_odd_fraction": ring["odd_edge_fraction"],
        "vco_f0_sigma": VCO_F0_SPREAD / math.sqrt(2), "vco_kv_sigma": VCO_KV_SPREAD / math.sqrt(2),
        "vco_p": vco_table(points, "p"), "vco_n": vco_table(points, "n"),
        "phase_noise_dbc_hz": phase_noise_estimate(power, f0, vdd, temperature),
        "jitter_s": CLOCK_JITTER, "noise_v2_hz": density,
    }


def references():
    return environment_number("SIGNOFF_VREFP"), environment_number("SIGNOFF_VREFN")


def corner_environment():
    """(folder, header, netlist, vdd, temperature, process) of the run."""
    workdir, header, netlist, vdd = spice_run.environment()
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise ModelBenchError("environment not set: 'SIGNOFF_PROCESS'")
    return workdir, header, netlist, vdd, environment_number("SIGNOFF_TEMP"), process


def model_of(parameters, workdir):
    """The checked model parameters, kept in the run folder beside the runs that made them."""
    with open(os.path.join(workdir, "model_params.json"), "w") as handle:
        json.dump(parameters, handle, indent=1)
    try:
        return model_params.from_dict(parameters)
    except model_params.ParameterError as error:
        raise ModelBenchError(f"model parameters: {error}")


def parameter_figures(parameters):
    """The block figures behind the model, in the units a designer reads."""
    p, n = parameters["vco_p"], parameters["vco_n"]
    return {
        "gm_us": parameters["gm_s"] * 1e6,
        "gm3_ua_per_v3": parameters["gm3_a_per_v3"] * 1e6,
        "a0": 2 * parameters["gm_s"] * parameters["ro_ohm"],
        "cl_pf": parameters["cl_f"] * 1e12,
        "cc_pf": parameters["cc_f"] * 1e12,
        "c2_pf": parameters["c2_f"] * 1e12,
        "rb_kohm": parameters["rb_ohm"] * 1e-3,
        "cf_effective_pf": parameters["cf_f"] * 1e12,
        "cu_ff": parameters["cu_f"] * 1e15,
        "follower_pole_mhz": 1e-6 / (2 * math.pi * parameters["follower_tau_s"]),
        "vco_delay_ns": parameters["vco_tau_s"] * 1e9,
        "vco_odd_fraction": parameters["vco_odd_fraction"],
        "f0_p_mhz": float(np.interp(0.0, p["u_v"], p["f_hz"])) * 1e-6,
        "f0_n_mhz": float(np.interp(0.0, n["u_v"], n["f_hz"])) * 1e-6,
        "ru_sigma_pct": parameters["ru_sigma"] * 100,
        "ru_over_rin": parameters["ru_ohm"] / parameters["rin_ohm"],
        "noise_nv_rthz": math.sqrt(parameters["noise_v2_hz"]) * 1e9,
        "phase_noise_estimate_dbc_hz": parameters["phase_noise_dbc_hz"],
    }


def print_figures(values):
    for name, value in values.items():
        if isinstance(value, str):
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tb/model_bench.py")
    parser.add_argument("--code", type=int, choices=range(32), metavar="CODE",
                        help="run the blocks at this trim code, not the 27 C code of the process")
    parser.add_argument("--params-only", action="store_true",
                        help="write model_params.json and print the block figures, no model run")
    options = parser.parse_args(argv)
    try:
        workdir, header, netlist, vdd, temperature, process = corner_environment()
        vrefs = references()
    except (SpiceError, MeasureError) as missing:
        print(f"model: {missing}", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        if options.code is None:
            # The table holds the code production sets at 27 C and 1.8 V, and the trim bench's
            # code_from_table row fails CI when the production count at a corner disagrees.
            code = vco.table_code(process, os.environ.get("SIGNOFF_TRIM_CODE"))
        else:
            code = options.code
        print_figures({"trim_code": code})
        parameters = block_parameters(workdir, root, header, netlist, vdd, temperature, process,
                                      code, vrefs)
        values = model_of(parameters, workdir)
    except (SpiceError, MeasureError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    print_figures(parameter_figures(parameters))
    if not options.params_only:
        print_figures(model_figures.all_figures(values))
    return 0


if __name__ == "__main__":
    status = main()
    spice_run.print_cpu()
    sys.exit(status)
