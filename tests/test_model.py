import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from model.checks import ParamsError  # noqa: E402
from model.converter import Converter, amplify, comparator, ktc_power, trim_search  # noqa: E402
from model.figures import (coherent_cycles, evaluate, linearity, offset_lsb, sndr,  # noqa: E402
                           transition_levels)
from model.levels import LEVELS_FILE, LevelsError, read_levels  # noqa: E402
from model_cases import UNIT1_F, UNIT2_F, ideal_cp1, ideal_params  # noqa: E402

LEVELS = read_levels()
LSB = LEVELS["lsb"]
FULL_SCALE = 1024 * LSB
TYPICAL = ROOT / "tests" / "cases" / "model_typical.json"


def quiet(params, calibrate=True):
    converter = Converter(params, LEVELS, noise=False)
    if calibrate:
        converter.calibrate()
    return converter


# Levels

def test_levels_from_levels_inc():
    assert LEVELS["ref2"] == pytest.approx(LEVELS["ref1"] / 4)
    assert LEVELS["lsb"] == pytest.approx(1.6 / 1024)
    assert LEVELS["vcm"] == pytest.approx(0.9)


@pytest.mark.parametrize("old, new", [(".param ref1 = 1.0878", ".param ref1 = 1.08.78"),
                                      (".param vcm = 0.9", ".param vcm = {0.9*}"),
                                      (".param lsb = {1.6/1024}", "* lsb removed"),
                                      (".param ref2 = {ref1/4}", ".param ref2 = {refx/4}")])
def test_garbled_levels_raise(tmp_path, old, new):
    text = LEVELS_FILE.read_text()
    assert old in text
    garbled = tmp_path / "levels.inc"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(LevelsError):
        read_levels(garbled)


def test_missing_levels_file_raises(tmp_path):
    with pytest.raises(LevelsError):
        read_levels(tmp_path / "levels.inc")


# Ideal converter

def test_ideal_sndr():
    # 6.02*10 + 1.76 - 1 dB for quantization alone at -1 dBFS
    assert sndr(quiet(ideal_params()))["sndr_db"] == pytest.approx(60.96, abs=0.2)


def test_ideal_linearity():
    dnl, inl = linearity(transition_levels(quiet(ideal_params())))
    assert len(dnl) == 1022 and len(inl) == 1022
    assert np.abs(dnl).max() < 1e-5
    assert np.abs(inl).max() < 1e-5


def test_ideal_transitions_on_the_lsb_grid():
    levels = transition_levels(quiet(ideal_params()))
    ideal = (np.arange(1, 1024) - 512) * LSB
    assert np.abs(levels - ideal).max() < 1e-6 * LSB


def test_coherent_cycles_prime():
    cycles = coherent_cycles(2.4e6, 8192)
    assert cycles == 3931
    assert all(cycles % divisor for divisor in range(2, 63))


# Capacitor mismatch

def test_doubled_group1_unit_dnl():
    # One unit of group 1 on the P side doubled, and Cp1 on that side lowered by one unit so that
    # the top-plate total stays ideal. Then only the group-1 step on P grows, by (REF1/2) u/Ctop =
    # FS/384 = 8/3 LSB: the lower half of the transfer moves down by 8/3 LSB, the upper half up.
    # First crossings: T(k) = k - 8/3 up to k = 514 (the last code below mid-scale), T(515) = 515 + 8/3,
    # so code 514 is 1 + 16/3 LSB wide. The end-point line stretches every LSB by 1 + 16/(3*1022).
    params = ideal_params()
    params["cdac1_f"]["p"]["g1"][0] = 2 * UNIT1_F
    params["cp1_f"]["p"] -= UNIT1_F
    dnl, inl = linearity(transition_levels(quiet(params)))

    stretch = 1 + 16 / (3 * 1022)
    expected = np.full(1022, 1 / stretch - 1)
    expected[514 - 1] = (1 + 16 / 3) / stretch - 1
    assert dnl[514 - 1] == pytest.approx(5.3005, abs=1e-3)
    assert np.abs(dnl - expected).max() < 1e-5

    codes = np.arange(1, 1023)
    expected_inl = np.where(codes <= 514, (codes - 1) * (1 / stretch - 1),
                            (codes - 1 + 16 / 3) / stretch - (codes - 1))
    assert np.abs(inl - expected_inl).max() < 1e-5


def test_stage1_steps_follow_units():
    params = ideal_params()
    converter = quiet(params, calibrate=False)
    top = 128 * UNIT1_F + ideal_cp1(LEVELS)
    steps = [0.5 * LEVELS["ref1"] * 2 * size * UNIT1_F / top for size in (48, 24, 12, 6, 3)]
    assert converter.dac1 == pytest.approx(steps)
    # FS/4 down to FS/64 when REF1 matches Cp1
    assert converter.dac1 == pytest.approx([FULL_SCALE / 4 / 2 ** k for k in range(5)])


