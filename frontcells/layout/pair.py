"""Differential pairs: interdigitated in one row, or common-centroid in two rows."""

from dataclasses import dataclass, field

from .guard_ring import draw_ring, plan_rings
from .magic import MagicScript
from .mos import KIT_NAME, Finger, nm
from .params import PairParams

# ROUTING GEOMETRY (nm)
DIFF_GAP = 340  # between the diffusions of neighbouring fingers
STUB = 260  # vertical metal1 from a finger to its track
TRACK = 360  # horizontal metal2
TRACK_PITCH = 600
TRACK_CLEARANCE = 400  # from the finger's outline to the first track
TRACK_OVERHANG = 180
STRAP = 340  # vertical metal3 that joins the tracks of two rows
STRAP_PITCH = 640
STRAP_CLEARANCE = 600

ROLES = {
    "A": ("GA", "S", "DA"),
    "B": ("GB", "S", "DB"),
}
GATE_TRACKS = ("GA", "GB", "BODY")
DIFF_TRACKS = ("S", "DA", "DB", "BODY")


@dataclass
class Track:
    net: str
    y: int
    xs: list = field(default_factory=list)


@dataclass
class Row:
    pattern: list
    y: int
    flipped: bool
    gate_tracks: dict = field(default_factory=dict)
    diff_tracks: dict = field(default_factory=dict)


def patterns(params):
    fingers = params.fingers
    if params.style == "interdigitated":
        return [["D"] + ["A", "B"] * fingers + ["D"]]
    quad = ["A", "B", "B", "A"] * fingers
    top = quad[:fingers]
    swap = {"A": "B", "B": "A"}
    return [["D"] + top + ["D"], ["D"] + [swap[r] for r in top] + ["D"]]


def body_net(params):
    return "VDD" if params.device == "pfet_01v8" else "VSS"


def ports(params):
    names = ["DA", "DB", "GA", "GB", "S"]
    return names + (["VDD", "VSS"] if params.device == "pfet_01v8" else ["VSS"])


def net_of(role, terminal, body):
    """terminal 0 gate, 1 source, 2 drain"""
    if role == "D":
        return body
    return ROLES[role][terminal]


