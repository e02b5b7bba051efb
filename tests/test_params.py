from pathlib import Path

import pytest

from model.params import SimulationError, harmonics, parse_figures, unit_groups

ROOT = Path(__file__).resolve().parent.parent

LOG = """Circuit: Motnull model parameters, comparators
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
comp1_offset_v = 5.8279575000e-03
comp2_offset_v = -5.446661000e-03
c1p_0 = 34.476
"""


def test_parser_reads_known_figures():
    figures = parse_figures(LOG, ["comp1_offset_v", "comp2_offset_v", "c1p_0"])
    assert figures == {"comp1_offset_v": 5.8279575e-3, "comp2_offset_v": -5.446661e-3,
                       "c1p_0": 34.476}


def test_parser_ignores_figures_not_asked_for():
    assert parse_figures(LOG, ["c1p_0"]) == {"c1p_0": 34.476}


@pytest.mark.parametrize("log, names", [
    (LOG, ["comp1_offset_v", "comp1_noise_v"]),
    (LOG + "comp1_offset_v = 6e-3\n", ["comp1_offset_v"]),
    (LOG + "comp1_noise_v = 1.2e-3x\n", ["comp1_noise_v"]),
    (LOG + "comp1_noise_v = nan\n", ["comp1_noise_v"]),
    (LOG + "Error: no such plot named noise2\n", ["comp1_offset_v"]),
    (LOG + "tran simulation(s) aborted\n", ["comp1_offset_v"]),
])
def test_parser_rejects_garbled_logs(log, names):
    with pytest.raises(SimulationError):
        parse_figures(log, names)


@pytest.mark.parametrize("cell, last", [("cdac1", "dummy"), ("cdac2", "split")])
def test_unit_groups_match_the_arrays(cell, last):
    groups = unit_groups((ROOT / "circuits" / f"{cell}.spice").read_text(), cell)
    sizes = {"g1": 48, "g2": 24, "g3": 12, "g4": 6, "g5": 3, last: 3,
             "cf" if cell == "cdac1" else "rest": 32}
    for side in ("p", "n"):
        assert {group: len(units) for group, units in groups[side].items()} == sizes
        assert all(unit.startswith(f"xc{side}") for units in groups[side].values() for unit in units)


def test_unit_groups_rejects_an_unknown_bottom_net():
    text = (ROOT / "circuits" / "cdac1.spice").read_text().replace("topp bp5 ", "topp bq5 ", 1)
    with pytest.raises(ValueError):
        unit_groups(text, "cdac1")


def test_harmonics_of_a_known_sequence():
    import math
    count, cycles = 11, 5
    samples = [0.7 * math.cos(2 * math.pi * cycles * n / count + 0.3)
               + 7e-4 * math.cos(2 * math.pi * 3 * cycles * n / count + 3 * 0.3 + 0.5)
               for n in range(count)]
    amplitude, rows, thd = harmonics(samples, cycles)
    assert amplitude == pytest.approx(0.7, rel=1e-9)
    third = rows[1]
    assert third[0] == 3
    assert third[1] == pytest.approx(1e-3, rel=1e-6)
    assert third[2] == pytest.approx(0.5, abs=1e-6)
    assert thd == pytest.approx(-60.0, abs=1e-3)
