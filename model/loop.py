"""Time-domain model of the loop, several lanes (tones or mismatch seeds) at once."""

import copy
import dataclasses

import numpy as np
import scipy.linalg

from .vco import EDGES_PER_PERIOD, STAGES, Curves

COS, SIN, OP, VP, FP, UP, THETA_P, ON, VN, FN, UN, THETA_N = range(12)
STATES = 12
DAC_P, DAC_N, NOISE, GM3, RES_P, RES_N, ONE = range(STATES, STATES + 7)
SIZE = STATES + 7

# 1.25 ns at 100 MHz; halving it moves SNDR by far less than 0.5 dB (tests/test_model.py)
SUBSTEPS = 4
NOISE_SEED = 20250
START_ONES = 8
VCO_STREAM = 2           # second key of a seed's VCO draws, so the RDAC draws stay as they were
DRAW_BLOCK = 256         # clocks of noise drawn in one call


def pair(p, n):
    """Columns p and n of the state as one slice, so that a pair is a view and not a copy."""
    return slice(p, n + 1, n - p)


OUT, VCO_IN, DELAYED, THETA = pair(OP, ON), pair(VP, VN), pair(UP, UN), pair(THETA_P, THETA_N)
DAC, RESIDUAL = pair(DAC_P, DAC_N), pair(RES_P, RES_N)


@dataclasses.dataclass(frozen=True)
class Lane:
    frequency_hz: float = 0.0    # 0 holds vin at amplitude
    amplitude: float = 0.0       # vin peak, fraction of FS
    mismatch_seed: int = None    # None leaves every unit at its nominal value
    vco_mismatch: bool = True    # False keeps both VCOs nominal under a mismatch seed
    gm_scale: float = 1.0
    noise: bool = True           # False keeps this lane quiet in a run with noise


@dataclasses.dataclass
class Record:
    code: np.ndarray     # D, shape (lanes, clocks)
    count: np.ndarray    # edges each clock, shape (lanes, 2, clocks), VCO P then N


def flagged(count):
    """Clocks where either VCO's count reaches 15 (about to wrap) or 0, shape (lanes, clocks)."""
    return np.any((count >= STAGES) | (count <= 0), axis=-2)


def stage_toggles(previous, current):
    """Edges n in (previous, current] on each stage; edge n toggles stage n mod 15."""
    stage = np.arange(STAGES)
    return (np.floor((current[..., None] - stage) / STAGES)
            - np.floor((previous[..., None] - stage) / STAGES))


def phase_bits(previous, current):
    return (stage_toggles(previous, current) % 2).astype(np.int8)


def last_edge(theta, odd_fraction=0.5):
    """Index of the last ring edge at or before the phase theta, in edges of even spacing.

    The ring's edges alternate between its rising and falling stages, so they come in pairs:
    edge 2k at theta = 2k and edge 2k + 1 at 2k + 2 odd_fraction. Even spacing (0.5) gives
    floor(theta).
    """
    even = 2 * np.floor(theta / 2)
    return even + (theta - even >= 2 * odd_fraction)


def bit_patterns():
    """Bits of every possible sample, shape (15 * 30, 15).

    The bits depend only on the last position mod 15 and on the count mod 30, so pattern
    30 (position mod 15) + (count mod 30) covers every count, negative and wrapped ones too.
    """
    position = np.repeat(np.arange(STAGES), 2 * STAGES).astype(float)
    count = np.tile(np.arange(2 * STAGES), STAGES)
    return phase_bits(position, position + count)


PATTERNS = bit_patterns()
PATTERN_ONES = PATTERNS.sum(-1).astype(np.int8)


def wrapped(x, n):
    """x mod n of whole numbers held as floats, as % gives it, at a third of its cost."""
    return x - n * np.floor(x / n)


def pattern_index(position, count):
    return (wrapped(position, STAGES) * (2 * STAGES) + wrapped(count, 2 * STAGES)).astype(np.intp)


