#!/usr/bin/env python3
"""Block simulations that measure the error model's parameters at one corner and mismatch sample."""
import cmath
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
LEVELS = ROOT / "benches" / "levels.inc"

GROUP_NETS = {
    "cdac1": {"1": "g1", "2": "g2", "3": "g3", "4": "g4", "5": "g5", "f": "cf"},
    "cdac2": {"1": "g1", "2": "g2", "3": "g3", "4": "g4", "5": "g5", "r": "rest", "h": "split"},
}
GROUP_ORDER = {
    "cdac1": ("g1", "g2", "g3", "g4", "g5", "cf", "dummy"),
    "cdac2": ("g1", "g2", "g3", "g4", "g5", "rest", "split"),
}
UNITS_PER_SIDE = 128

# trim codes of the two comp1 searches
TRIM_MID = 32
TRIM_LOW = 24

# held samples of the sampler deck: 11 frames, 5 input periods
SAMPLES = 11
CYCLES = 5

SPICEINIT = """set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set num_threads=1
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*error\b|\berror:|simulation\(s\) aborted|timestep too small",
                        re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def parse_figures(text, names):
    """Return {name: float} for exactly the names asked, from `name = number` lines."""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SimulationError(f"ngspice reported: {line.strip()}")
    found = {}
    wanted = set(names)
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if name in found:
            raise SimulationError(f"figure {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"figure {name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise SimulationError(f"figure {name} is not finite: {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"missing figures: {', '.join(missing[:8])}"
                              + (f" and {len(missing) - 8} more" if len(missing) > 8 else ""))
    return found


def subckt_lines(text, cell):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise ValueError(f"no subcircuit {cell}")


def unit_groups(text, cell):
    """Map every unit capacitor of cdac1 or cdac2 to its side and group by its bottom-plate net."""
    nets = GROUP_NETS[cell]
    groups = {side: {name: [] for name in GROUP_ORDER[cell]} for side in ("p", "n")}
    for line in subckt_lines(text, cell):
        words = line.split()
        if len(words) < 4 or "cap_mim" not in words[3]:
            continue
        instance, top, bottom = words[0].lower(), words[1], words[2]
        side = {"topp": "p", "topn": "n"}.get(top)
        if side is None:
            raise ValueError(f"{cell}: unit {instance} is not on a top plate")
        if bottom == "vcm":
            group = "dummy"
        elif re.fullmatch(rf"b{side}[1-5]", bottom):
            group = nets[bottom[-1]]
        elif re.fullmatch(rf"[fhr]{side}", bottom) and bottom[0] in nets:
            group = nets[bottom[0]]
        else:
            raise ValueError(f"{cell}: unit {instance} has bottom net {bottom}")
        groups[side][group].append(instance)
    for side in groups:
        count = sum(len(units) for units in groups[side].values())
        if count != UNITS_PER_SIDE:
            raise ValueError(f"{cell}: {count} units on side {side}")
    return groups


def deck_text(name, header, netlist):
    body = (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    return (f"Motnull model parameters, {name}\n"
            f".include {header}\n.include {netlist}\n.include {LEVELS}\n{body}")


def run_deck(name, header, netlist, workdir, names, cpu):
    workdir = Path(workdir)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text(name, header, netlist))
    log = workdir / f"{name}.log"
    notes = workdir / f"{name}.err"

    # stdout and stderr go to separate files, because ngspice's notes on stderr would otherwise
    # land inside the figure lines
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out, open(notes, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=err)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}")
    try:
        parse_figures(notes.read_text(errors="replace"), [])
        return parse_figures(log.read_text(errors="replace"), names)
    except SimulationError as error:
        raise SimulationError(f"{deck}: {error}") from None


def amplify_names():
    names = [f"c{stage}{side}_{k}" for stage in (1, 2) for side in "pn" for k in range(UNITS_PER_SIDE)]
    names += ["amp_noise_v2", "out_cm_mv", "out_diff_mv"]
    names += ["ctop1p_ff", "ctop1n_ff", "ctop2p_ff", "ctop2n_ff"]
    for level in range(1, 6):
        names += [f"s{level}_{node}" for node in
                  ("end", "vd", "vt", "op", "on", "cm", "bp4", "bn4", "bp5", "bn5", "fp", "fn")]
    return names


def array_values(figures, groups, stage):
    values = {}
    for side, by_group in groups.items():
        values[side] = {}
        for group, instances in by_group.items():
            values[side][group] = [figures[f"c{stage}{side}_{int(unit[3:])}"] * 1e-15
                                   for unit in instances]
    return values


def transfer(figures, cdac1, cp1):
    """OTA gain, offset and settling from the amplify runs.

    The OTA's input is taken as the top-plate difference that charge conservation gives for the
    measured units and Cp1, so that the model's own charge equation returns the simulated outputs.
    Each level is its own run, sampled afresh, so all of them hold the same top-plate charge.
    """
    def top_plate(side, level):
        units = cdac1[side]
        total = sum(sum(values) for values in units.values()) + cp1[side]
        vcm = figures[f"s{level}_cm"]
        charge = (sum(units["g4"]) * (figures[f"s{level}_b{side}4"] - vcm)
                  + sum(units["g5"]) * (figures[f"s{level}_b{side}5"] - vcm)
                  + sum(units["cf"]) * (figures[f"s{level}_f{side}"] - vcm))
        return charge / total

    vod = {level: figures[f"s{level}_vd"] for level in range(1, 6)}
    vid = {level: top_plate("p", level) - top_plate("n", level) for level in range(1, 6)}

    # levels: 1 = +0.2 V, 2 = +0.1 V, 3 = zero, 4 = -0.1 V, 5 = -0.2 V
    small_signal = (vod[2] - vod[4]) / (vid[2] - vid[4])
    offset = vid[3] - vod[3] / small_signal
    gain = []
    for level in (5, 4, 3, 2, 1):
        if level == 3:
            gain.append([vod[level], small_signal])
        else:
            gain.append([vod[level], vod[level] / (vid[level] - offset)])
    if not all(value > 0 and math.isfinite(value) for _, value in gain):
        raise SimulationError(f"OTA gain not positive: {gain}")
    if [point[0] for point in gain] != sorted(point[0] for point in gain):
        raise SimulationError("amplify levels are not in the expected order")

    settle = [[vod[level], figures[f"s{level}_end"] - vod[level]] for level in (5, 3, 1)]
    return gain, offset, settle


def harmonics(samples, cycles):
    count = len(samples)
    mean = sum(samples) / count
    centred = [value - mean for value in samples]

    def bin_of(frequency):
        return sum(value * cmath.exp(-2j * math.pi * frequency * n / count)
                   for n, value in enumerate(centred)) * 2 / count

    fundamental = bin_of(cycles)
    rows, power = [], 0.0
    for order in range(2, 6):
        alias = (order * cycles) % count
        if alias in (0, cycles, count - cycles) or 2 * alias == count:
            raise ValueError(f"harmonic {order} aliases onto bin {alias}")
        tone = bin_of(alias) if alias < count / 2 else bin_of(count - alias).conjugate()
        ratio = abs(tone) / abs(fundamental)
        phase = cmath.phase(tone) - order * cmath.phase(fundamental)
        phase = (phase + math.pi) % (2 * math.pi) - math.pi
        rows.append([order, ratio, phase])
        power += ratio ** 2
    return abs(fundamental), rows, 10 * math.log10(power)


def measure(header, netlist, workdir):
    workdir = Path(workdir)
    netlist_text = Path(netlist).read_text()
    groups1 = unit_groups(netlist_text, "cdac1")
    groups2 = unit_groups(netlist_text, "cdac2")
    header_text = Path(header).read_text()
    cpu = {}

    # arrays, Cp, static transfer, settling and amplifier noise
    amp = run_deck("amplify", header, netlist, workdir, amplify_names(), cpu)
    cdac1 = array_values(amp, groups1, 1)
    cdac2 = array_values(amp, groups2, 2)
    cp1 = {side: amp[f"ctop1{side}_ff"] * 1e-15 - sum(map(sum, cdac1[side].values()))
           for side in "pn"}
    cp2 = {side: amp[f"ctop2{side}_ff"] * 1e-15 - sum(map(sum, cdac2[side].values()))
           for side in "pn"}
    gain, offset, settle = transfer(amp, cdac1, cp1)

    # comparator offsets, trim step and noise
    comp = run_deck("comparators", header, netlist, workdir,
                    ["comp1_offset_v", "comp1_offset_code24_v", "comp2_offset_v", "comp1_noise_v",
                     "comp2_noise_v", "comp1_bracket_v", "comp2_bracket_v"], cpu)
    trim_step = (comp["comp1_offset_code24_v"] - comp["comp1_offset_v"]) / (TRIM_MID - TRIM_LOW)

    # sampler harmonics
    names = [f"held_{k}" for k in range(SAMPLES)] + ["amplitude_v", "fin_hz"]
    held = run_deck("sampler", header, netlist, workdir, names, cpu)
    amplitude, rows, thd = harmonics([held[f"held_{k}"] for k in range(SAMPLES)], CYCLES)

    seed = os.environ.get("SIGNOFF_SEED") or "0"
    params = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": int(seed),
        "mismatch": bool(re.search(r"MC_MM_SWITCH\s*=\s*1", header_text)),
        "temp_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "vdda_v": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "cdac1_f": cdac1,
        "cdac2_f": cdac2,
        "cp1_f": cp1,
        "cp2_f": cp2,
        "ota_gain": gain,
        "ota_offset_v": offset,
        "settle_error": settle,
        "amp_noise_v2": amp["amp_noise_v2"],
        "comp1_offset_v": comp["comp1_offset_v"],
        "trim_step_v": trim_step,
        "comp1_noise_v": comp["comp1_noise_v"],
        "comp2_offset_v": comp["comp2_offset_v"],
        "comp2_noise_v": comp["comp2_noise_v"],
        "sampler": {"freq_hz": held["fin_hz"], "amplitude_v": held["amplitude_v"],
                    "thd_db": thd, "harmonics": rows},
    }
    # Gain from the simulated top plates, for comparison only. The model's gain also carries what
    # the charge equation leaves out, such as capacitance from a top plate to an OTA output.
    node_gain = min((amp[f"s{level}_vd"] - amp["s3_vd"]) / (amp[f"s{level}_vt"] - amp["s3_vt"])
                    for level in (1, 2, 4, 5))
    extras = {"cpu_s": cpu, "held_amplitude_v": amplitude, "ota_node_gain": node_gain,
              "amp_out_cm_mv": amp["out_cm_mv"], "amp_out_diff_mv": amp["out_diff_mv"]}
    return params, extras


def summary(params, extras):
    mean = lambda values: sum(values) / len(values)
    figures = {
        "cp1_ff": mean(list(params["cp1_f"].values())) * 1e15,
        "cp2_ff": mean(list(params["cp2_f"].values())) * 1e15,
        "unit1_ff": mean(params["cdac1_f"]["p"]["g1"] + params["cdac1_f"]["n"]["g1"]) * 1e15,
        "unit2_ff": mean(params["cdac2_f"]["p"]["g1"] + params["cdac2_f"]["n"]["g1"]) * 1e15,
        "ota_gain_db_min": 20 * math.log10(min(value for _, value in params["ota_gain"])),
        "ota_node_gain_db_min": 20 * math.log10(extras["ota_node_gain"]),
        "ota_offset_mv": params["ota_offset_v"] * 1e3,
        "settle_error_uv_max": max(abs(error) for _, error in params["settle_error"]) * 1e6,
        "amp_noise_uv_estimate": math.sqrt(params["amp_noise_v2"]) * 1e6,
        "comp1_offset_mv": params["comp1_offset_v"] * 1e3,
        "trim_step_mv": params["trim_step_v"] * 1e3,
        "comp1_noise_mv_estimate": params["comp1_noise_v"] * 1e3,
        "comp2_offset_mv": params["comp2_offset_v"] * 1e3,
        "comp2_noise_mv_estimate": params["comp2_noise_v"] * 1e3,
        "thd_db": params["sampler"]["thd_db"],
    }
    for name, seconds in extras["cpu_s"].items():
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_total_s"] = sum(extras["cpu_s"].values())
    return figures


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"params: {missing} is not set", file=sys.stderr)
        return 2
    try:
        params, extras = measure(header, netlist, workdir)
    except (SimulationError, ValueError, OSError) as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    Path(workdir, "params.json").write_text(json.dumps(params, indent=1) + "\n")
    for name, value in summary(params, extras).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
