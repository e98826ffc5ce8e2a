import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

DEFAULT = Path(__file__).with_name("kit_params.json")
DEVICES = ("nfet_01v8", "pfet_01v8")
PER_LENGTH = ("n", "ispec_sq", "vt0", "n_weak", "fit_rms")
PER_LEVEL = ("ic", "shot_share", "noise_excess", "flicker_k", "flicker_alpha", "va", "cgg", "cgd")
POSITIVE = ("n", "ispec_sq", "n_weak", "fit_rms", "shot_share", "noise_excess", "va", "cgg", "cgd")


class ParamsError(ValueError):
    pass


class Device:
    """Extracted model figures of one device type at one corner, interpolated in log L and log IC."""

    def __init__(self, name, corner, table, levels):
        self.name = name
        self.corner = corner
        self.temp = float(table["temp"])
        self.cox = float(table["cox"])
        self.cov = float(table["cov"])
        self.lengths = np.asarray(table["l"], float)
        self.levels = np.asarray(levels, float)
        self.table = table
        self._log_lengths = np.log(self.lengths)
        self._log_levels = np.log(self.levels)
        self._grids = {key: self._fill(table[key]) for key in PER_LEVEL if key != "ic"}

    @staticmethod
    def _fill(rows):
        # flicker is not seen in deep weak inversion: take the value of the lowest level where it is
        grid = []
        for row in rows:
            known = [value for value in row if value is not None]
            filled, last = [], known[0]
            for value in row:
                last = value if value is not None else last
                filled.append(last)
            grid.append(filled)
        return np.asarray(grid, float)

    def _check_length(self, length):
        length = np.asarray(length, float)
        if (np.any(~np.isfinite(length)) or np.any(length < self.lengths[0] - 1e-9)
                or np.any(length > self.lengths[-1] + 1e-9)):
            raise ParamsError(f"{self.name}: L {length} um is outside the extracted {self.lengths[0]:g} to "
                              f"{self.lengths[-1]:g} um")
        return np.log(length)

    def _per_length(self, key, length):
        return np.interp(self._check_length(length), self._log_lengths, np.asarray(self.table[key], float))

    def n(self, length):
        return float(self._per_length("n", length))

    def n_weak(self, length):
        return float(self._per_length("n_weak", length))

    def ispec_sq(self, length):
        return float(self._per_length("ispec_sq", length))

    def vt0(self, length):
        return float(self._per_length("vt0", length))

    def fit_rms(self, length):
        return float(self._per_length("fit_rms", length))

    def _per_level(self, key, length, level):
        log_length = float(self._check_length(length))
        level = np.asarray(level, float)
        if np.any(~np.isfinite(level)) or np.any(level <= 0):
            raise ParamsError(f"{self.name}: inversion coefficient {level} is not positive")
        # clamp to the extracted levels, beyond which the figures are held
        log_level = np.clip(np.log(level), self._log_levels[0], self._log_levels[-1])
        grid = self._grids[key]
        column = np.array([np.interp(log_length, self._log_lengths, grid[:, index])
                           for index in range(len(self.levels))])
        return np.interp(log_level, self._log_levels, column)

    def noise_excess(self, length, level):
        return self._per_level("noise_excess", length, level)

    def shot_share(self, length, level):
        return self._per_level("shot_share", length, level)

    def flicker(self, length, level):
        """(K, alpha) of S_v = K / (Cox W L f^alpha)."""
        return self._per_level("flicker_k", length, level), self._per_level("flicker_alpha", length, level)

    def early_voltage(self, length, level):
        return self._per_level("va", length, level)

    def cgg(self, length, level):
        return self._per_level("cgg", length, level)


@dataclass(frozen=True)
class KitParams:
    path: Path
    commit: str
    kit: str
    pdk: str
    devices: dict
    mim_area: float
    mim_perimeter: float
    vds: float

    def device(self, name, corner):
        try:
            return self.devices[name][corner]
        except KeyError:
            raise ParamsError(f"{self.path}: no {name} figures at corner {corner}") from None


