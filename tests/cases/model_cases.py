# Generator of tests/cases/model_typical.json, the error model's typical parameter set: python3 tests/cases/model_cases.py
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from model.levels import read_levels  # noqa: E402

OUTPUT = Path(__file__).resolve().parent / "model_typical.json"
STAGE1_SIZES = {"g1": 48, "g2": 24, "g3": 12, "g4": 6, "g5": 3, "cf": 32, "dummy": 3}
STAGE2_SIZES = {"g1": 48, "g2": 24, "g3": 12, "g4": 6, "g5": 3, "rest": 32, "split": 3}
UNIT1_F = 34e-15
UNIT2_F = 5.5e-15


def ideal_cp1(levels, unit=UNIT1_F):
    """Cp1 that makes REF1 of levels.inc exact, REF1 = (FS/1.5)(Ctot1 + Cp1)/Ctot1."""
    full_scale = 1024 * levels["lsb"]
    return 128 * unit * (levels["ref1"] / (full_scale / 1.5) - 1)


def ideal_params(levels=None):
    """Ideal units, no parasitic beyond the Cp1 that REF1 assumes, no offset, noise or distortion."""
    levels = read_levels() if levels is None else levels
    cp1 = ideal_cp1(levels)
    return {
        "corner": "tt", "seed": 0, "mismatch": False, "temp_c": 27.0, "vdda_v": 1.8,
        "cdac1_f": {side: {key: [UNIT1_F] * size for key, size in STAGE1_SIZES.items()} for side in "pn"},
        "cdac2_f": {side: {key: [UNIT2_F] * size for key, size in STAGE2_SIZES.items()} for side in "pn"},
        "cp1_f": {"p": cp1, "n": cp1},
        "cp2_f": {"p": 40e-15, "n": 40e-15},
        "ota_gain": [[vod, 1e12] for vod in (-0.2, -0.1, 0.0, 0.1, 0.2)],
        "ota_offset_v": 0.0,
        "settle_error": [[-0.2, 0.0], [0.0, 0.0], [0.2, 0.0]],
        "amp_noise_v2": 0.0,
        "comp1_offset_v": 0.0,
        "trim_step_v": 1.8e-3,
        "comp1_noise_v": 0.0,
        "comp2_offset_v": 0.0,
        "comp2_noise_v": 0.0,
        "sampler": {"freq_hz": 2.4e6, "amplitude_v": 0.713, "thd_db": -300.0,
                    "harmonics": [[k, 0.0, 0.0] for k in (2, 3, 4, 5)]},
    }


def typical_params(levels=None, seed=1):
    """Budget values of the Motnull architecture, with one draw of the kit's MIM mismatch.

    sigma(dC/C) = 0.47 %um / side: 0.12 % for the 4 um stage-1 unit, 0.31 % for the 1.5 um stage-2 unit.
    """
    levels = read_levels() if levels is None else levels
    rng = np.random.default_rng(seed)
    params = ideal_params(levels)

    def units(sizes, unit, sigma):
        return {side: {key: [float(value) for value in unit * (1 + sigma * rng.standard_normal(size))]
                       for key, size in sizes.items()} for side in "pn"}

    harmonics = [[2, 10 ** (-76 / 20), 0.4], [3, 10 ** (-71.5 / 20), -1.2],
                 [4, 10 ** (-88 / 20), 0.9], [5, 10 ** (-82 / 20), 2.1]]
    thd = 10 * math.log10(sum(amplitude ** 2 for _, amplitude, _ in harmonics))
    params.update({
        "seed": seed, "mismatch": True,
        "cdac1_f": units(STAGE1_SIZES, UNIT1_F, 0.0047 / 4),
        "cdac2_f": units(STAGE2_SIZES, UNIT2_F, 0.0047 / 1.5),
        "cp1_f": {"p": 87e-15, "n": 87e-15},
        "ota_gain": [[-0.2, 1900.0], [-0.1, 2150.0], [0.0, 2200.0], [0.1, 2150.0], [0.2, 1900.0]],
        "ota_offset_v": 1e-3,
        # FS2/1024 left at the ends of the swing, short of the settled value
        "settle_error": [[-0.2, 0.39e-3], [0.0, 0.0], [0.2, -0.39e-3]],
        # OTA 2e-8 V^2 at the input, times (1/beta)^2 at the output
        "amp_noise_v2": 2e-8 * 4.08 ** 2,
        "comp1_offset_v": 4e-3,
        "comp1_noise_v": 0.4e-3,
        "comp2_offset_v": 2e-3,
        "comp2_noise_v": 0.8e-3,
        "sampler": {"freq_hz": 2.4e6, "amplitude_v": 0.713, "thd_db": thd, "harmonics": harmonics},
    })
    return params


def main():
    text = json.dumps(typical_params(), indent=1)
    header = '{"generated_by": "tests/cases/model_cases.py, edit and rerun the generator, not this file",\n'
    OUTPUT.write_text(header + text[1:].lstrip("\n") + "\n")


if __name__ == "__main__":
    main()
