import re
import tomllib
from pathlib import Path

import pytest

from frontcells.layout.params import CapbankParams, MirrorParams, PairParams, load_library

ROOT = Path(__file__).resolve().parents[1]
CONFIG = (ROOT / "signoff/primitives.toml").read_text()
LIBRARY = load_library(ROOT / "frontcells/layout/library.toml")
MIRRORS = [cell for cell in LIBRARY if isinstance(cell, MirrorParams)]
BENCHES = {PairParams: "benches/pair_offset.sp", MirrorParams: "benches/mirror_ratio.sp",
           CapbankParams: "benches/cap_ratio.sp"}
MIRROR_BENCH = (ROOT / BENCHES[MirrorParams]).read_text()


def placed_cells(deck):
    """Cells that a deck instantiates, in the order of their instances."""
    return re.findall(r"^X\w+ .* (fc_\w+)$", deck, re.M)


def printed_figures(deck):
    return re.findall(r'^echo "(\w+) = ', deck, re.M)


def mirror_key(cell):
    return f"{cell.device.split('_')[0]}_{cell.ratio.replace(':', 'to')}"


def range_figure(cell):
    """The pfet mirrors are judged at the top of their output range, the nfet mirrors at its floor."""
    edge = "top" if cell.device == "pfet_01v8" else "floor"
    return f"out_{edge}_{mirror_key(cell)}_v"


def rows_of(config, figure):
    return [row for row in tomllib.loads(config).get("spec", []) if row["figure"] == figure]


def unsigned_cells(config):
    listed = tomllib.loads(config)["library"]["cells"]
    assert len(listed) == len(set(listed)), "a cell is listed twice"
    return {cell.name for cell in LIBRARY} - set(listed)


# CELLS

def test_configuration_signs_off_every_library_cell():
    assert unsigned_cells(CONFIG) == set()
    assert set(tomllib.loads(CONFIG)["library"]["cells"]) <= {cell.name for cell in LIBRARY}


def test_a_dropped_cell_is_found():
    dropped = CONFIG.replace('"fc_mirror_cc_pfet_w2_l2_6to1",', "")
    assert dropped != CONFIG
    assert unsigned_cells(dropped) == {"fc_mirror_cc_pfet_w2_l2_6to1"}


def test_mirrors_are_extracted_with_resistance():
    entries = {entry["name"]: entry for entry in tomllib.loads(CONFIG).get("cell", [])}
    assert MIRRORS
    for cell in MIRRORS:
        assert entries.get(cell.name, {}).get("parasitics") == "rc", cell.name


# BENCHES

@pytest.mark.parametrize("kind, deck", BENCHES.items(), ids=lambda value: getattr(value, "__name__", value))
def test_every_cell_is_in_its_bench(kind, deck):
    placed = placed_cells((ROOT / deck).read_text())
    assert len(placed) == len(set(placed))
    assert sorted(placed) == sorted(cell.name for cell in LIBRARY if isinstance(cell, kind))


def test_mirror_bench_prints_every_mirror():
    printed = printed_figures(MIRROR_BENCH)
    assert printed.count("ratio_err_pct") == len(MIRRORS)
    for cell in MIRRORS:
        assert printed.count(f"deviation_{mirror_key(cell)}_pct") == 1, cell.name
        assert printed.count(range_figure(cell)) == 1, cell.name


@pytest.mark.parametrize("cell", MIRRORS, ids=lambda cell: cell.name)
def test_every_mirror_has_its_rows(cell):
    deviation = rows_of(CONFIG, f"mirror.deviation_{mirror_key(cell)}_pct")
    assert [(row["samples"], row["statistic"], row["min"], row["max"]) for row in deviation] == [(40, "3sigma", -2, 2)]
    binding = [row for row in rows_of(CONFIG, f"mirror.{range_figure(cell)}") if not row.get("stretch")]
    assert len(binding) == 1, cell.name
    assert ("min" in binding[0]) == (cell.device == "pfet_01v8")


def test_a_mirror_without_rows_is_found():
    cell = next(cell for cell in MIRRORS if cell.name == "fc_mirror_id_nfet_w3p15_l2_1to5")
    stripped = CONFIG.replace(f'figure = "mirror.{range_figure(cell)}"', 'figure = "mirror.other_v"')
    assert stripped != CONFIG
    assert rows_of(stripped, f"mirror.{range_figure(cell)}") == []
