import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, ROOT)

import sndr_terms  # noqa: E402
from model import params, vco  # noqa: E402

NOMINAL = os.path.join(ROOT, "tests", "cases", "model_params_nominal.json")


def test_straight_curves_keep_f0_and_kv_and_lose_the_bend():
    values = params.load(NOMINAL)
    line = sndr_terms.straight(values)
    bent, flat = vco.Curves([values.vco_p, values.vco_n]), vco.Curves([line.vco_p, line.vco_n])
    assert flat.f0_hz == pytest.approx(bent.f0_hz, rel=1e-9)
    assert flat.kv_hz_per_v == pytest.approx(bent.kv_hz_per_v, rel=1e-9)
    assert vco.fit_error_hz(line.vco_p) < 1.0
    assert max(abs(x) for x in flat.coefficients[2:].ravel()) < 1e-3 * max(abs(x) for x in bent.coefficients[3])


def test_the_bend_sets_the_nominal_sndr():
    # The nominal curves carry a third harmonic of -52 dB, which the straight curves remove, and
    # with noise and mismatch off nothing else limits the loop as much.
    values = params.load(NOMINAL).replace(vco_f0_sigma=0.05)
    results = sndr_terms.table(values, seed=1, points=4096)
    assert set(results) == {"as measured", "straight VCO curves", "Gm cubic term off", "even ring edges"}
    assert results["straight VCO curves"]["both off"] > results["as measured"]["both off"] + 3
    # the VCO offset of seed 1 costs SNDR on a bent curve
    assert results["as measured"]["VCO mismatch off"] > results["as measured"]["all on"]


def test_garbled_parameters_fail():
    run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sndr_terms.py"),
                          os.path.join(ROOT, "tests", "cases", "model_params_garbled.json")],
                         capture_output=True, text=True)
    assert run.returncode == 2 and "gm_s" in run.stderr and run.stdout == ""
