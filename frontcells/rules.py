"""Layout rules of the library that DRC and LVS leave open: cell guard rings and dummies.

Every cell must sit inside a closed P-tap ring that encloses all of its devices,
and a pfet cell also inside a closed N-tap ring that encloses all of its pfets.
A tap ring that Magic's device generator draws round one device encloses only
that device, so it never counts as the ring of a cell. Every row of a pair or
mirror must hold the finger count that its parameters give, with a dummy at
each end whose gate, source and drain are on the ring's net. LVS can't see a
dummy that is missing, because it drops shorted devices, so this is checked
here. A MiM array must hold its full grid of units, dummy rings included.

    python3 -m frontcells.rules [--library FILE] [--gds PATTERN] [CELL ...]

Exit 0 when every cell passes, 1 when one fails, 2 when a cell can't be checked.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .layout.params import CapbankParams, MirrorParams, PairParams, ParameterError, load_library

LIBRARY = Path(__file__).parent / "layout" / "library.toml"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44),
}
# conductors from diffusion up to metal3, each joined to the next by its contact
STACK = ("licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3")
PROBE_STEP = 0.05  # um from a gate edge into its source or drain


class RuleError(Exception):
    """The layout can't be read or checked."""


@dataclass(frozen=True)
class Finding:
    cell: str
    message: str


# READING

