"""Binary-weighted MiM arrays: unit capacitors on a square grid inside rings of dummy units."""

from dataclasses import dataclass

from .guard_ring import draw_rings, plan_rings
from .magic import VIA1, VIA2, MagicScript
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
MIMCC_INSIDE_CAP = 200  # the drawn contact

# VIA3 CUTS OF THE CONTACT (nm), Magic's GDS output of mimcc (squares-grid 60 200 200)
VIA3_CUT = 200
VIA3_SPACE = 200
VIA3_BORDER = 60

# ARRAY GEOMETRY (nm)
VIA2_FROM_CAP = 350  # from the capacitor's edge to the via2 centre, in the contact region
VIA2_PAD = VIA2 // 2 + 30  # half the metal3 that MagicScript.via2 paints
VIA2_M2 = VIA2 // 2 + 50  # half the metal2 that MagicScript.via2 paints along x
VIA1_STEP = 400  # from a via2 to the via1 below it, along the track
VIA4 = 1180  # Magic's via4 with its metal4 surround
MIMCC_MIN = 320
STRAP_M5 = 1600
SPINE_CLEARANCE = 1000
BRIDGE = 1000  # metal3 between dummy plates, and metal4 from a dummy's top plate to its contact
BRIDGE_OVERLAP = 200

# BOTTOM-PLATE ROUTING (nm)
TRACK = 300  # metal1
TRACK_SHIELD = 200  # metal1 between two tracks
TRACK_SPACE = 150
TRACK_PITCH = TRACK + TRACK_SHIELD + 2 * TRACK_SPACE
TRACK_PITCH_MAX = 2400  # keeps the outer shields of a row within its pitch
SHEET_CLEARANCE = 300  # round a via pad in the metal2 sheet, wide-metal2 spacing
SHEET_BEYOND = 1500
STRAP = 500  # metal3 that joins the tracks of one group
STRAP_SHIELD = 400
STRAP_CLEARANCE = 1500
STRAP_END = 400

# FENCE (nm), dummy-net metal3 and metal4 in every gap between two plates
FENCE = 400
WIDE_SPACE = 400  # metal3 and metal4 spacing where either side is wider than 3 um
CAP_TO_METAL3 = 1340  # from the capacitor to unrelated metal3 (capm.11)
STRAP_PITCH = STRAP + STRAP_SHIELD + 2 * WIDE_SPACE
# The fence keeps CAP_TO_METAL3 from the capacitor side of the next plate and WIDE_SPACE from the contact side.
COLUMN_GAP = WIDE_SPACE + FENCE + CAP_TO_METAL3 - PLATE_BEYOND_CAP
ROW_GAP = 2 * (CAP_TO_METAL3 - PLATE_BEYOND_CAP) + FENCE


def contact_span(low, high):
    """Span of the contact that Magic reads back from the via3 cuts of a drawn contact from low to high.

    The cuts are centred in the drawn contact, so the contact that DRC and extraction see from GDS is
    narrower by up to one cut pitch.
    """
    cuts = (high - low - 2 * VIA3_BORDER + VIA3_SPACE) // (VIA3_CUT + VIA3_SPACE)
    width = cuts * (VIA3_CUT + VIA3_SPACE) - VIA3_SPACE + 2 * VIA3_BORDER
    return (low + high - width) // 2, (low + high + width) // 2


def via4_span(low, high):
    """Via4 over one side of the contact, leaving either side of it no contact or at least MIMCC_MIN.

    Magic reads a via4 over the contact back from GDS as cutting that contact, and what is left must
    meet the contact width. A contact too narrow for a centred via4 gets it flush with its upper edge.
    """
    room = high - low - VIA4
    if room >= 2 * MIMCC_MIN:
        low = (low + high - VIA4) // 2
    else:
        low = high - VIA4
    return low, low + VIA4


