"""Readers of the Tcl and SPICE that the generators write, for the tests."""

import re
from fractions import Fraction


# TCL PARSER

def read_tcl(text):
    """Unit cells drawn, placements, paints and port labels of a generator's Tcl."""
    cell = None
    box = None
    drawn = {}  # unit cell -> (device, parameters)
    pending = None
    placements = []  # [parent, child, x, y, orientation words, instance name]
    paints = []  # (cell, layer, box)
    labels = []  # [name, layer, port index, box]
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "load":
            cell = words[1]
        elif line.startswith("set parameters [dict merge"):
            match = re.fullmatch(r"set parameters \[dict merge \[sky130::sky130_fd_pr__(\w+)_defaults\] \{(.*)\}\]",
                                 line.strip())
            assert match, f"unexpected parameter line: {line}"
            values = match.group(2).split()
            pending = (match.group(1), dict(zip(values[::2], values[1::2])))
        elif re.fullmatch(r"sky130::sky130_fd_pr__\w+_draw \$parameters", line.strip()):
            device = re.match(r"sky130::sky130_fd_pr__(\w+)_draw", line.strip()).group(1)
            assert pending and pending[0] == device, f"{line} does not follow its parameters"
            drawn[cell] = (device, pending[1])
        elif words[:2] == ["box", "values"]:
            box = tuple(Fraction(value.removesuffix("um")) for value in words[2:6])
        elif words[0] == "getcell":
            assert box[0] == box[2] and box[1] == box[3], "a cell is placed at a point box"
            placements.append([cell, words[1], box[0], box[1], tuple(words[2:-3]), None])
        elif words[0] == "identify":
            assert placements and placements[-1][5] is None, "identify without a placement"
            placements[-1][5] = words[1]
        elif words[0] == "paint":
            paints.append((cell, words[1], box))
        elif words[0] == "label":
            labels.append([words[1], words[-1], None, box])
        elif words[:2] == ["port", "make"]:
            assert labels and labels[-1][2] is None, "port make without a label"
            labels[-1][2] = int(words[2])
    return drawn, placements, paints, labels


def parse_tcl(text):
    """Drawn fingers, placements (flipped when mirrored top to bottom) and labels."""
    drawn, placements, _, labels = read_tcl(text)
    return drawn, [(p[0], p[1], p[2], p[3], "v" in p[4]) for p in placements], labels


# SPICE PARSER

def parse_spice(text):
    subckt = None
    devices = []  # (name, nets, model, sizes)
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckt = (words[1], words[2:])
        elif words[0][0] in "Xx":
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], plain[:-1], plain[-1], {k.upper(): v for k, v in sizes.items()}))
    return subckt, devices


# MAG READER

def read_mag(path):
    """Rectangles by layer, in nm."""
    unit = 10  # Magic leaves out the magscale line when the cell fits the 10 nm grid
    layers = {}
    layer = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            unit = 10 * int(words[1]) // int(words[2])
        elif line.startswith("<<"):
            match = re.fullmatch(r"<< (\w+) >>", line.strip())
            layer = match.group(1) if match else None
        elif words[0] == "rect" and layer:
            layers.setdefault(layer, []).append(tuple(unit * int(value) for value in words[1:5]))
    return layers


def bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))
