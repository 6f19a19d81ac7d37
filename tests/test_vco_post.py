import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import vco_post  # noqa: E402

VDD = 1.8
STEP = 20e-12
SCHEDULE = [(0.0, 350e-9)] + [(sign * u, 120e-9) for u in (0.03, 0.06, 0.09, 0.12, 0.17, 0.25)
                              for sign in (-1, 1)] + [(0.0, 120e-9), (0.05, 80e-9), (0.45, 120e-9)]
SWING = vco_post.SWING_COUNT / vco_post.EDGES_PER_CLOCK_PER_MHZ * 1e6


def linear(kv=140e6, f0=25e6):
    return lambda u: np.maximum(0.0, f0 + kv * u)


def phase_columns(time, frequency, prefix, odd=0.5):
    """Phases of a 15-stage ring running at frequency(t) with its odd edges at odd of a pair.

    Edge n toggles stage n mod 15, and an even edge takes its phase low.
    """
    theta = 30 * np.cumsum(frequency) * STEP
    pair = np.floor(theta / 2)
    last = 2 * pair + (theta - 2 * pair >= 2 * odd)
    return {f"v({prefix}{k})": np.where((k + np.floor((last - k) / 15)) % 2 == 1, VDD, 0.0)
            for k in (0, 1, 2, 3, 6, 9, 12)}


