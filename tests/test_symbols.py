import re
import shutil
import subprocess
from pathlib import Path

import pytest

from frontcells.layout.build import GENERATORS
from frontcells.layout.params import load_library

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = load_library(ROOT / "frontcells/layout/library.toml")
LAB_PIN = "devices/lab_pin.sym"


def pins(symbol_text):
    found = []
    for line in symbol_text.splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) .*sim_pinnumber=(\d+)\}", line)
        if match:
            x0, y0, x1, y1 = map(float, match.group(1, 2, 3, 4))
            found.append((int(match.group(6)), match.group(5), (x0 + x1) / 2, (y0 + y1) / 2))
    return sorted(found)


def xschem_netlist(folder, cell, symbol_text):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    library = Path(xschem).resolve().parents[1] / "share/xschem/xschem_library"
    assert (library / LAB_PIN).is_file(), f"{library / LAB_PIN} is missing"

    (folder / f"{cell}.sym").write_text(symbol_text)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{folder / cell}.sym}} 0 0 0 0 {{name=x1}}"]
    for number, name, x, y in pins(symbol_text):
        lines.append(f"C {{{library / LAB_PIN}}} {x:g} {y:g} 0 0 {{name=l{number} lab=net_{name}}}")
    (folder / "top.sch").write_text("\n".join(lines) + "\n")
    (folder / "home").mkdir()

    result = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(folder), "-N", "top.spice",
         "top.sch"], cwd=folder, env={"HOME": str(folder / "home"), "PATH": "/usr/bin:/bin"},
        capture_output=True, text=True, timeout=120)
    # xschem 3.4 exits with 10 after a good batch netlist, so the netlist itself is the proof
    netlist = folder / "top.spice"
    assert netlist.is_file(), f"no netlist, exit {result.returncode}: {result.stdout}{result.stderr}"
    return netlist.read_text()


@pytest.mark.parametrize("cell", LIBRARY, ids=lambda cell: cell.name)
def test_symbol_pins_follow_subcircuit(cell, tmp_path):
    generator = GENERATORS[type(cell)]
    text = xschem_netlist(tmp_path, cell.name, generator.symbol(cell))
    instance = next(line for line in text.splitlines() if line.startswith("x1 "))
    assert instance.split() == ["x1"] + [f"net_{name}" for name in generator.ports(cell)] + [cell.name]
    assert not [line for line in text.splitlines() if line.lower().startswith(".subckt")]


def test_symbol_pins_are_distinct_points():
    for cell in LIBRARY:
        generator = GENERATORS[type(cell)]
        points = [(x, y) for _, _, x, y in pins(generator.symbol(cell))]
        assert len(points) == len(set(points)) == len(generator.ports(cell))
