"""zapla_nand2_1 and zapla_nor2_1: their Liberty functions are NAND and NOR, they are no wider
than the kit's nand2_1 / nor2_1, and the schematics state the sizes the drawing is called with.
Their function after extraction at typ and slow, every input vector, is the characterisation's
functional check, read back by tests/test_views.py for every cell."""
import re

import pytest

from zapla.cells import CELLS, INFO
from zapla.library import KIT_EQUIV, SCHEMATICS, cell_width, kit_widths
from zapla.views.liberty_function import evaluate

GATES = {"zapla_nand2_1": lambda a, b: 1 - (a & b), "zapla_nor2_1": lambda a, b: 1 - (a | b)}


@pytest.mark.parametrize("cell", GATES)
def test_function(cell):
    fn = INFO[cell].outputs["Y"]
    for a in (0, 1):
        for b in (0, 1):
            assert evaluate(fn, {"A": a, "B": b}) == GATES[cell](a, b), (cell, a, b)


@pytest.mark.parametrize("cell", GATES)
def test_no_wider_than_kit(cell):
    assert cell_width(cell) <= kit_widths()[KIT_EQUIV[cell]] + 1e-9


@pytest.mark.parametrize("cell", GATES)
def test_schematic_sizes_match_the_call(cell):
    """Each device's W in the independently written schematic is the wn / wp the cell is drawn
    with."""
    kw = CELLS[cell].keywords
    text = (SCHEMATICS / f"{cell}.cdl").read_text()
    ws = {"n": set(), "p": set()}
    for m in re.finditer(r"^M\S+\s.*sg13_lv_([np])mos\s+W=([\d.]+)u", text, re.M):
        ws[m.group(1)].add(float(m.group(2)))
    assert ws == {"n": {kw["wn"]}, "p": {kw["wp"]}}
