"""Characterisation records (lib/char, zapla.char.records): every cell's tables are taken only
while the record's key is the rebuilt cell's GDS, its extracted netlist and the bench version. A
moved shape, a record without its key, of another layout or another bench version is refused
naming the cell and `make char-full`; a record is written whole or not at all."""
import json
from pathlib import Path

import pytest

from zapla import tech as T
from zapla.cells import LIBERTY_CELLS, build
from zapla.char import records
from zapla.char.records import RecordError
from zapla.char.run import layout_keys, pex_path, read_records
from zapla.char.spice import CORNERS
from zapla.library import gds_path

import klayout.db as db

CELL = "zapla_inv_1"
TYP = "typ_1p20V_25C"


def test_every_cell_has_its_record_at_every_corner():
    """The committed records are the rebuilt, re-extracted cells' (what `make char` took)."""
    got = read_records(LIBERTY_CELLS, CORNERS, layout_keys(LIBERTY_CELLS))
    assert {c: sorted(cells) for c, cells in got.items()} == {c: sorted(LIBERTY_CELLS) for c in CORNERS}


def test_rebuilt_cell_writes_the_same_gds(tmp_path):
    """No timestamp in the GDS: building a cell again gives the bytes its record is keyed by."""
    again = build(CELL).write(tmp_path / f"{CELL}.gds")
    assert records.gds_sha256(again) == records.gds_sha256(gds_path(CELL))


@pytest.mark.proves("fault_record_moved_shape")
def test_moved_shape_refuses_that_cells_record(tmp_path):
    """zapla_inv_1 rebuilt with one Metal1 shape moved by one grid step (5 nm): its record is
    refused at every corner, naming it and the command; every other cell's is taken."""
    c = build(CELL)
    li = c.layout.layer(*T.LAYERS["Metal1"])
    shape = next(iter(c.top.shapes(li).each()))
    shape.transform(db.Trans(db.Vector(round(0.005 / T.DBU), 0)))
    moved = c.write(tmp_path / f"{CELL}.gds")
    keys = layout_keys(LIBERTY_CELLS,
                       gds_of=lambda n: moved if n == CELL else gds_path(n))
    with pytest.raises(RecordError) as e:
        read_records(LIBERTY_CELLS, CORNERS, keys)
    lines = str(e.value).splitlines()
    assert len(lines) == len(CORNERS), lines
    for line, corner in zip(lines, CORNERS):
        assert line.startswith(f"{CELL} {corner}:"), line
        assert "GDS differs" in line and "make char-full" in line, line
    others = [n for n in LIBERTY_CELLS if n != CELL]
    assert read_records(others, CORNERS, keys)


def _scratch(tmp_path, edit) -> tuple:
    """A copy of zapla_inv_1's typ record, changed by `edit(record)`, and the rebuilt key."""
    root = tmp_path / "char"
    root.mkdir()
    rec = json.loads(records.path(CELL, TYP).read_text())
    edit(rec)
    records.path(CELL, TYP, root).write_text(json.dumps(rec))
    return root, records.layout_key(gds_path(CELL), pex_path(CELL))


@pytest.mark.parametrize("edit, says", [
    (lambda r: r.pop("key"), "no layout key"),
    (lambda r: r["key"].pop("netlist_sha256"), "no layout key"),
    (lambda r: r["key"].update(gds_sha256=records.gds_sha256(gds_path("zapla_inv_2"))), "GDS differs"),
    (lambda r: r["key"].update(netlist_sha256=records.netlist_sha256(pex_path("zapla_inv_2"))),
     "extracted netlist differs"),
    (lambda r: r["key"].update(bench=records.BENCH_VERSION - 1), "bench version"),
    (lambda r: r.update(cell="zapla_inv_2"), "is of zapla_inv_2"),
])
def test_bad_record_refused_naming_cell_and_command(tmp_path, edit, says):
    root, key = _scratch(tmp_path, edit)
    with pytest.raises(RecordError) as e:
        records.read(CELL, TYP, key, root)
    msg = str(e.value)
    assert msg.startswith(f"{CELL} {TYP}:") and says in msg and "make char-full" in msg, msg


def test_missing_and_unreadable_records_refused(tmp_path):
    key = records.layout_key(gds_path(CELL), pex_path(CELL))
    with pytest.raises(RecordError, match="missing: re-characterise: make char-full"):
        records.read(CELL, TYP, key, tmp_path)
    records.path(CELL, TYP, tmp_path).write_text('{"arcs": {')      # cut short
    with pytest.raises(RecordError, match="unreadable.*make char-full"):
        records.read(CELL, TYP, key, tmp_path)


