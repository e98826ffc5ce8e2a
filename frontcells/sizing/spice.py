import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
KIT = "sky130"
PDK_VARIANT = "sky130A"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

RUN_LIMIT_S = 900  # a run still going after this is stopped and reported as failed

VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    params: tuple = ()

    def param(self, key):
        for name, value in self.params:
            if name == key:
                return float(value)
        raise SpiceError(f"corner {self.name} has no parameter {key!r}")

    @property
    def ut(self):
        return BOLTZMANN * (self.temp + KELVIN) / CHARGE

    @property
    def kt(self):
        return BOLTZMANN * (self.temp + KELVIN)


def corners(limits=LIMITS):
    """The locked corners of the front end, in the order of the limits file."""
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    found = [Corner(c["name"], c["process"], float(c["temp"]), float(c["vdd"]), tuple(sorted(c.get("params", {}).items())))
             for c in data.get("corner", [])]
    if not found:
        raise SpiceError(f"{limits}: no corners")
    return found


def corner(name, limits=LIMITS):
    for item in corners(limits):
        if item.name == name:
            return item
    raise SpiceError(f"no corner named {name!r} in {limits}")


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(root) / PDK_VARIANT / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"combined model library not found: {library}")
    return Path(root)


def header(item, kit=KIT):
    """Model and temperature lines of a deck, the same combined library that signoff loads."""
    if kit != KIT:
        raise SpiceError(f"unknown kit {kit!r}; the sizing code knows {KIT} only")
    library = pdk_root() / PDK_VARIANT / "libs.tech" / "combined" / "sky130.lib.spice"
    return f".lib {library} {item.process}\n.temp {item.temp:g}\n"


def run_text(deck, folder, name="run"):
    """Runs one deck in its own folder on one thread, fails on any ngspice error, and returns what it printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_LIMIT_S, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{path}: ngspice did not end within {RUN_LIMIT_S} s") from error
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error|could not find a valid modelname|simulation\(s\) aborted|"
                                           r"singular matrix|timestep too small", text):
        lines = [line for line in text.splitlines() if re.search(r"(?i)error|abort|not find|singular|too small", line)]
        raise SpiceError(f"{path}: ngspice failed (exit {result.returncode}): " + " | ".join(lines[:5]))
    return result.stdout


def run(deck, folder, name="run"):
    """Runs one deck as run_text does and returns every 'name = value' line it printed."""
    values = {}
    for line in run_text(deck, folder, name).splitlines():
        match = VALUE.match(line)
        if match:
            key = match.group(1).split(".")[-1]
            values.setdefault(key, []).append(float(match.group(2)))
    return values
