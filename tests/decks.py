import re
from pathlib import Path

from frontcells.measure import netlist
from frontcells.sizing import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
VIEWS = ROOT / "views" / "spice"
CASES = ROOT / "tests" / "cases"


def parameters(corner):
    values = {"vdd": corner.vdd, **dict(corner.params)}
    return [f".param {name}={value:g}" for name, value in values.items()]


def view_includes(cell="fc_csa", folder=VIEWS):
    """The committed view of cell and the view of every subcircuit that it uses but does not hold."""
    first = folder / f"{cell}.spice"
    if not first.is_file():
        raise FileNotFoundError(f"{first} is missing")
    files = [first]
    defined = set(netlist.subcircuits(first.read_text()))
    pending = [first]
    while pending:
        known = netlist.subcircuits(pending.pop().read_text())
        for circuit in known.values():
            for line in circuit.body:
                words = line.split()
                if words[0][0].lower() != "x":
                    continue
                _, name, _ = netlist.instance(words, known)
                if name.lower() in defined or netlist.TRANSISTOR.search(name) or name.lower().startswith("sky130_"):
                    continue
                view = folder / f"{name}.spice"
                if not view.is_file():
                    raise FileNotFoundError(f"{name} is used by {cell} and has no view in {folder}")
                files.append(view)
                defined.update(netlist.subcircuits(view.read_text()))
                pending.append(view)
    return files


def bench_deck(bench, corner, cells, models=True, extra=None):
    """The bench's deck behind a title, models and parameters, with the given cell files included."""
    lines = Path(bench).read_text().splitlines()
    title, body = lines[0], lines[1:]
    head = [title]
    if models:
        head.append(spice.header(corner).rstrip("\n"))
    head += parameters(corner) + [f".param {name}={value:g}" for name, value in (extra or {}).items()]
    head += [f".include {Path(path).resolve()}" for path in cells]
    return "\n".join(head + body) + "\n"


def figures(text, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    return [float(value) for value in pattern.findall(text)]
