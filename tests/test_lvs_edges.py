"""LVS at its edges, each on a damaged copy through the library's LVS step
(zapla.library.lvs_cell: the cell in its context cell, instanced by its declared ports, and the
kit's deck read by zapla.checks.lvs): a MOS W or L just past the compare's tolerance and one grid
step off, two ports swapped in a cell's .SUBCKT line, and the wrapper's own port checks. The
tolerance and how it was measured: zapla/checks/lvs.py."""
import re

import klayout.db as db
import pytest

from zapla import tech as T
from zapla.cells import CELLS, build, ports
from zapla.library import SCHEMATICS, _parallel, _read_cdl, lvs_cell, subckt_ports

INV = "zapla_inv_1"
# inv_1's NMOS line; every W / L copy changes this one line of the schematic and nothing else
MN0 = "MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u"
SIZE = "W=0.74u L=0.13u"
# The deck sets no MOS tolerance; KLayout's default compare allows 1e-6 of the two values' mean:
# 7.4e-7 um on W 0.74 and 1.3e-7 um on L 0.13. "past" copies are 8e-7 um off in W and 1.4e-7 um
# in L (8 % beyond the edge), the "inside" twins 7e-7 um in W (5 % within) and 1.2e-7 um in L
# (8 % within); "grid" copies are one manufacturing grid step off.
GRID_W_ABOVE, GRID_W_BELOW = f"W={0.74 + T.GRID:.3f}u L=0.13u", f"W={0.74 - T.GRID:.3f}u L=0.13u"
GRID_L_LONGER = f"W=0.74u L={0.13 + T.GRID:.3f}u"


def _copy(tmp, tag, name, old, new):
    """schematics/<name>.cdl with `old`, which must occur exactly once, replaced by `new`."""
    text = (SCHEMATICS / f"{name}.cdl").read_text()
    assert text.count(old) == 1, f"{old!r} is not in schematics/{name}.cdl exactly once"
    out = tmp / tag / f"{name}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.replace(old, new))
    assert out.read_text() != text
    return out


def _mn0(tmp, tag, size):
    return _copy(tmp, tag, INV, MN0, MN0.replace(SIZE, size))


def _run(tmp, jobs):
    """The LVS step on each {tag: (cell, schematic copy or None, layout copy or None)}, side by
    side as make lvs runs cells."""
    def one(item):
        tag, (name, cdl, gds) = item
        return tag, lvs_cell(name, tmp / tag / "lvs", cdl=cdl, gds=gds)
    return dict(_parallel(one, list(jobs.items())))


def _device_problems(r):
    return [p for p in r.problems if p.startswith("device ")]


def _fails_on_mn0(tmp, sizes):
    """Each {tag: MN0's W/L} copy fails the LVS step on MN0's device pair and that pair alone."""
    rs = _run(tmp, {tag: (INV, _mn0(tmp, tag, s), None) for tag, s in sizes.items()})
    for tag, r in rs.items():
        assert not r.clean, f"{tag} ({sizes[tag]}) passed LVS"
        dev = _device_problems(r)
        # the schematic's MN0 reads N0 in KLayout, under the context's instance X0: "0.N0"
        assert len(dev) == 1 and re.fullmatch(r"device \S+/(\w+\.)?N0: MatchWithWarning", dev[0]), \
            (tag, r.problems)


@pytest.mark.proves("fault_lvs_w_above")
def test_lvs_fails_w_above(tmp_path):
    """Damages MN0's W in copies of inv_1's schematic: 0.745 um (one grid step above 0.74) and
    0.7400008 um (8e-7 um above, just past the 7.4e-7 um the compare allows). The LVS step must
    fail each, on MN0's device pair (MatchWithWarning), no other device flagged."""
    _fails_on_mn0(tmp_path, {"grid": GRID_W_ABOVE, "past": "W=0.7400008u L=0.13u"})


