"""zapla_tmrdff: within its area target (specification 10.5) beside the kit's TMR bit, its flop copies apart,
only its own pins on the outside; a wiring request that cannot be met is refused. Its function
after extraction at tt and ss is the characterisation's clocked functional check, read back by
tests/test_views.py like every flop's."""
import pytest

from zapla import tech as T
from zapla.cells import build
from zapla.cells.draw import DesignError
from zapla.library import KIT_TMR
from zapla.views.lef import read_cell


@pytest.fixture(scope="module")
def tmrdff():
    """Drawn once for the tests that only read it (about 5 s a drawing)."""
    return build("zapla_tmrdff")


def test_area_at_most_the_kit_tmr_bit(tmrdff):
    area = tmrdff.w * T.ROW_H
    assert area <= KIT_TMR["3 x sg13g2_dfrbp_1 + MAJ3"], area


def test_copies_apart(tmrdff):
    from zapla.cells.tmr import spacing
    gaps = spacing(tmrdff)
    assert len(gaps) == 2 and min(gaps.values()) >= 2.0, gaps


def test_only_its_own_pins(tmrdff, tmp_path):
    c = tmrdff
    gds = c.write(tmp_path / "zapla_tmrdff.gds")
    assert set(read_cell("zapla_tmrdff", gds)["pins"]) == {"CLK", "D", "Q", "VDD", "VSS"}


def test_too_few_tracks_refused(monkeypatch):
    import zapla.cells.tmr as tmr
    monkeypatch.setattr(tmr, "NETS", {**tmr.NETS, "q2": (0.42, tmr.NETS["q2"][1])})
    with pytest.raises(DesignError):
        tmr.tmrdff()
