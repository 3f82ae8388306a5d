"""LEF abstracts: written from the GDS, checked against it, seen to fail when damaged, read by OpenROAD."""
import re
import subprocess
from pathlib import Path

import pytest

from zapla.cells import INFO
from zapla.checks.kit import KIT
from zapla.library import GDS, make_cells
from zapla.views.lef import check_lef_against_gds, write_lef

TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


@pytest.fixture(scope="module")
def lef(tmp_path_factory):
    if not all((GDS / f"{n}.gds").exists() for n in INFO):
        make_cells()
    path = tmp_path_factory.mktemp("lef") / "zapla.lef"
    write_lef(path)
    return path


def test_fresh_lef_matches_gds(lef):
    assert check_lef_against_gds(lef, GDS) == []
    text = lef.read_text()
    assert [m for m in re.findall(r"^MACRO (\S+)", text, re.M)] == list(INFO)
    assert write_lef(lef.with_name("again.lef")) == text   # deterministic


def _macro_span(text, cell):
    return text.index(f"MACRO {cell}\n"), text.index(f"END {cell}\n")


@pytest.mark.proves("fault_lef_pin")
def test_moved_pin_rect_fails(lef, tmp_path):
    text = lef.read_text()
    a, b = _macro_span(text, "zapla_inv_1")
    lines = text[a:b].split("\n")
    # the first RECT of pin Y, moved 0.5 um to the right
    i = next(k for k in range(lines.index("  PIN Y"), len(lines)) if lines[k].split()[:1] == ["RECT"])
    x1, y1, x2, y2 = map(float, lines[i].split()[1:5])
    lines[i] = f"        RECT {x1 + 0.5:.3f} {y1:.3f} {x2 + 0.5:.3f} {y2:.3f} ;"
    body = "\n".join(lines)
    bad = tmp_path / "moved.lef"
    bad.write_text(text[:a] + body + text[b:])
    problems = check_lef_against_gds(bad, GDS)
    assert problems and all("zapla_inv_1" in p and "pin Y" in p for p in problems), problems


@pytest.mark.proves("fault_lef_pin")
def test_removed_pin_fails(lef, tmp_path):
    text = lef.read_text()
    a, b = _macro_span(text, "zapla_buf_1")
    body = re.sub(r"  PIN A\n.*?  END A\n", "", text[a:b], flags=re.S)
    bad = tmp_path / "removed.lef"
    bad.write_text(text[:a] + body + text[b:])
    problems = check_lef_against_gds(bad, GDS)
    assert any("zapla_buf_1" in p and "pin A" in p for p in problems), problems


def test_layers_exist_in_tech_lef(lef):
    tech = set(re.findall(r"^LAYER (\S+)", TECH_LEF.read_text(), re.M))
    ours = set(re.findall(r"^\s*LAYER (\S+) ;", lef.read_text(), re.M))
    assert ours and ours <= tech, ours - tech


def test_openroad_reads_lef(lef, tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_lef {TECH_LEF}\nread_lef {lef}\n")
    r = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(tcl)],
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not [l for l in out.splitlines() if "ERROR" in l], out


def test_tile_lef_committed_and_read_by_openroad(tmp_path):
    """lef/zapla_array.lef (the PLA crosspoint tiles and the driver column's tiles) equals a
    fresh one, every tile has the pins it abuts with, and OpenROAD reads it."""
    import re
    from zapla.views.tile_lef import drv_tiles, tile_shapes, tiles, write_tile_lef
    root = Path(__file__).resolve().parent.parent
    fresh = tmp_path / "zapla_array.lef"
    text = write_tile_lef(fresh)
    assert (root / "lef" / "zapla_array.lef").read_text() == text, "run make views"
    for name, d in tiles().items():
        pins = set(tile_shapes(name, d.top)["pins"])
        assert pins == ({"a", "xt", "xc"} if name.startswith("zapla_and") else {"b", "c"}), (name, pins)
    drv = drv_tiles()
    for name in drv:
        body = text[text.index(f"MACRO {name}\n"):text.index(f"END {name}\n")]
        pins = set(re.findall(r"^  PIN (\S+)$", body, flags=re.M))
        lines = ["0"] if name.endswith("_1") else ["0", "1"]
        want = {f"{p}{k}" for p in "AC" for k in lines} | {"CLK", "VDD", "VSS"}
        want |= set() if "blair" in name else {"CLKD"}
        assert pins == want, (name, pins)
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_lef {TECH_LEF}\nread_lef {fresh}\nexit\n")
    r = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(tcl)],
                       capture_output=True, text=True)
    n = len(tiles()) + len(drv)
    assert r.returncode == 0 and f"created {n} library cells" in r.stdout + r.stderr, r.stdout + r.stderr


def _gate_area_from_schematic(name: str) -> dict:
    """Sum of W x L (um2) of the gates on each port of the independently written netlist,
    flattened."""
    from zapla.library import schematic
    subs, cur = {}, None
    for line in schematic(name).read_text().splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT":
            cur = subs.setdefault(t[1], {"ports": t[2:], "lines": []})
        elif t[0].upper() == ".ENDS":
            cur = None
        elif cur is not None:
            cur["lines"].append(t)

    def flat(cell, nets, area):
        s = subs[cell]
        m = dict(zip(s["ports"], nets))
        for t in s["lines"]:
            if t[0][0] in "Mm":
                kv = dict(x.split("=") for x in t[6:] if "=" in x)
                w, l = (float(kv[k].rstrip("u")) for k in ("W", "L"))
                g = m.get(t[2], f"{cell}.{t[2]}")
                area[g] = area.get(g, 0.0) + w * l
            elif t[0][0] in "Xx":
                flat(t[-1], [m.get(n, f"{cell}.{n}.{t[0]}") for n in t[1:-1]], area)
    area = {}
    flat(name, subs[name]["ports"], area)
    return area


@pytest.mark.parametrize("name", [n for n in INFO if INFO[n].inputs or INFO[n].outputs])
def test_antenna_gate_area_matches_the_schematic(name):
    """ANTENNAGATEAREA is flooded from the drawing (lef._antenna); the independently written
    netlist's W x L on the same pin (LVS has proven the devices equal) must give the same area."""
    from zapla.views.lef import read_cell
    want = _gate_area_from_schematic(name)
    got = read_cell(name)["antenna"]
    for pin in (*INFO[name].inputs, *INFO[name].outputs):
        assert got[pin][0] == pytest.approx(want.get(pin, 0.0), abs=1e-3), (name, pin)
    for pin in INFO[name].inputs:
        assert got[pin][0] > 0, (name, pin)