def synthetic(transfer=None, tau_pb=1e-9, tau_nb=0.5e-9, current=60e-6, code=22, transfer_n=None, odd=0.5):
    """A bench table for two VCOs whose frequency follows transfer(VIN - VCM) at once.

    VCO N follows transfer_n where one is given. PB and NB follow each level with time
    constants tau_pb and tau_nb, and VP follows the drive at once.
    """
    transfer = transfer or linear()
    transfer_n = transfer_n or transfer
    ends = np.cumsum([duration for _, duration in SCHEDULE])
    time = np.arange(0, ends[-1], STEP)
    index = np.searchsorted(ends, time, side="right")
    drive = np.array([value for value, _ in SCHEDULE])[np.minimum(index, len(SCHEDULE) - 1)]
    starts = np.concatenate([[0.0], ends[:-1]])[np.minimum(index, len(SCHEDULE) - 1)]
    table = {"time": time, "v(u)": drive, "v(vp)": 0.9 + drive}
    table.update(phase_columns(time, transfer(drive), "pp", odd))
    table.update(phase_columns(time, transfer_n(-drive), "pn", odd))
    previous = np.array([0.0] + [value for value, _ in SCHEDULE[:-1]])[np.minimum(index, len(SCHEDULE) - 1)]
    for name, tau, gain in (("v(xvcop.pb)", tau_pb, -0.5), ("v(xvcop.nb)", tau_nb, 0.5)):
        settled = 1 - np.exp(-(time - starts) / tau)
        table[name] = 1.0 + gain * (previous + (drive - previous) * settled)
    table["i(vddp)"] = np.full_like(time, -current)
    for bit in range(5):
        table[f"v(t{bit})"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    return table


@pytest.fixture(scope="module")
def straight():
    return vco_post.figures(synthetic(), VDD)


def test_linear_vco_gives_kv_f0_and_no_third_harmonic(straight):
    assert straight["f0_mhz"] == pytest.approx(25.0, rel=2e-3)
    assert straight["f0_p_mhz"] == pytest.approx(25.0, rel=2e-3)
    assert straight["kv_p"] == pytest.approx(140.0, rel=5e-3)
    assert straight["kv_n"] == pytest.approx(140.0, rel=5e-3)
    assert straight["h3_db"] < -70
    assert straight["fsat_mhz"] == pytest.approx(25 + 140 * 0.45, rel=2e-3)
    assert straight["ivco_ua"] == pytest.approx(60.0, rel=1e-6)
    assert straight["trim_code"] == 22
    assert straight["odd_edge_fraction"] == pytest.approx(0.5, abs=0.01)


def test_cubic_vco_gives_its_third_harmonic():
    k1, k3 = 140e6, -1.2e9
    figures = vco_post.figures(synthetic(lambda u: 25e6 + k1 * u + k3 * u ** 3), VDD)
    # f_P - f_N = 2 k1 u + 2 k3 u^3; fundamental 2 k1 A + 1.5 k3 A^3 = swing, third 0.5 k3 A^3
    roots = np.roots([1.5 * k3, 0, 2 * k1, -SWING])
    amplitude = min(r.real for r in roots if abs(r.imag) < 1e-9 and r.real > 0)
    expected = 20 * np.log10(abs(0.5 * k3 * amplitude ** 3) / SWING)
    assert figures["h3_db"] == pytest.approx(expected, abs=0.5)
    assert -45 < expected < -30


def test_free_running_offset_leaves_the_third_harmonic():
    # rings 4 MHz apart at zero drive, as mismatch puts them; the offset is not curvature
    k1, k3 = 140e6, -1.2e9
    figures = vco_post.figures(synthetic(lambda u: 27e6 + k1 * u + k3 * u ** 3,
                                         transfer_n=lambda u: 23e6 + k1 * u + k3 * u ** 3), VDD)
    roots = np.roots([1.5 * k3, 0, 2 * k1, -SWING])
    amplitude = min(r.real for r in roots if abs(r.imag) < 1e-9 and r.real > 0)
    expected = 20 * np.log10(abs(0.5 * k3 * amplitude ** 3) / SWING)
    assert figures["h3_db"] == pytest.approx(expected, abs=0.5)
    assert figures["f0_p_mhz"] == pytest.approx(27.0, rel=2e-3)
    assert figures["f0_n_mhz"] == pytest.approx(23.0, rel=2e-3)


@pytest.mark.parametrize("offset", [0.0, 4e6, -4e6])
def test_fit_that_turns_over_past_the_levels(offset):
    # f_P - f_N = a1 u + a3 u^3 + a5 u^5, whose fundamental peaks near 0.14 V and falls below
    # the swing again by 0.18 V, twice the largest level
    a1, a3, a5 = 2.913e8, 2.603e9, -3.523e11
    points = [(0.0, 25e6 + offset / 2, 25e6 - offset / 2)]
    for u in (-0.09, -0.06, -0.03, 0.03, 0.06, 0.09):
        difference = a1 * u + a3 * u ** 3 + a5 * u ** 5
        points.append((u, 25e6 + (offset + difference) / 2, 25e6 - (offset + difference) / 2))
    roots = np.roots([0.625 * a5, 0, 0.75 * a3, 0, a1, -SWING])
    amplitude = min(r.real for r in roots if abs(r.imag) < 1e-9 and r.real > 0)
    expected = 20 * np.log10(abs(0.25 * a3 * amplitude ** 3 + 0.3125 * a5 * amplitude ** 5) / SWING)
    assert vco_post.third_harmonic_db(points, SWING) == pytest.approx(expected, abs=1e-6)


def test_third_harmonic_needs_the_zero_level():
    points = [(u, 25e6 + 70e6 * u, 25e6 - 70e6 * u) for u in (-0.09, -0.06, -0.03, 0.03, 0.06, 0.09)]
    with pytest.raises(vco_post.MeasureError):
        vco_post.third_harmonic_db(points, SWING)


def test_swapped_vcos_fail():
    table = synthetic()
    for k in (0, 3, 6, 9, 12):
        table[f"v(pp{k})"], table[f"v(pn{k})"] = table[f"v(pn{k})"], table[f"v(pp{k})"]
    with pytest.raises(vco_post.MeasureError):
        vco_post.figures(table, VDD)


def test_reach_stops_where_the_fast_vco_passes_50_mhz():
    # fast VCO crosses 50 MHz a quarter of the way from 45 to 65 MHz
    points = [(0.0, 25e6, 25e6), (0.1, 45e6, 5e6), (0.2, 65e6, 0.0)]
    assert vco_post.one_side_reach(points, 50e6) == pytest.approx(0.3 * 40 + 0.25 * 0.3 * 25, rel=1e-9)
    # never passing: the largest difference in the sweep
    assert vco_post.one_side_reach(points[:2], 50e6) == pytest.approx(12.0)


@pytest.mark.parametrize("order", [1, -1])
def test_reach_takes_the_weaker_side_in_either_order(order):
    strong = [(0.1, 45e6, 5e6), (-0.1, 5e6, 45e6)]
    weak = [(0.1, 35e6, 15e6), (-0.1, 15e6, 35e6)]
    points = [(0.0, 25e6, 25e6), strong[0], weak[1]][::order]
    assert vco_post.reach(points, 50e6) == pytest.approx(0.3 * 20)
    points = [(0.0, 25e6, 25e6), weak[0], strong[1]][::order]
    assert vco_post.reach(points, 50e6) == pytest.approx(0.3 * 20)


@pytest.mark.parametrize("taus", [(1e-9, 0.5e-9), (0.5e-9, 1e-9)])
def test_delay_is_the_slower_node_in_either_order(taus):
    figures = vco_post.figures(synthetic(tau_pb=taus[0], tau_nb=taus[1]), VDD)
    assert figures["delay_ns"] == pytest.approx(1.0, abs=0.03)
    assert figures["pole_mhz"] == pytest.approx(159.2, rel=0.04)


@pytest.mark.parametrize("odd", [0.29, 0.7])
def test_odd_edge_reads_its_place_in_the_pair(odd):
    figures = vco_post.figures(synthetic(odd=odd), VDD)
    assert figures["odd_edge_fraction"] == pytest.approx(odd, abs=0.01)
    assert figures["f0_p_mhz"] == pytest.approx(25.0, rel=2e-3)


def test_inverted_phases_read_the_other_side_of_the_pair():
    table = synthetic(odd=0.29)
    for k in (0, 1, 3, 6, 9, 12):
        table[f"v(pp{k})"] = VDD - table[f"v(pp{k})"]
    assert vco_post.odd_edge_fraction(table, VDD) == pytest.approx(0.71, abs=0.01)


def test_phases_in_the_wrong_order_fail():
    table = synthetic(odd=0.29)
    table["v(pp0)"], table["v(pp1)"] = table["v(pp1)"], table["v(pp0)"]
    with pytest.raises(vco_post.MeasureError, match="out of order"):
        vco_post.odd_edge_fraction(table, VDD)


def test_phase_two_stages_on_fails():
    table = synthetic(odd=0.29)
    table["v(pp1)"] = table["v(pp2)"]
    with pytest.raises(vco_post.MeasureError, match="out of order"):
        vco_post.odd_edge_fraction(table, VDD)


def test_odd_edge_needs_its_second_phase():
    table = synthetic(odd=0.29)
    del table["v(pp1)"]
    with pytest.raises(vco_post.MeasureError, match="pp1"):
        vco_post.odd_edge_fraction(table, VDD)


def test_odd_edge_needs_edges_at_zero_input():
    table = synthetic(odd=0.29)
    table["v(pp1)"] = np.zeros_like(table["time"])
    with pytest.raises(vco_post.MeasureError):
        vco_post.odd_edge_fraction(table, VDD)


def test_missing_saturation_level_fails():
    table = synthetic()
    keep = table["time"] < table["time"][-1] - 120e-9
    with pytest.raises(vco_post.MeasureError):
        vco_post.figures({name: values[keep] for name, values in table.items()}, VDD)


def test_missing_vector_fails():
    table = synthetic()
    del table["v(xvcop.nb)"]
    with pytest.raises(vco_post.MeasureError):
        vco_post.figures(table, VDD)


@pytest.mark.parametrize("name", ["vco_garbled.dat", "vco_short_row.dat", "vco_absent.dat"])
def test_bad_table_fails(name):
    with pytest.raises(vco_post.MeasureError):
        vco_post.read_table(os.path.join(ROOT, "tests", "cases", name))


def test_main_exits_nonzero_on_a_bad_table(tmp_path):
    with open(os.path.join(ROOT, "tests", "cases", "vco_garbled.dat")) as source:
        (tmp_path / "vco.dat").write_text(source.read())
    run = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "vco_post.py")],
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8"),
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "h3_db" not in run.stdout


