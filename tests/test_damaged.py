"""Each check is believed only after it has been seen to fail on a damaged copy."""
from pathlib import Path

import klayout.db as db
import pytest

from zapla import tech as T
from zapla.cells import build
from zapla.checks.drc import run_drc
from zapla.checks.kit import KIT_STDCELL_GDS
from zapla.checks.lvs import run_lvs
from zapla.checks.xor import equal_kit_cells, kit_cells
from zapla.library import BUILD, SCHEMATICS

WORK = BUILD / "damaged"


def _um(v):
    return int(round(v / T.DBU))


def _layer(c, name):
    return c.layout.layer(*T.LAYERS[name])


def _cut(c, layer, x1, y1, x2, y2):
    """Remove a box from every shape of `layer` in the cell."""
    li = _layer(c, layer)
    reg = db.Region(c.top.shapes(li)) - db.Region(db.Box(_um(x1), _um(y1), _um(x2), _um(y2)))
    c.top.shapes(li).clear()
    c.top.shapes(li).insert(reg)


def _save(c, tag):
    return c.write(WORK / tag / f"{c.name}.gds")


def _caught_in_lvsdb(r):
    """Our own reading of the cross-reference saw it, not only the deck's status line."""
    return any(not p.startswith("deck status") for p in r.problems)


def _lvs(c, tag, cdl=None):
    gds = _save(c, tag)
    return run_lvs(gds, cdl or SCHEMATICS / f"{c.name}.cdl", c.name, WORK / tag / "lvs")


@pytest.mark.proves("fault_lvs_contact")
def test_lvs_catches_missing_only_contact():
    """inv_1's input A reaches its gate through one poly Cont; without it A is open."""
    c = build("zapla_inv_1")
    li = _layer(c, "Cont")
    gone = [s for s in c.top.shapes(li).each() if abs(s.box.center().y - _um(T.LANE_LO)) < 5]
    assert len(gone) == 1
    c.top.shapes(li).erase(gone[0])
    r = _lvs(c, "nocont")
    assert not r.clean
    assert _caught_in_lvsdb(r), r.problems


@pytest.mark.proves("fault_lvs_inner_node")
def test_lvs_catches_cut_inner_node_of_buffer():
    """buf_1's inner node runs along the high lane from the first stage's drain to the second
    stage's poly contact; a 0.2 um slot across it splits the node."""
    c = build("zapla_buf_1")
    x_strap = c.pins["A"][0][0] - T.RULES["M1.b"].value   # right edge of the inner node's strap
    _cut(c, "Metal1", x_strap + 0.01, T.LANE_HI - 0.2, x_strap + 0.21, T.LANE_HI + 0.2)
    r = _lvs(c, "cutnode")
    assert not r.clean
    assert _caught_in_lvsdb(r), r.problems


@pytest.mark.proves("fault_lvs_width")
def test_lvs_fails_wrong_width_not_just_warns(tmp_path):
    """A schematic W that differs from the drawn one (MatchWithWarning in KLayout) is a failure."""
    cdl = (SCHEMATICS / "zapla_inv_1.cdl").read_text().replace("W=0.74u", "W=0.80u")
    bad = tmp_path / "zapla_inv_1.cdl"
    bad.write_text(cdl)
    r = _lvs(build("zapla_inv_1"), "wrongw", cdl=bad)
    assert not r.clean
    assert _caught_in_lvsdb(r), r.problems


@pytest.mark.proves("fault_xor_kit_copy")
def test_xor_catches_renamed_kit_cell(tmp_path):
    src = db.Layout()
    src.read(str(KIT_STDCELL_GDS))
    ly = db.Layout()
    ly.dbu = src.dbu
    copy = ly.create_cell("zapla_not_ours")
    copy.copy_tree(src.cell("sg13g2_buf_1"))
    gds = tmp_path / "copy.gds"
    ly.write(str(gds))
    hits = equal_kit_cells(gds, "zapla_not_ours", kit_cells())
    assert any(h.startswith("sg13g2_buf_1") for h in hits), hits


@pytest.mark.proves("fault_xor_kit_copy")
def test_xor_catches_mirrored_kit_cell(tmp_path):
    src = db.Layout()
    src.read(str(KIT_STDCELL_GDS))
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell("zapla_flipped")
    inner = ly.create_cell("inner")
    inner.copy_tree(src.cell("sg13g2_inv_1"))
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(2, True, 0, 0)))
    gds = tmp_path / "flip.gds"
    ly.write(str(gds))
    assert equal_kit_cells(gds, "zapla_flipped", kit_cells())


@pytest.mark.proves("fault_drc_metal1_space")
def test_drc_one_run_charges_the_damaged_part_only():
    """zapla_inv_1 with a Metal1 shape 0.12 um from its output strap (M1.b 0.18), in one layout
    with the same cell undamaged and another clean cell, as make check runs every cell in one
    layout (library.check_drc): the kit's DRC finds M1.b, and the item lands on the damaged part
    alone, so the undamaged inv_1 beside it proves the failure is the damage's."""
    from zapla.checks.drc import read_items
    from zapla.library import TAP, _place, attribute_drc, cell_width, drc_layout, gds_path
    c = build("zapla_inv_1")
    c.name = c.top.name = "zapla_inv_1_damaged"
    y = c.pins["Y"][0]                     # the output strap (x1, y1, x2, y2)
    gap = T.RULES["M1.b"].value - 0.06     # 0.12 um, below M1.b = 0.18
    c.rect("Metal1", y[2] + gap, 2.0, y[2] + gap + 0.16, 2.7)
    ly = db.Layout()
    ly.dbu = T.DBU
    for g in (_save(c, "one_run_inv"), gds_path("zapla_inv_1"), gds_path("zapla_buf_1"), gds_path(TAP)):
        ly.read(str(g))

    def wrap(n):
        def draw(ly):
            w = ly.create_cell(f"{n}_tapped")
            x = _place(ly, w, TAP, 0)
            x += _place(ly, w, n, x, width=cell_width(n.replace("_damaged", "")))
            _place(ly, w, TAP, x)
            return w
        return draw
    parts = {"damaged": wrap(c.name), "inv_1": wrap("zapla_inv_1"), "buf_1": wrap("zapla_buf_1")}
    gds, where = drc_layout(ly, parts, WORK / "one_run" / "all.gds")
    r = run_drc(gds, "zapla_drc_all", WORK / "one_run" / "drc")
    assert not r.clean and r.items.get("M1.b", 0) >= 1, r.summary()
    per = attribute_drc(ly, where, read_items(Path(r.db)))
    assert per["damaged"].get("M1.b", 0) >= 1, per
    assert not per["inv_1"] and not per["buf_1"], per
