"""Error model of the Motnull converter, decision by decision as the sequencer runs it."""
import math

import numpy as np

from model.checks import check_params
from model.levels import read_levels

BOLTZMANN = 1.380649e-23

# Sequencer constants, as in rtl/motnull_seq.sv
TRIM_BITS = 6
TRIM_MID = 1 << (TRIM_BITS - 1)
TRIM_VOTES = 3
OFFSET_CONVERSIONS = 4
CODE_MAX = 1023


# Mechanisms

def ktc_power(c_p, c_n, temp_c):
    """Differential sampled noise power kT/Cp + kT/Cn in V^2, which is 2kT/C for equal sides."""
    temp_k = temp_c + 273.15
    return BOLTZMANN * temp_k / c_p + BOLTZMANN * temp_k / c_n


def dac_steps(groups_p, groups_n, top_p, top_n, ref):
    """Differential top-plate step of each switched group, (REF/2)(Ck,p/Ctop,p + Ck,n/Ctop,n).

    Ctop is the whole capacitance of a top plate, its 128 units and the parasitic.
    """
    return 0.5 * ref * (np.asarray(groups_p) / top_p + np.asarray(groups_n) / top_n)


def residue_gain(top_p, top_n, cf_p, cf_n):
    """Closed-loop gain 1/beta of the flip-around amplifier, 2 Gp Gn/(Gp + Gn) with G = Ctop/Cf a side.

    Each side gives Vout = -G (Vtop - Vx), and the output common mode is held at VCM, so the
    differential gain is the harmonic mean of the two sides.
    """
    gain_p, gain_n = top_p / cf_p, top_n / cf_n
    return 2 * gain_p * gain_n / (gain_p + gain_n)


def open_loop_gain(vod, table):
    """A(vod) from the ota_gain table, with 1/A linear between points and held beyond the ends.

    Interpolating 1/A keeps a very high gain at one point from masking the drop at the next.
    """
    outputs, gains = zip(*table)
    return 1 / np.interp(vod, outputs, 1 / np.asarray(gains))


def amplify(vt, closed_gain, offset_v, table, iterations=6):
    """Settled residue vod = (vt - Vos)/beta / (1 + 1/(A(vod) beta)), with 1/beta = closed_gain.

    The offset sits at the OTA input and reaches the output times 1/beta. A(vod) is the
    large-signal gain vod/(vid - Vos), so the fixed point converges in a few steps when A beta >> 1.
    """
    ideal = closed_gain * (np.asarray(vt, dtype=float) - offset_v)
    vod = ideal
    for _ in range(iterations):
        vod = ideal / (1 + closed_gain / open_loop_gain(vod, table))
    return vod


def settling_error(vod, table):
    """Residue at the end of amplify minus its settled value, err(vod) from the settle_error table."""
    outputs, errors = zip(*table)
    return np.interp(vod, outputs, errors)


def stage2_scale(total_p, total_n, top_p, top_n):
    """Share of the residue on the stage-2 top plates, (Ct2,p/Ctop2,p + Ct2,n/Ctop2,n)/2.

    Stage 2 samples on its bottom plates, so Cp2 scales the residue and the DAC steps alike.
    """
    return 0.5 * (total_p / top_p + total_n / top_n)


def comparator(vin, offset_v, noise_v, rng):
    """Decision 1 when vin - offset + noise > 0; noise is Gaussian with noise_v rms."""
    vin = np.asarray(vin, dtype=float)
    if noise_v > 0 and rng is not None:
        vin = vin + rng.normal(0.0, noise_v, vin.shape)
    return vin - offset_v > 0


def trim_offset(code, offset_v, step_v):
    """comp1 offset at a trim code, offset(32) - (code - 32) step; a positive step lowers it."""
    return offset_v - (code - TRIM_MID) * step_v


def trim_search(offset_v, step_v, noise_v, rng):
    """Binary search of the comp1 trim code as the sequencer runs it.

    The top plates sit at VCM on the calibration switches. Each step sets its trial bit, takes
    TRIM_VOTES firings and clears the bit on a majority of ones, which means the code is too high.
    """
    code = trial = TRIM_MID
    for _ in range(TRIM_BITS):
        ones = comparator(np.zeros(TRIM_VOTES), trim_offset(code, offset_v, step_v), noise_v, rng)
        if ones.sum() > TRIM_VOTES // 2:
            code &= ~trial
        trial >>= 1
        code |= trial
    return code


def offset_code(differences):
    """OFFSET from the counted D2 - 32, the mean rounded half up as (sum + 2) >> 2."""
    return (int(np.sum(differences)) + 2) >> 2


def sampler_distortion(theta, amplitude_v, sampler):
    """Sampler harmonics sum_k a_k (A/A_sim)^(k-1) A cos(k theta + phi_k) for k = 2..5.

    a_k and phi_k are relative to the fundamental A cos(theta), and a harmonic of order k
    grows as A^k, so the relative level is rescaled from the simulated amplitude A_sim.
    """
    ratio = amplitude_v / sampler["amplitude_v"]
    total = np.zeros_like(np.asarray(theta, dtype=float))
    for order, (relative, phase) in sampler["harmonics"].items():
        total += relative * ratio ** (order - 1) * amplitude_v * np.cos(order * theta + phase)
    return total


# Converter

