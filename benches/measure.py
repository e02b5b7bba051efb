#!/usr/bin/env python3
"""Figures of the whole-converter decks, from the lines that the deck wrote to run.log.

staircase: `level E code C` for the eight levels and `supply I V` -> error_lsb, vdda_mw
offset:    `conversion K code C offset O` for the four conversions -> cal_lsb, raw_lsb
sine:      `record N samples M cycles` and `sample K code C` -> sndr_db, sfdr_db, enob
table:     the staircase as input, code and error for each level, from a run folder
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.figures import coherent_spectrum  # noqa: E402
from model.levels import read_levels  # noqa: E402

STAIRCASE_LEVELS = (64, 192, 320, 448, 576, 704, 832, 960)
OFFSET_CONVERSIONS = 4
# A shorted input lies on the edge between codes 511 and 512.
MID_EDGE = 511.5

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
LEVEL = re.compile(rf"^level {NUMBER} code {NUMBER}$")
SUPPLY = re.compile(rf"^supply {NUMBER} {NUMBER}$")
CONVERSION = re.compile(rf"^conversion {NUMBER} code {NUMBER} offset {NUMBER}$")
RECORD = re.compile(rf"^record {NUMBER} samples {NUMBER} cycles$")
SAMPLE = re.compile(rf"^sample {NUMBER} code {NUMBER}$")


def whole(text, what):
    """A count or code that ngspice printed as a number, which must be a whole one."""
    value = float(text)
    if abs(value - round(value)) > 1e-3:
        raise MeasureError(f"{what} {text} is not a whole number")
    return int(round(value))


class MeasureError(Exception):
    pass


def worst(errors):
    """The error of largest magnitude, keeping its sign; the first one wins a tie."""
    if not errors:
        raise MeasureError("no error to judge")
    result = errors[0]
    for error in errors[1:]:
        if abs(error) > abs(result):
            result = error
    return result


def levels_and_supply(text):
    levels, supply = {}, None
    for line in text.splitlines():
        line = line.strip()
        if match := LEVEL.match(line):
            expected, code = float(match.group(1)), float(match.group(2))
            if expected in levels:
                raise MeasureError(f"level {expected:g} appears twice")
            levels[expected] = code
        elif match := SUPPLY.match(line):
            if supply is not None:
                raise MeasureError("supply appears twice")
            supply = (float(match.group(1)), float(match.group(2)))
    missing = [level for level in STAIRCASE_LEVELS if level not in levels]
    if missing or len(levels) != len(STAIRCASE_LEVELS):
        raise MeasureError(f"expected the eight levels {STAIRCASE_LEVELS}, missing {missing}, got {sorted(levels)}")
    return levels, supply


def table(text):
    levels, _ = levels_and_supply(text)
    rows = []
    lsb = read_levels()["lsb"]
    for level in STAIRCASE_LEVELS:
        code = round(levels[level])
        rows.append(f"level {level}: input {(level - MID_EDGE) * lsb:+.6f} V, code {code}, error {code - level:+d} LSB")
    return rows


def staircase(text):
    levels, supply = levels_and_supply(text)
    if supply is None:
        raise MeasureError("no supply line")
    current, volts = supply
    if volts <= 0:
        raise MeasureError(f"supply voltage {volts} is not positive")
    errors = [round(levels[level]) - level for level in STAIRCASE_LEVELS]
    # VDDA's source current is negative while it delivers power
    return {"error_lsb": worst(errors), "vdda_mw": -current * volts * 1e3}


def offset(text):
    conversions = {}
    for line in text.splitlines():
        if match := CONVERSION.match(line.strip()):
            index = whole(match.group(1), "conversion")
            if index in conversions:
                raise MeasureError(f"conversion {index} appears twice")
            conversions[index] = (whole(match.group(2), "code"), whole(match.group(3), "offset"))
    if sorted(conversions) != list(range(1, OFFSET_CONVERSIONS + 1)):
        raise MeasureError(f"expected conversions 1 to {OFFSET_CONVERSIONS}, got {sorted(conversions)}")
    codes = [code for code, _ in conversions.values()]
    raw = [code + stored for code, stored in conversions.values()]
    return {"cal_lsb": sum(codes) / len(codes) - MID_EDGE, "raw_lsb": sum(raw) / len(raw) - MID_EDGE}


def sine(text):
    record, samples = None, {}
    for line in text.splitlines():
        line = line.strip()
        if match := RECORD.match(line):
            if record is not None:
                raise MeasureError("record appears twice")
            record = (whole(match.group(1), "record length"), whole(match.group(2), "cycle count"))
        elif match := SAMPLE.match(line):
            index = whole(match.group(1), "sample")
            if index in samples:
                raise MeasureError(f"sample {index} appears twice")
            samples[index] = whole(match.group(2), "code")
    if record is None:
        raise MeasureError("no record line")
    count, cycles = record
    if sorted(samples) != list(range(count)):
        raise MeasureError(f"expected samples 0 to {count - 1}, got {len(samples)}")
    try:
        spectrum = coherent_spectrum([samples[k] for k in range(count)], cycles)
    except ValueError as error:
        raise MeasureError(str(error)) from error
    # the sine's amplitude in codes shows a clipped or absent input
    return {"sndr_db": spectrum["sndr_db"], "sfdr_db": spectrum["sfdr_db"],
            "enob": (spectrum["sndr_db"] - 1.76) / 6.02, "amplitude_codes": spectrum["amplitude_codes"]}


MODES = {"staircase": staircase, "offset": offset, "sine": sine}


def main(argv):
    if not argv or argv[0] not in (*MODES, "table") or len(argv) != (2 if argv[0] == "table" else 1):
        print("usage: measure.py staircase|offset|sine, or measure.py table FOLDER")
        return 2
    folder = Path(argv[1]) if argv[0] == "table" else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text()
        if argv[0] == "table":
            print("\n".join(table(text)))
            return 0
        figures = MODES[argv[0]](text)
    except (OSError, MeasureError) as error:
        print(f"measure {argv[0]}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
