import json
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import figures, loop, nominal, params, spectrum, vco  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
NOMINAL = os.path.join(CASES, "model_params_nominal.json")
CLOCK_HZ = 100e6
PERIOD = 1 / CLOCK_HZ


@pytest.fixture(scope="module")
def design():
    return params.load(NOMINAL)


def test_nominal_file_matches_its_generator():
    with open(NOMINAL) as handle:
        assert json.load(handle) == json.loads(json.dumps(nominal.nominal()))


# quantizer

def test_count_wraps_above_fifteen_and_units_rotate():
    bits = loop.phase_bits(np.array([0.0, 0.0, 0.0, 14.0]), np.array([7.0, 15.0, 16.0, 17.0]))
    assert list(bits.sum(-1)) == [7, 15, 14, 3]
    assert list(np.flatnonzero(bits[0])) == [1, 2, 3, 4, 5, 6, 7]
    assert list(np.flatnonzero(bits[3])) == [0, 1, 2]


def test_open_loop_quantizer_follows_first_order_shaping():
    """Two linear VCOs driven by a known sine: the phase is integrated exactly, so the only
    error is the sampled phase, uniform over one edge and differenced.

    The rest frequencies are off any simple fraction of the clock and differ between the rings.
    At 25 MHz the error repeats with the tone, and with equal ones the two sampling errors are
    mirror images that add coherently, 3 dB above the formula."""
    points, tone_bin = 65536, 217
    deviation = 20e6
    omega = 2 * np.pi * tone_bin / points * CLOCK_HZ
    t = np.arange(points + 1) * PERIOD
    swing = 30 * deviation / omega * (1 - np.cos(omega * t))
    theta_p = 30 * 25.0123e6 * t + swing + 0.3
    theta_n = 30 * 23.31e6 * t - swing + 0.8
    counts = [loop.phase_bits(np.floor(theta[:-1]), np.floor(theta[1:])).sum(-1)
              for theta in (theta_p, theta_n)]
    code = counts[0] - counts[1]

    signal, noise, sqnr = spectrum.sndr(code, tone_bin, CLOCK_HZ)
    amplitude = 2 * 30 * deviation * PERIOD * np.sinc(tone_bin / points)
    last = spectrum.band_bin(points, CLOCK_HZ, 1e6)
    bins = np.setdiff1d(np.arange(2, last + 1), np.arange(tone_bin - 2, tone_bin + 3))
    shaped = 2 / 12 * 4 * np.sin(np.pi * bins / points) ** 2
    expected = 10 * np.log10(amplitude ** 2 / 2 / np.sum(2 / points * shaped))
    assert 10 * np.log10(signal / (amplitude ** 2 / 2)) == pytest.approx(0, abs=0.1)
    assert sqnr == pytest.approx(expected, abs=1.0)


# spectrum

def test_spectrum_gives_a_known_tone_and_noise():
    points, tone_bin, sigma = 8192, 27, 0.01
    n = np.arange(points)
    noise = sigma * np.random.default_rng(5).standard_normal(points)
    record = 2.0 * np.sin(2 * np.pi * tone_bin * n / points + 0.4) + noise
    signal, power, snr = spectrum.sndr(record, tone_bin, CLOCK_HZ)
    band = spectrum.band_bin(points, CLOCK_HZ, 1e6) - 1 - 5
    assert signal == pytest.approx(2.0, rel=0.01)
    assert power == pytest.approx(sigma ** 2 * band / (points / 2), rel=0.25)
    assert snr == pytest.approx(10 * np.log10(2.0 / (sigma ** 2 * band / (points / 2))), abs=1.0)
    halved = spectrum.sndr(record / 2, tone_bin, CLOCK_HZ)[0]
    assert 10 * np.log10(signal / halved) == pytest.approx(6.02, abs=0.01)


def test_worst_seed_is_the_lowest_in_either_order():
    assert figures.worst(np.array([70.0, 65.0]), [1, 2]) == (65.0, 2)
    assert figures.worst(np.array([65.0, 70.0]), [1, 2]) == (65.0, 1)


def test_coherent_bins():
    assert figures.high_bin(params.from_dict(nominal.nominal()), 65536) == 217
    assert figures.low_bin(params.from_dict(nominal.nominal()), 65536) == 33


# loop gain and signs

