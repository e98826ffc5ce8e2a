"""Binary-weighted MiM arrays: unit capacitors on a square grid inside rings of dummy units."""

from dataclasses import dataclass

from .guard_ring import draw_rings, plan_rings
from .magic import VIA2, MagicScript
from .mos import nm
from .symbol import primitive_symbol

MODEL = "sky130_fd_pr__cap_mim_m3_1"
UNIT_SUFFIX = "_unit"

# OFFSETS OF THE KIT'S GENERATOR (nm), unit centred on its metal3 plate
CAP_SHIFT = 730  # the capacitor sits this far left of the plate centre
PLATE_BEYOND_CAP = 200
PLATE_RIGHT_BEYOND_CAP = 1660  # the plate runs on to the bottom contact
TOP_INSIDE_CAP = 195  # metal4 of the top plate
STRIP_LEFT = 430  # metal4 over the bottom contact, from the capacitor's right edge plus CAP_SHIFT
STRIP_RIGHT = 910
STRIP_BEYOND_CAP = 140

# ARRAY GEOMETRY (nm)
UNIT_GAP = 1200  # between the plates of two units, the kit's own array spacing
VIA2_FROM_CAP = 350  # from the capacitor's edge to the via2 centre, in the contact region
TRACK = 300
TRACK_PITCH = 500
TRACK_EDGE_CLEARANCE = 300  # a track nearer the plate's edge picks up top-plate fringe
VIA2_PAD = VIA2 // 2 + 30  # half the metal3 that MagicScript.via2 paints
VIA4 = 1180  # Magic's via4 with its metal4 surround
MIMCC_INSIDE_CAP = 200
MIMCC_MIN = 320
STRAP_M5 = 1600
SPINE_CLEARANCE = 1000
STRAP = 500  # metal3 that joins the tracks of one group
STRAP_PITCH = 1000
STRAP_CLEARANCE = 1500
STRAP_END = 400
BRIDGE = 1000  # metal3 between dummy plates, and metal4 from a dummy's top plate to its contact
BRIDGE_OVERLAP = 200
SHIELD_CLEARANCE = 400  # metal4 spacing next to a wide top plate


