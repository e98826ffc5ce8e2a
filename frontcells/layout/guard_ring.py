"""Cell guard rings: a P-tap ring on the substrate, an N-tap ring on an n-well, or both."""

from dataclasses import dataclass

KINDS = ("ptap", "ntap")

# RING GEOMETRY (nm)
TAP_HALF = 85  # Magic's ring tap is 0.17 um wide on its centreline
METAL_HALF = 115
MCON_HALF = 85
MCON_END_INSET = 300
CLEARANCE = 700  # from the content to the inner edge of the first tap
NWELL_BEYOND_TAP = 265  # nwell_draw grows the well this far past the centreline
NWELL_TO_PTAP = 1000


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    x0: int
    y0: int
    x1: int
    y1: int  # centreline

    @property
    def outer(self):
        grow = NWELL_BEYOND_TAP if self.kind == "ntap" else TAP_HALF
        return (self.x0 - grow, self.y0 - grow, self.x1 + grow, self.y1 + grow)


def plan_rings(content, kinds_and_nets):
    """Centrelines of the rings around a content box, innermost first."""
    if not kinds_and_nets:
        raise ValueError("a guard ring needs at least one ring")
    x0, y0, x1, y1 = content
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"content box {content} is empty or reversed")
    kinds = [kind for kind, _ in kinds_and_nets]
    if "ntap" in kinds[1:]:
        # nwell_draw fills the whole ring with n-well, so a ring inside it would sit in the well
        raise ValueError("an N-tap ring must be the innermost ring")
    rings = []
    gap = CLEARANCE + TAP_HALF
    for kind, net in kinds_and_nets:
        if kind not in KINDS:
            raise ValueError(f"ring kind {kind!r} is not one of {', '.join(KINDS)}")
        if rings and rings[-1].kind == "ntap":
            gap = NWELL_BEYOND_TAP + NWELL_TO_PTAP + TAP_HALF
        elif rings:
            gap = TAP_HALF + CLEARANCE + TAP_HALF
        ring = Ring(kind, net, x0 - gap, y0 - gap, x1 + gap, y1 + gap)
        rings.append(ring)
        x0, y0, x1, y1 = ring.x0, ring.y0, ring.x1, ring.y1
    return rings


def draw_ring(script, ring, port_index):
    script.comment(f"{ring.kind} guard ring on {ring.net}")
    script.box(ring.x0, ring.y0, ring.x1, ring.y1)
    script.emit("sky130::nwell_draw" if ring.kind == "ntap" else "sky130::subconn_guard_draw")

    x0, y0, x1, y1 = ring.x0, ring.y0, ring.x1, ring.y1
    h = METAL_HALF
    for rect in ((x0 - h, y0 - h, x1 + h, y0 + h), (x0 - h, y1 - h, x1 + h, y1 + h),
                 (x0 - h, y0 - h, x0 + h, y1 + h), (x1 - h, y0 - h, x1 + h, y1 + h)):
        script.paint("m1", *rect)

    m = MCON_HALF
    inset = MCON_END_INSET
    for rect in ((x0 + inset, y0 - m, x1 - inset, y0 + m), (x0 + inset, y1 - m, x1 - inset, y1 + m),
                 (x0 - m, y0 + inset, x0 + m, y1 - inset), (x1 - m, y0 + inset, x1 + m, y1 - inset)):
        script.paint("mcon", *rect)

    use = "power" if ring.net == "VDD" else "ground"
    script.port(ring.net, "m1", x0 - h, y0 - h, x1 + h, y0 + h, port_index, use=use)


def draw_rings(script, rings, first_index):
    """Every ring, innermost first, with port indices from first_index on."""
    for index, ring in enumerate(rings, start=first_index):
        draw_ring(script, ring, index)