class Converter:
    """Stage 1, the residue amplifier, stage 2 and the correction, for arrays of input samples.

    noise=False gives the noiseless transfer (offsets, mismatch, gain and settling only).
    """

    def __init__(self, params, levels=None, noise=True, seed=None):
        self.params = check_params(params)
        self.levels = read_levels() if levels is None else levels
        self.noise = noise
        self.rng = np.random.default_rng(self.params["seed"] if seed is None else seed)
        p = self.params

        # Stage 1 array
        cdac1, cp1 = p["cdac1_f"], p["cp1_f"]
        self.groups1 = [key for key in cdac1["p"] if key.startswith("g")]
        self.groups1.sort(key=lambda key: int(key[1:]))
        side1 = {side: {key: sum(values) for key, values in cdac1[side].items()} for side in "pn"}
        self.top1 = {side: sum(side1[side].values()) + cp1[side] for side in "pn"}
        self.dac1 = dac_steps([side1["p"][key] for key in self.groups1],
                              [side1["n"][key] for key in self.groups1],
                              self.top1["p"], self.top1["n"], self.levels["ref1"])
        self.closed_gain = residue_gain(self.top1["p"], self.top1["n"], side1["p"]["cf"], side1["n"]["cf"])
        self.ktc1_v2 = ktc_power(self.top1["p"], self.top1["n"], p["temp_c"])

        # Stage 2 array
        cdac2, cp2 = p["cdac2_f"], p["cp2_f"]
        side2 = {side: {key: sum(values) for key, values in cdac2[side].items()} for side in "pn"}
        total2 = {side: sum(side2[side].values()) for side in "pn"}
        self.top2 = {side: total2[side] + cp2[side] for side in "pn"}
        self.dac2 = dac_steps([side2["p"][key] for key in self.groups1],
                              [side2["n"][key] for key in self.groups1],
                              self.top2["p"], self.top2["n"], self.levels["ref2"])
        self.scale2 = stage2_scale(total2["p"], total2["n"], self.top2["p"], self.top2["n"])
        # Only the P split units leave VCM in an offset conversion, to VREFP2.
        self.split_step = 0.5 * self.levels["ref2"] * side2["p"]["split"] / self.top2["p"]
        self.ktc2_v2 = ktc_power(self.top2["p"], self.top2["n"], p["temp_c"])

        self.bits1 = len(self.groups1)
        self.bits2 = self.bits1 + 1
        # Calibration state after reset, before any calibration
        self.trim = TRIM_MID
        self.offset = 0

    # Random draws
    def gauss(self, power_v2, shape):
        if not self.noise or power_v2 <= 0:
            return np.zeros(shape)
        return self.rng.normal(0.0, math.sqrt(power_v2), shape)

    @property
    def noise_rng(self):
        return self.rng if self.noise else None

    @property
    def comp1_residual_v(self):
        return trim_offset(self.trim, self.params["comp1_offset_v"], self.params["trim_step_v"])

    # Stage 1: sample, then decisions 1 to 5, each switching its group
    def stage1(self, vin):
        vt = np.asarray(vin, dtype=float) + self.gauss(self.ktc1_v2, np.shape(vin))
        code = np.zeros(vt.shape, dtype=np.int64)
        for k in range(self.bits1):
            decision = comparator(vt, self.comp1_residual_v, self.params["comp1_noise_v"], self.noise_rng)
            code = 2 * code + decision
            vt = vt + np.where(decision, -self.dac1[k], self.dac1[k])
        return code, vt

    # Residue amplifier: gain error, offset, settling and noise
    def residue(self, vt):
        p = self.params
        vod = amplify(vt, self.closed_gain, p["ota_offset_v"], p["ota_gain"])
        vod = vod + settling_error(vod, p["settle_error"])
        return vod + self.gauss(p["amp_noise_v2"], np.shape(vod))

    # Stage 2: bottom-plate sample, decisions 1 to 6, the last one not applied
    def stage2(self, vod, calibrating=False):
        top = self.scale2 * np.asarray(vod, dtype=float) + self.gauss(self.ktc2_v2, np.shape(vod))
        if calibrating:
            top = top + self.split_step
        code = np.zeros(top.shape, dtype=np.int64)
        for k in range(self.bits2):
            decision = comparator(top, self.params["comp2_offset_v"], self.params["comp2_noise_v"],
                                  self.noise_rng)
            code = 2 * code + decision
            if k < self.bits1:
                top = top + np.where(decision, -self.dac2[k], self.dac2[k])
        return code

    # DOUT = clamp(32 D1 + D2 - 16 - OFFSET, 0, 1023)
    def correct(self, coarse, fine, offset=None):
        offset = self.offset if offset is None else offset
        weight = 1 << (self.bits2 - 1)
        return np.clip(weight * coarse + fine - weight // 2 - offset, 0, CODE_MAX)

    def convert(self, vin, offset=None):
        coarse, vt = self.stage1(vin)
        fine = self.stage2(self.residue(vt))
        return self.correct(coarse, fine, offset)

    def calibrate(self):
        """Trim search, then extended offset cancellation with the stage-1 DAC at mid-scale."""
        p = self.params
        self.trim = trim_search(p["comp1_offset_v"], p["trim_step_v"], p["comp1_noise_v"], self.noise_rng)

        # VCM sampled on the top plates through the calibration switches, every group at VCM
        vt = self.gauss(self.ktc1_v2, (OFFSET_CONVERSIONS,))
        fine = self.stage2(self.residue(vt), calibrating=True)
        self.offset = offset_code(fine - (1 << (self.bits2 - 1)))
        return self.trim, self.offset