@dataclass(frozen=True)
class Unit:
    """One unit capacitor, unflipped, with its metal3 plate centred on the origin."""

    w: int
    l: int

    @property
    def plate_half_width(self):
        return (self.w + PLATE_BEYOND_CAP + PLATE_RIGHT_BEYOND_CAP) // 2

    @property
    def plate_half_height(self):
        return self.l // 2 + PLATE_BEYOND_CAP

    @property
    def cap(self):
        return (-self.w // 2 - CAP_SHIFT, -self.l // 2, self.w // 2 - CAP_SHIFT, self.l // 2)

    @property
    def top_plate(self):
        x0, y0, x1, y1 = self.cap
        return (x0 + TOP_INSIDE_CAP, y0 + TOP_INSIDE_CAP, x1 - TOP_INSIDE_CAP, y1 - TOP_INSIDE_CAP)

    @property
    def strip(self):
        """Metal4 over the via3 of the bottom contact."""
        return (self.w // 2 + STRIP_LEFT, -self.l // 2 - STRIP_BEYOND_CAP,
                self.w // 2 + STRIP_RIGHT, self.l // 2 + STRIP_BEYOND_CAP)

    @property
    def via4(self):
        """Via4 on the top plate, centred where the contact left around it stays wide enough.

        Magic reads a via4 over the capacitor contact back from GDS as cutting that contact,
        and flags what is left when it is narrower than 0.32 um. On a small unit the via4 is
        pushed to the contact's edge instead, towards the bottom contact in x.
        """
        x0, y0, x1, y1 = self.cap
        x0, y0, x1, y1 = x0 + MIMCC_INSIDE_CAP, y0 + MIMCC_INSIDE_CAP, x1 - MIMCC_INSIDE_CAP, y1 - MIMCC_INSIDE_CAP
        if x1 - x0 - VIA4 >= 2 * MIMCC_MIN:
            x0 = (x0 + x1 - VIA4) // 2
        else:
            x0 = x1 - VIA4
        if y1 - y0 - VIA4 >= 2 * MIMCC_MIN:
            y0 = (y0 + y1 - VIA4) // 2
        return (x0, y0, x0 + VIA4, y0 + VIA4)

    @property
    def via2_x(self):
        return self.cap[2] + VIA2_FROM_CAP

    @property
    def track_room(self):
        """Tracks that fit under the plate with their via2 inside it."""
        return (2 * (self.plate_half_height - TRACK_EDGE_CLEARANCE - TRACK // 2)) // TRACK_PITCH + 1

    def pitch(self):
        size = max(2 * self.plate_half_width, 2 * self.plate_half_height) + UNIT_GAP
        return -(-size // 10) * 10

    def magic_parameters(self):
        return f"w {self.w / 1000:g} l {self.l / 1000:g} nx 1 ny 1"


def unit_of(params):
    return Unit(nm(params.unit_w), nm(params.unit_l))


def ports(params):
    names = ["TOP"] + [net for net, _ in params.groups]
    if params.dummy_net != "VSS":
        names.append(params.dummy_net)
    return names + ["VSS"]


# PLACEMENT

def assignment(params):
    """Group net of every core site (column, row), None for a dummy.

    Sites are taken in pairs that are point-symmetric about the core centre, so
    an even group has its centroid on the centre. The odd unit of each odd group
    takes the centre site, or one site of a pair, the smallest groups first.
    """
    columns, rows = params.columns, params.rows

    def mirror(site):
        return (columns - 1 - site[0], rows - 1 - site[1])

    def offset(site):
        return ((2 * site[0] - columns + 1) ** 2 + (2 * site[1] - rows + 1) ** 2,
                (2 * site[1] - rows + 1) ** 2, site[1], site[0])

    sites = sorted(((c, r) for r in range(rows) for c in range(columns)), key=offset)
    pairs = []
    for site in sites:
        if not any(site in pair for pair in pairs):
            pairs.append((site, mirror(site)))
    centre = next((pair[0] for pair in pairs if pair[0] == pair[1]), None)
    pairs = [pair for pair in pairs if pair[0] != pair[1]]

    placed = {}
    odd = sorted((net for net, units in params.groups if units % 2), key=dict(params.groups).get)
    if odd and centre is not None:
        placed[centre] = odd.pop(0)
    while odd:
        first, second = pairs.pop(0)
        placed[first] = odd.pop(0)
        if odd:
            placed[second] = odd.pop(0)

    remaining = {net: units // 2 for net, units in params.groups}
    order = [net for net, _ in params.groups]
    for pair in pairs:
        net = max(order, key=lambda name: remaining[name])
        if remaining[net] == 0:
            break
        remaining[net] -= 1
        for site in pair:
            placed[site] = net
    if any(remaining.values()):
        raise ValueError(f"{params.name}: the core has too few symmetric pairs for {remaining}")
    return {site: placed.get(site) for site in sites}


@dataclass(frozen=True)
class Site:
    column: int  # of the whole grid, dummy rings included
    row: int
    net: str  # group net, or the dummy net
    name: str  # instance and device name
    core: bool
    dummy: bool
    flipped: bool


def is_flipped(params, column):
    """Columns alternate, so a bottom contact faces a bottom contact and a top plate a top plate.

    No top plate then sits beside the bottom-plate metal4 of another group. The
    first two core columns face with their top plates, so with an even column
    count every active unit has a core unit on its top-plate side.
    """
    return (column - params.dummy_rings) % 2 == 0


def grid(params):
    """Every site of the array, dummies included, in the order of the schematic."""
    rings = params.dummy_rings
    nets = assignment(params)
    count = {}
    by_net = {net: [] for net, _ in params.groups}
    dummies = []
    for row in range(params.rows + 2 * rings):
        for column in range(params.columns + 2 * rings):
            core = (column - rings, row - rings)
            net = nets.get(core) if core in nets else None
            if net is None:
                dummies.append((column, row, core in nets))
            else:
                count[net] = count.get(net, 0) + 1
                by_net[net].append(Site(column, row, net, f"XC{net}_{count[net]}", True, False,
                                        is_flipped(params, column)))
    sites = [site for net, _ in params.groups for site in by_net[net]]
    sites += [Site(column, row, params.dummy_net, f"XCD{index}", core, True, is_flipped(params, column))
              for index, (column, row, core) in enumerate(dummies, start=1)]
    return sites


# SCHEMATIC

def spice(params):
    """The schematic of the cell, written from the parameters alone."""
    size = f"W={params.unit_w:g} L={params.unit_l:g}"
    lines = ["* generated by frontcells.layout.capbank, do not edit",
             f".subckt {params.name} {' '.join(ports(params))}"]
    for site in grid(params):
        top = site.net if site.dummy else "TOP"
        lines.append(f"{site.name} {top} {site.net} {MODEL} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# LAYOUT

def paint_unit_rect(script, layer, rect, x, y, flipped):
    x0, y0, x1, y1 = rect
    if flipped:
        x0, x1 = -x1, -x0
    script.paint(layer, x + x0, y + y0, x + x1, y + y1)


def track_offsets(count):
    return [((count - 1) * TRACK_PITCH) // 2 - k * TRACK_PITCH for k in range(count)]


def row_tracks(params, sites):
    """Track nets of each row with units on tracks, nearest the top first."""
    order = [net for net, _ in params.groups] + [params.dummy_net]
    tracks = {}
    for site in sites:
        if site.core:
            tracks.setdefault(site.row, set()).add(site.net)
    return {row: [net for net in order if net in nets] for row, nets in tracks.items()}


def layout(params):
    """Magic Tcl that draws the cell, run from build/mag, which writes NAME.mag and ../gds/NAME.gds."""
    unit = unit_of(params)
    pitch = unit.pitch()
    rings = params.dummy_rings
    total_columns = params.columns + 2 * rings
    total_rows = params.rows + 2 * rings
    sites = grid(params)
    script = MagicScript()
    unit_cell = params.name + UNIT_SUFFIX

    script.comment("unit")
    script.draw_device(unit_cell, MODEL, unit.magic_parameters())
    script.new_cell(params.name)

    script.comment("units")
    for site in sites:
        script.place(unit_cell, site.column * pitch, site.row * pitch, "h" if site.flipped else "", site.name)

    left = -unit.plate_half_width
    right = (total_columns - 1) * pitch + unit.plate_half_width
    bottom = -unit.plate_half_height
    top = (total_rows - 1) * pitch + unit.plate_half_height

    # Bottom plates reach their group by metal2 tracks under the plates of their own row,
    # where the metal3 shields them from the top plates.
    script.comment("bottom plate tracks")
    tracks = row_tracks(params, sites)
    track_y = {}
    for row, nets in tracks.items():
        if len(nets) > unit.track_room:
            raise ValueError(f"{params.name}: row {row} needs {len(nets)} tracks, the unit has room for "
                             f"{unit.track_room}")
        for net, offset in zip(nets, track_offsets(len(nets))):
            track_y[row, net] = row * pitch + offset

    for site in sites:
        if site.core:
            x = site.column * pitch + (-unit.via2_x if site.flipped else unit.via2_x)
            script.via2(x, track_y[site.row, site.net])

    group_nets = [net for net, _ in params.groups]
    strap_x = {net: right + STRAP_CLEARANCE + STRAP // 2 + k * STRAP_PITCH for k, net in enumerate(group_nets)}
    core_left = rings * pitch - unit.plate_half_width
    ring_column = rings + params.columns
    ring_via = ring_column * pitch + (-unit.via2_x if is_flipped(params, ring_column) else unit.via2_x)
    for (row, net), y in track_y.items():
        end = strap_x[net] + STRAP // 2 if net in strap_x else ring_via + VIA2_PAD
        script.paint("m2", core_left, y - TRACK // 2, end, y + TRACK // 2)
        if net in strap_x:
            script.via2(strap_x[net], y)
        else:
            script.via2(ring_via, y)

    script.comment("group straps")
    strap_rects = {}
    for net in group_nets:
        ys = [y for (_, name), y in track_y.items() if name == net]
        x = strap_x[net]
        strap_rects[net] = (x - STRAP // 2, min(ys) - STRAP_END, x + STRAP // 2, max(ys) + STRAP_END)
        script.paint("m3", *strap_rects[net])

    # DUMMIES
    script.comment("dummy ties")
    tie = (unit.top_plate[2] - BRIDGE_OVERLAP, -BRIDGE // 2, unit.strip[0] + BRIDGE_OVERLAP, BRIDGE // 2)
    for site in sites:
        if site.dummy:
            paint_unit_rect(script, "m4", tie, site.column * pitch, site.row * pitch, site.flipped)

    script.comment("dummy ring")
    ring_sites = {(site.column, site.row) for site in sites if site.dummy and not site.core}
    bridges = []
    gap_start = unit.plate_half_width - BRIDGE_OVERLAP
    gap_end = pitch - unit.plate_half_width + BRIDGE_OVERLAP
    for column, row in sorted(ring_sites):
        x, y = column * pitch, row * pitch
        in_ring_row = row < rings or row >= rings + params.rows
        in_ring_column = column < rings or column >= rings + params.columns
        if in_ring_row and (column + 1, row) in ring_sites:
            bridges.append((x + gap_start, y - BRIDGE // 2, x + gap_end, y + BRIDGE // 2))
        if in_ring_column and (column, row + 1) in ring_sites:
            rise_start = unit.plate_half_height - BRIDGE_OVERLAP
            rise_end = pitch - unit.plate_half_height + BRIDGE_OVERLAP
            bridges.append((x - BRIDGE // 2, y + rise_start, x + BRIDGE // 2, y + rise_end))
    for bridge in bridges:
        script.paint("m3", *bridge)

    # Tracks that cross the gap between two facing top plates would pick up their fringe, so a
    # dummy-net metal4 shield runs down every such gap, tied to the top plates of the ring rows.
    script.comment("shields between facing top plates")
    top_rows = list(range(rings)) + list(range(rings + params.rows, total_rows))
    for column in range(total_columns - 1):
        if not (is_flipped(params, column) and not is_flipped(params, column + 1)):
            continue
        left_edge = column * pitch - unit.top_plate[0]
        right_edge = (column + 1) * pitch + unit.top_plate[0]
        script.paint("m4", left_edge + SHIELD_CLEARANCE, bottom, right_edge - SHIELD_CLEARANCE, top)
        for row in top_rows:
            y = row * pitch
            script.paint("m4", left_edge - BRIDGE_OVERLAP, y - BRIDGE // 2, right_edge + BRIDGE_OVERLAP,
                         y + BRIDGE // 2)

    # TOP PLATES
    script.comment("top plate straps")
    top_x = (unit.via4[0] + unit.via4[2]) // 2
    strap_columns = range(rings, rings + params.columns)
    spine_y0 = top + SPINE_CLEARANCE
    centres = []
    for column in strap_columns:
        x = column * pitch + (-top_x if is_flipped(params, column) else top_x)
        centres.append(x)
        script.paint("m5", x - STRAP_M5 // 2, bottom, x + STRAP_M5 // 2, spine_y0 + STRAP_M5)
    spine = (min(centres) - STRAP_M5 // 2, spine_y0, max(centres) + STRAP_M5 // 2, spine_y0 + STRAP_M5)
    script.paint("m5", *spine)
    for site in sites:
        if not site.dummy:
            paint_unit_rect(script, "via4", unit.via4, site.column * pitch, site.row * pitch, site.flipped)

    content = (left, bottom, max(right, max(x1 for _, _, x1, _ in strap_rects.values())), spine[3])
    rings_planned = plan_rings(content, [("ptap", "VSS")])
    guard = rings_planned[0]

    if params.dummy_net == "VSS":
        script.comment("dummy ring to the guard ring")
        script.paint("m3", guard.x0 - VIA2_PAD, -BRIDGE // 2, left + BRIDGE_OVERLAP, BRIDGE // 2)
        script.via2(guard.x0, 0)
        script.via1(guard.x0, 0)

    # PORTS
    script.comment("ports")
    script.port("TOP", "m5", *spine, 1)
    index = 2
    for net in group_nets:
        script.port(net, "m3", *strap_rects[net], index)
        index += 1
    if params.dummy_net != "VSS":
        script.port(params.dummy_net, "m3", *bridges[0], index)
        index += 1
    draw_rings(script, [guard], index)

    script.write_cell(params.name)
    return script.text()


def symbol(params):
    """xschem symbol of the cell, with its pins in the order of the subcircuit."""
    places = {"TOP": (-120, 0, "inout"), "VSS": (20, 80, "inout")}
    if params.dummy_net != "VSS":
        places[params.dummy_net] = (-20, 80, "inout")
    for k, (net, _) in enumerate(params.groups):
        places[net] = (120, -40 + 20 * k, "inout") if k < 5 else (-60 + 20 * (k - 5), -80, "inout")
    return primitive_symbol(ports(params), places)
