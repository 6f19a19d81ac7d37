import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, ROOT)
import agree  # noqa: E402
import model_bench as bench  # noqa: E402
from model_bench import ModelBenchError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# netlist with the integrator outputs as pins

def test_probe_adds_op_and_on_to_the_frontend_only():
    text = ".subckt gmc VDD VSS OP ON\n.ends\n.subckt frontend VDD VSS SP SN VP VN\nX1 op on\n.ends\n"
    out = bench.probe_netlist(text)
    assert ".subckt frontend VDD VSS SP SN VP VN op on\n" in out
    assert ".subckt gmc VDD VSS OP ON\n" in out


def test_probe_without_frontend_fails():
    with pytest.raises(ModelBenchError):
        bench.probe_netlist(".subckt vco A B\n.ends\n")


def test_probe_with_continued_pin_list_fails():
    with pytest.raises(ModelBenchError):
        bench.probe_netlist(".subckt frontend VDD VSS\n+ SP SN\n.ends\n")


# tables

def test_read_columns_known_table():
    table = bench.read_columns(os.path.join(CASES, "model_gm_good.dat"), "v-sweep")
    assert table["iop"][0] == pytest.approx(-1.0e-5)
    assert len(table["v-sweep"]) == 5


def test_read_columns_garbled_fails():
    with pytest.raises(ModelBenchError):
        bench.read_columns(os.path.join(CASES, "model_gm_garbled.dat"), "v-sweep")


def test_read_columns_missing_or_wrong_scale_fails():
    with pytest.raises(ModelBenchError):
        bench.read_columns(os.path.join(CASES, "no_such_table.dat"), "v-sweep")
    with pytest.raises(ModelBenchError):
        bench.read_columns(os.path.join(CASES, "model_gm_good.dat"), "frequency")


# fits with known answers

def test_gm_fit_known_cubic():
    vd = np.linspace(-0.15, 0.15, 61)
    current = 1.7e-4 * vd - 9e-5 * vd ** 3
    gm, gm3 = bench.gm_fit(vd, current + 3e-6, -current + 3e-6)
    assert gm == pytest.approx(1.7e-4, rel=1e-6)
    assert gm3 == pytest.approx(-9e-5, rel=1e-4)


def test_gm_fit_swapped_outputs_fail():
    vd = np.linspace(-0.15, 0.15, 61)
    with pytest.raises(ModelBenchError):
        bench.gm_fit(vd, -1.7e-4 * vd, 1.7e-4 * vd)


def test_gm_fit_needs_points_in_span():
    with pytest.raises(ModelBenchError):
        bench.gm_fit([0.12, 0.14, 0.15], [1, 2, 3], [0, 0, 0])


FREQUENCY = np.logspace(3, np.log10(2e9), 127)
S = 2j * np.pi * FREQUENCY
TAU_ZERO, TAU_POLE = 100e3 * 1e-12, 100e3 * 3e-12


def test_pi_fit_known_pole_and_zero():
    h = (1 + S * TAU_ZERO) / (1 + S * TAU_POLE)
    zero, pole = bench.pi_fit(FREQUENCY, h)
    assert zero == pytest.approx(TAU_ZERO, rel=1e-6)
    assert pole == pytest.approx(TAU_POLE, rel=1e-6)


def test_pi_fit_with_pole_and_zero_swapped_fails():
    h = (1 + S * TAU_POLE) / (1 + S * TAU_ZERO)
    with pytest.raises(ModelBenchError):
        bench.pi_fit(FREQUENCY, h)


def test_output_fit_known_admittance():
    h = (1 + S * TAU_ZERO) / (1 + S * TAU_POLE)
    y = 1 / 650e3 + S * 2.9e-12 + (1 / 100e3) * (1 + S * TAU_ZERO) * (1 - h)
    go, cl, g_rb = bench.output_fit(FREQUENCY, y, TAU_ZERO, TAU_POLE)
    assert 1 / go == pytest.approx(650e3, rel=1e-3)
    assert cl == pytest.approx(2.9e-12, rel=1e-4)
    assert 1 / g_rb == pytest.approx(100e3, rel=1e-3)