def unit_draws(params, seed):
    if seed is None:
        return np.zeros((2, STAGES))
    return params.ru_sigma * np.random.default_rng(seed).standard_normal((2, STAGES))


def vco_draws(params, lane):
    """Relative f0 and Kv offsets of VCO P and VCO N, shape (2, 2): (f0, Kv) by side."""
    if lane.mismatch_seed is None or not lane.vco_mismatch:
        return np.zeros((2, 2))
    normal = np.random.default_rng((lane.mismatch_seed, VCO_STREAM)).standard_normal((2, 2))
    return normal * np.array([params.vco_f0_sigma, params.vco_kv_sigma])


def summing_weights(params, draws):
    """alpha = Rin's share of the summing-node conductance, beta = each unit's, per side."""
    unit = 1 / (params.ru_ohm * (1 + draws) + params.ron_ohm)
    total = 1 / params.rin_ohm + unit.sum(-1)
    return 1 / params.rin_ohm / total, unit / total[..., None]


def capacitance_matrix(params):
    vp_total = params.cc_f + params.cf_f + params.c2_f + STAGES * params.cu_f
    return np.array([[params.cl_f + params.cc_f, -params.cc_f], [-params.cc_f, vp_total]])


def rate_matrix(params, curves, alpha, omega, amplitude, offsets=np.zeros((2, 2)), gm_scale=1.0):
    """F with dx/dt = F [x, w]: states x, held inputs w.

    alpha holds one value per side; the input noise splits evenly over the two sides. offsets
    are the relative f0 and Kv offsets of each VCO (vco_draws).
    """
    def unit(index):
        row = np.zeros(SIZE)
        row[index] = 1.0
        return row

    half_swing = params.full_scale_v / 2 * amplitude
    sp = alpha[0] * (half_swing * unit(SIN) + unit(NOISE) / 2) + unit(DAC_P)
    sn = -alpha[1] * (half_swing * unit(SIN) + unit(NOISE) / 2) + unit(DAC_N)
    vd = sp - sn
    inverse = np.linalg.inv(capacitance_matrix(params))

    rates = np.zeros((STATES, SIZE))
    rates[COS, SIN] = -omega
    rates[SIN, COS] = omega

    sides = ((OP, VP, FP, UP, THETA_P, RES_P, sp, 1.0, 0),
             (ON, VN, FN, UN, THETA_N, RES_N, sn, -1.0, 1))
    for out, vco_in, follower, delayed, theta, residual, summing, sign, side in sides:
        rates[follower] = (params.follower_gain * summing - unit(follower)) / params.follower_tau_s
        out_current = (sign * (gm_scale * params.gm_s * vd + unit(GM3)) - unit(out) / params.ro_ohm
                       - (unit(out) - unit(vco_in)) / params.rb_ohm)
        in_current = (unit(out) - unit(vco_in)) / params.rb_ohm + params.cf_f * rates[follower]
        rates[out] = inverse[0, 0] * out_current + inverse[0, 1] * in_current
        rates[vco_in] = inverse[1, 0] * out_current + inverse[1, 1] * in_current
        rates[delayed] = (unit(vco_in) - unit(delayed)) / params.vco_tau_s
        f0_scale, kv_scale = 1 + offsets[side]
        rates[theta] = EDGES_PER_PERIOD * (f0_scale * curves.f0_hz[side] * unit(ONE)
                                           + kv_scale * curves.kv_hz_per_v[side] * unit(delayed)
                                           + unit(residual))
    return rates


def step_matrix(rates, step):
    augmented = np.zeros((SIZE, SIZE))
    augmented[:STATES] = rates
    return scipy.linalg.expm(augmented * step)[:STATES]


