#!/usr/bin/env python3
"""Results tables and plots of doc/datasheet.md from a signoff run and the transistor spectrum."""
import argparse
import csv
import fnmatch
import glob
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import numpy as np  # noqa: E402

import loop_post  # noqa: E402

CONFIG = "signoff/norsigma.toml"
PENDING = "signoff/pending"
DOC = "doc/datasheet.md"
PLOTS = "doc/plots"
TRIM_TABLE = "doc/plots/trim_curve.csv"
DEFAULT_OUT = "build/signoff/norsigma"
DEFAULT_SPECTRUM = "build/spectrum"
BEGIN = "<!-- generated results: begin -->"
END = "<!-- generated results: end -->"
ABSENT = "not in this run"
RUN_COMMAND = "signoff run signoff/norsigma.toml"

CLOCK_HZ = 100e6
CODE_FULL_SCALE = loop_post.CODE_FULL_SCALE
SPECTRUM_CLOCKS = 1024
SPECTRUM_BIN = 3
SWEEP_POINTS = 8192
SWEEP_DBFS = np.arange(-60, 1, 3.0)
WAKE_VIN = "0.5"
SETTLE_CLOCKS = 64
DPI = 100


class DatasheetError(Exception):
    pass


# readers

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_log(path):
    """Every 'name = value' line of a bench log, as {name: [words]} in the order printed.

    A line whose value is not one word (an ngspice measure with its trig and targ times, or a
    truncated line) is kept as it stands, and number() refuses it.
    """
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as missing:
        raise DatasheetError(f"cannot read {path}: {missing}")
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            figures.setdefault(found.group(1), []).append(found.group(2))
    return figures


def number(figures, name):
    """The figure as a float, None when it was not printed. A garbled or twice-printed figure
    with two values raises."""
    if name not in figures:
        return None
    words = set(figures[name])
    if len(words) != 1:
        raise DatasheetError(f"{name} is printed with {len(words)} values: {', '.join(sorted(words))}")
    word = words.pop()
    if not NUMBER.match(word):
        raise DatasheetError(f"{name} = {word!r} is not a number")
    return float(word)


def read_values(path):
    """Rows of spec/values.csv as dictionaries, each with a float value."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as missing:
        raise DatasheetError(f"cannot read {path}: {missing}")
    header = ["row", "where", "value", "unit", "netlist"]
    if not rows or rows[0] != header:
        raise DatasheetError(f"{path}: the first line is not {','.join(header)}")
    values = []
    for number_, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number_}: {len(fields)} fields, {len(header)} expected")
        entry = dict(zip(header, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number_}: value {entry['value']!r} is not a number")
        if not math.isfinite(entry["value"]) or not entry["row"] or not entry["where"]:
            raise DatasheetError(f"{path}:{number_}: garbled line {','.join(fields)!r}")
        values.append(entry)
    return values


def split_where(where, corners):
    """(corner, {key: value}) of a where of values.csv ('tt vin=0 sample 1')."""
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"where {where!r} does not start with a corner")
    at, rest = {}, words[1:]
    while rest:
        word = rest.pop(0)
        if "=" in word:
            key, value = word.split("=", 1)
            at[key] = value
        elif word == "sample" and rest:
            at["sample"] = rest.pop(0)
        else:
            raise DatasheetError(f"where {where!r}: unreadable {word!r}")
    return words[0], at


def split_folder(name, corners):
    """(corner, {key: value}) of a run folder name ('ss_cold_vin_-0.5', 'tt_temp_27_vdd_1.8')."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            words = name[len(corner) + 1:].split("_") if name != corner else []
            if len(words) % 2:
                raise DatasheetError(f"run folder {name!r}: unpaired {words[-1]!r}")
            return corner, dict(zip(words[::2], words[1::2]))
    raise DatasheetError(f"run folder {name!r} does not start with a corner")


