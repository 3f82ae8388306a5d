"""zapla_maj3: smaller than the kit's smallest majority from true inputs (nand2(nand2(a,b),
o21ai(a,b,c)), 23.59 um2), and its function is the majority. Its extracted netlist gives the
majority at typ and slow for every input vector: the characterisation's functional check, read
back by tests/test_views.py for every cell."""
from zapla import tech as T
from zapla.cells import INFO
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