# kT/C

def test_ktc_hand_value():
    # 2kT/C for 1 pF at 27 C: 2 * 1.380649e-23 * 300.15 / 1e-12
    assert ktc_power(1e-12, 1e-12, 27.0) == pytest.approx(8.288e-9, rel=1e-3)
    assert ktc_power(2e-12, 1e-12, 27.0) == pytest.approx(6.216e-9, rel=1e-3)


def test_ktc_of_both_stages():
    converter = quiet(ideal_params(), calibrate=False)
    two_kt = 2 * 1.380649e-23 * 300.15
    assert converter.ktc1_v2 == pytest.approx(two_kt / (128 * UNIT1_F + ideal_cp1(LEVELS)))
    assert converter.ktc2_v2 == pytest.approx(two_kt / (128 * UNIT2_F + 40e-15))
    # Stage 1 alone: 2kT/(4.352 pF + 86 fF) is about 1.87e-9 V^2
    assert converter.ktc1_v2 == pytest.approx(1.867e-9, rel=2e-3)


def test_ktc_drawn_at_sampling():
    params = ideal_params()
    converter = Converter(params, LEVELS, noise=True, seed=3)
    draws = converter.gauss(converter.ktc1_v2, (200000,))
    assert draws.var() == pytest.approx(converter.ktc1_v2, rel=0.02)


# Inter-stage gain

def test_gain_error_moves_residue():
    # 1/beta = (Ctot1 + Cp1)/Cf = 4 REF1/(FS/1.5) = 4.0793, A = 100:
    # 10 mV -> 10 mV * 4.0793 / (1 + 4.0793/100) = 39.195 mV
    params = ideal_params()
    params["ota_gain"] = [[vod, 100.0] for vod in (-0.2, -0.1, 0.0, 0.1, 0.2)]
    converter = quiet(params, calibrate=False)
    assert converter.closed_gain == pytest.approx(4.0793, rel=1e-4)
    assert converter.residue(np.array([10e-3]))[0] == pytest.approx(39.195e-3, rel=1e-4)
    assert converter.residue(np.array([-10e-3]))[0] == pytest.approx(-39.195e-3, rel=1e-4)


def test_gain_follows_output_swing():
    # A falls to 50 above +0.1 V: a residue near +0.2 V sees 1/(1 + 4/50) less gain
    table = [[-0.2, 1e9], [-0.1, 1e9], [0.0, 1e9], [0.1, 50.0], [0.2, 50.0]]
    assert amplify(np.array([0.05]), 4.0, 0.0, table)[0] == pytest.approx(0.2 / (1 + 4 / 50), rel=1e-3)
    assert amplify(np.array([-0.05]), 4.0, 0.0, table)[0] == pytest.approx(-0.2, rel=1e-6)


def test_settling_error_added():
    params = ideal_params()
    params["settle_error"] = [[-0.2, 2e-3], [0.0, 0.0], [0.2, -2e-3]]
    converter = quiet(params, calibrate=False)
    vt = 0.1 / converter.closed_gain
    assert converter.residue(np.array([vt]))[0] == pytest.approx(0.1 - 1e-3, rel=1e-6)


# Amplifier offset and calibration

def test_ota_offset_shift_and_calibration():
    # +1 mV at the OTA input gives -4.0793 mV at its output, -0.640 LSB2 of 6.3738 mV (3/128 REF2),
    # so the uncalibrated transfer moves right by 1 mV. Calibration sees D2 - 32 =
    # floor((-4.0793 + 3.1869)/6.3738) = -1 four times, so OFFSET = (-4 + 2) >> 2 = -1,
    # and the mid transition comes back to 1 - 1.5625 = -0.5625 mV.
    params = ideal_params()
    params["ota_offset_v"] = 1e-3
    raw = quiet(params, calibrate=False)
    assert raw.residue(np.zeros(1))[0] == pytest.approx(-4.0793e-3, rel=1e-4)
    assert transition_levels(raw)[512 - 1] == pytest.approx(1e-3, abs=1e-8)

    calibrated = quiet(params)
    assert calibrated.offset == -1
    assert transition_levels(calibrated)[512 - 1] == pytest.approx(-0.5625e-3, abs=1e-8)
    # A shorted input now gives 512 four times
    assert offset_lsb(calibrated) == pytest.approx(0.5)


def test_comp2_offset_cancelled():
    # +5 mV at comp2 is 5/0.9462 = 5.285 mV of residue (Cp2 scales it), 0.829 LSB2, so the
    # transfer moves right by 0.829 LSB. Calibration reads D2 - 32 = floor(0.5 - 0.829) = -1
    # four times, OFFSET = -1, and the mid transition lands at (0.829 - 1) LSB.
    params = ideal_params()
    params["comp2_offset_v"] = 5e-3
    converter = quiet(params)
    assert converter.scale2 == pytest.approx(704 / 744, rel=1e-6)
    assert converter.offset == -1
    assert transition_levels(converter)[512 - 1] == pytest.approx(-0.171 * LSB, abs=0.002 * LSB)