def run_logs(out, bench, corners):
    """{(corner, at): figures} of every run folder of a bench, from post.log or command.log.
    None when the bench did not run."""
    root = os.path.join(out, "spec", bench)
    if not os.path.isdir(root):
        return None
    runs = {}
    for name in sorted(os.listdir(root)):
        folder = os.path.join(root, name)
        if not os.path.isdir(folder):
            continue
        corner, at = split_folder(name, corners)
        logs = [os.path.join(folder, log) for log in ("post.log", "command.log", "run.log")
                if os.path.exists(os.path.join(folder, log))]
        if not logs:
            raise DatasheetError(f"no log in {folder}")
        figures = {}
        for log in logs:
            for key, words in read_log(log).items():
                figures.setdefault(key, []).extend(words)
        runs[(corner, tuple(sorted(at.items())))] = figures
    return runs


def read_pending(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as missing:
        raise DatasheetError(f"cannot read {path}: {missing}")
    keys = {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        keys[key] = reason.strip()
    return keys


def pending_reason(pending, name, row):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{name}:spec:{row}", key):
            return reason
    return None


def read_config(path):
    """(name, corners, {row: spec}) of a configuration and the files it includes."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        with open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(path))),
                               config["include"]), "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path} and its limits: {error}")
    corners = [corner["name"] for corner in limits.get("corner", []) + config.get("corner", [])]
    specs = {spec["name"]: spec for spec in limits.get("spec", []) + config.get("spec", [])}
    return config.get("name", "norsigma"), corners, specs


# code per clock

def code_per_clock(table, vdd):
    """(clock edge times, D at each rising clock edge) of a loop table."""
    time = loop_post.column(table, "time")
    edges = loop_post.crossings(time, loop_post.column(table, "v(clk)"), vdd / 2, rising=True)
    if len(edges) == 0:
        raise DatasheetError("the clock never rises in the loop table")
    plus = loop_post.side_counts(table, "dp", edges, vdd / 2)
    minus = loop_post.side_counts(table, "dn", edges, vdd / 2)
    return edges, (plus - minus).astype(int)


def ready_time(table, vdd):
    time = loop_post.column(table, "time")
    rises = loop_post.crossings(time, loop_post.column(table, "v(ready)"), vdd / 2, rising=True)
    if len(rises) == 0:
        raise DatasheetError("READY never rises in the loop table")
    return rises[0]


def load_table(path):
    try:
        return loop_post.read_table(path)
    except loop_post.MeasureError as error:
        raise DatasheetError(str(error))


def spectrum_table(folder):
    found = sorted(glob.glob(os.path.join(folder, "spec", "loop", "tt_*", "loop.dat")))
    if not found:
        raise DatasheetError(f"no transistor spectrum table spec/loop/tt_*/loop.dat in {folder} (make spectrum)")
    if len(found) > 1:
        raise DatasheetError(f"{len(found)} tables spec/loop/tt_*/loop.dat in {folder}, one expected")
    return found[0]


def transistor_codes(path, vdd=1.8, clocks=SPECTRUM_CLOCKS):
    table = load_table(path)
    edges, codes = code_per_clock(table, vdd)
    after = codes[edges > ready_time(table, vdd)]
    if len(after) < clocks:
        raise DatasheetError(f"{path}: {len(after)} clocks after READY, {clocks} needed")
    return after[:clocks]


# figures for the tables

def cell_text(values):
    return ", ".join(f"{value:.4g}" for value in values)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts) or "none"
    return text + (" (stretch)" if spec.get("stretch") else "")


def meets(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def varying(ats):
    """Label of what changes between the values of one cell ('vin = -0.5, 0, 0.5')."""
    keys = sorted({key for at in ats for key in at})
    parts = []
    for key in keys:
        seen = []
        for at in ats:
            if at.get(key) not in seen:
                seen.append(at.get(key))
        if len(seen) > 1 or key not in ("temp", "vdd"):
            parts.append(f"{key} {', '.join(str(value) for value in seen)}" if key == "sample"
                         else f"{key} = {', '.join(str(value) for value in seen)}")
    return "; ".join(parts)


def netlist_text(bench, netlist):
    """The netlist word of values.csv, with the model named where the figure is the model's."""
    if bench == "model":
        return f"model, blocks {netlist}" if netlist else "model"
    if bench == "agree":
        return f"model and {netlist}" if netlist else "model and transistors"
    return netlist


class Results:
    def __init__(self, out, config=CONFIG, pending=PENDING):
        self.out = out
        self.name, self.corners, self.specs = read_config(os.path.join(ROOT, config))
        self.values = read_values(os.path.join(out, "spec", "values.csv"))
        self.pending = read_pending(os.path.join(ROOT, pending))
        self.benches = {}

    def bench_runs(self, bench):
        if bench not in self.benches:
            self.benches[bench] = run_logs(self.out, bench, self.corners)
        return self.benches[bench]

    def netlists_of(self, bench):
        rows = {row for row, spec in self.specs.items() if spec["figure"].split(".")[0] == bench}
        return sorted({entry["netlist"] for entry in self.values if entry["row"] in rows})

    def spec_lines(self, row, label):
        """Table lines of one spec row, one a netlist that values.csv gives."""
        spec = self.specs.get(row)
        if spec is None:
            raise DatasheetError(f"no row {row} in {CONFIG}")
        bench = spec["figure"].split(".")[0]
        corners = spec.get("corners", self.corners)
        if spec.get("samples"):
            # mismatch samples run at the typical corner only
            corners = self.corners[:1]
        entries = [entry for entry in self.values if entry["row"] == row]
        reason = pending_reason(self.pending, self.name, row)
        unit = spec.get("unit", "")
        if not entries:
            cells = [ABSENT if corner in corners else "n/a" for corner in self.corners]
            status = "listed in signoff/pending" if reason else ABSENT
            return [[label, limit_text(spec), unit, *cells, netlist_text(bench, ""), bench, status]]
        lines = []
        for netlist in sorted({entry["netlist"] for entry in entries}):
            cells, ats, missed = [], [], False
            for corner in self.corners:
                found = [(split_where(e["where"], self.corners)[1], e["value"]) for e in entries
                         if e["netlist"] == netlist and split_where(e["where"], self.corners)[0] == corner]
                if not found:
                    cells.append(ABSENT if corner in corners else "n/a")
                    continue
                ats += [at for at, _ in found]
                cells.append(cell_text([value for _, value in found]))
                missed |= not all(meets(spec, value) for _, value in found)
            status = "missed" if missed else "met"
            if spec.get("stretch"):
                status += " (stretch)"
            if reason:
                status += ", listed in signoff/pending"
            where = varying(ats)
            lines.append([f"{label} ({where})" if where else label, limit_text(spec), unit, *cells,
                          netlist_text(bench, netlist), bench, status])
        return lines

    def log_lines(self, figure, label, unit, at=None):
        """Table line of a figure that only a bench log holds, at the runs whose parameters
        are exactly at (by default the runs without parameters)."""
        bench, name = figure.split(".")
        runs = self.bench_runs(bench)
        netlist = netlist_text(bench, ", ".join(self.netlists_of(bench)))
        if runs is None:
            return [[label, "none", unit, *([ABSENT] * len(self.corners)), netlist, bench, ABSENT]]
        wanted = [tuple(sorted(a.items())) for a in (at or [{}])]
        cells, ats = [], []
        for corner in self.corners:
            values = []
            for key in wanted:
                figures = runs.get((corner, key))
                value = number(figures, name) if figures is not None else None
                if value is not None:
                    values.append(value)
                    ats.append(dict(key))
            cells.append(cell_text(values) if values else ABSENT)
        where = varying(ats) if len(wanted) > 1 else ""
        status = "" if any(cell != ABSENT for cell in cells) else ABSENT
        return [[f"{label} ({where})" if where else label, "none", unit, *cells, netlist, bench, status]]


VINS = [{"vin": v} for v in ("-0.5", "0", "0.5")]

# group title, then ("spec", row, label) or ("log", bench.figure, label, unit, at)
GROUPS = [
    ("Main function", [
        ("spec", "mean_code", "Mean-code error"),
        ("log", "loop.code_mean", "Mean code, 64 clocks after READY", "", VINS),
        ("log", "loop.code_rms", "Code rms about its mean", "", VINS),
        ("spec", "mean_code_mismatch", "Mean-code error with mismatch"),
        ("spec", "overload_recovery", "Mean-code error after a 1.5 FS overload"),
        ("spec", "loop_count_min", "Smallest VCO count in a clock"),
        ("spec", "loop_count_max", "Largest VCO count in a clock"),
    ]),
    ("Wake-up and current", [
        ("spec", "wake_time", "PD falling to READY"),
        ("spec", "ready_settled", "Settling window against final mean"),
        ("spec", "bias_startup", "Bias start-up"),
        ("spec", "active_current", "VDD current while converting"),
        ("spec", "powerdown_current", "VDD current in power-down"),
        ("spec", "powerdown_current_hot", "VDD current in power-down, hot"),
    ]),
    ("VCO and trim", [
        ("spec", "vco_trim", "VCO frequency error after trim"),
        ("log", "trim.code", "Trim code at 27 C", "", [{"temp": "27", "vdd": "1.8"}]),
        ("log", "loop.f0_loop_mhz", "Common VCO frequency in the loop, code 16", "MHz", [{"vin": "0"}]),
        ("log", "vco.kv_mhz_per_v", "VCO gain Kv", "MHz/V", None),
        ("log", "vco.delay_ns", "VCO V-to-F delay", "ns", None),
        ("spec", "vco_linearity", "VCO third harmonic at -3 dBFS swing"),
        ("spec", "vco_reach", "VCO count difference before 15 edges"),
        ("spec", "vco_saturation", "VCO saturated frequency"),
        ("spec", "quantizer_count", "Quantizer clocks with a wrong count"),
    ]),
    ("Stability and noise", [
        ("spec", "cmfb_stability", "CMFB phase margin"),
        ("log", "cmfb.overshoot_pct", "CMFB step overshoot", "%", None),
        ("log", "cmfb.a0_db", "Gm-C DC gain", "dB", None),
        ("log", "cmfb.tail_margin_mv", "Tail margin at 0.83 V input CM", "mV", None),
        ("spec", "thermal_snr", "Thermal-noise SNR, 1 kHz to 1 MHz"),
        ("log", "noise.snr_10hz_db", "Thermal-noise SNR, 10 Hz to 1 MHz", "dB", None),
    ]),
    ("Model", [
        ("spec", "sndr_model", "SNDR in 1 MHz, -3 dBFS, lower of two tones"),
        ("spec", "sndr_model_stretch", "SNDR in 1 MHz, stretch"),
        ("log", "model.sndr_333k_db", "SNDR, tone just below 333 kHz", "dB", None),
        ("log", "model.sndr_50k_db", "SNDR, tone near 50 kHz", "dB", None),
        ("spec", "sqnr_mismatch", "Worst SQNR over 100 RDAC mismatch seeds"),
        ("log", "model.count_min", "Smallest VCO count in a clock", "", None),
        ("log", "model.count_max", "Largest VCO count in a clock", "", None),
        ("log", "model.gm_us", "Gm-C transconductance", "uS", None),
        ("log", "model.a0", "Gm-C DC gain", "", None),
        ("log", "model.cl_pf", "Gm-C load CL", "pF", None),
        ("log", "model.vco_delay_ns", "VCO V-to-F delay", "ns", None),
        ("spec", "model_agreement", "Mean code at +0.5 FS, model against loop"),
        ("log", "agree.loop_code_mean", "Loop mean code at +0.5 FS", "", None),
        ("log", "agree.model_code_mean", "Model mean code at +0.5 FS", "", None),
        ("log", "agree.loop_code_std", "Loop code deviation", "", None),
        ("log", "agree.model_code_std", "Model code deviation", "", None),
    ]),
    ("Logic and flow", [
        ("spec", "logic_bench", "Sequencer bench failures"),
        ("spec", "logic_reset", "Sequencer outputs unknown after reset"),
        ("spec", "flow_setup", "Worst setup slack, slow corner"),
        ("spec", "flow_hold", "Worst hold slack, fast corner"),
        ("spec", "flow_violations", "Routing and DRC violations"),
    ]),
]


def markdown_table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return out


def group_tables(results):
    header = ["Figure", "Limit", "Unit", *results.corners, "Netlist", "Bench", "Status"]
    out = []
    for title, entries in GROUPS:
        lines = []
        for entry in entries:
            if entry[0] == "spec":
                lines += results.spec_lines(entry[1], entry[2])
            else:
                lines += results.log_lines(*entry[1:])
        out += [f"### {title}", ""] + markdown_table(header, lines) + [""]
    return out


def verdict(out):
    path = os.path.join(out, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
        return report["verdict"]
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"cannot read the verdict in {path}: {error}")


# plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (pip install -r requirements.txt)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3,
                         "savefig.dpi": DPI, "figure.dpi": DPI})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    import matplotlib.pyplot as plt
    plt.close(figure)
    return path