class Loop:
    def __init__(self, params, lanes, substeps=SUBSTEPS):
        self.params = params
        self.lanes = lanes
        self.curves = Curves([params.vco_p, params.vco_n])
        self.period = 1 / params.clock_hz
        self.substep = self.period / 2 / substeps
        self.substeps = substeps

        draws = np.array([unit_draws(params, lane.mismatch_seed) for lane in lanes])
        self.alpha, self.beta = summing_weights(params, draws)
        offsets = np.array([vco_draws(params, lane) for lane in lanes])
        self.f0_scale, self.kv_scale = 1 + offsets[:, :, 0], 1 + offsets[:, :, 1]
        self.gm_scale = np.array([lane.gm_scale for lane in lanes])
        self.omega = np.array([2 * np.pi * lane.frequency_hz for lane in lanes])
        self.half_swing = np.array([params.full_scale_v / 2 * lane.amplitude for lane in lanes])
        self.rates = np.array([rate_matrix(params, self.curves, a, w, lane.amplitude, o, lane.gm_scale)
                               for a, w, lane, o in zip(self.alpha, self.omega, self.lanes, offsets)])
        self.step = np.array([step_matrix(r, self.substep) for r in self.rates])
        self.to_middle = np.array([step_matrix(r, self.substep / 2)[[UP, UN]] for r in self.rates])
        inverse = np.linalg.inv(capacitance_matrix(params))
        self.charge_to_out, self.charge_to_in = inverse[0, 1], inverse[1, 1]

        # per-lane constants of the clock loop
        self.lane_curves = self.curves.for_lanes(len(lanes))
        self.f0_hz = self.f0_scale * self.curves.f0_hz
        self.kv_hz_per_v = self.kv_scale * self.curves.kv_hz_per_v
        self.alpha_sum = self.alpha[:, 0] + self.alpha[:, 1]
        self.gm3 = self.gm_scale * params.gm3_a_per_v3
        self.unit_charge = -params.cu_f * params.vdd_v
        self.zero = np.zeros((len(lanes), 2))

    def frequency(self, u):
        """Each lane's VCO frequencies at inputs u, shape (lanes, 2), with its mismatch offsets."""
        curves = self.lane_curves
        shifted = self.f0_hz + self.kv_scale * (curves.frequency(u, clip=False) - curves.f0_hz)
        return np.maximum(shifted, self.zero, out=shifted)

    def residual(self, u, out=None):
        """Each lane's VCO frequency less its linear part, as rate_matrix takes it."""
        return np.subtract(self.frequency(u) - self.f0_hz, self.kv_hz_per_v * u, out=out)

    def lanes_of(self, index):
        """A shallow copy for the lanes in index, with the arrays of late_update_rates cut to them."""
        part = copy.copy(self)
        part.lanes = [self.lanes[i] for i in index]
        for name in ("rates", "gm3", "alpha_sum", "half_swing"):
            setattr(part, name, getattr(self, name)[index])
        return part

    def dac_level(self, bits):
        """DAC part of SP - VCM and SN - VCM, shape (lanes, 2)."""
        p = self.params
        levels = np.where(bits == 1, p.vrefn_v, p.vrefp_v)
        return (self.beta * levels).sum(-1) + (self.alpha - 1) * p.vcm_v

    def dac_table(self):
        """dac_level of every bit pattern, shape (lanes, 2, patterns), in PATTERNS order."""
        shape = (len(self.lanes), 2, STAGES)
        return np.stack([self.dac_level(np.broadcast_to(bits, shape)) for bits in PATTERNS], -1)

    def differential(self, sine, dac, noise):
        return self.alpha_sum * (self.half_swing * sine + noise / 2) + dac[:, 0] - dac[:, 1]

    def cdac_jump(self, ones_before, ones_after):
        """A bit at 1 takes its bottom plate from VDD to 0, which pulls VP down."""
        jump = np.zeros((len(self.lanes), STATES))
        self.cdac_charge(ones_before, ones_after, jump)
        return jump

    def cdac_charge(self, ones_before, ones_after, jump):
        charge = self.unit_charge * (ones_after - ones_before)
        jump[:, OUT] = self.charge_to_out * charge
        jump[:, VCO_IN] = self.charge_to_in * charge

    def run(self, clocks, noise=True, seed=NOISE_SEED):
        p = self.params
        lanes = len(self.lanes)
        h = self.substep
        noisy = np.array([float(noise and lane.noise) for lane in self.lanes])
        drawing = bool(noisy.any())
        jitter = p.jitter_s * noisy[:, None]
        thermal_rms = np.sqrt(p.noise_v2_hz / (2 * h)) * noisy
        # white frequency noise: S_f = 2 (1 MHz)^2 L, a phase walk of S_f / 2 per second
        walk_rms = EDGES_PER_PERIOD * np.sqrt(1e12 * 10 ** (p.phase_noise_dbc_hz / 10)
                                              * self.period) * noisy[:, None]
        half_cos = np.cos(self.omega * h / 2)
        half_sin = np.sin(self.omega * h / 2)
        if drawing:
            draws = clock_draws(np.random.default_rng(seed), walk_rms, jitter, thermal_rms, self.substeps)
            # a lane without jitter never updates late, so only the others take the correction
            timed = np.flatnonzero(jitter[:, 0])
            timed_lanes = self.lanes_of(timed)

        z = np.zeros((lanes, SIZE))
        z[:, COS] = [1.0 if lane.frequency_hz else 0.0 for lane in self.lanes]
        z[:, SIN] = 1.0 - z[:, COS]
        z[:, THETA_P], z[:, THETA_N] = 0.25, 0.75
        z[:, ONE] = 1.0
        bits = np.zeros((lanes, 2, STAGES), dtype=np.int8)
        bits[:, :, :START_ONES] = 1
        z[:, DAC] = self.dac_level(bits)
        ones = bits.sum(-1)
        odd = p.vco_odd_fraction
        position = last_edge(z[:, THETA], odd)

        # every pattern's DAC level, read by lane, side and pattern index in one flat take
        levels = self.dac_table().ravel()
        rows = (np.arange(lanes)[:, None] * 2 + np.arange(2)) * len(PATTERNS)
        jump = np.zeros((lanes, STATES))
        stepped = np.zeros((lanes, STATES, 1))
        counts = np.zeros((clocks, lanes, 2), dtype=np.int16)
        ones_record = np.zeros((clocks, lanes, 2), dtype=PATTERN_ONES.dtype)

        for k in range(clocks):
            # rising edge: sample both rings
            if drawing:
                walk, sample_late, rise_noise, update_late, fall_noise = next(draws)
                z[:, THETA] += walk
                theta = z[:, THETA] + EDGES_PER_PERIOD * self.frequency(z[:, DELAYED]) * sample_late
            else:
                rise_noise = fall_noise = None
                theta = z[:, THETA]
            sample = last_edge(theta, odd)
            count = sample - position
            counts[k] = count
            pattern = pattern_index(position, count)
            position = sample
            new_ones = np.take(PATTERN_ONES, pattern, out=ones_record[k])

            self.advance(z, stepped, rise_noise, half_cos, half_sin)

            # falling edge: retimed bits to the RDAC and CDAC
            if drawing:
                old_inputs = z[timed, STATES:]
            z[:, DAC] = np.take(levels, rows + pattern)
            self.cdac_charge(ones, new_ones, jump)
            ones = new_ones
            if drawing:
                late_rates = timed_lanes.late_update_rates(old_inputs, z[timed], jump[timed])
                z[timed, :STATES] += update_late[timed] * late_rates
            z[:, :STATES] += jump

            self.advance(z, stepped, fall_noise, half_cos, half_sin)

        code = ones_record[:, :, 0].astype(np.int16) - ones_record[:, :, 1]
        return Record(np.ascontiguousarray(code.T), np.ascontiguousarray(counts.transpose(1, 2, 0)))

    def late_update_rates(self, old_inputs, z, jump):
        """Change of the state per second of delay of a DAC update.

        A late update leaves the old DAC level on for dt longer, so to first order the state
        moves by dt (f_old - f_new), f being the rates just before and just after the update
        (the CDAC jump included). Second-order terms are dropped, which is fine for ps of jitter.
        """
        new_inputs = z[:, STATES:].copy()
        old_inputs = old_inputs.copy()
        for inputs in (old_inputs, new_inputs):
            dac = inputs[:, pair(DAC_P - STATES, DAC_N - STATES)]
            inputs[:, GM3 - STATES] = self.gm3 * self.differential(z[:, SIN], dac, z[:, NOISE]) ** 3
        return (np.einsum("lij,lj->li", self.rates[:, :, STATES:], old_inputs - new_inputs)
                - np.einsum("lij,lj->li", self.rates[:, :, :STATES], jump))

    def advance(self, z, stepped, noise, half_cos, half_sin):
        """Half a clock in sub-steps, the gm3 current and VCO residuals held over each.

        Both are taken at the sub-step's middle. The sine is rotated there exactly, and the
        delayed VCO inputs are predicted there by the linear part with the last residuals.
        noise holds the thermal noise of each sub-step, or is None in a quiet run.
        """
        column = z[:, :, None]
        for substep in range(self.substeps):
            if noise is not None:
                z[:, NOISE] = noise[substep]
            sine = z[:, SIN] * half_cos + z[:, COS] * half_sin
            vd = self.differential(sine, z[:, DAC], z[:, NOISE])
            np.multiply(self.gm3, vd ** 3, out=z[:, GM3])
            middle = np.matmul(self.to_middle, column)[:, :, 0]
            self.residual(middle, out=z[:, RESIDUAL])
            np.matmul(self.step, column, out=stepped)
            z[:, :STATES] = stepped[:, :, 0]