# VCO P alone, f_N read from f_P at the opposite drive

def ring_p_only(table):
    return {name: values for name, values in table.items() if not name.startswith("v(pn")}


def test_ring_p_alone_gives_the_pair_figures():
    k1, k3 = 140e6, -1.2e9
    table = synthetic(lambda u: 25e6 + k1 * u + k3 * u ** 3)
    pair, alone = vco_post.figures(table, VDD), vco_post.figures(ring_p_only(table), VDD)
    for name in ("f0_mhz", "f0_n_mhz", "kv_p", "kv_n", "fsat_mhz", "reach", "delay_ns", "odd_edge_fraction"):
        assert alone[name] == pytest.approx(pair[name], rel=2e-3), name
    # the 50 mV step level has no level of the other sign, so the fit has one point less
    assert alone["h3_db"] == pytest.approx(pair["h3_db"], abs=0.5)


def test_ring_p_alone_mirrors_its_own_curve():
    # an even bend in VCO P shows in f_N at the opposite drive, so f_P - f_N stays odd
    table = ring_p_only(synthetic(lambda u: 25e6 + 140e6 * u + 2e8 * u ** 2))
    points = vco_post.sweep(table, VDD)
    by_drive = {round(u, 3): (fp, fn) for u, fp, fn in points}
    for u in (0.03, 0.09, 0.25):
        assert by_drive[u][1] == pytest.approx(by_drive[-u][0], rel=1e-9)
        assert by_drive[u][0] > by_drive[-u][0]
    # levels with no opposite level (the step and the saturation) are left out of the pairs
    assert 0.05 not in by_drive and 0.45 not in by_drive
    assert vco_post.figures(table, VDD)["fsat_mhz"] == pytest.approx(25 + 140 * 0.45 + 200 * 0.45 ** 2, rel=2e-3)


def test_ring_p_alone_with_a_half_sweep_fails():
    # levels of one sign give no pairs beyond zero, and the third harmonic needs three amplitudes
    table = ring_p_only(synthetic())
    table["v(u)"] = np.abs(table["v(u)"])
    with pytest.raises(vco_post.MeasureError):
        vco_post.figures(table, VDD)
