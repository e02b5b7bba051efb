"""Checks of the parameter dictionary that the block simulations hand to the model."""
import importlib.util
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNITS_PER_SIDE = 128
SIDES = ("p", "n")
HARMONICS = (2, 3, 4, 5)
# The gain and settling tables must reach at least this far into the +-0.2 V output swing.
TABLE_REACH_V = 0.15


class ParamsError(ValueError):
    pass


def array_groups():
    """GROUPS of tools/gen_cdac.py, the switched group sizes of both arrays."""
    spec = importlib.util.spec_from_file_location("gen_cdac", ROOT / "tools" / "gen_cdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return tuple(module.GROUPS)


def _number(value, where, minimum=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{where} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError(f"{where} is {value}")
    if positive and value <= 0:
        raise ParamsError(f"{where} = {value} must be positive")
    if minimum is not None and value < minimum:
        raise ParamsError(f"{where} = {value} is below {minimum}")
    return value


def _get(mapping, key, where):
    if not isinstance(mapping, dict):
        raise ParamsError(f"{where} must be a mapping")
    if key not in mapping:
        raise ParamsError(f"{where}: missing key {key!r}")
    return mapping[key]


def _array(params, name, extra):
    groups = array_groups()
    keys = [f"g{k}" for k in range(1, len(groups) + 1)] + list(extra)
    sides = {}
    for side in SIDES:
        units = _get(params, name, "params")
        side_units = _get(units, side, name)
        checked = {}
        for key in keys:
            values = _get(side_units, key, f"{name}.{side}")
            if not isinstance(values, list):
                raise ParamsError(f"{name}.{side}.{key} must be a list")
            checked[key] = [_number(value, f"{name}.{side}.{key}[{index}]", positive=True)
                            for index, value in enumerate(values)]
        for k, size in enumerate(groups, start=1):
            if len(checked[f"g{k}"]) != size:
                raise ParamsError(f"{name}.{side}.g{k} has {len(checked[f'g{k}'])} units, "
                                  f"tools/gen_cdac.py GROUPS gives {size}")
        total = sum(len(values) for values in checked.values())
        if total != UNITS_PER_SIDE:
            raise ParamsError(f"{name}.{side} has {total} units, not {UNITS_PER_SIDE}")
        sides[side] = checked
    for key in extra:
        if len(sides["p"][key]) != len(sides["n"][key]):
            raise ParamsError(f"{name}.{key} differs in length between the sides")
    return sides


def _table(params, name, minimum_points, positive_values=False):
    rows = _get(params, name, "params")
    if not isinstance(rows, list) or len(rows) < minimum_points:
        raise ParamsError(f"{name} needs at least {minimum_points} points")
    points = []
    for index, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != 2:
            raise ParamsError(f"{name}[{index}] must be a pair [vod, value]")
        points.append((_number(row[0], f"{name}[{index}] vod"),
                       _number(row[1], f"{name}[{index}] value", positive=positive_values)))
    outputs = [vod for vod, _ in points]
    if any(later <= earlier for earlier, later in zip(outputs, outputs[1:])):
        raise ParamsError(f"{name} must be in ascending vod")
    if outputs[0] > -TABLE_REACH_V or outputs[-1] < TABLE_REACH_V:
        raise ParamsError(f"{name} covers {outputs[0]} to {outputs[-1]} V, "
                          f"not the output swing of +-{TABLE_REACH_V} V or more")
    return points


def _sampler(params):
    sampler = _get(params, "sampler", "params")
    checked = {"freq_hz": _number(_get(sampler, "freq_hz", "sampler"), "sampler.freq_hz", positive=True),
               "amplitude_v": _number(_get(sampler, "amplitude_v", "sampler"), "sampler.amplitude_v",
                                      positive=True),
               "thd_db": _number(_get(sampler, "thd_db", "sampler"), "sampler.thd_db")}
    rows = _get(sampler, "harmonics", "sampler")
    if not isinstance(rows, list):
        raise ParamsError("sampler.harmonics must be a list")
    harmonics = {}
    for index, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != 3:
            raise ParamsError(f"sampler.harmonics[{index}] must be [k, amplitude, phase]")
        order = _number(row[0], f"sampler.harmonics[{index}] k")
        if order not in HARMONICS or order in harmonics:
            raise ParamsError(f"sampler.harmonics[{index}] has order {row[0]}")
        harmonics[int(order)] = (_number(row[1], f"sampler.harmonics[{index}] amplitude", minimum=0),
                                 _number(row[2], f"sampler.harmonics[{index}] phase"))
    if sorted(harmonics) != list(HARMONICS):
        raise ParamsError(f"sampler.harmonics must give k = {HARMONICS}, got {sorted(harmonics)}")
    checked["harmonics"] = harmonics
    return checked


def check_params(params):
    """The dictionary in checked form; any missing, misshaped or non-finite entry raises ParamsError."""
    if not isinstance(params, dict):
        raise ParamsError("params must be a mapping")
    corner = _get(params, "corner", "params")
    if not isinstance(corner, str) or not corner:
        raise ParamsError("corner must be a name")
    mismatch = _get(params, "mismatch", "params")
    if not isinstance(mismatch, bool):
        raise ParamsError("mismatch must be true or false")
    seed = params.get("seed", 0)
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ParamsError(f"seed must be a whole number, got {seed!r}")

    checked = {
        "corner": corner,
        "seed": seed,
        "mismatch": mismatch,
        "temp_c": _number(_get(params, "temp_c", "params"), "temp_c", minimum=-273.15),
        "vdda_v": _number(_get(params, "vdda_v", "params"), "vdda_v", positive=True),
        "cdac1_f": _array(params, "cdac1_f", ("cf", "dummy")),
        "cdac2_f": _array(params, "cdac2_f", ("rest", "split")),
        "ota_gain": _table(params, "ota_gain", 5, positive_values=True),
        "settle_error": _table(params, "settle_error", 3),
        "sampler": _sampler(params),
    }
    for name in ("cp1_f", "cp2_f"):
        sides = _get(params, name, "params")
        checked[name] = {side: _number(_get(sides, side, name), f"{name}.{side}", minimum=0)
                         for side in SIDES}
    for name in ("ota_offset_v", "comp1_offset_v", "comp2_offset_v", "trim_step_v"):
        checked[name] = _number(_get(params, name, "params"), name)
    for name in ("amp_noise_v2", "comp1_noise_v", "comp2_noise_v"):
        checked[name] = _number(_get(params, name, "params"), name, minimum=0)
    return checked
