"""zapla_maj3: smaller than the kit's smallest majority from true inputs (nand2(nand2(a,b),
o21ai(a,b,c)), 23.59 um2), and its extracted netlist gives the majority at typ and slow for every
input vector (the library's functional check, run here on its own)."""
import pytest

from zapla import tech as T
from zapla.cells import INFO
from zapla.char import bench
from zapla.char.run import CHAR, pex_path
from zapla.char.spice import CHECK_CORNERS, CORNERS
from zapla.library import cell_width
from zapla.views.liberty_function import evaluate

KIT_MAJ3_UM2 = 23.59


def test_area_beats_kit():
    assert cell_width("zapla_maj3") * T.ROW_H < KIT_MAJ3_UM2


def test_function_is_majority():
    fn = INFO["zapla_maj3"].outputs["Y"]
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                assert evaluate(fn, {"A": a, "B": b, "C": c}) == int(a + b + c >= 2)


@pytest.mark.parametrize("corner", CHECK_CORNERS)
def test_extracted_functional(corner):
    info = INFO["zapla_maj3"]
    bad = bench.functional("zapla_maj3", info, CORNERS[corner], pex_path("zapla_maj3"),
                           CHAR / "test_maj3" / corner)
    assert bad == []
