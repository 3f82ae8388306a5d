"""The built library as make check left it: every verdict clean, widths within the kit's."""
import json

import pytest

from zapla import tech as T
from zapla.cells import CELLS
from zapla.library import ARRAY, RESULTS, cell_width, kit_widths, KIT_EQUIV


@pytest.mark.parametrize("check", ["drc", "lvs", "xor"])
def test_every_cell_clean(check):
    res = json.loads((RESULTS / f"{check}.json").read_text())
    assert set(CELLS) <= set(res), f"{check} did not run on {set(CELLS) - set(res)}"
    bad = {k: v["summary"] for k, v in res.items() if not v["clean"]}
    assert not bad
    if check == "drc":
        assert res[ARRAY]["clean"]


def test_widths_no_larger_than_kit():
    kw = kit_widths()
    for name, kit in KIT_EQUIV.items():
        assert cell_width(name) <= kw[kit] + 1e-9, (name, cell_width(name), kw[kit])


def test_widths_on_site_grid():
    for name in CELLS:
        assert T.site_multiple(cell_width(name)), name