def _rising(values):
    """A list of two or more finite positive numbers, each larger than the one before."""
    if not isinstance(values, list) or len(values) < 2:
        return False
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               and value > 0 for value in values):
        return False
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def _check_value(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where}: '{key}' holds {value!r}")
    if key in POSITIVE and value <= 0:
        raise ParamsError(f"{where}: '{key}' holds {value!r}, which must be positive")


def _check_table(where, table, lengths, levels):
    for key in PER_LENGTH:
        values = table.get(key)
        if not isinstance(values, list) or len(values) != len(lengths):
            raise ParamsError(f"{where}: '{key}' must hold one value per length")
        for value in values:
            _check_value(where, key, value)
    for key in PER_LEVEL:
        rows = table.get(key)
        if not isinstance(rows, list) or len(rows) != len(lengths):
            raise ParamsError(f"{where}: '{key}' must hold one row per length")
        for row in rows:
            if not isinstance(row, list) or len(row) != len(levels):
                raise ParamsError(f"{where}: '{key}' rows differ in length")
            known = [value for value in row if value is not None]
            if not known:
                raise ParamsError(f"{where}: '{key}' has a row with no value")
            for value in known:
                _check_value(where, key, value)
    for key in ("cox", "cov", "temp"):
        value = table.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or (value <= 0 and key != "temp"):
            raise ParamsError(f"{where}: '{key}' must be a positive number")


def load(path=DEFAULT, kit=spice.KIT, corners=None):
    """Reads the generated parameter file and checks that it covers every locked corner for the kit asked."""
    path = Path(path)
    if kit != spice.KIT:
        raise ParamsError(f"unknown kit {kit!r}; parameters exist for {spice.KIT} only")
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParamsError(f"{path}: parameter file missing; run make sizing-params") from None
    except (OSError, ValueError) as error:
        raise ParamsError(f"{path}: parameter file not readable: {error}") from None
    if not isinstance(data, dict):
        raise ParamsError(f"{path}: not a parameter file")
    if data.get("kit") != kit:
        raise ParamsError(f"{path}: made for kit {data.get('kit')!r}, not {kit!r}")
    for key in ("commit", "pdk", "devices", "mim", "vds", "levels"):
        if key not in data:
            raise ParamsError(f"{path}: '{key}' missing")
    if not isinstance(data["devices"], dict):
        raise ParamsError(f"{path}: 'devices' is not a table")
    names = [item.name for item in (corners or spice.corners())]
    levels = data.get("levels")
    if not _rising(levels):
        raise ParamsError(f"{path}: inversion levels missing, not positive or not rising")
    devices = {}
    for name in DEVICES:
        per_corner = data["devices"].get(name)
        if not isinstance(per_corner, dict):
            raise ParamsError(f"{path}: no figures for {name}")
        devices[name] = {}
        for corner in names:
            table = per_corner.get(corner)
            if not isinstance(table, dict):
                raise ParamsError(f"{path}: corner {corner} missing for {name}")
            lengths = table.get("l")
            if not _rising(lengths):
                raise ParamsError(f"{path}: {name} at {corner}: lengths missing, not positive or not rising")
            _check_table(f"{path}: {name} at {corner}", table, lengths, levels)
            devices[name][corner] = Device(name, corner, table, levels)
    mim = data["mim"]
    try:
        area, perimeter = float(mim["area"]), float(mim["perimeter"])
    except (KeyError, TypeError, ValueError):
        raise ParamsError(f"{path}: MiM figures missing") from None
    if not (area > 0 and perimeter >= 0):
        raise ParamsError(f"{path}: MiM figures not positive")
    return KitParams(path, str(data["commit"]), kit, str(data["pdk"]), devices, area, perimeter, float(data["vds"]))
