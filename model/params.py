"""Model parameters of one corner and their checks.

The model bench measures the blocks at a corner and writes one flat JSON object in SI units:

| Key | Unit | Meaning |
| --- | --- | --- |
| corner | text | optional label, printed back |
| clock_hz | Hz | sampling clock fs |
| full_scale_v | V | differential input peak at vin = 1 |
| vrefp_v, vrefn_v | V | RDAC references; VCM is their mean |
| vdd_v | V | CDAC bottom-plate swing |
| rin_ohm | Ohm | input resistor, each side |
| ru_ohm | Ohm | RDAC unit resistor |
| ru_sigma | 1 | relative sigma of one unit resistor (mismatch) |
| ron_ohm | Ohm | RDAC driver on-resistance in series with each unit (optional, 0) |
| gm_s | S | Gm-C: current into OP per volt of SP - SN |
| gm3_a_per_v3 | A/V3 | Gm-C third-order term, negative for compression |
| ro_ohm | Ohm | each Gm-C output to its rest level |
| cl_f | F | each Gm-C output to ground, CMFB Miller caps included |
| cc_f, rb_ohm | F, Ohm | pi network, OP to VP (in parallel) |
| cf_f | F | follower output FP to VP |
| c2_f | F | everything else at VP to ground (shunt MIM, VCO gate, wiring) |
| cu_f | F | CDAC unit, 15 a side |
| follower_gain | 1 | FP over SP |
| follower_tau_s | s | follower pole |
| vco_tau_s | s | V-to-F delay, one pole |
| vco_odd_fraction | 1 | where the odd edge of each edge pair falls, as a fraction of the pair (optional, 0.5) |
| vco_f0_sigma, vco_kv_sigma | 1 | relative sigma of each VCO's f0 and Kv from mismatch (optional, 0) |
| vco_p, vco_n | object | measured curve of each VCO: {"u_v": [...], "f_hz": [...]}, input VP - VCM (VN - VCM) |
| phase_noise_dbc_hz | dBc/Hz | L(1 MHz) of each VCO at its f0, taken as white frequency noise |
| jitter_s | s | rms jitter of every clock edge |
| noise_v2_hz | V2/Hz | one-sided input-referred differential thermal noise density |

A VCO table needs at least 7 points, u rising strictly and spanning 0, f finite and not negative.
Every other key is a finite number; resistances, capacitances, time constants, gm and the clock
must be positive. Unknown keys are errors, so a misspelt key cannot fall back silently.
"""

import dataclasses
import json
import math

TABLE_POINTS = 7

POSITIVE = ("clock_hz", "full_scale_v", "vrefp_v", "vdd_v", "rin_ohm", "ru_ohm", "gm_s",
            "ro_ohm", "cl_f", "cc_f", "rb_ohm", "cf_f", "c2_f", "cu_f", "follower_gain",
            "follower_tau_s", "vco_tau_s")
NOT_NEGATIVE = ("vrefn_v", "ru_sigma", "ron_ohm", "jitter_s", "noise_v2_hz", "vco_f0_sigma",
                "vco_kv_sigma")
FRACTIONS = ("vco_odd_fraction",)
SIGNED = ("gm3_a_per_v3", "phase_noise_dbc_hz")
TABLES = ("vco_p", "vco_n")
OPTIONAL = {"ron_ohm": 0.0, "vco_odd_fraction": 0.5, "vco_f0_sigma": 0.0, "vco_kv_sigma": 0.0,
            "corner": ""}


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class VcoTable:
    u_v: tuple
    f_hz: tuple


@dataclasses.dataclass(frozen=True)
class Params:
    clock_hz: float
    full_scale_v: float
    vrefp_v: float
    vrefn_v: float
    vdd_v: float
    rin_ohm: float
    ru_ohm: float
    ru_sigma: float
    gm_s: float
    gm3_a_per_v3: float
    ro_ohm: float
    cl_f: float
    cc_f: float
    rb_ohm: float
    cf_f: float
    c2_f: float
    cu_f: float
    follower_gain: float
    follower_tau_s: float
    vco_tau_s: float
    vco_p: VcoTable
    vco_n: VcoTable
    phase_noise_dbc_hz: float
    jitter_s: float
    noise_v2_hz: float
    ron_ohm: float = 0.0
    vco_odd_fraction: float = 0.5
    vco_f0_sigma: float = 0.0
    vco_kv_sigma: float = 0.0
    corner: str = ""

    @property
    def vcm_v(self):
        return (self.vrefp_v + self.vrefn_v) / 2

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def number(data, key):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{key}: expected a finite number, got {value!r}")
    return float(value)


def table(data, key):
    value = data[key]
    if not isinstance(value, dict) or set(value) != {"u_v", "f_hz"}:
        raise ParameterError(f"{key}: expected an object with exactly u_v and f_hz")
    columns = []
    for name in ("u_v", "f_hz"):
        column = value[name]
        if not isinstance(column, list) or not all(
                isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                for x in column):
            raise ParameterError(f"{key}.{name}: expected a list of finite numbers")
        columns.append(tuple(float(x) for x in column))
    u, f = columns
    if len(u) != len(f):
        raise ParameterError(f"{key}: u_v has {len(u)} points and f_hz {len(f)}")
    if len(u) < TABLE_POINTS:
        raise ParameterError(f"{key}: {len(u)} points, at least {TABLE_POINTS} needed")
    if any(b <= a for a, b in zip(u, u[1:])):
        raise ParameterError(f"{key}.u_v: must rise strictly")
    if not u[0] < 0 < u[-1]:
        raise ParameterError(f"{key}.u_v: must span 0")
    if min(f) < 0:
        raise ParameterError(f"{key}.f_hz: negative frequency")
    return VcoTable(u, f)


def from_dict(data):
    if not isinstance(data, dict):
        raise ParameterError("expected a JSON object")
    known = set(POSITIVE + NOT_NEGATIVE + SIGNED + FRACTIONS + TABLES) | set(OPTIONAL)
    unknown = sorted(set(data) - known)
    if unknown:
        raise ParameterError(f"unknown keys: {', '.join(unknown)}")
    missing = sorted(known - set(OPTIONAL) - set(data))
    if missing:
        raise ParameterError(f"missing keys: {', '.join(missing)}")

    values = {}
    for key in POSITIVE + NOT_NEGATIVE + SIGNED + FRACTIONS:
        if key not in data:
            values[key] = OPTIONAL[key]
            continue
        values[key] = number(data, key)
        if key in POSITIVE and values[key] <= 0:
            raise ParameterError(f"{key}: must be positive, got {values[key]}")
        if key in NOT_NEGATIVE and values[key] < 0:
            raise ParameterError(f"{key}: must not be negative, got {values[key]}")
        if key in FRACTIONS and not 0 < values[key] < 1:
            raise ParameterError(f"{key}: must lie between 0 and 1, got {values[key]}")
    for key in TABLES:
        values[key] = table(data, key)
    corner = data.get("corner", "")
    if not isinstance(corner, str):
        raise ParameterError("corner: expected text")
    values["corner"] = corner

    if values["vrefp_v"] <= values["vrefn_v"]:
        raise ParameterError("vrefp_v must be above vrefn_v")
    return Params(**values)


def to_dict(params):
    data = dataclasses.asdict(params)
    for key in TABLES:
        data[key] = {"u_v": list(data[key]["u_v"]), "f_hz": list(data[key]["f_hz"])}
    return data


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from None
    try:
        return from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
