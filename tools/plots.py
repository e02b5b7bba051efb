#!/usr/bin/env python3
"""Draws the datasheet's plots into doc/img from the run folders of a sign-off run.

RUNS is a spec folder as signoff leaves it (BENCH/CORNER or BENCH/CORNER_sample_N under it).
Every plot needs its runs; a missing run or file stops the script with its name.
"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

IMAGES = ROOT / "doc" / "img"
CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (5.2, 3.2)


class PlotError(Exception):
    pass


def folder(runs, bench, corner, sample=None):
    name = corner if sample is None else f"{corner}_sample_{sample}"
    path = runs / bench / name
    if not path.is_dir():
        raise PlotError(f"no run folder {path}")
    return path


def read(path):
    if not path.is_file():
        raise PlotError(f"no file {path}")
    return path.read_text()


def columns(path, count):
    """wrdata writes a scale column before every vector; keep the first scale and each value."""
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise PlotError(f"{path} has {data.shape} values, expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def save(figure, name, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    path = IMAGES / name
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plots: {path.relative_to(ROOT)}")


def staircase(runs):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        levels, _ = measure.levels_and_supply(read(folder(runs, "staircase", corner) / "run.log"))
        expected = sorted(levels)
        errors = [round(levels[level]) - level for level in expected]
        axis.plot(expected, errors, "o-", label=corner)
    axis.axhline(1, color="0.6", ls="--", lw=0.8)
    axis.axhline(-1, color="0.6", ls="--", lw=0.8)
    axis.set_xlabel("ideal code of the input level")
    axis.set_ylabel("output code less ideal (LSB)")
    axis.set_ylim(-4.5, 4.5)
    axis.legend(fontsize=7)
    axis.set_title("Staircase, extracted core", fontsize=9)
    save(figure, "staircase.png", "staircase bench, tt/ss_cold/ff_hot, no mismatch")


def loop_gain(runs):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    for corner in CORNERS:
        frequency, (dm_db, dm_deg, cm_db, cm_deg) = columns(folder(runs, "loop", corner) / "loop_gain.txt", 4)
        line, = magnitude.semilogx(frequency, dm_db, label=f"{corner} differential")
        magnitude.semilogx(frequency, cm_db, ls="--", color=line.get_color(), label=f"{corner} common mode")
        phase.semilogx(frequency, dm_deg, color=line.get_color())
        phase.semilogx(frequency, cm_deg, ls="--", color=line.get_color())
    magnitude.axhline(0, color="0.6", lw=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 80)
    magnitude.legend(fontsize=6, ncol=2)
    phase.set_ylabel("180 deg + phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(0, 180)
    magnitude.set_title("Residue amplifier loop in amplify, extracted", fontsize=9)
    save(figure, "loop_gain.png", "loop bench, tt/ss_cold/ff_hot, no mismatch")


def settling(runs):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        run = folder(runs, "settle", corner)
        for name, style in (("settle_up.txt", "-"), ("settle_dn.txt", "--")):
            time, (differential,) = columns(run / name, 1)
            final = differential[-1]
            window = (time > 100e-9) & (time < 210e-9)
            axis.plot((time[window] - 110e-9) * 1e9, differential[window], style,
                      label=f"{corner} {'+' if final > 0 else '-'}{abs(final):.3f} V")
    axis.axvline(90, color="0.6", ls=":", lw=0.8)
    axis.set_xlabel("time from the start of amplify (ns)")
    axis.set_ylabel("differential output (V)")
    axis.legend(fontsize=6)
    axis.set_title("Residue amplifier settling, extracted", fontsize=9)
    save(figure, "settling.png", "settle bench, tt/ss_cold/ff_hot, no mismatch")


def model_record(run):
    record = json.loads(read(run / "model.json"))
    for key in ("spectrum_hz", "spectrum_dbfs", "codes", "dnl_lsb", "inl_lsb", "sndr_db"):
        if key not in record:
            raise PlotError(f"{run / 'model.json'} has no {key}")
    return record


def spectrum(runs):
    figure, axis = plt.subplots(figsize=SIZE)
    record = model_record(folder(runs, "model", "tt"))
    frequency = numpy.asarray(record["spectrum_hz"])
    power = numpy.asarray(record["spectrum_dbfs"])
    axis.plot(frequency / 1e6, power, lw=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Model spectrum, 2.4 MHz at -1 dBFS: SNDR {record['sndr_db']:.2f} dB", fontsize=9)
    save(figure, "model_spectrum.png", "model bench, tt, no mismatch, extracted resamp and comp2")


def linearity(runs, samples):
    figure, (dnl, inl) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    for sample in range(1, samples + 1):
        record = model_record(folder(runs, "model", "tt", sample))
        dnl.plot(record["codes"], record["dnl_lsb"], lw=0.5)
        inl.plot(record["codes"], record["inl_lsb"], lw=0.5)
    for limit in (-0.75, 0.75):
        dnl.axhline(limit, color="0.5", ls="--", lw=0.8)
    dnl.set_ylabel("DNL (LSB)")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    dnl.set_title(f"Model DNL and INL, {samples} mismatch samples", fontsize=9)
    save(figure, "model_linearity.png", f"model bench, tt, samples 1 to {samples}, extracted resamp and comp2")


def printed(path, name):
    """The one value that a run printed as `name = number`."""
    values = [float(line.split("=")[1]) for line in read(path).splitlines()
              if line.split("=")[0].strip() == name and line.count("=") == 1]
    if len(values) != 1:
        raise PlotError(f"{path} prints {name} {len(values)} times")
    return values[0]


def offsets(runs, samples):
    """Offset after calibration of the model and of the whole converter, by corner, same samples."""
    model, converter = {}, {}
    for corner in CORNERS:
        model[corner] = [printed(folder(runs, "model", corner, k) / "command.log", "offset_lsb")
                         for k in range(1, samples + 1)]
        converter[corner] = [measure.offset(read(folder(runs, "offset", corner, k) / "run.log"))["cal_lsb"]
                             for k in range(1, samples + 1)]
    return model, converter


def offset_distribution(runs, samples):
    model, converter = offsets(runs, samples)
    figure, axis = plt.subplots(figsize=SIZE)
    bins = numpy.arange(-2.125, 2.25, 0.25)
    axis.hist([sum(model.values(), []), sum(converter.values(), [])], bins=bins,
              label=["model", "transistors, extracted core"])
    for limit in (-2, 2):
        axis.axvline(limit, color="0.5", ls="--", lw=0.8)
    axis.set_xlabel("offset after calibration (LSB)")
    axis.set_ylabel("runs")
    axis.legend(fontsize=7)
    axis.set_title(f"Offset after calibration, {samples} mismatch samples at each of three corners", fontsize=9)
    save(figure, "offset_distribution.png", "model and offset benches, tt/ss_cold/ff_hot, samples 1 to 5")
    for corner in CORNERS:
        print(f"plots: offset {corner}: model {model[corner]}, converter {converter[corner]}")


def main(argv):
    if len(argv) != 1:
        print("usage: plots.py RUNS   (a spec folder of a sign-off run, such as build/signoff/adc/spec)")
        return 2
    runs = Path(argv[0])
    IMAGES.mkdir(parents=True, exist_ok=True)
    try:
        staircase(runs)
        loop_gain(runs)
        settling(runs)
        spectrum(runs)
        linearity(runs, 10)
        offset_distribution(runs, 5)
    except (PlotError, measure.MeasureError, ValueError, OSError) as error:
        print(f"plots: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