@pytest.mark.proves("fault_lvs_w_below")
def test_lvs_fails_w_below(tmp_path):
    """Damages MN0's W in copies of inv_1's schematic: 0.735 um (one grid step below 0.74) and
    0.7399992 um (8e-7 um below, just past the compare's tolerance). The LVS step must fail each,
    on MN0's device pair alone."""
    _fails_on_mn0(tmp_path, {"grid": GRID_W_BELOW, "past": "W=0.7399992u L=0.13u"})


@pytest.mark.proves("fault_lvs_l_longer")
def test_lvs_fails_l_longer(tmp_path):
    """Damages MN0's L in copies of inv_1's schematic: 0.135 um (one grid step longer than 0.13)
    and 0.13000014 um (1.4e-7 um longer, just past the 1.3e-7 um the compare allows). The LVS
    step must fail each, on MN0's device pair alone."""
    _fails_on_mn0(tmp_path, {"grid": GRID_L_LONGER, "past": "W=0.74u L=0.13000014u"})


def test_lvs_passes_w_and_l_inside_tolerance(tmp_path):
    """The twins of the three tests above, each a copy of inv_1's schematic with MN0's line
    changed: W 7e-7 um above and below 0.74 and L 1.2e-7 um above 0.13 (inside the compare's 1e-6
    of the mean), and the exact values written otherwise (W=740n, L=130n). The LVS step must
    pass each: what fails above is the value, not the edit."""
    sizes = {"w_in_above": "W=0.7400007u L=0.13u", "w_in_below": "W=0.7399993u L=0.13u",
             "l_in_longer": "W=0.74u L=0.13000012u", "w_nano": "W=740n L=0.13u",
             "l_nano": "W=0.74u L=130n"}
    tmp = tmp_path
    rs = _run(tmp, {tag: (INV, _mn0(tmp, tag, s), None) for tag, s in sizes.items()})
    bad = {f"{tag} ({sizes[tag]})": r.summary() for tag, r in rs.items() if not r.clean}
    assert not bad, bad


def _header(name, order=None):
    return f".SUBCKT {name} {' '.join(order or ports(name))}\n"


def _swap(name, a, b):
    """The .SUBCKT line of `name` as declared, and the same line with ports a and b swapped."""
    swapped = [b if p == a else a if p == b else p for p in ports(name)]
    return _header(name), _header(name, swapped)


@pytest.mark.proves("fault_lvs_port_swap")
def test_lvs_fails_ports_swapped_in_subckt_line(tmp_path):
    """Damages the .SUBCKT line only, in copies of two schematics: A and Y of zapla_inv_1, CLK and
    D of zapla_dff swapped, bodies untouched. The LVS step instances each cell by its declared
    ports (zapla.cells.ports), so the context's A reaches the inverter's output (and CLK the
    flop's D) inside; it must fail each, the wrapper naming both swapped ports' nets matched to
    the other's layout net. (The same copies compared as the top cell, the pins paired by name,
    matched: the hole this closes.)"""
    tmp = tmp_path
    jobs, pairs = {}, {"inv_A_Y": (INV, "A", "Y"), "dff_CLK_D": ("zapla_dff", "CLK", "D")}
    for tag, (name, a, b) in pairs.items():
        jobs[tag] = (name, _copy(tmp, tag, name, *_swap(name, a, b)), None)
    for tag, r in _run(tmp, jobs).items():
        _, a, b = pairs[tag]
        assert not r.clean, f"{tag} passed LVS"
        for x, y in ((a, b), (b, a)):
            assert f"port net {x} matched to layout net {y}" in r.problems, (tag, r.problems)


def test_every_schematic_header_lists_the_declared_ports():
    """Checks each catalogue cell's .SUBCKT line in schematics/ against its declared port order
    (zapla.cells.ports: inputs, outputs, VDD VSS), the order the LVS step instances it by; a cell
    whose header disagrees is named."""
    bad = {}
    for n in CELLS:
        head = subckt_ports(_read_cdl(n), n)
        if head != list(ports(n)):
            bad[n] = f"header {' '.join(head)}, declared {' '.join(ports(n))}"
    assert not bad, bad


