"""xschem symbols of the library cells."""


def primitive_symbol(names, places):
    """A primitive symbol, so xschem never writes an empty subcircuit over the SPICE view."""
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=primitive",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}", "S {}", "E {}",
        "L 4 -80 -50 80 -50 {}", "L 4 80 -50 80 50 {}", "L 4 80 50 -80 50 {}", "L 4 -80 50 -80 -50 {}",
        "T {@symname} -75 -45 0 0 0.2 0.2 {}",
        "T {@name} -75 -75 0 0 0.2 0.2 {}",
    ]
    for number, name in enumerate(names, start=1):
        x, y, direction = places[name]
        if abs(x) > 80:
            edge = 80 if x > 0 else -80
            lines.append(f"L 4 {edge} {y} {x} {y} {{}}")
            lines.append(f"T {{{name}}} {edge - 30 if x > 0 else edge + 5} {y - 15} 0 0 0.15 0.15 {{}}")
        else:
            edge = 50 if y > 0 else -50
            lines.append(f"L 4 {x} {edge} {x} {y} {{}}")
            lines.append(f"T {{{name}}} {x - 10} {edge - 20 if y > 0 else edge + 5} 0 0 0.15 0.15 {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                     f"{{name={name} dir={direction} sim_pinnumber={number}}}")
    return "\n".join(lines) + "\n"
