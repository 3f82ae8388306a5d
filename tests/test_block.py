"""Specification 13: a real block (flow/block.v with the PLA macro from tests/cases/block_fsm.pla) through
Yosys and OpenROAD on our cells and site, signed off with the kit's DRC and LVS, timed by OpenSTA.

The flow is `make block` (flow/run_block.py, a few minutes), which make test runs first; these
tests read its summary, build/block/summary.json, as tests/test_macro.py reads make macros'. The
bad-input and damaged-copy tests run here: each takes seconds."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run_block as RB  # noqa: E402

SUMMARY = ROOT / "build" / "block" / "summary.json"


@pytest.fixture(scope="module")
def s():
    if not SUMMARY.exists():
        pytest.fail("no build/block/summary.json: run `make block` first")
    return json.loads(SUMMARY.read_text())


def test_synthesis_uses_our_cells_and_the_macro(s):
    assert s["synth_ok"], s.get("error")
    cells = s["synth_cells"]
    assert cells[RB.MACRO] == 1                       # next-state and output logic
    assert cells["zapla_tmrdff"] == 2                 # the error count, instanced in flow/block.v
    assert cells.get("zapla_dff", 0) > 0              # counters through dfflibmap
    assert cells.get("zapla_tiehi", 0) and cells.get("zapla_tielo", 0)   # hilomap
    assert all(c.startswith("zapla_") for c in cells)


def test_macro_is_the_state_register(s):
    m = s["macro"]
    # 9 inputs (state fed back, rst, start, ack, three counter flags), 7 TMR outputs
    assert (m["inputs"], m["outputs"]) == (9, 7)
    assert m["terms"] <= 38


def test_every_row_cell_is_placed(s):
    assert set(s["row_cells"]) == set(RB.row_cells())
    from zapla.cells import INFO            # every cell of the library is a row cell
    assert set(s["row_cells"]) == {n for n, i in INFO.items() if i.lef_class.startswith("CORE")}
    assert s["row_cells_unused"] == [], s["row_cells_unused"]


def test_placed_at_half_or_more(s):
    assert s["utilisation"] >= 0.5
    assert s["cells"].get("zapla_tap", 0) > 0 and s["filler_count"] > 0


def test_routed_without_violations(s):
    assert s["openroad_errors"] == [], s["openroad_errors"]
    assert s["openroad_rc"] == 0 and s["routed"]
    assert s["drt_violations"] == 0


def test_merged_gds_passes_kit_drc(s):
    assert s["merge_errors"] == []
    assert s["drc_clean"] and s["drc"] == "0 items" and s["drc_items"] == 0, s["drc"]


def test_merged_gds_matches_routed_netlist(s):
    assert s["lvs_match"] and s["lvs"] == "match", s["lvs_problems"]


@pytest.mark.parametrize("corner", list(RB.CORNERS))
def test_timing_met_with_spef(s, corner):
    r = s["sta"][corner]
    assert r["rc"] == 0 and r["errors"] == [], r
    assert r["setup_wns"] is not None and r["setup_wns"] >= 0, r
    assert r["hold_wns"] is not None and r["hold_wns"] >= 0, r
    # only the replica lane's dynamic cells go untimed
    assert set(r["black_boxes"]) == {"zapla_pdrv", "zapla_pdrv_blair", "zapla_outbuf"}


def test_committed_liberty_is_from_this_personality():
    RB.check_liberty(RB.PLA)


def test_changed_personality_is_refused(tmp_path):
    """One more product row: the committed Liberty no longer describes the macro."""
    pla = tmp_path / "block_fsm.pla"
    text = RB.PLA.read_text().replace(".p 11", ".p 12").replace(".e", "11101---- 1100101\n.e")
    pla.write_text(text)
    with pytest.raises(RB.BlockError, match="sha256"):
        RB.run(tmp_path / "out", pla=pla)
    assert not (tmp_path / "out").exists()           # refused before anything ran


def test_missing_power_connection_is_refused(tmp_path):
    v = tmp_path / "t.v"
    v.write_text("module block (a, y, VDD, VSS);\n input a;\n output y;\n inout VDD;\n inout VSS;\n"
                 " zapla_inv_1 u0 (.A(a), .Y(y), .VSS(VSS));\nendmodule\n")
    with pytest.raises(RB.BlockError, match="power pins must be connected"):
        RB.lvs_netlist(v, ROOT / "build" / "block" / "pla" / f"{RB.MACRO}.cdl", tmp_path / "t.cdl")


def test_lvs_catches_a_swapped_net(s, tmp_path):
    """The merged layout against the routed netlist with two of u_pla's inputs swapped."""
    from zapla.checks.lvs import run_lvs
    cdl = (ROOT / "build" / "block" / "block.cdl").read_text()
    line = next(l for l in cdl.splitlines() if l.startswith("Xu_pla "))
    tok = line.split()
    tok[1], tok[2] = tok[2], tok[1]                  # IN0 <-> IN1
    bad = tmp_path / "swapped.cdl"
    bad.write_text(cdl.replace(line, " ".join(tok)))
    res = run_lvs(ROOT / "build" / "block" / "block.gds", bad, "block", tmp_path / "lvs", deep=True)
    assert not res.clean


def _antenna_violations(tmp_path, lef: Path) -> int:
    """check_antennas on the routed block.def with the given cell LEF; the violating net count."""
    import re
    import subprocess
    from zapla.checks.kit import KIT
    tech = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    b = ROOT / "build" / "block"
    macro_lef = next((b / "pla").glob("*.lef"))
    tcl = tmp_path / "ant.tcl"
    rpt = tmp_path / "ant.rpt"
    tcl.write_text(f"read_lef {tech}\nread_lef {lef}\nread_lef {macro_lef}\nread_def {b / 'block.def'}\n"
                   f"check_antennas -report_file {rpt}\nexit\n")
    p = subprocess.run(["openroad", "-exit", "-no_init", str(tcl)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    m = re.search(r"Found (\d+) net violations", p.stdout)
    assert m, p.stdout[-2000:]
    return int(m.group(1))


def test_antenna_check_sees_the_lef_gate_areas(s, tmp_path):
    """The routed block has no antenna violation with the LEF's gate areas (flooded from the
    drawing, tests/test_lef.py); with every ANTENNAGATEAREA cut 10000-fold the same routing
    must violate, or check_antennas was not looking."""
    import re
    lef = ROOT / "lef" / "zapla.lef"
    assert _antenna_violations(tmp_path, lef) == 0
    tiny = tmp_path / "tiny.lef"
    tiny.write_text(re.sub(r"ANTENNAGATEAREA (\S+)", lambda m: f"ANTENNAGATEAREA {float(m.group(1)) / 1e4:g}",
                           lef.read_text()))
    assert _antenna_violations(tmp_path, tiny) > 0
