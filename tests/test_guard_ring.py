import pytest

from frontcells.layout.guard_ring import (
    CLEARANCE, NWELL_BEYOND_TAP, NWELL_TO_PTAP, TAP_HALF, plan_rings)


BOXES = {
    "tall": (0, 0, 4000, 9000),
    "wide": (0, 0, 9000, 4000),
}
SHIFTS = [(0, 0), (-12345, 6785), (50000, -50000)]
STACKS = {
    "ptap": [("ptap", "VSS")],
    "ntap": [("ntap", "VDD")],
    "ntap_ptap": [("ntap", "VDD"), ("ptap", "VSS")],
    "ptap_ptap": [("ptap", "VSS"), ("ptap", "GND")],
}


def shifted(box, shift):
    dx, dy = shift
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def tap_band(ring):
    """Outer and inner edges of the tap itself."""
    return ((ring.x0 - TAP_HALF, ring.y0 - TAP_HALF, ring.x1 + TAP_HALF, ring.y1 + TAP_HALF),
            (ring.x0 + TAP_HALF, ring.y0 + TAP_HALF, ring.x1 - TAP_HALF, ring.y1 - TAP_HALF))


def margin(inner, outer):
    """Least distance from the inner box out to the outer box, on any side."""
    return min(inner[0] - outer[0], inner[1] - outer[1], outer[2] - inner[2], outer[3] - inner[3])


# CLEARANCE TO THE CONTENT

@pytest.mark.parametrize("shift", SHIFTS)
@pytest.mark.parametrize("box", BOXES.values(), ids=BOXES.keys())
@pytest.mark.parametrize("stack", STACKS.values(), ids=STACKS.keys())
def test_first_ring_clears_content(stack, box, shift):
    content = shifted(box, shift)
    first = plan_rings(content, stack)[0]
    _, inner_edge = tap_band(first)
    assert margin(content, inner_edge) >= CLEARANCE
    assert margin(content, (first.x0, first.y0, first.x1, first.y1)) == 785


@pytest.mark.parametrize("box", BOXES.values(), ids=BOXES.keys())
@pytest.mark.parametrize("stack", STACKS.values(), ids=STACKS.keys())
def test_rings_move_with_content(stack, box):
    reference = plan_rings(box, stack)
    for dx, dy in SHIFTS:
        moved = plan_rings(shifted(box, (dx, dy)), stack)
        for ring, other in zip(reference, moved):
            assert (other.x0 - ring.x0, other.y0 - ring.y0, other.x1 - ring.x1, other.y1 - ring.y1) == \
                (dx, dy, dx, dy)


# SPACING BETWEEN RINGS

@pytest.mark.parametrize("box", BOXES.values(), ids=BOXES.keys())
@pytest.mark.parametrize("stack", STACKS.values(), ids=STACKS.keys())
def test_rings_nest_with_spacing(stack, box):
    rings = plan_rings(box, stack)
    assert [(ring.kind, ring.net) for ring in rings] == stack
    for inner, outer in zip(rings, rings[1:]):
        outer_tap, _ = tap_band(inner)
        _, inner_tap = tap_band(outer)
        assert margin(outer_tap, inner_tap) >= CLEARANCE
        if inner.kind == "ntap" and outer.kind == "ptap":
            assert margin(inner.outer, inner_tap) >= NWELL_TO_PTAP


def test_outer_edge_by_kind():
    ntap, ptap = plan_rings((0, 0, 1000, 1000), STACKS["ntap_ptap"])
    assert ntap.outer == (ntap.x0 - NWELL_BEYOND_TAP, ntap.y0 - NWELL_BEYOND_TAP,
                          ntap.x1 + NWELL_BEYOND_TAP, ntap.y1 + NWELL_BEYOND_TAP)
    assert ptap.outer == tap_band(ptap)[0]


# sky130::nwell_draw paints the n-well over the whole ring box, so every ring inside an N-tap ring is in the well.
@pytest.mark.parametrize("box", BOXES.values(), ids=BOXES.keys())
def test_rejects_ptap_inside_ntap(box):
    with pytest.raises(ValueError):
        plan_rings(box, [("ptap", "VSS"), ("ntap", "VDD")])


@pytest.mark.parametrize("order", [(2, 1, 0, 3), (0, 3, 2, 1), (2, 3, 0, 1)], ids=["x", "y", "both"])
def test_reversed_content_box(order):
    box = BOXES["wide"]
    reversed_box = tuple(box[index] for index in order)
    try:
        rings = plan_rings(reversed_box, STACKS["ntap_ptap"])
    except ValueError:
        return
    assert rings == plan_rings(box, STACKS["ntap_ptap"])


# BAD INPUT

def test_rejects_empty_stack():
    with pytest.raises(ValueError, match="at least one ring"):
        plan_rings(BOXES["tall"], [])


@pytest.mark.parametrize("kind", ["nwell", "PTAP", "tap"])
def test_rejects_unknown_kind(kind):
    with pytest.raises(ValueError, match=f"ring kind '{kind}'"):
        plan_rings(BOXES["tall"], [("ptap", "VSS"), (kind, "VDD")])