def read_layout(path, name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{name}: layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{name}: layout {path} can't be read: {error}") from None
    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1:
        raise RuleError(f"{name}: layout {path} has {len(tops)} top cells, expected one")
    if tops[0].name != name:
        raise RuleError(f"{name}: the top cell of {path} is {tops[0].name}")
    if tops[0].bbox().empty():
        raise RuleError(f"{name}: layout {path} is empty")
    return layout, tops[0]


class Cell:
    """Flattened layers of one cell, and the connectivity of its conductors."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.regions = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        r = self.regions
        self.gates = r["poly"] & r["diff"]
        self.devices = self.gates + r["capm"]
        self.ptap = (r["tap"] & r["psdm"]) - r["nwell"]
        self.ntap = r["tap"] & r["nsdm"] & r["nwell"]
        self._netlist = None

    def connectivity(self):
        if self._netlist is None:
            l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
            layers = {}
            for name, (number, datatype) in LAYERS.items():
                index = self.layout.find_layer(number, datatype)
                if index is None:
                    index = self.layout.layer(number, datatype)
                layers[name] = l2n.make_layer(index, name)
            layers["sd"] = layers["diff"] - layers["poly"]
            l2n.register(layers["sd"], "sd")
            for name in ("poly", "sd", "tap") + STACK:
                l2n.connect(layers[name])
            for name in ("poly", "sd", "tap"):
                l2n.connect(layers["licon"], layers[name])
            for lower, upper in zip(STACK, STACK[1:]):
                l2n.connect(layers[lower], layers[upper])
            l2n.extract_netlist()
            self._netlist = (l2n, layers)
        return self._netlist

    def net_at(self, layer, point):
        """Cluster of the net of `layer` at a point in database units, or None where nothing is."""
        l2n, layers = self.connectivity()
        net = l2n.probe_net(layers[layer], point)
        return None if net is None else net.cluster_id


# GUARD RINGS

def closed_rings(taps):
    """Each closed tap ring with the area inside it, as (ring, inside) polygons."""
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            yield polygon, db.Polygon(list(polygon.each_point_hole(hole)))


def ring_enclosing(taps, devices):
    """The tap polygon whose hole holds every device, or None."""
    for ring, inside in closed_rings(taps):
        if (devices - db.Region(inside)).is_empty():
            return ring
    return None


def check_ring(cell, kind, devices, what):
    taps = cell.ptap if kind == "P-tap" else cell.ntap
    count = devices.count()
    if count == 0:
        return None, f"no {what} found to enclose"
    ring = ring_enclosing(taps, devices)
    if ring is not None:
        return ring, None
    best = max((count - (devices - db.Region(inside)).count() for _, inside in closed_rings(taps)), default=None)
    if best is None:
        return None, f"no closed {kind} ring ({taps.count()} open {kind} shapes)"
    return None, f"no closed {kind} ring encloses all {count} {what}; the best encloses {best}"


def ring_point(ring):
    """A point on the left side of a rectangular ring."""
    box = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return db.Point((box.left + hole.left) // 2, box.center().y)


# ROWS AND DUMMIES

def expected_rows(params):
    """Fingers in each row, dummies included, as the parameters give them."""
    if isinstance(params, PairParams):
        if params.style == "interdigitated":
            return [2 * params.fingers + 2]
        return [params.fingers + 2, params.fingers + 2]
    inputs, outputs = params.units
    return [inputs + outputs + 2] * 2


def rows_of(gates):
    """Gate boxes grouped by their centre height, top row first, each from left to right."""
    rows = {}
    for polygon in gates.each():
        box = polygon.bbox()
        rows.setdefault(box.center().y, []).append(box)
    return [sorted(rows[y], key=lambda box: box.left) for y in sorted(rows, reverse=True)]


def finger_nets(cell, box):
    # Probe in database units: a layout can come on a finer grid than the 1 nm that Magic writes.
    step = round(PROBE_STEP / cell.layout.dbu)
    y = box.center().y
    gate = cell.net_at("poly", db.Point(box.center().x, y))
    source = cell.net_at("sd", db.Point(box.left - step, y))
    drain = cell.net_at("sd", db.Point(box.right + step, y))
    return gate, source, drain


def check_dummies(cell, params, body_ring):
    findings = []
    rows = rows_of(cell.gates)
    expected = expected_rows(params)
    if len(rows) != len(expected):
        return [f"{len(rows)} rows of fingers, the parameters give {len(expected)}"]
    body = cell.net_at("tap", ring_point(body_ring)) if body_ring is not None else None
    if body is None:
        findings.append("the row ends can't be judged: no body ring to compare the dummies with")
    for index, (row, count) in enumerate(zip(rows, expected)):
        if len(row) != count:
            findings.append(f"row {index} has {len(row)} fingers, the parameters give {count} "
                            f"with a dummy at each end")
        if body is None:
            continue
        for end, box in (("left", row[0]), ("right", row[-1])):
            nets = finger_nets(cell, box)
            if None in nets or set(nets) != {body}:
                findings.append(f"row {index}: the {end} end finger at x {box.center().x * cell.layout.dbu:.3f} um "
                                f"is not a dummy (gate, source and drain are not all on the ring's net)")
    return findings


# MIM ARRAYS

def check_units(cell, params):
    rows = params.rows + 2 * params.dummy_rings
    columns = params.columns + 2 * params.dummy_rings
    units = cell.regions["capm"].count()
    if units != rows * columns:
        return [f"{units} MiM units, the parameters give {rows * columns} ({columns} by {rows} with "
                f"{params.dummy_rings} ring(s) of dummy units)"]
    return []


# CELLS

def check_cell(params, path):
    """Findings of one cell; RuleError when its layout can't be read."""
    layout, top = read_layout(path, params.name)
    cell = Cell(layout, top)
    findings = []

    outer, message = check_ring(cell, "P-tap", cell.devices, "devices")
    if message:
        findings.append(message)
    body_ring = outer
    pfet = getattr(params, "device", None) == "pfet_01v8"
    if pfet:
        body_ring, message = check_ring(cell, "N-tap", cell.gates & cell.regions["nwell"], "pfet gates")
        if message:
            findings.append(message)

    if isinstance(params, (PairParams, MirrorParams)):
        findings += check_dummies(cell, params, body_ring)
    elif isinstance(params, CapbankParams):
        findings += check_units(cell, params)
    return [Finding(params.name, message) for message in findings]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks cell guard rings and dummies in built layouts.")
    parser.add_argument("--library", default=LIBRARY, type=Path)
    parser.add_argument("--gds", default="build/gds/{cell}.gds", help="layout path, {cell} is the cell name")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell of the library)")
    args = parser.parse_args(argv)

    try:
        library = {params.name: params for params in load_library(args.library)}
    except ParameterError as error:
        print(f"RULES ERROR: {error}")
        return 2
    unknown = [name for name in args.cells if name not in library]
    if unknown:
        print(f"RULES ERROR: not in {args.library}: {', '.join(unknown)}")
        return 2
    names = args.cells or list(library)

    failed = errors = 0
    for name in names:
        try:
            findings = check_cell(library[name], args.gds.format(cell=name))
        except RuleError as error:
            print(f"ERROR {error}")
            errors += 1
            continue
        if findings:
            failed += 1
            for finding in findings:
                print(f"FAIL  {finding.cell}: {finding.message}")
        else:
            print(f"PASS  {name}")

    if errors:
        print(f"RULES ERROR: {errors} of {len(names)} cells could not be checked, {failed} failed")
        return 2
    if failed:
        print(f"RULES FAIL: {failed} of {len(names)} cells")
        return 1
    print(f"RULES PASS: {len(names)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
