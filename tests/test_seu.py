"""Single-event bench (zapla.char.seu): the pulse carries its charge, the dff's critical charge is
positive and finite at tt, a strike on any one copy of zapla_tmrdff up to 1 pC leaves the voted
output correct while every copy takes every edge, and requests outside physical sense are refused.
A copy with its clock cut (tests/faults/tmrdff_copy2_clock_on_vss.patch) is planted by
tests/test_faults.py.

Bisections here are coarse (10 % or 2 fC); reports/seu.md (make seu) has the 1 % / 0.5 fC values."""
import math

import pytest

from zapla.char import seu, spice
from zapla.char.seu import Netlist, Pulse, SeuError

TT = "typ_1p20V_25C"
NL = "extracted"          # make test runs pex first; the report uses the same


def test_pulse_carries_its_charge(tmp_path):
    """Injected into 1 pF, the pulse moves the node by Q / C (n pulls down, p pulls up)."""
    p = Pulse(100.0)
    deck = "\n".join(["* pulse charge", "C1 a 0 1p", "R1 a 0 1e12", "C2 b 0 1p", "R2 b 0 1e12",
                      seu.source("I1", "a", "n", p, 0.1), seu.source("I2", "b", "p", p, 0.1),
                      ".control", "tran 0.5p 2n", "echo POINT 0", "meas tran va find v(a) at=2n",
                      "meas tran vb find v(b) at=2n", "quit", ".endc", ".end", ""])
    m = spice.blocks(spice.run(deck, tmp_path, "pulse", "pulse charge"))[0]
    want = 100e-15 / 1e-12 * (1 - math.exp(-1.9 / 0.05))      # 0.1 V
    assert m["va"] == pytest.approx(-want, rel=0.01)
    assert m["vb"] == pytest.approx(want, rel=0.01)


def test_dff_critical_charge_positive_and_finite():
    r = seu.flop_qcrit("zapla_dff", "m1", "n", TT, 0, "high", "Q", netlists=NL, rel=0.1, abs_fc=2.0)
    assert 0 < r.qcrit_fc < seu.QMAX_FC and math.isfinite(r.qcrit_fc), r


def test_single_copy_injection_passes():
    res = seu.single_copy(TT, NL, charges=(seu.QMAX_FC,))
    assert len(res) == 3 * 4 * 2
    assert all(s.copy_flipped for s in res), [s for s in res if not s.copy_flipped]
    assert all(s.voted_ok for s in res), [s for s in res if not s.voted_ok]
    assert all(s.copies_clocked and s.others_held for s in res), [s for s in res if not s.ok]


def test_plain_logic_test_passes():
    ok, outs = seu.logic_test(NL, TT)
    assert ok, outs


@pytest.mark.parametrize("field", ["voted_ok", "copies_clocked", "others_held"])
def test_single_copy_verdict_needs_each_term(field):
    """A strike fails the single-copy test when any one term of its verdict fails alone."""
    good = dict(copy=0, node="m1", pol="n", d=0, q_fc=1000.0, corner=TT, copy_flipped=True,
                voted_ok=True, copies_clocked=True, others_held=True)
    assert seu.CopyStrike(**good).ok
    assert not seu.CopyStrike(**{**good, field: False}).ok


@pytest.mark.parametrize("q, tr, tf", [(-1.0, 5, 50), (10, 50, 5), (10, 5, 5), (10, 0, 50),
                                       (10, -5, 50), (10, 5, -50), (math.nan, 5, 50),
                                       (10, 5, math.inf), ("10", 5, 50)])
def test_bad_pulse_refused(q, tr, tf):
    with pytest.raises(SeuError):
        Pulse(q, tr, tf)
    with pytest.raises(ValueError):
        seu.check_pulse(q, tr, tf)


def test_bad_requests_refused():
    with pytest.raises(SeuError, match="corner"):
        seu.flop_qcrit("zapla_dff", "m1", "n", "typ_9V", 0, "high", "Q", netlists="schematic")
    with pytest.raises(SeuError, match="nowhere"):
        Netlist("zapla_dff", "schematic").node("nowhere", "n")
    with pytest.raises(SeuError, match="X7"):
        Netlist("zapla_tmrdff", "schematic").node("X7/m1", "n")
    with pytest.raises(SeuError, match="polarity"):
        seu.source("I1", "a", "x", Pulse(1.0), 1.0)
    with pytest.raises(SeuError, match="cell"):
        Netlist("zapla_inv_1", "schematic")
    with pytest.raises(SeuError, match="netlists"):
        Netlist("zapla_dff", "layout")
    with pytest.raises(SeuError, match="PLA node"):
        seu.pla_qcrit("c", "n", 1, TT)
    with pytest.raises(SeuError, match="tau fall"):
        seu.flop_qcrit("zapla_dff", "m1", "n", TT, 0, "high", "Q", netlists="schematic",
                       tr_ps=50, tf_ps=5)


FAKE_PEX = """* a stand-in extraction: m1 unlabelled ($3), m2 with a prefix, s1 missing
.SUBCKT zapla_dff VSS Q CLK D VDD
X$1 \\$3.P0.nSD CLK.P0.GatPoly VSS VSS sg13_lv_nmos w=4e-07 l=1.3e-07
X$2 top.m2.P0.pSD \\$3 VDD VDD sg13_lv_pmos w=6e-07 l=1.3e-07
R1 \\$3 \\$3.P0.nSD 1
R2 Q Q.P0.nSD 1
X$3 Q.P0.nSD D VSS VSS sg13_lv_nmos w=4e-07 l=1.3e-07
.ENDS
"""


def test_extracted_node_names_found_or_named(tmp_path, monkeypatch):
    """Prefixed names are found, the drain sub-node is chosen by polarity, ports stay ports, and
    a node that is not in the extraction fails naming it."""
    (tmp_path / "zapla_dff.pex.spice").write_text(FAKE_PEX)
    monkeypatch.setattr(seu, "PEX", tmp_path)
    monkeypatch.setattr(seu, "ROOT", tmp_path)
    n = Netlist("zapla_dff", "extracted")
    assert n.instance() == "X1 vss q clk d vdd zapla_dff"
    assert n.node("m2", "p") == "x1.top.m2.P0.pSD"
    assert n.node("Q", "n") == "x1.Q.P0.nSD"
    assert n.node("Q") == "q"
    with pytest.raises(SeuError, match="'s1'"):
        n.node("s1", "n")
