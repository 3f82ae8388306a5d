"""The PLA critical path on extracted netlists (row cells from `make pex`, the generated product and
output lines and the shorter chains from zapla.char.array_pex): both drivers correct at tt and ss
at 200 MHz; every chain from MIN_STAGES to the shipped one correct at ss (the margin);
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
    """No schematic subckt in the extracted deck: every part comes from an .include."""
    text, _, _ = deck("condeval", TT, 200.0, MIN_STAGES)
    assert ".SUBCKT" not in text.upper()
    for part in ("zapla_pdrv", "zapla_condeval", f"zapla_dlychain_{MIN_STAGES}st", "zapla_ifc", "zapla_outbuf",
                 "zapla_and_line", "zapla_or_line"):
        assert f"{part}.pex.spice" in text, part


def test_every_chain_from_min_stages_passes_at_ss():
    """The shipped chain's margin: every stage count from MIN_STAGES up wins the race at ss."""
    assert MIN_STAGES < DLYCHAIN_STAGES
    got = results()["chains_ok_ss"]
    assert got == {str(n): True for n in range(MIN_STAGES, DLYCHAIN_STAGES + 1)}, got


def test_condeval_delay_within_10_percent_of_blair():
    r = results()["critical_path"]
    a, b = r["condeval"][TT]["delay_ns"], r["blair"][TT]["delay_ns"]
    assert a <= 1.10 * b, (a, b)
    assert results()["delay_cost_pct"][TT] == pytest.approx((a / b - 1) * 100, abs=0.05)


def test_bad_requests_refused():
    with pytest.raises(ArrayError, match="race"):
        check_stages(MIN_STAGES - 1)
    with pytest.raises(ArrayError, match="race"):
        check_stages(-1)
    check_stages(MIN_STAGES)
    with pytest.raises(ArrayError, match="unknown driver"):
        run("wang", TT)
    with pytest.raises(ArrayError, match="unknown netlists"):
        run("condeval", TT, netlists="layout")
    with pytest.raises(ArrayError, match="race"):
        run("condeval", TT, stages=MIN_STAGES - 1)
    with pytest.raises(ArrayError, match="race"):
        check_stages(True)
    with pytest.raises(ArrayError, match="unknown corner"):
        run("condeval", "ff_hot")
