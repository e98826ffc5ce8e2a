"""Rows of single-finger devices with their metal2 tracks, shared by the pair and mirror generators.

A cell has one row, or two rows where the second is mirrored below the first
so that the diffusion tracks of both rows face each other. Nets that have a
track in both rows are joined by vertical metal3 straps left of the rows.
Where the cell ring alone leaves a diffusion too far from a tap, every gap
between two fingers of every row takes a tap column.
"""

from dataclasses import dataclass, field

from .guard_ring import draw_rings, plan_rings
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

# TAP COLUMNS (nm)
# Magic's latch-up rules (LU.2, LU.3) grow every tap contact by 14.915 um, so a cell keeps every
# diffusion within 14.5 um of one.
TAP_REACH = 14500
TAP_CONTACT = 170
TAP_TO_DIFF = 425  # contact centre to the diffusion on either side, as Magic's own guard rings
TAP_END = 120  # tap beyond the contact at each end
TAP_LI_END = 80
TAP_METAL = 230
RING_CONTACT_HALF = 85  # Magic's ring contact on its centreline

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
    tapped: bool = False  # a tap column in every gap between two fingers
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


def finger_pitch(finger, tapped=False):
    gap = 2 * TAP_TO_DIFF if tapped else DIFF_GAP
    return 2 * finger.diff_half_width + gap


def span(track):
    return min(track.xs) - TRACK_OVERHANG - STUB // 2, max(track.xs) + TRACK_OVERHANG + STUB // 2


def arrange(plans, tapped):
    """Rows, tracks and straps of a cell, before anything is drawn."""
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
        row = Row(plan, y, flipped, tapped=tapped)
        sign = -1 if flipped else 1
        gate_start = sign * (finger.top + TRACK_CLEARANCE + TRACK // 2)
        diff_start = sign * (finger.bottom - TRACK_CLEARANCE - TRACK // 2)
        for k, net in enumerate(plan.gate_nets):
            row.gate_tracks[net] = Track(net, y + gate_start + sign * k * TRACK_PITCH)
        for k, net in enumerate(plan.diff_nets):
            row.diff_tracks[net] = Track(net, y + diff_start - sign * k * TRACK_PITCH)
        rows.append(row)

    # a shorter row is centred under the longest one
    lengths = [(len(row.plan.pattern) - 1) * finger_pitch(row.plan.finger, tapped) for row in rows]
    for row, length in zip(rows, lengths):
        row.x = (max(lengths) - length) // 20 * 10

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


# LATCH-UP

def diffusions(row):
    """Diffusion box of every finger of a row."""
    finger = row.plan.finger
    pitch = finger_pitch(finger, row.tapped)
    y0, y1 = sorted(row.y + (-1 if row.flipped else 1) * edge for edge in (finger.diff_bottom, finger.diff_top))
    half = finger.diff_half_width
    return [(row.x + i * pitch - half, y0, row.x + i * pitch + half, y1) for i in range(len(row.plan.pattern))]


def tap_columns(row):
    """Centres of the tap columns of a tapped row, one in every gap between two fingers."""
    if not row.tapped:
        return []
    pitch = finger_pitch(row.plan.finger, True)
    return [row.x + i * pitch + pitch // 2 for i in range(len(row.plan.pattern) - 1)]


def reach(placed):
    """Largest distance (nm, as Magic's latch-up rules measure it) from a diffusion to a tap contact.

    The taps are the contacts of the innermost cell ring and the tap columns. Every
    column spans the height of its row's diffusions, so inside a row only the
    horizontal distance counts, and the ring's distance splits into x and y.
    """
    ring = plan_rings(placed.content(), [("ptap", BODY)])[0]
    ring_x = (ring.x0 + RING_CONTACT_HALF, ring.x1 - RING_CONTACT_HALF)
    ring_y = (ring.y0 + RING_CONTACT_HALF, ring.y1 - RING_CONTACT_HALF)
    worst = 0
    for row in placed.rows:
        edges = [ring_x[0], ring_x[1]]
        for x in tap_columns(row):
            edges += [x - TAP_CONTACT // 2, x + TAP_CONTACT // 2]
        edges.sort()
        for x0, y0, x1, y1 in diffusions(row):
            candidates = {x0, x1} | {min(max((a + b) // 2, x0), x1) for a, b in zip(edges, edges[1:])}
            across = max(min(abs(x - edge) for edge in edges) for x in candidates)
            middle = min(max((ring_y[0] + ring_y[1]) // 2, y0), y1)
            up_down = min(middle - ring_y[0], ring_y[1] - middle)
            worst = max(worst, min(across, up_down))
    return worst


def place_rows(script: MagicScript, plans):
    """Places the fingers of one or two rows, with tap columns where the cell ring is too far."""
    placed = arrange(plans, tapped=False)
    if reach(placed) > TAP_REACH:
        placed = arrange(plans, tapped=True)
        distance = reach(placed)
        if distance > TAP_REACH:
            raise ValueError(f"a diffusion lies {distance / 1000:.2f} um from a tap even with tap columns")

    script.comment("fingers and stubs")
    half = STUB // 2
    for row in placed.rows:
        plan, finger = row.plan, row.plan.finger
        sign = -1 if row.flipped else 1
        pitch = finger_pitch(finger, row.tapped)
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
    if any(row.tapped for row in placed.rows):
        draw_tap_columns(script, placed)
    return placed


def draw_tap_columns(script: MagicScript, placed: Rows):
    """A tap column in every gap of every row, on metal1 from the row's body track on one side to the other."""
    script.comment("tap columns")
    nwell = placed.rows[0].plan.finger.device == "pfet_01v8"
    contact, tap = ("nsc", "nsd") if nwell else ("psc", "psd")
    for row in placed.rows:
        _, y0, _, y1 = diffusions(row)[0]
        ends = sorted((row.gate_tracks[BODY].y, row.diff_tracks[BODY].y))
        for x in tap_columns(row):
            half = TAP_CONTACT // 2
            script.paint(contact, x - half, y0, x + half, y1)
            script.paint("li", x - half, y0 - TAP_LI_END, x + half, y1 + TAP_LI_END)
            script.paint(tap, x - half, y0 - TAP_END, x + half, y1 + TAP_END)
            script.paint("mcon", x - half, y0, x + half, y1)
            script.paint("m1", x - TAP_METAL // 2, ends[0], x + TAP_METAL // 2, ends[1])
            for y in ends:
                script.via1(x, y)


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