def test_lvs_step_fails_header_with_an_extra_port(tmp_path):
    """Damages inv_1's .SUBCKT line in a copy with a port Z the body never uses. Compared as the
    top cell that copy matched (the deck drops the unconnected pin); the LVS step's context
    instances the cell with its four declared ports, the deck stops on the pin count and leaves
    no lvsdb, and the step must fail naming that error (the kit's summary then reads Status PASS,
    which the wrapper must not take for a match)."""
    tmp = tmp_path
    cdl = _copy(tmp, "z", INV, _header(INV), _header(INV, ["A", "Y", "Z", "VDD", "VSS"]))
    r = _run(tmp, {"z": (INV, cdl, None)})["z"]
    assert not r.clean and not r.db
    assert any(p.startswith("no lvsdb: ") and "Pin count mismatch" in p for p in r.problems), r.problems
    assert any(p.startswith("deck status PASS without a match") for p in r.problems), r.problems


def _without_label(tmp, tag, name, label):
    """A copy of `name`'s layout with its `label` text removed (found exactly once); the Metal1
    and Metal1.pin shapes under it stay."""
    c = build(name)
    li = c.layout.layer(*T.LAYERS["Metal1.text"])
    hit = [s for s in c.top.shapes(li).each() if s.is_text() and s.text_string == label]
    assert len(hit) == 1, f"{name}: {len(hit)} {label} labels"
    c.top.shapes(li).erase(hit[0])
    assert not [s for s in c.top.shapes(li).each() if s.is_text() and s.text_string == label]
    return c.write(tmp / tag / f"{name}.gds")


def _klayout_pairs_all_match(lvsdb):
    """KLayout's own cross-reference: every circuit, net, pin and device pair a Match."""
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    x = lvs.xref()
    return all(p.status() == db.NetlistCrossReference.Match
               for cp in x.each_circuit_pair()
               for it in (x.each_net_pair, x.each_pin_pair, x.each_device_pair) for p in it(cp)) \
        and all(cp.status() == db.NetlistCrossReference.Match for cp in x.each_circuit_pair())


@pytest.mark.proves("fault_lvs_port_missing")
def test_lvs_fails_port_missing_from_layout(tmp_path):
    """Damages a copy of zapla_inv_1's layout: its Y label removed, so the layout has no port Y.
    KLayout's compare pairs the schematic's pin Y with nothing and calls every pair a Match; the
    LVS step must fail, with the wrapper's own "pin -/Y: missing in layout"."""
    tmp = tmp_path
    r = _run(tmp, {"noY": (INV, None, _without_label(tmp, "noY", INV, "Y"))})["noY"]
    assert not r.clean
    assert "pin -/Y: missing in layout" in r.problems, r.problems
    assert _klayout_pairs_all_match(r.db), "KLayout's own compare flagged it too: " + "; ".join(r.problems)


@pytest.mark.proves("fault_lvs_unnamed_net")
def test_lvs_fails_port_net_matched_to_unnamed_layout_net(tmp_path):
    """Damages a copy of zapla_inv_1's layout: its A label removed, so the gate net is unnamed.
    KLayout's compare matches the schematic's port net A to that unnamed net and calls every pair
    a Match; the LVS step must fail, with the wrapper's own "port net A matched to layout net $n".
    (The same damage also leaves pin A unpaired: in the flat context a layout net gets a pin only
    from a label, which also names it, and an unnamed port net came with a missing pin in every
    damage tried: a label removed, a label moved onto a floating Metal1 shape.)"""
    tmp = tmp_path
    r = _run(tmp, {"noA": (INV, None, _without_label(tmp, "noA", INV, "A"))})["noA"]
    assert not r.clean
    assert any(re.fullmatch(r"port net A matched to layout net \$\d+", p) for p in r.problems), r.problems
    assert _klayout_pairs_all_match(r.db), "KLayout's own compare flagged it too: " + "; ".join(r.problems)
