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
# The combined model library that the benches and signoff load bins nfet_01v8 and pfet_01v8 only up to
# L 20.2 um, although the single-device files under libs.ref reach 100 um. A longer device is a series stack.
L_MAX = 20.2
GRID = 0.01
FINGERS_MAX = 16

STYLES = ("interdigitated", "common_centroid")
CELL_NAME = re.compile(r"fc_[a-z0-9_]+")
FINGER_SUFFIX = "_finger"  # each pair draws its finger into NAME_finger
UNIT_SUFFIXES = (FINGER_SUFFIX, "_unit", "_cascode")  # subcells that the generators add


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
    name, kit = _check_keys(params, ("name", "style", "device", "w", "l", "fingers", "kit"))

    style = params.get("style")
    if style not in STYLES:
        raise ParameterError(f"{name}: style {style!r} is not one of {', '.join(STYLES)}")

    device = params.get("device")
    if device not in DEVICES:
        raise ParameterError(f"{name}: device {device!r} is not one of {', '.join(DEVICES)}")

    w = _size(params, "w", W_MIN, W_MAX)
    l = _size(params, "l", L_MIN, L_MAX)
    fingers = _integer(params, "fingers", 1, FINGERS_MAX)
    if style == "common_centroid" and fingers % 2:
        raise ParameterError(f"{name}: a common-centroid pair needs an even finger count, got {fingers}")

    return PairParams(name, style, device, w, l, fingers, kit)


# MIRROR LIMITS
UNITS_MAX = 16
RATIO = re.compile(r"(\d+):(\d+)")


@dataclass(frozen=True)
class MirrorParams:
    name: str
    style: str
    device: str
    w: float
    l: float
    cascode_w: float
    cascode_l: float
    ratio: str
    kit: str = KIT

    @property
    def units(self):
        """Unit devices of the input and of the output side."""
        match = RATIO.fullmatch(self.ratio)
        return int(match.group(1)), int(match.group(2))

    @property
    def gain(self):
        inputs, outputs = self.units
        return outputs / inputs


# MIM LIMITS (um), from the kit's cap_mim_m3_1 generator
MIM_MIN = 2.0
MIM_MAX = 30.0
GROUP_UNITS_MAX = 16
COLUMNS_MAX = 16
DUMMY_RINGS_MAX = 2
NET_NAME = re.compile(r"[A-Z][A-Z0-9_]*")
RESERVED_NETS = ("TOP", "VSS", "VDD")
MIM_TRACK_PITCH = 0.8  # bottom-plate tracks under a row of units, a shield between each two


def mim_track_room(unit_l):
    """Bottom-plate tracks that fit within the height unit_l (um) of one row of units."""
    return math.floor(unit_l / MIM_TRACK_PITCH + 1e-9) + 1


