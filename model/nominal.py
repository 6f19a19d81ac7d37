"""Design values of the model parameters (python3 -m model.nominal PATH writes them)."""

import json
import sys

import numpy as np

F0_HZ = 25e6
KV_HZ_PER_V = 132e6
H3_DB = -52.0
SWING_HZ = 7.07 / 0.3 * 1e6     # f_P - f_N of a -3 dBFS tone, 0.3 edges a clock per MHz
DC_GAIN = 220
GM_S = 0.35e-3


def cubic_for_h3(kv, swing_hz, h3_db):
    """Cubic term k3 of f(u) = f0 + kv u + k3 u^3 whose f(u) - f(-u) has that third harmonic at
    a fundamental of swing_hz."""
    ratio = 10 ** (h3_db / 20)
    amplitude = swing_hz * (1 + 3 * ratio) / (2 * kv)
    return -2 * ratio * swing_hz / amplitude ** 3


def vco_table():
    # the ring stops near -0.19 V, so the table starts above that
    u = np.round(np.arange(-0.175, 0.3 + 1e-9, 0.025), 4)
    f = F0_HZ + KV_HZ_PER_V * u + cubic_for_h3(KV_HZ_PER_V, SWING_HZ, H3_DB) * u ** 3
    return {"u_v": [float(x) for x in u], "f_hz": [round(float(x), 1) for x in f]}


def nominal():
    return {
        "corner": "nominal",
        "clock_hz": 100e6,
        "full_scale_v": 0.6,
        "vrefp_v": 1.2,
        "vrefn_v": 0.6,
        "vdd_v": 1.8,
        "rin_ohm": 10e3,
        "ru_ohm": 100e3,
        # body Pelgrom term of res_high_po at w = 0.35, l = 99.4
        "ru_sigma": 0.006,
        "ron_ohm": 400.0,
        "gm_s": GM_S,
        # 1 % compression at 100 mV differential
        "gm3_a_per_v3": -GM_S,
        "ro_ohm": round(DC_GAIN / (2 * GM_S), 1),
        "cl_f": 2.5e-12,
        "cc_f": 1.0e-12,
        "rb_ohm": 100e3,
        "cf_f": 0.3e-12,
        "c2_f": 1.7e-12,
        "cu_f": 8e-15,
        "follower_gain": 0.85,
        "follower_tau_s": 0.4e-9,
        "vco_tau_s": 3.2e-9,
        "vco_p": vco_table(),
        "vco_n": vco_table(),
        "phase_noise_dbc_hz": -110.0,
        "jitter_s": 1e-12,
        # thermal budget of the plan: Rin, RDAC, Gm-C and back end
        "noise_v2_hz": 2.0e-15,
    }


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m model.nominal PATH")
    with open(sys.argv[1], "w") as handle:
        json.dump(nominal(), handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main()