def dbfs(power):
    # a full-scale sine of the code is 10 codes peak, A^2 / 2 = 50
    return 10 * np.log10(np.maximum(power, 1e-30) / (CODE_FULL_SCALE ** 2 / 2))


def short_path(path):
    return os.path.join(*os.path.normpath(path).split(os.sep)[-3:])


def load_params(path):
    from model import params
    try:
        return params.load(path)
    except (OSError, params.ParameterError) as error:
        raise DatasheetError(f"model parameters {path}: {error}")


def model_spectrum(params, points):
    from model import figures, loop, spectrum
    tone_bin = figures.high_bin(params, points)
    record = loop.simulate(params, [figures.tone_lane(params, tone_bin, points)], figures.SETTLE + points)
    codes = record.code[0, figures.SETTLE:]
    sndr = float(spectrum.sndr(codes, tone_bin, params.clock_hz, figures.BAND_HZ)[2])
    return tone_bin, codes, sndr


def plot_spectrum(plt, path, params, params_path, transistor_path):
    from model import figures, spectrum
    figure, axes = plt.subplots(1, 2, figsize=(8.4, 3.4), sharey=True)
    model_axes, loop_axes = axes

    if params is not None:
        tone_bin, codes, sndr = model_spectrum(params, figures.POINTS)
        power = spectrum.power_spectrum(codes)
        frequency = np.arange(len(power)) * params.clock_hz / figures.POINTS
        model_axes.semilogx(frequency[1:], dbfs(power[1:]), lw=0.4, color="C0")
        model_axes.set_title(f"Model, tt, {figures.POINTS} points, tone "
                             f"{tone_bin * params.clock_hz / figures.POINTS / 1e3:.1f} kHz\n"
                             f"SNDR {sndr:.1f} dB in 1 MHz ({short_path(params_path)})", fontsize=8)
    else:
        model_axes.text(0.5, 0.5, f"model parameters {ABSENT}", ha="center", transform=model_axes.transAxes)
        model_axes.set_title("Model, tt", fontsize=8)

    if transistor_path is not None:
        codes = transistor_codes(transistor_path)
        power = spectrum.power_spectrum(codes)
        frequency = np.arange(len(power)) * CLOCK_HZ / SPECTRUM_CLOCKS
        loop_axes.semilogx(frequency[1:], dbfs(power[1:]), lw=0.8, color="C1", marker=".", ms=2)
        loop_axes.set_title(f"Transistor loop, tt, {SPECTRUM_CLOCKS} clocks after READY, Hann\n"
                            f"tone {SPECTRUM_BIN * CLOCK_HZ / SPECTRUM_CLOCKS / 1e3:.2f} kHz "
                            f"(SNDR in doc/spectrum.md)", fontsize=8)
    else:
        loop_axes.text(0.5, 0.5, f"transistor spectrum {ABSENT}", ha="center", transform=loop_axes.transAxes)
        loop_axes.set_title("Transistor loop, tt", fontsize=8)

    for each in axes:
        each.set_xscale("log")
        each.axvspan(1e4, 1e6, color="C2", alpha=0.12, label="in band, to 1 MHz")
        each.set_xlim(1e4, CLOCK_HZ / 2)
        each.set_ylim(-150, 5)
        each.set_xlabel("Frequency (Hz)")
        each.legend(loc="lower right", fontsize=7)
    model_axes.set_ylabel("Power per bin (dBFS)")
    return save(figure, path)


