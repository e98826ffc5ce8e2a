import math
import os
import re
import sys
from pathlib import Path

TABLE = "cap_table.txt"
SOURCE = re.compile(r"v(\d+)_([a-z][a-z0-9_]*)")


class TableError(ValueError):
    pass


def port_of(source, number):
    match = SOURCE.fullmatch(source)
    if not match:
        raise TableError(f"line {number}: {source!r} is not a source of the bench (V<array>_<port>)")
    return int(match.group(1)), match.group(2).upper()


def farads_of(text, number):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"line {number}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise TableError(f"line {number}: capacitance {text} is not a finite magnitude")
    return value


def read_table(text):
    """Arrays by index, each as [cell, [(group, units)], {(driven port, read port): farads}]."""
    arrays = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "array":
            if len(words) < 5 or len(words) % 2 == 0 or not words[1].isdigit():
                raise TableError(f"line {number}: an array line is 'array INDEX CELL GROUP UNITS ...': {line!r}")
            groups = [(net, units) for net, units in zip(words[3::2], words[4::2])]
            if not all(units.isdigit() and int(units) > 0 for _, units in groups):
                raise TableError(f"line {number}: every group needs a whole number of units: {line!r}")
            nets = [net for net, _ in groups]
            if len(set(nets)) != len(nets) or "TOP" in nets:
                raise TableError(f"line {number}: groups named twice or TOP among them: {line!r}")
            if int(words[1]) in arrays:
                raise TableError(f"line {number}: array {words[1]} is given twice")
            arrays[int(words[1])] = [words[2], [(net, int(units)) for net, units in groups], {}]
        elif len(words) == 3:
            (index, driven), (read_index, read) = port_of(words[0], number), port_of(words[1], number)
            if index != read_index or index not in arrays:
                raise TableError(f"line {number}: {words[0]} and {words[1]} are not ports of one array given above")
            values = arrays[index][2]
            if (driven, read) in values:
                raise TableError(f"line {number}: {words[0]} to {words[1]} is given twice")
            values[driven, read] = farads_of(words[2], number)
        else:
            raise TableError(f"line {number} can't be read: {line!r}")
    if not arrays:
        raise TableError("the table holds no array")
    return arrays


def figures(cell, groups, values):
    """Ratio error and largest coupling of one array, in percent of its unit, and the unit in farads.

    The unit is the capacitance from TOP to the smallest group over its units, the first in port
    order when several are smallest. Each group is judged against its designed multiple of it.
    """
    ports = ["TOP"] + [net for net, _ in groups]
    missing = [f"{driven} to {read}" for driven in ports for read in ports
               if driven != read and (driven, read) not in values]
    if missing:
        raise TableError(f"{cell}: no capacitance from {', '.join(missing)}")
    top = {net: values["TOP", net] for net, _ in groups}
    empty = [net for net, farads in top.items() if farads == 0]
    if empty:
        raise TableError(f"{cell}: no capacitance from TOP to {', '.join(empty)}")

    reference, units = min(groups, key=lambda group: group[1])
    unit = top[reference] / units
    ratio = max(abs(top[net] / (count * unit) - 1) for net, count in groups)
    coupling = max((values[driven, read] for driven, _ in groups for read, _ in groups if driven != read),
                   default=0.0)
    return 100 * ratio, 100 * coupling / unit, unit


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / TABLE
    else:
        print("cap_ratio: give the table, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        arrays = read_table(path.read_text())
        results = [figures(*arrays[index]) for index in sorted(arrays)]
    except OSError as error:
        print(f"cap_ratio: {path} can't be read: {error}", file=sys.stderr)
        return 1
    except TableError as error:
        print(f"cap_ratio: {path}: {error}", file=sys.stderr)
        return 1
    for ratio, coupling, unit in results:
        print(f"ratio_err_pct = {ratio:.4f}")
        print(f"coupling_pct = {coupling:.4f}")
        print(f"unit_ff = {unit * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
