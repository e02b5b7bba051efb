#!/usr/bin/env python3
"""Runs a block testbench at one corner of the locked limits file with plain ngspice.

The block benches (benches/blk_*.sp, benches/cp1.sp) are design aids, not sign-off rows, so they
are run here with the same kit sections that the sign-off command uses for the corner.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "adc.limits.toml"
CONFIG = ROOT / "signoff" / "adc.toml"
RESCAP = {None: "typical", "low": "low", "high": "high"}
RESCAP_PARAM = {None: "nom", "low": "low", "high": "high"}


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def header(corner, kit):
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    lines = [f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    continuous = kit / "continuous"
    for name in (f"parameters_fet_{process}", f"parameters_res_{RESCAP_PARAM[res]}",
                 f"parameters_cap_{RESCAP_PARAM[cap]}", "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous / (name + '.spice')}")
    lines.append(f".include {kit / 'corners' / (process + '.spice')}")
    lines.append(f".include {kit / 'corners' / process / 'specialized_cells.spice'}")
    pair = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines.append(f".include {kit / 'rescap' / (pair + '.spice')}")
    lines.append(f".include {kit / 'rescap' / (pair + '__lin.spice')}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    library = tomllib.loads(CONFIG.read_text())["library"]
    for cell in library["cells"]:
        lines.append(f".include {ROOT / library['schematic'].format(cell=cell)}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "blocks"))
    args = parser.parse_args(argv)

    table = corners()
    if args.corner not in table:
        print(f"unknown corner {args.corner}; the limits file has {', '.join(table)}")
        return 2
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("PDK_ROOT is not set")
        return 2
    kit = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"

    deck = Path(args.deck)
    lines = deck.read_text().splitlines()
    if not lines:
        print(f"{deck} is empty")
        return 2
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    folder = Path(args.out) / f"{deck.stem}.{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / "run.sp"
    run.write_text(f"{lines[0]}\n{header(table[args.corner], kit)}{body}\n")

    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.splitlines() if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$", line)]
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    for line in figures:
        print(f"{deck.stem} {args.corner}: {line.strip()}")
    if result.returncode != 0 or errors or not figures:
        print(f"{deck.stem} {args.corner}: failed, see {folder / 'run.log'}")
        for line in errors[:5]:
            print(f"  {line}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