def sndr_sweep(params, levels=SWEEP_DBFS, points=SWEEP_POINTS):
    from model import figures, loop, spectrum
    tone_bin = figures.high_bin(params, points)
    lanes = [figures.tone_lane(params, tone_bin, points, dbfs=level) for level in levels]
    record = loop.simulate(params, lanes, figures.SETTLE + points)
    codes = record.code[:, figures.SETTLE:]
    return tone_bin, spectrum.sndr(codes, tone_bin, params.clock_hz, figures.BAND_HZ)[2]


def plot_sweep(plt, path, params, params_path):
    figure, axes = plt.subplots(figsize=(5.6, 3.6))
    if params is not None:
        tone_bin, sndr = sndr_sweep(params)
        axes.plot(SWEEP_DBFS, sndr, marker="o", ms=3)
        peak = int(np.argmax(sndr))
        axes.annotate(f"peak {sndr[peak]:.1f} dB at {SWEEP_DBFS[peak]:g} dBFS", (SWEEP_DBFS[peak], sndr[peak]),
                      textcoords="offset points", xytext=(-130, -4), fontsize=8)
        axes.set_title(f"Model at tt ({short_path(params_path)}), {SWEEP_POINTS}-point spectra,\n"
                       f"tone {tone_bin * params.clock_hz / SWEEP_POINTS / 1e3:.1f} kHz, 1 MHz band",
                       fontsize=8)
    else:
        axes.text(0.5, 0.5, f"model parameters {ABSENT}", ha="center", transform=axes.transAxes)
    axes.axhline(62, color="C3", lw=0.8, ls="--", label="62 dB, the limit at -3 dBFS")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(-62, 2)
    axes.legend(loc="upper left", fontsize=7)
    return save(figure, path)


