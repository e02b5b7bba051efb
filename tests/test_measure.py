import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

LEVELS = measure.STAIRCASE_LEVELS


def staircase_log(codes, current=-4.4e-4, volts=1.8):
    lines = [f"level {level} code {code}" for level, code in zip(LEVELS, codes)]
    return "\n".join(lines + [f"supply {current} {volts}"]) + "\n"


def test_staircase_ideal_codes():
    figures = measure.staircase(staircase_log(LEVELS))
    assert figures["error_lsb"] == 0
    assert figures["vdda_mw"] == pytest.approx(0.792)


def test_staircase_keeps_sign_of_worst_in_both_orders():
    low_first = list(LEVELS)
    low_first[0] -= 3
    low_first[7] += 2
    assert measure.staircase(staircase_log(low_first))["error_lsb"] == -3
    high_first = list(LEVELS)
    high_first[0] += 2
    high_first[7] -= 3
    assert measure.staircase(staircase_log(high_first))["error_lsb"] == -3
    high_first[7] += 5
    assert measure.staircase(staircase_log(high_first))["error_lsb"] == 2


def test_staircase_power_scales_with_supply():
    assert measure.staircase(staircase_log(LEVELS, -1e-3, 1.62))["vdda_mw"] == pytest.approx(1.62)


def test_staircase_missing_level_fails():
    text = staircase_log(LEVELS).replace("level 960 code 960\n", "")
    with pytest.raises(measure.MeasureError):
        measure.staircase(text)


def test_staircase_garbled_line_fails():
    text = staircase_log(LEVELS).replace("level 448 code 448", "level 448 code ####")
    with pytest.raises(measure.MeasureError):
        measure.staircase(text)


def test_staircase_without_supply_fails():
    text = staircase_log(LEVELS).replace("supply", "supplies")
    with pytest.raises(measure.MeasureError):
        measure.staircase(text)


def offset_log(pairs):
    return "".join(f"conversion {k} code {code} offset {stored}\n" for k, (code, stored) in enumerate(pairs, 1))


def test_offset_is_mean_code_less_mid_edge():
    figures = measure.offset(offset_log([(512, 1)] * 4))
    assert figures["cal_lsb"] == 0.5
    assert figures["raw_lsb"] == 1.5
    assert measure.offset(offset_log([(511, -1)] * 4))["cal_lsb"] == -0.5


def test_offset_catches_a_code_that_whole_codes_would_pass():
    # +2.9 LSB after calibration reads 514, which is 2 codes above mid-scale but 2.5 LSB of offset
    assert measure.offset(offset_log([(514, 0)] * 4))["cal_lsb"] == 2.5
    assert measure.offset(offset_log([(509, 0)] * 4))["cal_lsb"] == -2.5
    assert measure.offset(offset_log([(513, 0), (510, 0), (513, 0), (510, 0)]))["cal_lsb"] == 0


def test_offset_missing_conversion_fails():
    with pytest.raises(measure.MeasureError):
        measure.offset(offset_log([(512, 0)] * 3))


def test_main_fails_without_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 1
    assert "measure offset" in capsys.readouterr().out


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("noise\n" + staircase_log(LEVELS))
    assert measure.main(["staircase"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["error_lsb = 0", "vdda_mw = 0.792"]


def test_table_gives_input_code_and_error():
    codes = list(LEVELS)
    codes[3] += 1
    rows = measure.table(staircase_log(codes))
    assert rows[0] == "level 64: input -0.699219 V, code 64, error +0 LSB"
    assert rows[3] == "level 448: input -0.099219 V, code 449, error +1 LSB"
    assert rows[7].startswith("level 960: input +0.700781 V")


def test_table_needs_a_folder(capsys):
    assert measure.main(["table"]) == 2


def test_staircase_refuses_two_supply_lines():
    text = staircase_log(LEVELS) + "supply -1e-3 1.8\n"
    with pytest.raises(measure.MeasureError, match="supply appears twice"):
        measure.staircase(text)


def numbered_offset_log(rows):
    return "".join(f"conversion {index} code {code} offset {stored}\n" for index, code, stored in rows)


def test_offset_refuses_a_fractional_conversion_number():
    rows = [(1.7, 512, 3), (2, 512, 3), (3, 511, 3), (4, 512, 3)]
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        measure.offset(numbered_offset_log(rows))


def test_offset_refuses_a_repeated_conversion():
    rows = [(1, 512, 3), (2, 512, 3), (2, 511, 3), (4, 512, 3)]
    with pytest.raises(measure.MeasureError, match="conversion 2 appears twice"):
        measure.offset(numbered_offset_log(rows))


def test_offset_refuses_a_code_caught_between_two_values():
    rows = [(1, 512, 3), (2, 511.5, 3), (3, 511, 3), (4, 512, 3)]
    with pytest.raises(measure.MeasureError, match="code 511.5 is not a whole number"):
        measure.offset(numbered_offset_log(rows))


def sine_log(codes, cycles=61, skip=None, repeat=None):
    lines = [f"record {len(codes)} samples {cycles} cycles"]
    for k, code in enumerate(codes):
        if k != skip:
            lines.append(f"sample {k} code {int(code)}")
        if k == repeat:
            lines.append(f"sample {k} code {int(code)}")
    return "\n".join(lines) + "\n"


def quantised_sine(amplitude_codes, cycles=61, count=128, spur=0.0):
    phase = 2 * numpy.pi * cycles * numpy.arange(count) / count + 0.3
    return numpy.floor(512 + amplitude_codes * numpy.sin(phase) + spur * numpy.sin(3 * phase))


def test_sine_of_an_ideal_quantiser():
    # -1 dBFS, 10 bits: 6.02*10 + 1.76 - 1 = 60.96 dB, within the spread of a 128-point record
    figures = measure.sine(sine_log(quantised_sine(512 * 10 ** (-1 / 20))))
    assert figures["sndr_db"] == pytest.approx(60.96, abs=0.6)
    assert figures["amplitude_codes"] == pytest.approx(456.3, abs=1)
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)


def test_sine_sees_halved_amplitude_and_a_spur():
    half = measure.sine(sine_log(quantised_sine(256 * 10 ** (-1 / 20))))
    assert half["sndr_db"] == pytest.approx(60.96 - 6.02, abs=0.8)
    spur = measure.sine(sine_log(quantised_sine(456, spur=4.56)))
    assert spur["sfdr_db"] == pytest.approx(40, abs=1)
    assert spur["sndr_db"] < 41


def test_sine_missing_repeated_or_unrecorded_fails():
    codes = quantised_sine(456)
    with pytest.raises(measure.MeasureError):
        measure.sine(sine_log(codes, skip=7))
    with pytest.raises(measure.MeasureError):
        measure.sine(sine_log(codes, repeat=7))
    with pytest.raises(measure.MeasureError):
        measure.sine("\n".join(sine_log(codes).splitlines()[1:]))
    with pytest.raises(measure.MeasureError):
        measure.sine(sine_log(codes, cycles=64))
