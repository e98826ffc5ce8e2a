import math
import re

import pytest

from frontcells.measure import loop
from frontcells.sizing import spice
from tests.decks import BENCHES, bench_deck, figures, parameters, view_includes

CORNER = "tt_hot"
RATIO = (0.75, 1.33)  # a single pole at the crossover against the transient, wide of its own error and tight of 2


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("csa_rise")
    path = folder / "cells.spice"
    # The block's view reaches the library cells by .include beside it; here they are written out in full.
    texts = [re.sub(r"(?im)^\.include .*$", "", view.read_text()) for view in view_includes()]
    path.write_text("\n".join(texts))
    return path


@pytest.mark.ngspice
def test_rise_against_loop_crossover(cells, tmp_path):
    corner = spice.corner(CORNER)
    header = tmp_path / "header.spice"
    header.write_text(spice.header(corner) + "\n".join(parameters(corner)) + "\n")
    items = [loop.Case(code, corner.param("cd"), corner.param("cload")) for code in loop.CODES]
    results, moved = loop.run(tmp_path, header, cells, corner.vdd, corner.param("ileak"), corner.param("cload"), items)
    text = spice.run_text(bench_deck(BENCHES / "csa_step.sp", corner, [cells]), tmp_path / "step", "step")
    rise = figures(text, "rise_ns")

    assert moved >= 1 and len(rise) == len(results)
    for result, simulated in zip(results, rise):
        estimate = 2.2 / (2 * math.pi * result.margin.crossover_hz) * 1e9
        print(f"code {result.case.code}: step {simulated:.2f} ns, single pole at "
              f"{result.margin.crossover_hz / 1e6:.2f} MHz {estimate:.2f} ns")
        assert RATIO[0] < simulated / estimate < RATIO[1]