def test_record_written_whole_or_not_at_all(tmp_path, monkeypatch):
    """A write that stops half way (the disk full after half the text) leaves the record that was
    there and no part file; a value JSON cannot hold writes nothing either."""
    key = records.layout_key(gds_path(CELL), pex_path(CELL))
    good = json.loads(records.path(CELL, TYP).read_text())
    records.write(CELL, TYP, good, key, tmp_path)
    before = records.path(CELL, TYP, tmp_path).read_text()
    real = Path.write_text

    def half(self, text, *a, **k):
        real(self, text[:len(text) // 2], *a, **k)
        raise OSError("no space left on device")
    with monkeypatch.context() as m:
        m.setattr(Path, "write_text", half)
        with pytest.raises(OSError):
            records.write(CELL, TYP, {**good, "leakage": []}, key, tmp_path)
    with pytest.raises(TypeError):
        records.write(CELL, TYP, {**good, "leakage": [object()]}, key, tmp_path)
    assert records.path(CELL, TYP, tmp_path).read_text() == before
    assert sorted(p.name for p in tmp_path.iterdir()) == [records.path(CELL, TYP).name]
    assert records.read(CELL, TYP, key, tmp_path)["arcs"] == good["arcs"]


def _reordered(src: str, seed: int) -> tuple[str, dict]:
    """kpex's netlist as another environment writes it: elements shuffled, each resistor's and
    capacitor's nodes swapped, unnamed nets renumbered; returns the text and the renaming."""
    import random
    import re
    rng = random.Random(seed)
    lines = src.splitlines()
    joined = []
    for l in lines:
        if l.startswith("+"):
            joined[-1] += " " + l[1:].strip()
        else:
            joined.append(l)
    head = [l for l in joined if not l[:1] in ("X", "R", "C")]
    body = [l for l in joined if l[:1] in ("X", "R", "C")]
    numbered = sorted({m for l in body for m in re.findall(r"\\\$\d+", l)})
    new = dict(zip(numbered, rng.sample([f"\\${k + 100}" for k in range(len(numbered))], len(numbered))))
    out = []
    for l in body:
        t = l.split()
        if t[0][0] in "RC":
            t[1], t[2] = t[2], t[1]
        t = [re.sub(r"\\\$\d+", lambda m: new[m.group(0)], x) for x in t]
        out.append(" ".join(t))
    rng.shuffle(out)
    sub = [l for l in head if l.startswith(".SUBCKT")][0].split()
    sub = sub[:2] + rng.sample(sub[2:], len(sub) - 2)
    text = "\n".join([l for l in head if l.startswith("*")] + [" ".join(sub)] + out + [".ENDS", ""])
    return text, {v: k for k, v in new.items()}


@pytest.mark.parametrize("cell", ["zapla_setf", "zapla_tmrdff"])
def test_extraction_written_in_one_order_whatever_kpex_wrote(cell, tmp_path):
    """kpex's order and numbering follow KLayout's memory layout (one more environment variable
    reorders zapla_setf): the key reads the netlist as a graph, and the netlist is rewritten in
    the graph's order, so a reordered, renumbered copy keys alike and, renamed back, is the same
    file line for line (ngspice numbers nodes as they appear: the same order, the same results)."""
    import re
    from zapla.checks.pex import canonical_order
    src = pex_path(cell).read_text()
    text, back = _reordered(src, seed=3)
    moved = tmp_path / f"{cell}.pex.spice"
    moved.write_text(text)
    assert records.netlist_sha256(moved) == records.netlist_sha256(pex_path(cell))
    canonical_order(moved)
    undone = re.sub(r"\\\$\d+", lambda m: back.get(m.group(0), m.group(0)), moved.read_text())
    body = lambda t: [l for l in t.splitlines() if not l.startswith("*")]
    assert body(undone) == body(src)


def test_netlist_key_ignores_comments_not_values(tmp_path):
    """kpex dates its header: comment lines do not change the key; one capacitance does."""
    src = pex_path(CELL).read_text()
    dated = tmp_path / "dated.pex.spice"
    dated.write_text(src.replace("*** Date:", "*** Date: 1999-01-01 00:00:00 was"))
    assert records.netlist_sha256(dated) == records.netlist_sha256(pex_path(CELL))
    lines = src.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("C"))
    lines[k] = lines[k].rsplit(" ", 1)[0] + " 1f"
    changed = tmp_path / "changed.pex.spice"
    changed.write_text("\n".join(lines))
    assert records.netlist_sha256(changed) != records.netlist_sha256(pex_path(CELL))