def test_unit_pulse_matches_hand_figures(design):
    """With RB and Ro open the integrator holds its charge, so one P bit at 1 for a clock slows
    VCO P by B edges a clock for good, plus g edges once through CF and the CDAC."""
    ideal = design.replace(rb_ohm=1e15, ro_ohm=1e15)
    clocks = 40
    edges = loop.pulse_edges(ideal, clocks)

    kv = vco.Curves([design.vco_p, design.vco_n]).kv_hz_per_v[0]
    unit = 1 / (design.ru_ohm + design.ron_ohm)
    step = (design.vrefp_v - design.vrefn_v) * unit / (1 / design.rin_ohm + 15 * unit)
    c_out = design.cl_f + design.cc_f
    c_in = design.cc_f + design.cf_f + design.c2_f + 15 * design.cu_f
    determinant = c_out * c_in - design.cc_f ** 2
    integrated = design.cc_f / determinant * design.gm_s * step * PERIOD
    direct = c_out / determinant * (design.cf_f * design.follower_gain * step + design.cu_f * design.vdd_v)
    b = 30 * kv * integrated * PERIOD
    g = 30 * kv * direct * PERIOD

    assert edges[-1] == pytest.approx(-b, rel=0.01)
    delay = design.vco_tau_s / PERIOD
    assert edges.sum() == pytest.approx(-(g + b * (clocks - 0.5 - delay)), rel=0.002)
    assert 0.2 < g < 0.4 and 0.25 < b < 0.45


def test_late_dac_update_is_corrected_to_first_order(design):
    """Two P bits more at 1, the update 50 ps late, against the exact solution over one sub-step."""
    model = loop.Loop(design, [loop.Lane()])
    late, step = 50e-12, model.substep
    before = np.zeros((1, 2, 15), dtype=np.int8)
    before[:, :, :7] = 1
    after = before.copy()
    after[:, 0, 7:9] = 1
    z = np.zeros((1, loop.SIZE))
    z[:, loop.ONE] = 1.0
    z[:, [loop.DAC_P, loop.DAC_N]] = model.dac_level(before)
    old_inputs = z[:, loop.STATES:].copy()
    jump = model.cdac_jump(before.sum(-1), after.sum(-1))

    exact = z.copy()
    exact[0, :loop.STATES] = loop.step_matrix(model.rates[0], late) @ exact[0]
    exact[:, :loop.STATES] += jump
    exact[:, [loop.DAC_P, loop.DAC_N]] = model.dac_level(after)
    exact[0, :loop.STATES] = loop.step_matrix(model.rates[0], step - late) @ exact[0]

    on_time = z.copy()
    on_time[:, [loop.DAC_P, loop.DAC_N]] = model.dac_level(after)
    corrected = on_time.copy()
    corrected[:, :loop.STATES] += late * model.late_update_rates(old_inputs, on_time, jump)
    for state in (on_time, corrected):
        state[:, :loop.STATES] += jump
        state[0, :loop.STATES] = model.step[0] @ state[0]

    for index in (loop.THETA_P, loop.OP, loop.VP):
        missed = abs(on_time[0, index] - exact[0, index])
        assert missed > 0
        assert abs(corrected[0, index] - exact[0, index]) < 0.05 * missed


def dc_run(values, clocks=400):
    record = loop.simulate(values, [loop.Lane(0.0, 0.5, None)], clocks, noise=False)
    return record.code[0, 200:].mean(), figures.count_range(record.count[:, :, 200:])[1]


def test_reversed_gm_breaks_the_loop(design):
    mean, flagged = dc_run(design)
    assert mean == pytest.approx(5, abs=0.1) and flagged == 0
    mean, flagged = dc_run(design.replace(gm_s=-design.gm_s))
    assert flagged > 100


def test_double_unit_resistor_doubles_the_code(design):
    assert dc_run(design.replace(ru_ohm=2 * design.ru_ohm))[0] == pytest.approx(10, abs=0.1)


# parameters

