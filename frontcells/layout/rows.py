"""Rows of single-finger devices with their metal2 tracks, shared by the pair and mirror generators.

A cell has one row, or two rows where the second is mirrored below the first
so that the diffusion tracks of both rows face each other. Nets that have a
track in both rows are joined by vertical metal3 straps left of the rows.
"""

from dataclasses import dataclass, field

from .guard_ring import draw_rings
from .magic import MagicScript
from .mos import Finger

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

BODY = "BODY"  # the body net of the cell, which also takes every dummy terminal


@dataclass(frozen=True)
class RowPlan:
    unit: str  # cell that holds the row's finger
    finger: Finger
    pattern: tuple  # role of each finger from left to right, "D" for a dummy
    nets: dict  # role -> (gate, source, drain)
    gate_nets: tuple  # tracks above the gates, nearest first
    diff_nets: tuple  # tracks below the diffusions, nearest first


@dataclass
class Track:
    net: str
    y: int
    xs: list = field(default_factory=list)


@dataclass
class Row:
    plan: RowPlan
    y: int
    flipped: bool
    x: int = 0  # first finger's gate centre
    gate_tracks: dict = field(default_factory=dict)
    diff_tracks: dict = field(default_factory=dict)

    @property
    def tracks(self):
        return list(self.gate_tracks.values()) + list(self.diff_tracks.values())


@dataclass
class Rows:
    rows: list
    straps: dict  # net -> x of its metal3 strap
    left: int
    right: int

    @property
    def tracks(self):
        return [track for row in self.rows for track in row.tracks]

    def content(self):
        ys = [track.y for track in self.tracks]
        return (self.left, min(ys) - TRACK // 2, self.right, max(ys) + TRACK // 2)

    def track(self, net):
        return next(track for track in self.tracks if track.net == net)


def net_of(plan, role, terminal):
    """Net of terminal 0 (gate), 1 (source) or 2 (drain) of a finger."""
    if role == "D":
        return BODY
    return plan.nets[role][terminal]


def finger_pitch(finger):
    return 2 * finger.diff_half_width + DIFF_GAP


def span(track):
    return min(track.xs) - TRACK_OVERHANG - STUB // 2, max(track.xs) + TRACK_OVERHANG + STUB // 2


def place_rows(script: MagicScript, plans):
    """Places the fingers of one or two rows and draws their metal1 stubs and vias."""
    if not 1 <= len(plans) <= 2:
        raise ValueError(f"a cell has one or two rows, got {len(plans)}")
    rows = []
    y = 0
    for index, plan in enumerate(plans):
        flipped = index == 1
        finger = plan.finger
        if flipped:
            # the flipped row's farthest diffusion track sits one pitch below the first row's
            last = rows[0].diff_tracks[rows[0].plan.diff_nets[-1]].y
            y = last - len(plan.diff_nets) * TRACK_PITCH + finger.bottom - TRACK_CLEARANCE - TRACK // 2
        row = Row(plan, y, flipped)
        sign = -1 if flipped else 1
        gate_start = sign * (finger.top + TRACK_CLEARANCE + TRACK // 2)
        diff_start = sign * (finger.bottom - TRACK_CLEARANCE - TRACK // 2)
        for k, net in enumerate(plan.gate_nets):
            row.gate_tracks[net] = Track(net, y + gate_start + sign * k * TRACK_PITCH)
        for k, net in enumerate(plan.diff_nets):
            row.diff_tracks[net] = Track(net, y + diff_start - sign * k * TRACK_PITCH)
        rows.append(row)

    # a shorter row is centred under the longest one
    lengths = [(len(row.plan.pattern) - 1) * finger_pitch(row.plan.finger) for row in rows]
    for row, length in zip(rows, lengths):
        row.x = (max(lengths) - length) // 20 * 10

    script.comment("fingers and stubs")
    half = STUB // 2
    for row in rows:
        plan, finger = row.plan, row.plan.finger
        sign = -1 if row.flipped else 1
        pitch = finger_pitch(finger)
        for i, role in enumerate(plan.pattern):
            x = row.x + i * pitch
            script.place(plan.unit, x, row.y, "v" if row.flipped else "")
            gate = row.gate_tracks[net_of(plan, role, 0)]
            y_from = row.y + sign * finger.gate_m1_bottom
            script.paint("m1", x - half, y_from, x + half, gate.y + sign * TRACK // 2)
            script.via1(x, gate.y)
            gate.xs.append(x)
            for terminal, offset in zip((1, 2), finger.stripe_x):
                track = row.diff_tracks[net_of(plan, role, terminal)]
                xs = x + offset
                y_mid = row.y + sign * (finger.diff_bottom + finger.diff_top) // 2
                script.paint("m1", xs - half, y_mid, xs + half, track.y - sign * TRACK // 2)
                script.via1(xs, track.y)
                track.xs.append(xs)

    left = min(row.x - row.plan.finger.half_width for row in rows)
    right = max(row.x + length + row.plan.finger.half_width for row, length in zip(rows, lengths))

    straps = {}
    if len(rows) > 1:
        first = rows[0].plan.gate_nets + rows[0].plan.diff_nets
        second = set(rows[1].plan.gate_nets + rows[1].plan.diff_nets)
        joined = list(dict.fromkeys(net for net in first if net != BODY and net in second))
        for k, net in enumerate(joined):
            straps[net] = left - STRAP_CLEARANCE - STRAP // 2 - k * STRAP_PITCH
        if straps:
            left = min(straps.values()) - STRAP // 2 - STRAP_CLEARANCE
    return Rows(rows, straps, left, right)


def draw_tracks(script: MagicScript, placed: Rows, body_ring):
    """Metal2 tracks, the body track from ring to ring, and the metal3 straps between rows."""
    script.comment("tracks")
    for track in placed.tracks:
        if not track.xs and track.net != BODY:
            raise ValueError(f"track {track.net} has no finger on it")
        if track.net == BODY:
            x0, x1 = body_ring.x0, body_ring.x1
        else:
            x0, x1 = span(track)
            if track.net in placed.straps:
                x0 = placed.straps[track.net] - STRAP // 2 - TRACK_OVERHANG
        script.paint("m2", x0, track.y - TRACK // 2, x1, track.y + TRACK // 2)
        if track.net == BODY:
            for x in (x0, x1):
                script.via1(x, track.y)
        elif track.net in placed.straps:
            script.via2(placed.straps[track.net], track.y)

    for net, x in placed.straps.items():
        ends = [track.y for track in placed.tracks if track.net == net]
        script.paint("m3", x - STRAP // 2, min(ends) - TRACK // 2, x + STRAP // 2, max(ends) + TRACK // 2)


def port_on_track(script: MagicScript, placed: Rows, net, index, direction):
    track = placed.track(net)
    x0, x1 = span(track)
    script.port(net, "m2", x0, track.y - TRACK // 2, x1, track.y + TRACK // 2, index, direction)


def finish_cell(script: MagicScript, placed: Rows, nets, inputs, rings, name):
    """Labels the signal ports on their tracks, then the rings, and writes the cell."""
    script.comment("ports")
    for index, net in enumerate(nets, start=1):
        port_on_track(script, placed, net, index, "input" if net in inputs else "inout")
    draw_rings(script, rings, len(nets) + 1)
    script.write_cell(name)
    return script.text()