# Comparators

def test_trim_search_hand_codes():
    # offset(code) = 4 mV - (code - 32) 1.8 mV stays positive up to code 34: residual 0.4 mV
    assert trim_search(4e-3, 1.8e-3, 0.0, None) == 34
    # -4 mV: the last positive offset is at code 29, residual 1.4 mV
    assert trim_search(-4e-3, 1.8e-3, 0.0, None) == 29
    params = ideal_params()
    params["comp1_offset_v"] = 4e-3
    converter = quiet(params)
    assert converter.trim == 34
    assert converter.comp1_residual_v == pytest.approx(0.4e-3)


def test_comparator_noise():
    # P(noise > 0.3 mV) for 1 mV rms is 1 - Phi(0.3) = 0.3821
    rng = np.random.default_rng(5)
    ones = comparator(np.zeros(200000), 0.3e-3, 1e-3, rng)
    assert ones.mean() == pytest.approx(0.3821, abs=0.005)


def test_amplifier_noise():
    params = ideal_params()
    params["amp_noise_v2"] = 1e-6
    converter = Converter(params, LEVELS, noise=True, seed=7)
    residue = converter.residue(np.zeros(200000))
    assert residue.std() == pytest.approx(1e-3, rel=0.01)


def test_noise_is_repeatable():
    params = ideal_params()
    params["comp2_noise_v"] = 2e-3
    first = sndr(Converter(params, LEVELS, noise=True, seed=11))["sndr_db"]
    second = sndr(Converter(params, LEVELS, noise=True, seed=11))["sndr_db"]
    assert first == second


# Sampler distortion

def test_sampler_harmonic_lands_in_spectrum():
    # HD3 at -60 dBc of a -1 dBFS sine reads -61 dBFS at its aliased bin
    params = ideal_params()
    params["sampler"]["harmonics"][1] = [3, 1e-3, 0.5]
    converter = quiet(params)
    sine = sndr(converter)
    cycles = coherent_cycles(2.4e6, 8192)
    alias = (3 * cycles) % 8192
    alias = min(alias, 8192 - alias)
    assert sine["spectrum_dbfs"][alias] == pytest.approx(-61.0, abs=0.3)
    assert sine["sndr_db"] < 60.96 - 1.5


# Parameter checks

def mutate(change):
    params = ideal_params()
    change(params)
    return params


@pytest.mark.parametrize("change", [
    lambda p: p.pop("comp2_noise_v"),
    lambda p: p.pop("mismatch"),
    lambda p: p["cdac1_f"]["n"].pop("dummy"),
    lambda p: p["sampler"].pop("harmonics"),
    lambda p: p["cdac1_f"]["p"]["g3"].pop(),
    lambda p: p["cdac2_f"]["n"]["g1"].append(UNIT2_F),
    lambda p: p["cdac2_f"]["p"]["split"].pop(),
    lambda p: p["cdac1_f"]["p"]["g2"].__setitem__(5, float("nan")),
    lambda p: p.__setitem__("ota_offset_v", float("inf")),
    lambda p: p["cp2_f"].__setitem__("n", float("nan")),
    lambda p: p.__setitem__("ota_gain", p["ota_gain"][:4]),
    lambda p: p.__setitem__("ota_gain", p["ota_gain"][::-1]),
    lambda p: p.__setitem__("settle_error", [[-0.2, 0.0], [0.0, float("nan")], [0.2, 0.0]]),
    lambda p: p["sampler"]["harmonics"].pop(),
    lambda p: p.__setitem__("comp1_noise_v", "0.5e-3"),
])
def test_bad_params_raise(change):
    with pytest.raises(ParamsError):
        Converter(mutate(change), LEVELS)


def test_typical_case_file():
    params = json.loads(TYPICAL.read_text())
    results = evaluate(copy.deepcopy(params), LEVELS)
    assert 56 < results["sndr_db"] < 60.96
    assert -0.75 < results["dnl_lsb_min"] <= results["dnl_lsb_max"] < 0.75
    assert abs(results["offset_lsb"]) <= 2
    assert math.isfinite(results["inl_lsb_max"])


def test_sine_runs_at_the_specified_frequency_whatever_the_sampler_run():
    # the sampler deck's own record sits at 2.27 MHz; the SNDR test stays at 2.4 MHz
    params = ideal_params()
    params["sampler"]["freq_hz"] = 2.27e6
    sine = sndr(quiet(params))
    assert sine["frequency_hz"] == pytest.approx(2.4e6, rel=0.002)