def transfer_points(results):
    """{corner: [(vin, mean code)]} from the loop runs at vin = -0.5, 0, 0.5."""
    runs = results.bench_runs("loop")
    if runs is None:
        raise DatasheetError(f"no loop runs in {results.out}")
    points = {}
    for corner in results.corners:
        for at in VINS:
            figures = runs.get((corner, tuple(sorted(at.items()))))
            value = number(figures, "code_mean") if figures is not None else None
            if value is not None:
                points.setdefault(corner, []).append((float(at["vin"]), value))
    if not points:
        raise DatasheetError(f"no code_mean in the loop runs of {results.out}")
    return points


def plot_transfer(plt, path, results):
    points = transfer_points(results)
    figure, (codes_axes, error_axes) = plt.subplots(1, 2, figsize=(8.0, 3.2))
    line = np.array([-0.6, 0.6])
    codes_axes.plot(line, CODE_FULL_SCALE * line, color="0.5", lw=0.8, label="ideal, 10 vin")
    for number_, (corner, pairs) in enumerate(points.items()):
        vin, code = np.array(pairs).T
        offset = (number_ - 1) * 0.015
        codes_axes.plot(vin, code, marker="o", ls="", ms=4, label=corner)
        error_axes.plot(vin + offset, (code / CODE_FULL_SCALE - vin) * 100, marker="o", ls="", ms=4,
                        label=corner)
    codes_axes.set_xlabel("Input vin (FS)")
    codes_axes.set_ylabel("Mean code, 64 clocks after READY")
    codes_axes.legend(fontsize=7)
    for limit in (-3, 3):
        error_axes.axhline(limit, color="C3", lw=0.8, ls="--")
    error_axes.set_ylim(-4, 4)
    error_axes.set_xlabel("Input vin (FS)")
    error_axes.set_ylabel("Mean code - 10 vin (% FS)")
    error_axes.set_title("limit 3 % FS, dashed", fontsize=8)
    error_axes.legend(fontsize=7)
    figure.suptitle(f"Loop bench, code 16, from {results.out}", fontsize=8)
    return save(figure, path)


