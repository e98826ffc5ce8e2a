"""Writes the Tcl and SPICE of every library cell and runs Magic on each."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import capbank, mirror, pair
from .params import CapbankParams, MirrorParams, PairParams, ParameterError, load_library

LIBRARY = Path(__file__).with_name("library.toml")
MAGIC_TIMEOUT = 300
GENERATORS = {PairParams: pair, MirrorParams: mirror, CapbankParams: capbank}


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not path.is_file():
        raise SystemExit(f"Magic start-up file {path} is missing")
    return path


def write_sources(cells, build):
    for folder in ("tcl", "spice", "xschem", "mag", "gds", "lef"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        generator = GENERATORS[type(cell)]
        (build / "tcl" / f"{cell.name}.tcl").write_text(generator.layout(cell) + "quit -noprompt\n")
        (build / "spice" / f"{cell.name}.spice").write_text(generator.spice(cell))
        (build / "xschem" / f"{cell.name}.sym").write_text(generator.symbol(cell))


def run_magic(name, build, rcfile):
    outputs = [build / "gds" / f"{name}.gds", build / "lef" / f"{name}.lef"]
    for path in outputs:
        path.unlink(missing_ok=True)
    log = build / "mag" / f"{name}.magic.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"../tcl/{name}.tcl"],
            cwd=build / "mag", stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            timeout=MAGIC_TIMEOUT)
    text = log.read_text()
    problems = [line for line in text.splitlines()
                if line.startswith(("Error", "Unknown")) or "must be at least" in line]
    if result.returncode != 0 or problems or not all(path.is_file() for path in outputs):
        return f"{name}: Magic failed (exit {result.returncode}), see {log}\n" + "\n".join(problems[:10])
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--library", default=LIBRARY, type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    args = parser.parse_args(argv)

    try:
        cells = load_library(args.library)
    except ParameterError as error:
        raise SystemExit(f"error: {error}")
    build = args.build.resolve()
    write_sources(cells, build)
    rcfile = magicrc()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        failures = [f for f in pool.map(lambda c: run_magic(c.name, build, rcfile), cells) if f]
    for failure in failures:
        print(failure, file=sys.stderr)
    if failures:
        return 1
    print(f"built {len(cells)} cells in {build}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