def test_follower_fit_known_gain_and_pole():
    h = 0.086 * S * TAU_POLE / (1 + S * TAU_POLE) / (1 + S * 0.3e-9)
    gain, tau = bench.follower_fit(FREQUENCY, h, TAU_POLE)
    assert gain == pytest.approx(0.086, rel=1e-6)
    assert tau == pytest.approx(0.3e-9, rel=1e-6)


def test_follower_fit_inverted_path_fails():
    h = -0.086 * S * TAU_POLE / (1 + S * TAU_POLE) / (1 + S * 0.3e-9)
    with pytest.raises(ModelBenchError):
        bench.follower_fit(FREQUENCY, h, TAU_POLE)


def test_cdac_unit_known_charge():
    time = np.linspace(0, 40e-9, 4001)
    # 8 fF moved by 1.8 V in an edge of about 0.1 ns
    current = 8e-15 * 1.8 / 0.1e-9 * np.exp(-((time - 5.2e-9) / 0.1e-9) ** 2) / math.sqrt(math.pi)
    assert bench.cdac_unit(time, current, 1.8) == pytest.approx(8e-15, rel=1e-3)


def test_cdac_unit_wrong_sign_or_short_run_fails():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(ModelBenchError):
        bench.cdac_unit(time, -np.ones_like(time) * 1e-6, 1.8)
    with pytest.raises(ModelBenchError):
        bench.cdac_unit(time[:60], np.ones(60), 1.8)


def test_rdac_spread_known_values():
    units = 0.6 / (100e3 * (1 + np.array([0.01, -0.01] * 10)))
    rin, ru, sigma = bench.rdac_spread(units, -0.6 / 10e3, 0.6)
    assert rin == pytest.approx(10e3)
    assert ru == pytest.approx(100e3, rel=1e-3)
    assert sigma == pytest.approx(0.01, rel=0.05)


def test_rdac_spread_wrong_sign_fails():
    units = np.full(20, 6e-6)
    with pytest.raises(ModelBenchError):
        bench.rdac_spread(-units, -6e-5, 0.6)
    with pytest.raises(ModelBenchError):
        bench.rdac_spread(units, 6e-5, 0.6)


def test_phase_noise_estimate_known_value_and_power():
    # (8/3) kT/P x 4 x (25 MHz / 1 MHz)^2 at 54 uW and 27 C
    value = bench.phase_noise_estimate(54e-6, 25e6, 1.8, 27.0)
    assert value == pytest.approx(-122.9, abs=0.1)
    assert bench.phase_noise_estimate(108e-6, 25e6, 1.8, 27.0) == pytest.approx(value - 3.01, abs=0.01)
    with pytest.raises(ModelBenchError):
        bench.phase_noise_estimate(0.0, 25e6, 1.8, 27.0)


def test_vco_table_averages_repeated_levels_and_flips_n():
    points = [(0.0, 25e6, 25.2e6), (-0.03, 21e6, 29e6), (0.03, 29e6, 21e6), (0.0, 25.2e6, 25.0e6)]
    p = bench.vco_table(points, "p")
    n = bench.vco_table(points, "n")
    assert p["u_v"] == [-0.03, 0.0, 0.03]
    assert p["f_hz"] == pytest.approx([21e6, 25.1e6, 29e6])
    assert n["u_v"] == [-0.03, 0.0, 0.03]
    assert n["f_hz"] == pytest.approx([21e6, 25.1e6, 29e6])


def test_agreement_both_orders():
    assert agree.agreement(5.0, 4.9) == pytest.approx(1.0)
    assert agree.agreement(4.9, 5.0) == pytest.approx(1.0)
    assert agree.agreement(4.0, 5.0) == pytest.approx(10.0)


def test_vco_table_leaves_out_stopped_levels():
    points = [(0.0, 25e6, 25e6), (-0.25, 0.0, 50e6), (0.25, 50e6, 0.0), (0.1, 37e6, 13e6)]
    assert bench.vco_table(points, "p")["u_v"] == [0.0, 0.1, 0.25]
    assert bench.vco_table(points, "n")["u_v"] == [-0.1, 0.0, 0.25]