def wake_table(results):
    path = os.path.join(results.out, "spec", "loop", f"tt_vin_{WAKE_VIN}", "loop.dat")
    if not os.path.exists(path):
        raise DatasheetError(f"no loop table {path}")
    return path


def plot_wake(plt, path, table_path, vdd=1.8):
    table = load_table(table_path)
    time = loop_post.column(table, "time") * 1e6
    edges, codes = code_per_clock(table, vdd)
    ready = ready_time(table, vdd) * 1e6
    pd_falls = loop_post.crossings(time, loop_post.column(table, "v(pd)"), vdd / 2, rising=False)  # us
    if len(pd_falls) == 0:
        raise DatasheetError(f"{table_path}: PD never falls")
    # the sequencer releases CLAMP exactly N_SETTLE clocks before READY
    clamp = ready - SETTLE_CLOCKS / CLOCK_HZ * 1e6
    figure, (logic_axes, code_axes) = plt.subplots(2, 1, figsize=(7.2, 3.8), sharex=True,
                                                   gridspec_kw={"height_ratios": [1, 2]})
    logic_axes.plot(time, loop_post.column(table, "v(pd)") / vdd + 1.2, lw=0.9, label="PD")
    logic_axes.plot(time, loop_post.column(table, "v(ready)") / vdd, lw=0.9, label="READY")
    logic_axes.set_yticks([])
    logic_axes.legend(loc="center right", fontsize=7)
    code_axes.step(edges * 1e6, codes, where="post", lw=0.7)
    code_axes.axhline(CODE_FULL_SCALE * float(WAKE_VIN), color="C3", lw=0.8, ls="--", label="ideal mean, 5")
    after = edges[edges * 1e6 > ready][:loop_post.AFTER_READY] * 1e6
    if len(after):
        code_axes.axvspan(after[0], after[-1], color="C2", alpha=0.15, label="64 clocks averaged")
    for each in (logic_axes, code_axes):
        each.axvline(ready, color="0.4", lw=0.6)
        each.axvline(clamp, color="0.4", lw=0.6, ls=":")
    logic_axes.text(clamp, 0.5, " CLAMP falls", fontsize=7, va="center")
    code_axes.set_xlabel("Time (us)")
    code_axes.set_ylabel("Code D per clock")
    code_axes.legend(loc="lower right", fontsize=7)
    logic_axes.set_title(f"Wake-up at tt, vin = +{WAKE_VIN} FS, code 16: READY "
                         f"{ready - pd_falls[0]:.3f} us after PD falls", fontsize=8)
    return save(figure, path)