def test_vco_fit_recovers_f0_and_kv(design):
    curves = vco.Curves([design.vco_p, design.vco_n])
    assert curves.f0_hz == pytest.approx([25e6, 25e6], rel=1e-6)
    assert curves.kv_hz_per_v == pytest.approx([132e6, 132e6], rel=1e-4)
    assert vco.fit_error_hz(design.vco_p) < 1e3
    assert curves.frequency(np.array([[-0.5, 0.6]]))[0, 0] == 0.0


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("cf_f"), "missing keys: cf_f"),
    (lambda d: d.update(gm_s="0.35m"), "gm_s: expected a finite number"),
    (lambda d: d.update(jitter_s=True), "jitter_s: expected a finite number"),
    (lambda d: d.update(c2_f=-1e-12), "c2_f: must be positive"),
    (lambda d: d.update(cu_fF=8.0), "unknown keys: cu_fF"),
    (lambda d: d["vco_n"]["f_hz"].pop(), "vco_n: u_v has 20 points and f_hz 19"),
    (lambda d: d.update(vco_p={"u_v": [-0.1, 0.0, 0.1], "f_hz": [1e7, 2e7, 3e7]}), "at least 7"),
    (lambda d: d.update(vco_p=[[0.0, 25e6]]), "vco_p: expected an object"),
    (lambda d: d["vco_p"]["u_v"].reverse(), "vco_p.u_v: must rise strictly"),
])
def test_bad_parameters_fail_clearly(change, message):
    data = nominal.nominal()
    change(data)
    with pytest.raises(params.ParameterError, match=message):
        params.from_dict(data)


