"""The PLA critical path on extracted netlists (the driver column's slice and the shorter chains from
zapla.char.array_pex, the chain, the column's inverter and the output buffer from `make pex`):
both drivers correct at tt and ss at 200 MHz, and the row-cell drivers on their own; every chain
from MIN_STAGES to the shipped one correct at ss (the margin, stated as the fewest passing);
conditional evaluation within 10 % of Blair's delay at tt; bad requests are refused. A chain with
no delay stage is planted by tests/test_faults.py (tests/faults/dlychain_no_delay.patch).
The runs are `make array`'s (zapla.char.array_bench.report, each simulated once): their verdicts
are read back from build/array/results.json."""
import json

import pytest

from zapla.cells import DLYCHAIN_STAGES
from zapla.char.array_bench import (MIN_STAGES, ArrayError, check_stages, deck,
                                    run)
from zapla.library import BUILD

TT, SS = "typ_1p20V_25C", "slow_1p08V_125C"


def results() -> dict:
    return json.loads((BUILD / "array" / "results.json").read_text())


@pytest.mark.parametrize("driver", ["condeval", "blair"])
@pytest.mark.parametrize("corner", [TT, SS])
def test_critical_path_correct(driver, corner):
    r = results()["critical_path"][driver][corner]
    assert r["netlists"] == "extracted" and r["stages"] == DLYCHAIN_STAGES
    assert r["ok"], r


def test_extracted_deck_uses_extracted_parts():
    """No schematic subckt in the extracted decks: every part comes from an .include, the
    driver from the column's slice (the row-cell drivers in their own deck)."""
    text, _, _ = deck("condeval", TT, 200.0, MIN_STAGES)
    assert ".SUBCKT" not in text.upper()
    for part in ("zapla_benchslice_condeval", f"zapla_dlychain_{MIN_STAGES}st", "zapla_inv_2",
                 "zapla_outbuf"):
        assert f"{part}.pex.spice" in text, part
    assert "zapla_pdrv" not in text and "zapla_condeval." not in text
    text, _, _ = deck("condeval", TT, 200.0, MIN_STAGES, netlists="rowcells")
    assert ".SUBCKT" not in text.upper()
    for part in ("zapla_pdrv", "zapla_condeval", f"zapla_dlychain_{MIN_STAGES}st", "zapla_ifc",
                 "zapla_outbuf", "zapla_and_line", "zapla_or_line"):
        assert f"{part}.pex.spice" in text, part


@pytest.mark.parametrize("driver", ["condeval", "blair"])
@pytest.mark.parametrize("corner", [TT, SS])
def test_row_cell_drivers_correct(driver, corner):
    """zapla_pdrv / zapla_pdrv_blair, which the macro no longer uses, keep their proof."""
    assert results()["rowcells"][driver][corner]["ok"]


def test_chain_margin_states_the_fewest_passing():
    """The fewest stages that pass is the lowest count from which every count up to the shipped
    one passes, whatever order the record lists them in; a failing shipped chain has none."""
    from zapla.char.array_bench import chain_margin
    for ok in ({"1": True, "2": True}, {"2": True, "1": True}):
        assert chain_margin(ok, 2) == (1, 1)
    for ok in ({"1": False, "2": True}, {"2": True, "1": False}):
        assert chain_margin(ok, 2) == (2, 0)
    assert chain_margin({"1": True, "2": True, "3": True}, 3) == (1, 2)
    assert chain_margin({"1": True, "2": False, "3": True}, 3) == (3, 0)
    assert chain_margin({"1": True, "2": False}, 2) == (None, None)
    r = results()
    assert (r["fewest_stages_ss"], r["chain_margin_stages"]) == chain_margin(r["chains_ok_ss"])


def test_every_chain_from_min_stages_passes_at_ss():
    """The shipped chain's margin: every stage count from MIN_STAGES up wins the race at ss."""
    assert MIN_STAGES == 1 < DLYCHAIN_STAGES
    got = results()["chains_ok_ss"]
    assert got == {str(n): True for n in range(MIN_STAGES, DLYCHAIN_STAGES + 1)}, got


def test_condeval_delay_within_10_percent_of_blair():
    r = results()["critical_path"]
    a, b = r["condeval"][TT]["delay_ns"], r["blair"][TT]["delay_ns"]
    assert a <= 1.10 * b, (a, b)
    assert results()["delay_cost_pct"][TT] == pytest.approx((a / b - 1) * 100, abs=0.05)


def test_bad_requests_refused():
    with pytest.raises(ArrayError, match="at least"):
        check_stages(MIN_STAGES - 1)
    with pytest.raises(ArrayError, match="at least"):
        check_stages(-1)
    check_stages(MIN_STAGES)
    with pytest.raises(ArrayError, match="unknown driver"):
        run("wang", TT)
    with pytest.raises(ArrayError, match="unknown netlists"):
        run("condeval", TT, netlists="layout")
    with pytest.raises(ArrayError, match="at least"):
        run("condeval", TT, stages=MIN_STAGES - 1)
    with pytest.raises(ArrayError, match="at least"):
        check_stages(True)
    with pytest.raises(ArrayError, match="unknown corner"):
        run("condeval", "ff_hot")
