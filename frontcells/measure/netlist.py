import re
from dataclasses import dataclass, field

SUFFIX = "_loop"
PIECE = "__"  # an extracted net's other pieces are NET__*
TRANSISTOR = re.compile(r"(?i)^(\w+__)?[np]fet\w*$")  # a kit transistor, not a cell whose name holds nfet


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list = field(default_factory=list)


# READING

def logical_lines(text):
    """Lines with continuations joined, comments (*, ; and $) dropped and spaces round '=' removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def subcircuits(text):
    """Every subcircuit of a netlist by its lower-case name, in the order written."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"subcircuit without a name: {line!r}")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f".ends outside a subcircuit: {line!r}")
            found[current.name.lower()] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return found


def instance(words, known):
    """Nodes and subcircuit name of an X line: the nodes run up to the last word before the parameters."""
    end = len(words)
    for index, word in enumerate(words[1:], start=1):
        if "=" in word or word.lower() == "params:":
            end = index
            break
    if end < 3:
        raise NetlistError(f"instance without nodes: {' '.join(words)!r}")
    name = words[end - 1]
    nodes = words[1:end - 1]
    child = known.get(name.lower())
    if child is not None and len(child.ports) != len(nodes):
        raise NetlistError(f"{words[0]} gives {len(nodes)} nodes to {child.name}, which has {len(child.ports)} ports")
    return nodes, name, end - 1


def on_net(node, net):
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + PIECE)


# LOOP BREAK

def _move_gates(circuit, nets, port, known, made):
    """Body of a copy of circuit whose gates on any of nets go to port, and the number of gates moved."""
    body = []
    moved = 0
    for line in circuit.body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "m" and len(words) >= 6 and any(on_net(words[2], net) for net in nets):
            words[2] = port
            moved += 1
        elif kind == "x":
            nodes, name, position = instance(words, known)
            child = known.get(name.lower())
            if child is None:
                if TRANSISTOR.search(name) and len(nodes) >= 4 and any(on_net(nodes[1], net) for net in nets):
                    words[2] = port
                    moved += 1
            else:
                inner = [child.ports[index] for index, node in enumerate(nodes)
                         if any(on_net(node, net) for net in nets)]
                if inner:
                    variant, count = _variant(child, inner, known, made)
                    if count:
                        words[position] = variant
                        words.insert(position, port)
                        moved += count
        body.append(" ".join(words))
    return body, moved


def _variant(child, inner, known, made):
    """Name of a copy of child with one more port that takes the gates on its ports inner, and their count."""
    key = (child.name.lower(), tuple(sorted(net.lower() for net in inner)))
    if key not in made:
        name = f"{child.name}{SUFFIX}{len(made) + 1}"
        port = _free_name(child, "GATE")
        body, count = _move_gates(child, inner, port, known, made)
        made[key] = (name, count, Subcircuit(name, child.ports + [port], body))
    name, count, _ = made[key]
    return name, count


def _free_name(circuit, base):
    used = {port.lower() for port in circuit.ports}
    for line in circuit.body:
        used.update(word.lower() for word in line.split()[1:])
    name = base
    while name.lower() in used:
        name += "_"
    return name


def _write(circuit):
    return "\n".join([f".subckt {circuit.name} {' '.join(circuit.ports)}", *circuit.body, f".ends {circuit.name}"])


def break_loop(text, cell="fc_csa", net="IN", port="GATE"):
    """A copy of cell, named cell + SUFFIX, with every transistor gate on net moved to a new last port.

    Returns the subcircuits to include after the netlist and the number of gates moved.
    """
    known = subcircuits(text)
    circuit = known.get(cell.lower())
    if circuit is None:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    if not any(name.lower() == net.lower() for name in circuit.ports):
        raise NetlistError(f"subcircuit {cell} has no port {net}")
    if any(name.lower() == port.lower() for name in circuit.ports):
        raise NetlistError(f"subcircuit {cell} already has a port {port}")
    made = {}
    body, moved = _move_gates(circuit, [net], port, known, made)
    if moved == 0:
        raise NetlistError(f"no transistor gate on {net} in subcircuit {cell}")
    copies = [variant for _, count, variant in made.values() if count]
    top = Subcircuit(f"{circuit.name}{SUFFIX}", circuit.ports + [port], body)
    return "\n\n".join(_write(item) for item in copies + [top]) + "\n", moved
