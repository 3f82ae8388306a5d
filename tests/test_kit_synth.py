"""The kit-cell alternative to a PLA macro: Yosys onto sg13g2_stdcell with TMR outputs."""
import re
from pathlib import Path

import pytest

from zapla.library import KIT_TMR
from zapla.pla.kit_synth import FLOP, TOP, KitSynthError, check_netlist, kit_area
from zapla.pla.personality import PlaError, read_pla

CASES = Path(__file__).resolve().parent / "cases"


def test_4x4_area():
    r = kit_area(CASES / "ess4x4_12.pla")
    assert r["logic_area_um2"] > 0 and r["logic_cells"] > 0
    # The per-bit figure must be the one the project quotes for the kit's TMR bit.
    assert r["tmr_bit_area_um2"] == pytest.approx(KIT_TMR[f"3 x {FLOP} + MAJ3"], abs=0.01)
    assert r["tmr_area_um2"] == pytest.approx(4 * r["tmr_bit_area_um2"])
    assert r["total_area_um2"] == pytest.approx(
        r["logic_area_um2"] + r["tmr_area_um2"] + r["tie_area_um2"])
    assert r["yosys"].startswith("Yosys")


def test_6x6_synthesises_and_checks():
    r = kit_area(CASES / "ess6x6_38.pla")     # raises if the netlist misses the truth table
    assert r["total_area_um2"] > r["tmr_area_um2"] > 0
    assert r["tmr_area_um2"] == pytest.approx(6 * r["tmr_bit_area_um2"])


@pytest.mark.proves("fault_kit_netlist")
def test_damaged_netlist_is_caught(tmp_path):
    """The check is believed only after it has been seen to fail: invert one output."""
    pla = CASES / "ess4x4_12.pla"
    good = Path(kit_area(pla)["netlist"]).read_text()
    p = read_pla(pla)
    ins, outs = p.input_names(), p.output_names()
    body = re.sub(rf"\bmodule {TOP}\b", f"module {TOP}_good", good)
    wrap = (f"module {TOP} (input wire clk, input wire {', '.join(ins)}, "
            f"output wire {', '.join(outs)});\n"
            f"    wire n0;\n"
            f"    {TOP}_good g (.clk(clk), {', '.join(f'.{x}({x})' for x in ins)}, "
            f".{outs[0]}(n0), {', '.join(f'.{y}({y})' for y in outs[1:])});\n"
            f"    sg13g2_inv_1 bad (.A(n0), .Y({outs[0]}));\n"
            f"endmodule\n")
    damaged = tmp_path / "damaged.v"
    damaged.write_text(body + wrap)
    with pytest.raises(KitSynthError, match=f"output {outs[0]}"):
        check_netlist(p, damaged, tmp_path)


def test_bad_input(tmp_path):
    with pytest.raises(PlaError, match="cannot read"):
        kit_area(tmp_path / "missing.pla")
    big = tmp_path / "big.pla"
    big.write_text(".i 13\n.o 1\n" + "1" * 13 + " 1\n.e\n")
    with pytest.raises(PlaError, match="limited to 12 inputs"):
        kit_area(big)


def test_the_alternative_is_the_smaller_synthesis():
    """Both forms synthesised and checked against the personality; the smaller total is kept
    (on 6/6/38 the truth table: abc finds a structure the product terms hide)."""
    r = kit_area(CASES / "ess6x6_38.pla")
    assert set(r["forms"]) == {"sum_of_products", "truth_table"}
    assert r["total_area_um2"] == min(f["total_area_um2"] for f in r["forms"].values())
    assert r["forms"][r["form"]]["logic_area_um2"] == r["logic_area_um2"]
    assert r["form"] == "truth_table" and r["logic_area_um2"] < r["forms"]["sum_of_products"]["logic_area_um2"]


def test_truth_table_form_lists_every_row():
    from zapla.pla.kit_synth import truth_table_verilog
    p = read_pla(CASES / "ess4x4_12.pla")
    text = truth_table_verilog(p)
    assert len(re.findall(r"^\s+4'd\d+: ", text, re.M)) == 16