def plot_trim(plt, path, table_path):
    import trim_curve
    try:
        curves = trim_curve.read_table(table_path)
    except trim_curve.CurveError as error:
        raise DatasheetError(str(error))
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    for corner, (codes, values) in curves.items():
        axes.plot(codes, values, marker="o", ms=3, label=corner)
    axes.axhline(25, color="0.4", lw=0.8, ls="--", label="25 MHz")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VCO frequency (MHz)")
    axes.set_xticks(trim_curve.CODES)
    axes.set_title("Clamped trim deck, 1.8 V, 27 C (doc/trim_curve.md)", fontsize=8)
    axes.legend(fontsize=7)
    return save(figure, path)


# document

def plot_section(made, missing):
    lines = ["### Plots", ""]
    captions = {
        "spectrum": "Output spectra at tt. Left, the model with a -3 dBFS tone just below 333 kHz; "
                    "right, the whole transistor loop with a -3 dBFS tone at bin 3 of 1,024 clocks.",
        "sndr_sweep": "SNDR of the model at tt against the input level.",
        "transfer": "Mean code against DC input at the three corners, from the loop bench.",
        "wake": "Wake-up at tt: PD, READY and the code of every clock.",
        "trim_curve": "VCO frequency against trim code for each process at 1.8 V and 27 C.",
    }
    for name, caption in captions.items():
        if name in made:
            lines += [f"{caption}", "", f"![{name}](plots/{name}.png)", ""]
        else:
            lines += [f"{caption} The plot is {ABSENT}: {missing[name]}.", ""]
    lines += ["The frontend layout (Gm-C, followers and pi network) is drawn by layout/frontend.tcl.", "",
              "![frontend layout](frontend_layout.png)", ""]
    return lines