def clock_draws(rng, walk_rms, jitter, thermal_rms, substeps, block=DRAW_BLOCK):
    """Scaled normal draws of each clock, taken from rng a block of clocks at a time.

    A clock draws, in this order: the rings' phase walks (lanes, 2), the sampling jitter, the
    thermal noise of each rising-half sub-step, the update jitter and the thermal noise of each
    falling-half sub-step. Drawing a block at once gives exactly the numbers of one call each.
    """
    lanes = len(thermal_rms)
    while True:
        normal = rng.standard_normal((block, 4 + 2 * substeps, lanes))
        walk = walk_rms * normal[:, :2].reshape(block, lanes, 2)
        sample_late = jitter * normal[:, 2].reshape(block, lanes, 1)
        rise_noise = thermal_rms * normal[:, 3:3 + substeps]
        update_late = jitter * normal[:, 3 + substeps].reshape(block, lanes, 1)
        fall_noise = thermal_rms * normal[:, 4 + substeps:]
        yield from zip(walk, sample_late, rise_noise, update_late, fall_noise)


def simulate(params, lanes, clocks, noise=True, substeps=SUBSTEPS, seed=NOISE_SEED):
    return Loop(params, lanes, substeps).run(clocks, noise=noise, seed=seed)


def pulse_edges(params, clocks):
    """Extra edges of VCO P in each clock after one more P bit at 1 for the first clock, from
    the linear part of the loop alone."""
    model = Loop(params, [Lane()])
    whole = step_matrix(model.rates[0], model.period)
    jump = model.cdac_jump(np.zeros((1, 2)), np.array([[1.0, 0.0]]))[0]
    z = np.zeros(SIZE)
    z[:STATES] = jump
    z[DAC_P] = model.beta[0, 0, 0] * (params.vrefn_v - params.vrefp_v)
    theta = []
    for clock in range(clocks):
        z[:STATES] = whole @ z
        if clock == 0:
            z[:STATES] -= jump
            z[DAC_P] = 0.0
        theta.append(z[THETA_P])
    return np.diff(theta, prepend=0.0)
