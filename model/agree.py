#!/usr/bin/env python3
"""The agree bench: offset after calibration from the model and from a whole-converter run."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model.figures import evaluate  # noqa: E402
from model.levels import read_levels  # noqa: E402
from model.params import SPICEINIT, SimulationError, parse_figures  # noqa: E402
from model.params import measure as measure_params  # noqa: E402

OFFSET_DECK = ROOT / "benches" / "offset.sp"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def converter_deck(header, netlist):
    """The offset bench's deck as signoff runs it: its title, the run's models and cells, then its body."""
    title, _, body = OFFSET_DECK.read_text().partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body.replace('$ROOT', str(ROOT))}"


def start_converter(folder, header, netlist):
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "offset.sp"
    deck.write_text(converter_deck(header, netlist))
    with open(folder / "offset.log", "w") as out, open(folder / "offset.err", "w") as err:
        # the deck's own includes name $ROOT, which ngspice takes from the environment
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err,
                                env={**os.environ, "ROOT": str(ROOT)})


def converter_offset(folder, process):
    status = process.wait()
    if status != 0:
        raise SimulationError(f"ngspice exited with {status} on the offset deck")
    for name in ("offset.err", "offset.log"):
        parse_figures((folder / name).read_text(errors="replace"), [])
    return measure.offset((folder / "offset.log").read_text())["cal_lsb"]


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        # the whole converter runs beside the model's own block simulations
        process = start_converter(folder, header, netlist)
        try:
            params, _ = measure_params(header, netlist, str(folder))
            model = evaluate(params, read_levels())["offset_lsb"]
        except BaseException:
            process.kill()
            raise
        transistors = converter_offset(folder, process)
    except Exception as error:  # every failure must fail the bench
        print(f"agree: {type(error).__name__}: {error}")
        return 1
    print(f"model_offset_lsb = {model:.6g}")
    print(f"converter_offset_lsb = {transistors:.6g}")
    print(f"offset_diff_lsb = {model - transistors:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
