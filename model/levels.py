"""References, VCM and LSB of the converter, read from benches/levels.inc."""
import ast
import math
import operator
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS_FILE = ROOT / "benches" / "levels.inc"
NAMES = ("ref1", "ref2", "vcm", "lsb")

PARAM_LINE = re.compile(r"^\s*\.param\s+(.*)$", re.I)
ASSIGNMENT = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
SUFFIX = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(?:e([+-]?\d+))?(meg|mil|[tgkmunpf])(?![\w.])", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class LevelsError(ValueError):
    pass


def _with_suffixes(text):
    def scaled(match):
        mantissa = float(match.group(1)) * 10 ** int(match.group(2) or 0)
        return repr(mantissa * SCALE[match.group(3).lower()])
    return SUFFIX.sub(scaled, text)


def evaluate(expression, known):
    """Value of a SPICE .param expression built from numbers, known names and + - * / ** ^."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    text = _with_suffixes(text).replace("^", "**")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise LevelsError(f"cannot parse {expression!r}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in known:
                raise LevelsError(f"{expression!r} uses {node.id}, which is not defined before it")
            return known[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise LevelsError(f"{expression!r} is not a plain arithmetic expression")

    try:
        value = walk(tree)
    except ZeroDivisionError as error:
        raise LevelsError(f"{expression!r} divides by zero") from error
    if not math.isfinite(value):
        raise LevelsError(f"{expression!r} is not finite")
    return value


def read_levels(path=LEVELS_FILE):
    """REF1, REF2, VCM and LSB in volts, as a dict keyed ref1, ref2, vcm, lsb."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LevelsError(f"cannot read {path}: {error}") from error

    known, broken = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = PARAM_LINE.match(line)
        if not match:
            continue
        body = match.group(1).split("$")[0].rstrip()
        assignments = list(ASSIGNMENT.finditer(body))
        if not assignments or "".join(item.group(0) for item in assignments).strip() != body.strip():
            broken[f"line {number}"] = f"cannot parse {line.strip()!r}"
            continue
        for item in assignments:
            name = item.group(1).lower()
            try:
                known[name] = evaluate(item.group(2), known)
                broken.pop(name, None)
            except LevelsError as error:
                known.pop(name, None)
                broken[name] = str(error)

    levels = {}
    for name in NAMES:
        if name not in known:
            reason = broken.get(name) or "; ".join(broken.values()) or "not defined"
            raise LevelsError(f"{path}: .param {name} missing or unusable ({reason})")
        levels[name] = known[name]
    for name in NAMES:
        if levels[name] <= 0:
            raise LevelsError(f"{path}: {name} = {levels[name]} must be positive")
    return levels
