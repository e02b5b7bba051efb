import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import blockbench  # noqa: E402


def test_slow_corner_header_uses_high_res_and_cap():
    corner = blockbench.corners()["ss_cold"]
    text = blockbench.header(corner, Path("/kit"))
    assert "/kit/continuous/parameters_fet_ss.spice" in text
    assert "/kit/continuous/parameters_res_high.spice" in text
    assert "/kit/rescap/res_high__cap_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.62" in text and ".param vddd=1.62" in text


def test_typical_corner_header_uses_nominal_sections():
    text = blockbench.header(blockbench.corners()["tt"], Path("/kit"))
    assert "parameters_res_nom.spice" in text and "res_typical__cap_typical.spice" in text
    assert "parameters_fet_ss" not in text


def test_unknown_corner_fails(capsys):
    assert blockbench.main([str(ROOT / "benches" / "cp1.sp"), "--corner", "nokit"]) == 2
    assert "unknown corner" in capsys.readouterr().out


def test_empty_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "empty.sp"
    deck.write_text("")
    assert blockbench.main([str(deck), "--out", str(tmp_path / "out")]) == 2