def test_cli_rejects_a_garbled_file():
    run = subprocess.run([sys.executable, "-m", "model", os.path.join(CASES, "model_params_garbled.json")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing keys: gm_s" in run.stderr and run.stdout == ""


def test_cli_prints_the_dc_code():
    run = subprocess.run([sys.executable, "-m", "model", NOMINAL, "--dc", "-0.5"],
                         cwd=ROOT, capture_output=True, text=True, check=True)
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(lines["dc_mean_code"]) == pytest.approx(-5, abs=0.1)


# nominal runs

def test_nominal_mean_code(design):
    mean, deviation = figures.dc_code(design, 0.5)
    assert mean == pytest.approx(5, abs=0.1)
    assert 0.2 < deviation < 1.5
    mean = figures.dc_code(design, 0.5, mismatch_seed=1, noise=True)[0]
    assert mean == pytest.approx(5, abs=0.1)


def test_nominal_short_tone_and_substep(design):
    """4096 points with everything on must clear 68 dB; with noise off, halving the sub-step
    moves the SNDR by under 0.5 dB."""
    points, tone_bin = 4096, 13
    record = figures.tone_record(design, figures.SETTLE + points, tone_bin, points, mismatch_seed=1, noise=True)
    assert spectrum.sndr(record.code[0, figures.SETTLE:], tone_bin, CLOCK_HZ)[2] > 68
    assert figures.count_range(record.count[:, :, figures.SETTLE:])[1] == 0

    lane = figures.tone_lane(design, tone_bin, points)
    quiet = [loop.simulate(design, [lane], figures.SETTLE + points, noise=False, substeps=substeps)
             for substeps in (loop.SUBSTEPS, 2 * loop.SUBSTEPS)]
    sndr = [spectrum.sndr(r.code[0, figures.SETTLE:], tone_bin, CLOCK_HZ)[2] for r in quiet]
    assert abs(sndr[0] - sndr[1]) < 0.5


# edge spacing, VCO mismatch and gain margin

def test_even_spacing_places_edges_as_floor():
    theta = np.array([0.0, 0.4, 0.99, 1.0, 1.6, 2.0, 2.99, 29.5])
    assert list(loop.last_edge(theta)) == list(np.floor(theta))


def test_odd_edge_sits_at_its_fraction_of_the_pair():
    # pairs of 2 edge units: edge 2k at 2k, edge 2k + 1 at 2k + 0.6 for a fraction of 0.3
    theta = np.array([0.0, 0.59, 0.6, 1.99, 2.0, 2.59, 2.61])
    assert list(loop.last_edge(theta, 0.3)) == [0, 0, 1, 1, 2, 2, 3]
    # the mirror fraction moves the odd edge to the other end of the pair
    assert list(loop.last_edge(theta, 0.7)) == [0, 0, 0, 1, 2, 2, 2]


def test_uneven_edges_keep_the_mean_count():
    theta = np.linspace(0, 300, 4001)
    counts = np.diff(loop.last_edge(theta, 0.2))
    assert counts.sum() == 300
    assert set(np.unique(counts)) <= {0, 1}


def test_vco_draws_follow_the_sigmas_and_the_switch(design):
    spread = design.replace(vco_f0_sigma=0.03, vco_kv_sigma=0.01)
    draws = np.array([loop.vco_draws(spread, loop.Lane(0, 0, seed)) for seed in range(1, 2001)])
    assert np.std(draws[:, :, 0]) == pytest.approx(0.03, rel=0.06)
    assert np.std(draws[:, :, 1]) == pytest.approx(0.01, rel=0.06)
    assert not np.any(loop.vco_draws(spread, loop.Lane(0, 0, None)))
    assert not np.any(loop.vco_draws(spread, loop.Lane(0, 0, 5, vco_mismatch=False)))
    assert not np.any(loop.vco_draws(design, loop.Lane(0, 0, 5)))
    # the RDAC draw of a seed is the same with or without VCO mismatch
    assert np.array_equal(loop.unit_draws(spread, 5), loop.unit_draws(design, 5))


def test_vco_offset_moves_the_lane_frequency(design):
    spread = design.replace(vco_f0_sigma=0.05, vco_kv_sigma=0.05)
    lane = loop.Lane(0, 0, 3)
    model = loop.Loop(spread, [lane, loop.Lane(0, 0, 3, vco_mismatch=False)])
    offsets = loop.vco_draws(spread, lane)
    u = np.array([[0.0, 0.0], [0.0, 0.0]])
    assert model.frequency(u)[0] == pytest.approx(25e6 * (1 + offsets[:, 0]), rel=1e-6)
    assert model.frequency(u)[1] == pytest.approx([25e6, 25e6], rel=1e-6)
    step = np.full((2, 2), 0.01)
    slope = (model.frequency(step) - model.frequency(u)) / 0.01
    assert slope[0] == pytest.approx(132e6 * (1 + offsets[:, 1]), rel=0.01)


def test_gm_scale_of_a_lane_equals_a_scaled_gm(design):
    lane = loop.Lane(0.0, 0.5, None, gm_scale=2.0)
    scaled = loop.simulate(design, [lane], 300, noise=False).code
    doubled = loop.simulate(design.replace(gm_s=2 * design.gm_s, gm3_a_per_v3=2 * design.gm3_a_per_v3),
                            [loop.Lane(0.0, 0.5, None)], 300, noise=False).code
    assert np.array_equal(scaled, doubled)


@pytest.mark.parametrize("within, expected", [
    ([True, True, False, True], 1.1),
    ([True, True, True, True], 1.3),
    ([False, True, True, True], 0.0),
    ([True, False, True, False], 1.0),
])
def test_margin_stops_at_the_first_scale_out_of_range(within, expected):
    assert figures.margin([1.0, 1.1, 1.2, 1.3], within) == expected


def test_gm_margin_of_the_nominal_loop(design):
    # the nominal loop keeps its counts within 3 to 12 up to 1.4 times its Gm and reaches 0 and
    # 18 at twice it
    points, scales = 2048, [1.0, 1.4, 2.0, 3.0]
    count = loop.simulate(design, figures.margin_lanes(design, points, scales), figures.SETTLE + points).count
    assert figures.gm_margin(count[:, :, figures.SETTLE:], scales) == 1.4


@pytest.mark.parametrize("change, message", [
    (lambda d: d.update(vco_odd_fraction=1.2), "vco_odd_fraction: must lie between 0 and 1"),
    (lambda d: d.update(vco_f0_sigma=-0.01), "vco_f0_sigma: must not be negative"),
    (lambda d: d.update(vco_kv_sigma="3%"), "vco_kv_sigma: expected a finite number"),
])
def test_bad_vco_spread_parameters_fail_clearly(change, message):
    data = nominal.nominal()
    change(data)
    with pytest.raises(params.ParameterError, match=message):
        params.from_dict(data)


def test_quiet_lanes_of_a_batch_match_a_quiet_run(design):
    points = 8192
    batch = figures.all_figures(design, points=points, seeds=range(1, 4), scales=[1.0, 1.4, 2.0])
    alone = loop.simulate(design, figures.sqnr_lanes(design, points, range(1, 4)),
                          figures.SETTLE + points, noise=False).code[:, figures.SETTLE:]
    values = figures.sndr_of(alone, figures.high_bin(design, points), design)
    assert batch["sqnr_worst_db"] == round(float(values.min()), 2)
    assert batch["sqnr_worst_seed"] == 1 + int(np.argmin(values))
    assert batch["gm_margin"] == 1.4
    assert batch["lanes"] == 2 + 3 + 3 + 3
    assert batch["sndr_mismatch_worst_db"] <= batch["sndr_mismatch_median_db"]


# tables and draws of the clock loop

def test_bit_pattern_table_matches_phase_bits():
    rng = np.random.default_rng(3)
    position = rng.integers(0, 100000, 2000).astype(float)
    count = np.concatenate([rng.integers(-40, 70, 1000), np.arange(-30, 970) % 31]).astype(float)
    pattern = loop.pattern_index(position, count)
    assert np.array_equal(loop.PATTERNS[pattern], loop.phase_bits(position, position + count))
    assert np.array_equal(loop.PATTERN_ONES[pattern], loop.phase_bits(position, position + count).sum(-1))
    # seven edges from position 14 toggle stages 0 to 6; minus one edge toggles stage 14 back
    assert list(np.flatnonzero(loop.PATTERNS[loop.pattern_index(14.0, 7.0)])) == [0, 1, 2, 3, 4, 5, 6]
    assert list(np.flatnonzero(loop.PATTERNS[loop.pattern_index(15.0, -1.0)])) == [0]


def test_wrapped_equals_mod_on_whole_numbers():
    x = np.array([-61.0, -31.0, -30.0, -1.0, 0.0, 1.0, 29.0, 30.0, 31.0, 459.0, 987654.0])
    assert np.array_equal(loop.wrapped(x, 30), x % 30)
    assert np.array_equal(loop.wrapped(x, 15), x % 15)


def test_block_draws_equal_draws_clock_by_clock():
    lanes, substeps, clocks = 3, 2, 7
    walk_rms, jitter = np.array([[1.0], [2.0], [0.0]]), np.array([[1e-12], [0.0], [3e-12]])
    thermal_rms = np.array([0.5, 0.0, 4.0])
    draws = loop.clock_draws(np.random.default_rng(9), walk_rms, jitter, thermal_rms, substeps, block=3)
    rng = np.random.default_rng(9)
    for _ in range(clocks):
        expected = [walk_rms * rng.standard_normal((lanes, 2)), jitter * rng.standard_normal((lanes, 1)),
                    [thermal_rms * rng.standard_normal(lanes) for _ in range(substeps)],
                    jitter * rng.standard_normal((lanes, 1)),
                    [thermal_rms * rng.standard_normal(lanes) for _ in range(substeps)]]
        for got, want in zip(next(draws), expected):
            assert np.array_equal(got, np.array(want))


def test_lane_curves_give_the_pair_curves_exactly(design):
    slower = params.VcoTable(design.vco_n.u_v, tuple(0.9 * f for f in design.vco_n.f_hz))
    curves = vco.Curves([design.vco_p, slower])
    u = np.array([[-0.5, 0.02], [0.02, -0.5], [0.1, 0.6], [0.6, 0.1], [-0.03, 0.25]])
    lanes = curves.for_lanes(len(u))
    assert lanes.coefficients.shape == (vco.ORDER + 1, len(u), 2)
    for clip in (True, False):
        assert np.array_equal(lanes.frequency(u, clip), curves.frequency(u, clip))
    # below the table the end slope runs on past zero, and the clipped curve stops there
    assert lanes.frequency(u, clip=False)[0, 0] < 0
    assert lanes.frequency(u)[0, 0] == 0
    assert lanes.frequency(u)[3, 1] == pytest.approx(0.9 * lanes.frequency(u)[2, 0], rel=1e-6)


def test_dac_table_holds_the_level_of_every_pattern(design):
    model = loop.Loop(design.replace(ru_sigma=0.01), [loop.Lane(0, 0, 1), loop.Lane(0, 0, 2)])
    table = model.dac_table()
    for pattern in (0, 38, 449):
        bits = np.broadcast_to(loop.PATTERNS[pattern], (2, 2, 15))
        assert np.array_equal(table[:, :, pattern], model.dac_level(bits))
    assert not np.array_equal(table[0], table[1])


def test_late_update_of_some_lanes_equals_their_rows(design):
    model = loop.Loop(design, [loop.Lane(331e3, 0.7, seed) for seed in (1, 2, 3)])
    before = np.zeros((3, 2, 15), dtype=np.int8)
    before[:, :, :7] = 1
    after = before.copy()
    after[:, 0, 7:10] = 1
    z = np.zeros((3, loop.SIZE))
    z[:, loop.ONE] = 1.0
    z[:, loop.SIN] = [0.2, -0.5, 0.9]
    z[:, loop.DAC] = model.dac_level(before)
    old_inputs = z[:, loop.STATES:].copy()
    z[:, loop.DAC] = model.dac_level(after)
    jump = model.cdac_jump(before.sum(-1), after.sum(-1))

    full = model.late_update_rates(old_inputs, z, jump)
    index = np.array([2, 0])
    part = model.lanes_of(index).late_update_rates(old_inputs[index], z[index], jump[index])
    assert np.array_equal(part, full[index])
    assert not np.array_equal(full[0], full[2])