def spice(params):
    """The schematic of the cell, written from the parameters alone."""
    body = body_net(params)
    model = KIT_NAME[params.device]
    size = f"L={params.l:g} W={params.w:g} nf=1"
    lines = [f".subckt {params.name} {' '.join(ports(params))}"]
    count = {"A": 0, "B": 0, "D": 0}
    for row in patterns(params):
        for role in row:
            count[role] += 1
            gate, source, drain = (net_of(role, t, body) for t in range(3))
            lines.append(f"XM{role}{count[role]} {drain} {gate} {source} {body} {model} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def layout(params):
    """Magic Tcl that draws the cell, run from build/mag, which writes NAME.mag and ../gds/NAME.gds."""
    finger = Finger(params.device, nm(params.w), nm(params.l))
    body = body_net(params)
    pitch = params_pitch(finger)
    script = MagicScript()
    unit = f"{params.name}_finger"

    script.comment("finger")
    script.draw_finger(unit, finger)
    script.new_cell(params.name)

    # ROWS AND TRACKS
    rows = []
    y = 0
    for index, pattern in enumerate(patterns(params)):
        flipped = index % 2 == 1
        row = Row(pattern, y, flipped)
        sign = -1 if flipped else 1
        gate_start = sign * (finger.top + TRACK_CLEARANCE + TRACK // 2)
        diff_start = sign * (finger.bottom - TRACK_CLEARANCE - TRACK // 2)
        for k, net in enumerate(GATE_TRACKS):
            row.gate_tracks[net] = Track(net, y + gate_start + sign * k * TRACK_PITCH)
        for k, net in enumerate(DIFF_TRACKS):
            row.diff_tracks[net] = Track(net, y + diff_start - sign * k * TRACK_PITCH)
        rows.append(row)
        if not flipped:
            # the next row is flipped, and its farthest diffusion track sits one pitch below ours
            last = row.diff_tracks[DIFF_TRACKS[-1]].y
            y = last - len(DIFF_TRACKS) * TRACK_PITCH + finger.bottom - TRACK_CLEARANCE - TRACK // 2

    # FINGERS AND STUBS
    script.comment("fingers and stubs")
    half = STUB // 2
    for row in rows:
        sign = -1 if row.flipped else 1
        for i, role in enumerate(row.pattern):
            x = i * pitch
            script.place(unit, x, row.y, row.flipped)
            gate = row.gate_tracks["BODY" if role == "D" else ROLES[role][0]]
            y_from = row.y + sign * finger.gate_m1_bottom
            script.paint("m1", x - half, y_from, x + half, gate.y + sign * TRACK // 2)
            script.via1(x, gate.y)
            gate.xs.append(x)
            for terminal, offset in zip((1, 2), finger.stripe_x):
                net = "BODY" if role == "D" else ROLES[role][terminal]
                track = row.diff_tracks[net]
                xs = x + offset
                y_mid = row.y + sign * (finger.diff_bottom + finger.diff_top) // 2
                script.paint("m1", xs - half, y_mid, xs + half, track.y - sign * TRACK // 2)
                script.via1(xs, track.y)
                track.xs.append(xs)

    left = -finger.half_width
    right = (len(rows[0].pattern) - 1) * pitch + finger.half_width
    tracks = [t for row in rows for t in list(row.gate_tracks.values()) + list(row.diff_tracks.values())]

    # STRAPS BETWEEN ROWS
    straps = {}
    if len(rows) > 1:
        joined = [net for net in GATE_TRACKS + DIFF_TRACKS if net != "BODY"]
        for k, net in enumerate(joined):
            straps[net] = left - STRAP_CLEARANCE - STRAP // 2 - k * STRAP_PITCH
        left = min(straps.values()) - STRAP // 2 - STRAP_CLEARANCE

    ys = [t.y for t in tracks]
    content = (left, min(ys) - TRACK // 2, right, max(ys) + TRACK // 2)
    kinds = [("ntap", "VDD"), ("ptap", "VSS")] if params.device == "pfet_01v8" else [("ptap", "VSS")]
    rings = plan_rings(content, kinds)
    body_ring = rings[0]

    script.comment("tracks")
    for track in tracks:
        if track.net == "BODY":
            x0, x1 = body_ring.x0, body_ring.x1
        else:
            x0, x1 = span(track)
            if track.net in straps:
                x0 = straps[track.net] - STRAP // 2 - TRACK_OVERHANG
        script.paint("m2", x0, track.y - TRACK // 2, x1, track.y + TRACK // 2)
        if track.net == "BODY":
            for x in (x0, x1):
                script.via1(x, track.y)
        elif track.net in straps:
            script.via2(straps[track.net], track.y)

    for net, x in straps.items():
        ends = [t.y for t in tracks if t.net == net]
        script.paint("m3", x - STRAP // 2, min(ends) - TRACK // 2, x + STRAP // 2, max(ends) + TRACK // 2)

    # PORTS
    script.comment("ports")
    index = 1
    for net in ports(params):
        if net in ("VDD", "VSS"):
            continue
        track = next(t for t in tracks if t.net == net)
        x0, x1 = span(track)
        direction = "input" if net.startswith("G") else "inout"
        script.port(net, "m2", x0, track.y - TRACK // 2, x1, track.y + TRACK // 2, index, direction)
        index += 1

    for ring in rings:
        draw_ring(script, ring, index)
        index += 1

    assert body_ring.net == body
    script.comment("write")
    script.emit(f"save {params.name}")
    script.emit(f"gds write ../gds/{params.name}.gds")
    script.emit(f"lef write ../lef/{params.name}.lef -hide")
    return script.text()


def span(track):
    return min(track.xs) - TRACK_OVERHANG - STUB // 2, max(track.xs) + TRACK_OVERHANG + STUB // 2


def params_pitch(finger):
    return 2 * finger.diff_half_width + DIFF_GAP
