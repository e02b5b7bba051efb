#!/usr/bin/env python3
"""The model bench: block parameters from model.params.measure(), or a saved JSON set, then the figures."""
import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.figures import evaluate  # noqa: E402
from model.levels import read_levels  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def load_params(args):
    if args.params:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model")
        folder.mkdir(parents=True, exist_ok=True)
        return json.loads(Path(args.params).read_text()), folder
    # Imported here so that the model runs without the block simulations
    from model.params import measure, summary
    folder = Path(environment("SIGNOFF_DIR"))
    params, extras = measure(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), str(folder))
    # Kept so that the run can be repeated with --params
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    for name, value in summary(params, extras).items():
        print(f"{name} = {value:.6g}")
    return params, folder


def report(results, params):
    lines = [("sndr_db", results["sndr_db"]),
             ("dnl_lsb", results["dnl_lsb_min"]),
             ("dnl_lsb", results["dnl_lsb_max"]),
             ("inl_lsb", results["inl_lsb_min"]),
             ("inl_lsb", results["inl_lsb_max"]),
             ("offset_lsb", results["offset_lsb"]),
             ("trim_code", results["trim_code"]),
             ("offset_code", results["offset_code"]),
             ("comp1_residual_mv", results["comp1_residual_mv"])]
    for name, value in lines:
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    print("comparator and amplifier noise are estimates from .noise (ngspice has no periodic noise)")


def main(argv):
    parser = argparse.ArgumentParser(description="Motnull error model bench")
    parser.add_argument("--params", help="a saved parameter set (JSON) instead of the block simulations")
    args = parser.parse_args(argv)
    try:
        params, folder = load_params(args)
        results = evaluate(params, read_levels())
        report(results, params)
        sine = results["sine"]
        arrays = {"sndr_db": results["sndr_db"],
                  "frequency_hz": sine["frequency_hz"],
                  "spectrum_hz": sine["spectrum_hz"].tolist(),
                  "spectrum_dbfs": sine["spectrum_dbfs"].tolist(),
                  "codes": list(range(1, len(results["dnl"]) + 1)),
                  "dnl_lsb": results["dnl"].tolist(),
                  "inl_lsb": results["inl"].tolist()}
        (folder / "model.json").write_text(json.dumps(arrays) + "\n")
    except Exception as error:  # every failure must fail the bench
        print(f"model: {type(error).__name__}: {error}")
        return 1
    print(f"model_cpu_s = {time.process_time():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
