"""Magic Tcl writer. Coordinates are integers in nm."""

from .mos import KIT_NAME

VIA1 = 260
VIA2 = 280


def um(value):
    return f"{value / 1000:.3f}um"


class MagicScript:
    def __init__(self):
        self.lines = []

    def emit(self, line=""):
        self.lines.append(line)

    def comment(self, text):
        self.emit()
        self.emit(f"# {text.upper()}")

    def box(self, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.emit(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.emit(f"paint {layer}")

    def via1(self, x, y):
        half = VIA1 // 2
        self.paint("via1", x - half, y - half, x + half, y + half)
        self.paint("m1", x - half, y - half - 50, x + half, y + half + 50)
        self.paint("m2", x - half - 50, y - half, x + half + 50, y + half)

    def via2(self, x, y):
        half = VIA2 // 2
        self.paint("via2", x - half, y - half, x + half, y + half)
        self.paint("m2", x - half - 50, y - half, x + half + 50, y + half)
        self.paint("m3", x - half - 30, y - half - 30, x + half + 30, y + half + 30)

    def port(self, name, layer, x0, y0, x1, y1, index, direction="inout", use=None):
        self.box(x0, y0, x1, y1)
        self.emit(f"label {name} c {layer}")
        self.emit(f"port make {index}")
        self.emit(f"port {name} class {direction}")
        if use:
            self.emit(f"port {name} use {use}")

    def new_cell(self, name):
        self.emit(f"cellname create {name}")
        self.emit(f"load {name}")

    def draw_device(self, cell, model, parameters):
        """One device drawn by the kit's generator into a cell of its own."""
        self.new_cell(cell)
        self.emit(f"set parameters [dict merge [sky130::{model}_defaults] {{{parameters}}}]")
        self.emit(f"sky130::{model}_draw $parameters")
        self.emit(f"save {cell}")

    def draw_finger(self, cell, finger):
        self.draw_device(cell, KIT_NAME[finger.device], finger.magic_parameters())

    def place(self, cell, x, y, flip="", name=None):
        """An instance at (x, y), flipped top to bottom ("v") or left to right ("h")."""
        self.box(x, y, x, y)
        self.emit(f"getcell {cell}{' ' + flip if flip else ''} child 0 0")
        if name:
            self.emit(f"identify {name}")

    def write_cell(self, name):
        """Saves the cell and writes its GDS and its LEF abstract, every label a pin."""
        self.comment("write")
        self.emit(f"save {name}")
        self.emit(f"gds write ../gds/{name}.gds")
        self.emit(f"lef write ../lef/{name}.lef -hide")

    def text(self):
        return "\n".join(self.lines) + "\n"