@dataclass(frozen=True)
class Unit:
    """One unit capacitor with its metal3 plate centred on the origin."""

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
    def contact(self):
        """The top-plate contact as Magic reads it back from the via3 cuts in GDS."""
        x0, y0, x1, y1 = self.cap
        x0, x1 = contact_span(x0 + MIMCC_INSIDE_CAP, x1 - MIMCC_INSIDE_CAP)
        y0, y1 = contact_span(y0 + MIMCC_INSIDE_CAP, y1 - MIMCC_INSIDE_CAP)
        return (x0, y0, x1, y1)

    @property
    def via4(self):
        x0, y0, x1, y1 = self.contact
        x0, x1 = via4_span(x0, x1)
        y0, y1 = via4_span(y0, y1)
        return (x0, y0, x1, y1)

    @property
    def via2_x(self):
        return self.cap[2] + VIA2_FROM_CAP

    @property
    def track_room(self):
        """Tracks that fit under one row, each within the height of the capacitor."""
        return self.l // TRACK_PITCH + 1

    def pitch(self):
        size = max(2 * self.plate_half_width + COLUMN_GAP, 2 * self.plate_half_height + ROW_GAP)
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
                by_net[net].append(Site(column, row, net, f"XC{net}_{count[net]}", True, False))
    sites = [site for net, _ in params.groups for site in by_net[net]]
    sites += [Site(column, row, params.dummy_net, f"XCD{index}", core, True)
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

def paint_unit_rect(script, layer, rect, x, y):
    x0, y0, x1, y1 = rect
    script.paint(layer, x + x0, y + y0, x + x1, y + y1)


def track_pitch(unit, count):
    """Tracks spread over the height of the capacitor, which keeps them farther from their shields."""
    if count < 2:
        return TRACK_PITCH_MAX
    spread = (unit.l // (count - 1)) // 10 * 10
    return max(TRACK_PITCH, min(TRACK_PITCH_MAX, spread))


def track_offsets(count, pitch):
    return [((count - 1) * pitch) // 2 - k * pitch for k in range(count)]


def row_tracks(params, sites):
    """Group nets of each row with active units, in port order, the first on the top track."""
    order = [net for net, _ in params.groups]
    tracks = {}
    for site in sites:
        if site.core and not site.dummy:
            tracks.setdefault(site.row, set()).add(site.net)
    return {row: [net for net in order if net in nets] for row, nets in tracks.items()}


def stack_pad(x, y):
    """Metal2 under a via2 at (x, y) and the via1 VIA1_STEP left of it."""
    return (x - VIA1_STEP - VIA2_M2, y - VIA2 // 2, x + VIA2_M2, y + VIA2 // 2)


def via_stack(script, x, y):
    script.via2(x, y)
    half = VIA1 // 2
    script.paint("via1", x - VIA1_STEP - half, y - half, x - VIA1_STEP + half, y + half)
    script.paint("m2", *stack_pad(x, y))


def draw_bottom_routing(script, params, unit, sites, extent):
    """Bottom plates to their group straps, on metal1 tracks under a metal2 sheet on the dummy net.

    The sheet keeps each track from the plates above it, and a metal1 shield on the dummy net runs
    beside every track. Returns the group straps and the right edge of the routing.
    """
    pitch = unit.pitch()
    left, bottom, right, top = extent
    tracks = row_tracks(params, sites)
    track_y = {}
    track_start = {}
    for row, nets in tracks.items():
        if len(nets) > unit.track_room:
            raise ValueError(f"{params.name}: row {row} needs {len(nets)} tracks, the unit has room for "
                             f"{unit.track_room}")
        for net, offset in zip(nets, track_offsets(len(nets), track_pitch(unit, len(nets)))):
            track_y[row, net] = row * pitch + offset
            first = min(site.column for site in sites if site.row == row and site.net == net and not site.dummy)
            track_start[row, net] = first * pitch + unit.via2_x - VIA1_STEP - VIA1

    group_nets = [net for net, _ in params.groups]
    strap_x = {net: right + STRAP_CLEARANCE + STRAP // 2 + k * STRAP_PITCH for k, net in enumerate(group_nets)}
    sheet_right = strap_x[group_nets[-1]] + STRAP // 2 + SHEET_BEYOND
    stacks = [(site.column * pitch + unit.via2_x, track_y[site.row, site.net])
              for site in sites if site.core and not site.dummy]
    stacks += [(strap_x[net], y) for (_, net), y in track_y.items()]

    script.comment("metal2 sheet")
    script.paint("m2", left, bottom, sheet_right, top)
    for stack in stacks:
        x0, y0, x1, y1 = stack_pad(*stack)
        script.box(x0 - SHEET_CLEARANCE, y0 - SHEET_CLEARANCE, x1 + SHEET_CLEARANCE, y1 + SHEET_CLEARANCE)
        script.emit("erase m2")

    script.comment("bottom plate tracks")
    line_left, line_right = left + SHEET_BEYOND // 2, sheet_right - SHEET_BEYOND // 2
    for row, nets in tracks.items():
        for net in nets:
            y = track_y[row, net]
            script.paint("m1", track_start[row, net], y - TRACK // 2, strap_x[net], y + TRACK // 2)
        for offset in track_offsets(len(nets) + 1, track_pitch(unit, len(nets))):
            y = row * pitch + offset
            script.paint("m1", line_left - TRACK, y - TRACK_SHIELD // 2, line_right + TRACK, y + TRACK_SHIELD // 2)
            script.via1(line_left, y)
            script.via1(line_right, y)
    for stack in stacks:
        via_stack(script, *stack)

    script.comment("dummy plates to the sheet")
    for site in sites:
        if site.dummy:
            script.via2(site.column * pitch + unit.via2_x, site.row * pitch)

    script.comment("group straps")
    strap_rects = {}
    for net in group_nets:
        ys = [y for (_, name), y in track_y.items() if name == net]
        x = strap_x[net]
        strap_rects[net] = (x - STRAP // 2, min(ys) - STRAP_END, x + STRAP // 2, max(ys) + STRAP_END)
        script.paint("m3", *strap_rects[net])

    # The shields run on past the sheet holes of the straps, to be tied to the sheet beyond them.
    low = min(track_y.values()) - STRAP_END - SHEET_BEYOND
    high = max(track_y.values()) + STRAP_END + SHEET_BEYOND
    for net in group_nets[:-1]:
        x = strap_x[net] + STRAP_PITCH // 2
        script.paint("m3", x - STRAP_SHIELD // 2, low, x + STRAP_SHIELD // 2, high)
        script.via2(x, low + VIA2_PAD)
        script.via2(x, high - VIA2_PAD)
    return strap_rects, sheet_right


def draw_fence(script, params, unit, extent):
    """Dummy-net metal3 and metal4 in every gap, so that no plate faces the plate or contact of another."""
    pitch = unit.pitch()
    left, bottom, right, top = extent
    rings = params.dummy_rings
    total_columns = params.columns + 2 * rings
    total_rows = params.rows + 2 * rings
    ring_rows = list(range(rings)) + list(range(rings + params.rows, total_rows))
    plate_x, plate_y = unit.plate_half_width, unit.plate_half_height

    script.comment("metal3 fence")
    for column in range(total_columns - 1):
        x0 = column * pitch + plate_x + WIDE_SPACE
        script.paint("m3", x0, bottom, x0 + FENCE, top)
    for row in range(total_rows - 1):
        y0 = (row * pitch + plate_y + (row + 1) * pitch - plate_y - FENCE) // 2
        script.paint("m3", left, y0, right, y0 + FENCE)

    # Metal4 runs from the bottom contact of one unit to the top plate of the next, joined to the
    # dummies of the ring rows.
    script.comment("metal4 fence")
    for column in range(total_columns - 1):
        x0 = column * pitch + unit.strip[2]
        x1 = (column + 1) * pitch + unit.top_plate[0]
        script.paint("m4", x0 + WIDE_SPACE, bottom, x1 - WIDE_SPACE, top)
        for row in ring_rows:
            y = row * pitch
            script.paint("m4", x0 - BRIDGE_OVERLAP, y - BRIDGE // 2, x1 + BRIDGE_OVERLAP, y + BRIDGE // 2)
    for row in range(total_rows - 1):
        y0 = row * pitch + unit.strip[3] + WIDE_SPACE
        y1 = (row + 1) * pitch + unit.strip[1] - WIDE_SPACE
        script.paint("m4", left, y0, right, y1)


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
        script.place(unit_cell, site.column * pitch, site.row * pitch, "", site.name)

    left = -unit.plate_half_width
    right = (total_columns - 1) * pitch + unit.plate_half_width
    bottom = -unit.plate_half_height
    top = (total_rows - 1) * pitch + unit.plate_half_height
    extent = (left, bottom, right, top)

    # BOTTOM PLATES
    strap_rects, routing_right = draw_bottom_routing(script, params, unit, sites, extent)
    draw_fence(script, params, unit, extent)

    # DUMMIES
    script.comment("dummy ties")
    tie = (unit.top_plate[2] - BRIDGE_OVERLAP, -BRIDGE // 2, unit.strip[0] + BRIDGE_OVERLAP, BRIDGE // 2)
    for site in sites:
        if site.dummy:
            paint_unit_rect(script, "m4", tie, site.column * pitch, site.row * pitch)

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

    # TOP PLATES
    script.comment("top plate straps")
    top_x = (unit.via4[0] + unit.via4[2]) // 2
    spine_y0 = top + SPINE_CLEARANCE
    centres = [column * pitch + top_x for column in range(rings, rings + params.columns)]
    for x in centres:
        script.paint("m5", x - STRAP_M5 // 2, bottom, x + STRAP_M5 // 2, spine_y0 + STRAP_M5)
    spine = (min(centres) - STRAP_M5 // 2, spine_y0, max(centres) + STRAP_M5 // 2, spine_y0 + STRAP_M5)
    script.paint("m5", *spine)
    for site in sites:
        if not site.dummy:
            paint_unit_rect(script, "via4", unit.via4, site.column * pitch, site.row * pitch)

    content = (left, bottom, max(right, routing_right), spine[3])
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
    for net, _ in params.groups:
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