def generated_part(results, made, missing, spectrum_source, params_path):
    lines = [
        BEGIN,
        f"<!-- generated by `make datasheet` (scripts/datasheet.py) from {results.out}; do not edit -->",
        "",
        "## Results",
        "",
        f"This section is generated by `make datasheet` from the sign-off run in {results.out} "
        f"(verdict SIGNOFF {verdict(results.out)}), made by `{RUN_COMMAND}`. A bench at one corner is run "
        "again with `signoff sim signoff/norsigma.toml BENCH --corner CORNER --samples 0 -j 1`.",
        f"The model plots use {params_path or 'no parameter file'}, and the transistor spectrum "
        f"{spectrum_source or 'is ' + ABSENT}.",
        "",
        "Each value comes from spec/values.csv, or for a figure without a limit from the log of its "
        "bench run. The netlist column is that of values.csv: schematic means that at least one cell "
        "of the bench ran from its SPICE netlist, and configured means that every cell ran as "
        "configured, the drawn frontend as its extracted netlist. A cell with several values lists "
        f"them in the order named in its figure. A figure that the run does not hold reads \"{ABSENT}\".",
        "",
    ]
    lines += group_tables(results)
    lines += plot_section(made, missing)
    lines.append(END)
    return lines


def replace_generated(text, generated):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"{DOC} must hold the two marker lines once each, in order")
    head = text[:text.index(BEGIN)]
    tail = text[text.index(END) + len(END):]
    return head + "\n".join(generated) + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/datasheet.py")
    parser.add_argument("out", nargs="?", default=DEFAULT_OUT, help="signoff output folder")
    parser.add_argument("spectrum", nargs="?", default=None,
                        help=f"signoff sim folder of the transistor spectrum (default {DEFAULT_SPECTRUM} "
                             "when it holds a table; named, it must hold one)")
    parser.add_argument("--params", help="model parameters at tt (default OUT/spec/model/tt/model_params.json)")
    parser.add_argument("--doc", default=os.path.join(ROOT, DOC))
    parser.add_argument("--plots", default=os.path.join(ROOT, PLOTS))
    parser.add_argument("--trim-table", default=os.path.join(ROOT, TRIM_TABLE))
    parser.add_argument("--tables-only", action="store_true", help="print the tables and write nothing")
    options = parser.parse_args(argv)

    try:
        results = Results(options.out)
        if options.tables_only:
            print("\n".join(group_tables(results)))
            return 0

        spectrum_path = None
        if options.spectrum is not None:
            spectrum_path = spectrum_table(options.spectrum)
        elif glob.glob(os.path.join(DEFAULT_SPECTRUM, "spec", "loop", "tt_*", "loop.dat")):
            spectrum_path = spectrum_table(DEFAULT_SPECTRUM)

        params_path = options.params or os.path.join(options.out, "spec", "model", "tt", "model_params.json")
        params = load_params(params_path) if options.params or os.path.exists(params_path) else None
        if params is None:
            params_path = None

        plt = pyplot()
        os.makedirs(options.plots, exist_ok=True)
        made, missing = set(), {}
        jobs = {
            "spectrum": lambda path: plot_spectrum(plt, path, params, params_path, spectrum_path),
            "sndr_sweep": lambda path: plot_sweep(plt, path, params, params_path),
            "transfer": lambda path: plot_transfer(plt, path, results),
            "wake": lambda path: plot_wake(plt, path, wake_table(results)),
            "trim_curve": lambda path: plot_trim(plt, path, options.trim_table),
        }
        for name, job in jobs.items():
            if name in ("spectrum", "sndr_sweep") and params is None and spectrum_path is None:
                missing[name] = "neither model parameters nor a transistor spectrum"
                continue
            if name == "sndr_sweep" and params is None:
                missing[name] = "no model parameters"
                continue
            if name == "trim_curve" and not os.path.exists(options.trim_table):
                missing[name] = f"no {os.path.relpath(options.trim_table, ROOT)} (make trim-curve)"
                continue
            job(os.path.join(options.plots, f"{name}.png"))
            made.add(name)
            print(f"wrote {os.path.join(options.plots, name)}.png")

        with open(options.doc) as handle:
            text = handle.read()
        generated = generated_part(results, made, missing, spectrum_path, params_path)
        with open(options.doc, "w") as handle:
            handle.write(replace_generated(text, generated))
        print(f"wrote the results of {options.doc}")
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
