"""The driver column (zapla.cells.column, zapla.cells.drvcol) signed off by `make drvcol`
(zapla.pla.column): its verdicts read back from build/drvcol/results.json; requests it cannot
build refused with a clear error; and the checks it rests on failing when their input is
damaged: a slice's netlist with one tile device's W off, with two lines' ports swapped, with a
crosspoint gone, each fails the kit's LVS; an extraction short of a device fails."""
import json

import pytest

from zapla.cells import column as C
from zapla.cells.array import ROW_H
from zapla.cells.draw import DesignError
from zapla.library import BUILD

RESULTS = BUILD / "drvcol" / "results.json"


def results() -> dict:
    if not RESULTS.exists():
        pytest.fail("no build/drvcol/results.json: run `make drvcol` first")
    return json.loads(RESULTS.read_text())


@pytest.mark.parametrize("variant", ["condeval", "blair"])
@pytest.mark.parametrize("n", [16, 17])
def test_slice_drc_and_lvs_clean(variant, n):
    s = results()["slices"][f"{variant}_{n}"]
    assert s["drc"] == "0 items" and s["lvs"] == "match" and s["clean"], s
    one = C.tile_names(C.VARIANTS[variant])[1]
    assert (one in s["tiles"]) == (n % 2 == 1), s["tiles"]       # 17 ends in the one-line tile


@pytest.mark.parametrize("variant", ["condeval", "blair"])
def test_slice_extraction_holds_every_device(variant):
    px = results()["slices"][f"{variant}_16"]["pex"]
    assert px["ok"] and px["devices"] == px["want"] > 100, px


def test_no_tile_equals_a_kit_cell():
    xor = results()["xor"]
    assert {"zapla_drv", "zapla_drv_1", "zapla_drv_tap", "zapla_drv_blair", "zapla_drv_blair_1",
            "zapla_drv_blair_tap"} <= set(xor), sorted(xor)
    assert not any(xor.values()), xor


def test_tile_sizes_recorded():
    r = results()
    for t in ("zapla_drv", "zapla_drv_blair"):
        s = r["sizes"][t]
        assert s["um2_per_line"] == pytest.approx(s["width_um"] * ROW_H, abs=1e-3)
        assert s["height_um"] == pytest.approx(2 * ROW_H)
        assert r[t]["clean"]


@pytest.mark.parametrize("kw,msg", [
    (dict(n=4, variant="wang"), "unknown driver variant"),
    (dict(n=0, variant="condeval"), "at least one product line"),
    (dict(n=C.MAX_ROWS + 1, variant="blair"), f"at most {C.MAX_ROWS}"),
    (dict(n=4, variant="condeval", tap_every=48), "LU.a/LU.b"),      # 48 rows: 20.16 um from a tie
    (dict(n=4, variant="condeval", tap_every=15), "even count"),
])
def test_column_refuses_what_it_cannot_build(kw, msg):
    with pytest.raises(DesignError, match=msg):
        C.column(**kw)


def test_tap_spacing_just_inside_lu_builds():
    """46 rows between tap rows leave every device 19.32 um from a tie: built."""
    _, top, info = C.column(4, "condeval", tap_every=46, name="t46")
    assert len(info["taps"]) == 2


def _slice(tmp_path, n, variant):
    ly, name, cdl, _ = C.build_slice(n, variant)
    gds = tmp_path / f"{name}.gds"
    ly.write(str(gds))
    return gds, name, cdl


@pytest.mark.parametrize("damage", ["width", "ports", "crosspoint"])
def test_lvs_fails_a_damaged_slice_netlist(tmp_path, damage):
    """The 4-line condeval slice against its netlist matches; damaged, it must not: one tile
    device's W 0.01 um off (MatchWithWarning is a failure), two product lines' ends swapped
    (as two ports swapped on a tile's .SUBCKT line would), an AND crosspoint gone."""
    from zapla.checks.lvs import run_lvs
    gds, name, cdl = _slice(tmp_path, 4, "condeval")
    good = tmp_path / "good.cdl"
    good.write_text(cdl)
    assert run_lvs(gds, good, name, tmp_path / "lvs_good", deep=True).clean
    lines = cdl.splitlines()
    if damage == "width":
        i = next(k for k, l in enumerate(lines) if l.startswith("MDRV0_PX0 "))
        assert "W=0.83u" in lines[i]
        lines[i] = lines[i].replace("W=0.83u", "W=0.84u")
    elif damage == "ports":          # c0 and c1 of the first tile trade places
        lines = [l.replace(" c0 ", " @ ").replace(" c1 ", " c0 ").replace(" @ ", " c1 ")
                 if l.startswith("MDRV0_") else l for l in lines]
    else:
        i = next(k for k, l in enumerate(lines) if l.startswith("MN0_"))
        del lines[i]
    bad = tmp_path / "bad.cdl"
    bad.write_text("\n".join(lines) + "\n")
    assert bad.read_text() != cdl
    assert not run_lvs(gds, bad, name, tmp_path / "lvs_bad", deep=True).clean


def test_extraction_short_of_a_device_fails(tmp_path):
    """extract_slice compares the extracted devices with the netlist's: a netlist with one more
    device than the layout holds is a failure, not a pass."""
    from zapla.pla.column import extract_slice
    gds, name, cdl = _slice(tmp_path, 2, "blair")
    net = tmp_path / f"{name}.cdl"
    net.write_text(cdl)
    assert extract_slice(gds, net, name, cdl, tmp_path)["ok"]
    extra = cdl.replace(".ENDS", "MEXTRA a0 CLK VSS VSS sg13_lv_nmos W=0.40u L=0.13u\n.ENDS")
    r = extract_slice(gds, net, name, extra, tmp_path / "x")
    assert not r["ok"] and r["want"] == r["devices"] + 1, r


@pytest.mark.parametrize("damage", ["missing", "garbled", "one slice failed"])
def test_tile_rows_not_built_without_a_clean_record(tmp_path, damage):
    """The figures' rows of the tiles read the sign-off's record: missing, garbled, or with one
    slice failed and the tile's verdict false, the row lacks its evidence (never a pass)."""
    import shutil
    import zapla.figures as F
    row = next(r for r in F.cell_rows() if r.key == "zapla_drv")
    ev = next(e for e in row.evidence if getattr(e, "source", "") == "build/drvcol/results.json")
    dst = tmp_path / "build" / "drvcol" / "results.json"
    dst.parent.mkdir(parents=True)
    shutil.copy(RESULTS, dst)
    assert ev.lacks(tmp_path) is None                   # the real record: the verdict holds
    if damage == "missing":
        dst.unlink()
    elif damage == "garbled":
        dst.write_text(dst.read_text()[:40])
    else:
        r = json.loads(dst.read_text())
        r["slices"]["condeval_17"]["clean"] = False
        r["zapla_drv"]["clean"] = False
        dst.write_text(json.dumps(r))
    assert ev.lacks(tmp_path)