@dataclass(frozen=True)
class CapbankParams:
    name: str
    unit_w: float
    unit_l: float
    groups: tuple  # (net, units) in port order
    columns: int
    dummy_net: str
    dummy_rings: int
    kit: str = KIT

    @property
    def active_units(self):
        return sum(units for _, units in self.groups)

    @property
    def rows(self):
        return -(-self.active_units // self.columns)


def _check_keys(params, known, optional=("kit",)):
    if not isinstance(params, dict):
        raise ParameterError(f"a parameter set must be a table, got {type(params).__name__}")
    unknown = sorted(set(params) - set(known))
    if unknown:
        raise ParameterError(f"{params.get('name', '?')}: unknown parameter(s) {', '.join(unknown)}")
    missing = sorted(set(known) - set(optional) - set(params))
    if missing:
        raise ParameterError(f"{params.get('name', '?')}: parameter(s) {', '.join(missing)} missing")
    name = params["name"]
    if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
        raise ParameterError(f"cell name {name!r} must match {CELL_NAME.pattern}")
    kit = params.get("kit", KIT)
    if kit != KIT:
        raise ParameterError(f"{name}: kit {kit!r} is not supported, only {KIT}")
    return name, kit


def _integer(params, key, low, high):
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{params['name']}: {key} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ParameterError(f"{params['name']}: {key} {value} is outside {low} to {high}")
    return value


def _size(params, key, low, high):
    value = _number(params, key)
    if not low <= value <= high:
        raise ParameterError(f"{params['name']}: {key} {value} um is outside {low} to {high} um")
    if not _on_grid(value):
        raise ParameterError(f"{params['name']}: {key} must be a multiple of {GRID} um")
    return round(value, 2)


def mirror_params(params):
    """Checks one cascoded-mirror parameter set (a dict) and returns it as MirrorParams."""
    known = ("name", "style", "device", "w", "l", "cascode_w", "cascode_l", "ratio", "kit")
    name, kit = _check_keys(params, known)

    style = params["style"]
    if style not in STYLES:
        raise ParameterError(f"{name}: style {style!r} is not one of {', '.join(STYLES)}")
    device = params["device"]
    if device not in DEVICES:
        raise ParameterError(f"{name}: device {device!r} is not one of {', '.join(DEVICES)}")

    w = _size(params, "w", W_MIN, W_MAX)
    l = _size(params, "l", L_MIN, L_MAX)
    cascode_w = _size(params, "cascode_w", W_MIN, W_MAX)
    cascode_l = _size(params, "cascode_l", L_MIN, L_MAX)

    ratio = params["ratio"]
    match = RATIO.fullmatch(ratio) if isinstance(ratio, str) else None
    if not match:
        raise ParameterError(f"{name}: ratio {ratio!r} must be written as 1:N or N:1")
    inputs, outputs = int(match.group(1)), int(match.group(2))
    if min(inputs, outputs) != 1 or not 1 <= max(inputs, outputs) <= UNITS_MAX:
        raise ParameterError(f"{name}: ratio {ratio} must be 1:N or N:1 with N from 1 to {UNITS_MAX}")
    if style == "common_centroid" and inputs % 2 and outputs % 2 and inputs + outputs > 1:
        raise ParameterError(f"{name}: a common-centroid mirror in one row needs an even unit count "
                             f"on one side, got {ratio}")

    return MirrorParams(name, style, device, w, l, cascode_w, cascode_l, f"{inputs}:{outputs}", kit)


def capbank_params(params):
    """Checks one MiM array parameter set (a dict) and returns it as CapbankParams."""
    known = ("name", "unit_w", "unit_l", "groups", "columns", "dummy_net", "dummy_rings", "kit")
    name, kit = _check_keys(params, known)

    unit_w = _size(params, "unit_w", MIM_MIN, MIM_MAX)
    unit_l = _size(params, "unit_l", MIM_MIN, MIM_MAX)

    groups = params["groups"]
    if not isinstance(groups, dict) or not groups:
        raise ParameterError(f"{name}: groups must be a table of net = units, got {groups!r}")
    dummy_net = params["dummy_net"]
    if not isinstance(dummy_net, str) or not NET_NAME.fullmatch(dummy_net) or dummy_net in ("TOP", "VDD"):
        raise ParameterError(f"{name}: dummy_net {dummy_net!r} must match {NET_NAME.pattern} "
                             f"and be neither TOP nor VDD")
    checked = []
    for net, units in groups.items():
        if not isinstance(net, str) or not NET_NAME.fullmatch(net) or net in RESERVED_NETS or net == dummy_net:
            raise ParameterError(f"{name}: group net {net!r} must match {NET_NAME.pattern} and be none of "
                                 f"{', '.join(RESERVED_NETS)} or the dummy net")
        if isinstance(units, bool) or not isinstance(units, int) or not 1 <= units <= GROUP_UNITS_MAX:
            raise ParameterError(f"{name}: group {net} must have 1 to {GROUP_UNITS_MAX} units, got {units!r}")
        checked.append((net, units))
    room = mim_track_room(unit_l)
    if len(checked) > room:
        raise ParameterError(f"{name}: {len(checked)} groups need a track each under a row of units, and "
                             f"unit_l {unit_l} um leaves room for {room}")

    columns = _integer(params, "columns", 1, COLUMNS_MAX)
    if params["dummy_rings"] == 0 and type(params["dummy_rings"]) is int:
        raise ParameterError(f"{name}: no dummy ring, an array needs at least one ring of dummy units")
    dummy_rings = _integer(params, "dummy_rings", 1, DUMMY_RINGS_MAX)

    return CapbankParams(name, unit_w, unit_l, tuple(checked), columns, dummy_net, dummy_rings, kit)


CHECKERS = {"pair": pair_params, "mirror": mirror_params, "capbank": capbank_params}


def load_library(path):
    """Reads the library file and returns the checked parameter sets of every cell."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise ParameterError(f"library file {path} is missing") from None
    except OSError as error:
        raise ParameterError(f"library file {path} can't be read: {error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"library file {path} is not valid TOML: {error}") from None

    unknown = sorted(set(data) - set(CHECKERS))
    if unknown:
        raise ParameterError(f"library file {path}: unknown table(s) {', '.join(unknown)}, "
                             f"expected {', '.join(CHECKERS)}")
    checked = []
    for kind, check in CHECKERS.items():
        entries = data.get(kind, [])
        if not isinstance(entries, list):
            raise ParameterError(f"library file {path}: {kind} must be an array of tables ([[{kind}]])")
        checked += [check(entry) for entry in entries]
    if not checked:
        raise ParameterError(f"library file {path} holds no cell")

    names = [cell.name for cell in checked]
    if len(set(names)) != len(names):
        raise ParameterError(f"library file {path} names a cell twice")
    taken = sorted(set(names) & {name + suffix for name in names for suffix in UNIT_SUFFIXES})
    if taken:
        raise ParameterError(f"library file {path}: {', '.join(taken)} is the unit cell of another cell")
    return checked
