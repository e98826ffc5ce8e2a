"""Where Magic's MOS generator puts the shapes of one finger.

The generator is called with nf 1, guard 0, a poly contact on top only and
full metal. Its shapes are centred on the gate in x, and the offsets below
were read from its output (the test of this module draws devices in Magic
and compares). Every length is in nm.
"""

from dataclasses import dataclass

KIT_NAME = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}

# OFFSETS OF THE GENERATOR (nm)
DIFF_Y_OFFSET = {"nfet_01v8": -155, "pfet_01v8": -180}
GATE_M1_ABOVE_DIFF = {"nfet_01v8": 390, "pfet_01v8": 435}
GATE_M1_HEIGHT = 230
POLY_ABOVE_GATE_M1 = 50
POLY_BELOW_DIFF = 130
DIFF_BEYOND_GATE = 290
STRIPE_CENTRE_BEYOND_GATE = 145
STRIPE_WIDTH = 230
NWELL_BEYOND_GATE = 470
NWELL_BELOW_DIFF = 310
NWELL_ABOVE_DIFF = 500


def nm(value_um):
    return int(round(value_um * 1000))


@dataclass(frozen=True)
class Finger:
    """One finger, unflipped, with its gate centre at the origin."""

    device: str
    w: int
    l: int

    @property
    def diff_bottom(self):
        return DIFF_Y_OFFSET[self.device] - self.w // 2

    @property
    def diff_top(self):
        return self.diff_bottom + self.w

    @property
    def diff_half_width(self):
        return self.l // 2 + DIFF_BEYOND_GATE

    @property
    def stripe_x(self):
        """Centre of the source (left) and drain (right) metal stripes."""
        offset = self.l // 2 + STRIPE_CENTRE_BEYOND_GATE
        return (-offset, offset)

    @property
    def gate_m1_top(self):
        return self.diff_top + GATE_M1_ABOVE_DIFF[self.device]

    @property
    def gate_m1_bottom(self):
        return self.gate_m1_top - GATE_M1_HEIGHT

    @property
    def top(self):
        if self.device == "pfet_01v8":
            return self.diff_top + NWELL_ABOVE_DIFF
        return self.gate_m1_top + POLY_ABOVE_GATE_M1

    @property
    def bottom(self):
        if self.device == "pfet_01v8":
            return self.diff_bottom - NWELL_BELOW_DIFF
        return self.diff_bottom - POLY_BELOW_DIFF

    @property
    def half_width(self):
        if self.device == "pfet_01v8":
            return self.l // 2 + NWELL_BEYOND_GATE
        return self.diff_half_width

    def magic_parameters(self):
        return (f"w {self.w / 1000:g} l {self.l / 1000:g} m 1 nf 1 guard 0 "
                f"topc 1 botc 0 full_metal 1")
