import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_cdac  # noqa: E402

UNIT = re.compile(r"^x(c[pn])\d+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$", re.M)


def bottoms(text):
    return Counter((match.group(1), match.group(3)) for match in UNIT.finditer(text))


def test_cdac1_groups():
    groups = bottoms(gen_cdac.cdac1())
    for side in "pn":
        sizes = [groups[(f"c{side}", f"b{side}{k}")] for k in range(1, 6)]
        assert sizes == [48, 24, 12, 6, 3]
        assert groups[(f"c{side}", f"f{side}")] == 32
        assert groups[(f"c{side}", "vcm")] == 3
        assert sum(count for (prefix, _), count in groups.items() if prefix == f"c{side}") == 128


def test_cdac2_groups():
    groups = bottoms(gen_cdac.cdac2())
    for side in "pn":
        sizes = [groups[(f"c{side}", f"b{side}{k}")] for k in range(1, 6)]
        assert sizes == [48, 24, 12, 6, 3]
        assert groups[(f"c{side}", f"r{side}")] == 32
        assert groups[(f"c{side}", f"h{side}")] == 3


def test_units_are_separate_instances():
    for text, size in ((gen_cdac.cdac1(), "4"), (gen_cdac.cdac2(), "1.5")):
        names = [match.group(0).split()[0] for match in UNIT.finditer(text)]
        assert len(names) == len(set(names)) == 256
        assert all(match.group(4) == size == match.group(5) for match in UNIT.finditer(text))
        assert " m=" not in text


def test_only_p_side_split_moves_in_calibration():
    text = gen_cdac.cdac2()
    devices = [line.split() for line in text.splitlines() if line.startswith("xs")]
    cal = [fields for fields in devices if fields[2] in ("cal", "cal_b")]
    assert len(cal) == 2
    assert all(fields[1] == "hp" and fields[3] == "vrefp" for fields in cal)


def test_committed_netlists_are_current():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_cdac.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
