"""Parameter sets of the layout generators and their checks."""

import math
import re
import tomllib
from dataclasses import dataclass

KIT = "sky130"
DEVICES = ("nfet_01v8", "pfet_01v8")

# KIT LIMITS (um)
W_MIN = 0.42
W_MAX = 100.0
L_MIN = 0.15
L_MAX = 100.0  # largest model bin of the kit
GRID = 0.01
FINGERS_MAX = 16

STYLES = ("interdigitated", "common_centroid")
CELL_NAME = re.compile(r"fc_[a-z0-9_]+")
FINGER_SUFFIX = "_finger"  # each pair draws its finger into NAME_finger


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class PairParams:
    name: str
    style: str
    device: str
    w: float
    l: float
    fingers: int
    kit: str = KIT

    @property
    def well(self):
        return "nwell" if self.device.startswith("pfet") else "psub"


def _number(params, key):
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{params.get('name', '?')}: parameter '{key}' must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{params.get('name', '?')}: parameter '{key}' is not finite")
    return float(value)


def _on_grid(value):
    return abs(round(value / GRID) * GRID - value) < 1e-9


def pair_params(params):
    """Checks one pair parameter set (a dict) and returns it as PairParams."""
    if not isinstance(params, dict):
        raise ParameterError(f"a parameter set must be a table, got {type(params).__name__}")
    known = {"name", "style", "device", "w", "l", "fingers", "kit"}
    unknown = sorted(set(params) - known)
    if unknown:
        raise ParameterError(f"{params.get('name', '?')}: unknown parameter(s) {', '.join(unknown)}")
    missing = sorted(known - {"kit"} - set(params))
    if missing:
        raise ParameterError(f"{params.get('name', '?')}: parameter(s) {', '.join(missing)} missing")

    name = params["name"]
    if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
        raise ParameterError(f"cell name {name!r} must match {CELL_NAME.pattern}")

    kit = params.get("kit", KIT)
    if kit != KIT:
        raise ParameterError(f"{name}: kit {kit!r} is not supported, only {KIT}")

    style = params.get("style")
    if style not in STYLES:
        raise ParameterError(f"{name}: style {style!r} is not one of {', '.join(STYLES)}")

    device = params.get("device")
    if device not in DEVICES:
        raise ParameterError(f"{name}: device {device!r} is not one of {', '.join(DEVICES)}")

    w = _number(params, "w")
    l = _number(params, "l")
    if not W_MIN <= w <= W_MAX:
        raise ParameterError(f"{name}: w {w} um is outside {W_MIN} to {W_MAX} um")
    if not L_MIN <= l <= L_MAX:
        raise ParameterError(f"{name}: l {l} um is outside {L_MIN} to {L_MAX} um")
    if not (_on_grid(w) and _on_grid(l)):
        raise ParameterError(f"{name}: w and l must be multiples of {GRID} um")

    fingers = params.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise ParameterError(f"{name}: fingers must be an integer, got {fingers!r}")
    if not 1 <= fingers <= FINGERS_MAX:
        raise ParameterError(f"{name}: fingers {fingers} is outside 1 to {FINGERS_MAX}")
    if style == "common_centroid" and fingers % 2:
        raise ParameterError(f"{name}: a common-centroid pair needs an even finger count, got {fingers}")

    return PairParams(name, style, device, round(w, 2), round(l, 2), fingers, kit)


def load_library(path):
    """Reads the library file and returns its checked parameter sets."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise ParameterError(f"library file {path} is missing") from None
    except OSError as error:
        raise ParameterError(f"library file {path} can't be read: {error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"library file {path} is not valid TOML: {error}") from None

    cells = data.get("pair")
    if not isinstance(cells, list) or not cells:
        raise ParameterError(f"library file {path} has no [[pair]] entries")
    checked = [pair_params(cell) for cell in cells]
    names = [cell.name for cell in checked]
    if len(set(names)) != len(names):
        raise ParameterError(f"library file {path} names a cell twice")
    taken = sorted(set(names) & {name + FINGER_SUFFIX for name in names})
    if taken:
        raise ParameterError(f"library file {path}: {', '.join(taken)} is the finger cell of another pair")
    return checked
