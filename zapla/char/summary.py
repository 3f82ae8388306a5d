"""The performance section of reports/cells.md: our cells at the kit's table point beside the
kit's Liberty and beside the kit's cells on our own bench."""
import json

from zapla.cells import CELLS, INFO
from zapla.char.bench import KIT_POINT, LOADS, SLEWS, TIE_LOAD_UA
from zapla.char.run import CHAR, load
from zapla.checks.kit import KIT
from zapla.views.liberty_read import interpolate, lookup, parse

TYP = "typ_1p20V_25C"
KIT_LIB = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{TYP}.lib"


def _ours(rec: dict) -> dict:
    a = next(iter(rec["arcs"].values()))
    t = lambda e, k: interpolate(SLEWS, LOADS, [[r[e][k] for r in row] for row in a["rows"]], *KIT_POINT)
    cins = [r["cin_rise"] for row in a["rows"] for r in row] + [r["cin_fall"] for row in a["rows"] for r in row]
    return {"rise delay ns": t("rise", "delay"), "fall delay ns": t("fall", "delay"),
            "rise transition ns": t("rise", "transition"), "fall transition ns": t("fall", "transition"),
            "input cap fF": sum(cins) / len(cins) * 1000,
            "leakage pW": sum(x["power"] for x in rec["leakage"]) / len(rec["leakage"]),
            "energy fJ": (t("rise", "energy") + t("fall", "energy")) / 2 * 1000, "out": a["out"]}


def _kit_lib(lib, cell: str, out: str) -> dict:
    c = lib.one("cell", cell)
    f = lambda k: lookup(lib, cell, out, "A", k, *KIT_POINT)
    return {"rise delay ns": f("cell_rise"), "fall delay ns": f("cell_fall"),
            "rise transition ns": f("rise_transition"), "fall transition ns": f("fall_transition"),
            "input cap fF": float(c.one("pin", "A").attrs["capacitance"]) * 1000,
            "leakage pW": float(c.attrs["cell_leakage_power"]),
            "energy fJ": (f("rise_power") + f("fall_power")) / 2 * 1000}


def _kit_bench(rec: dict) -> dict:
    r = rec["row"]
    return {"rise delay ns": r["rise"]["delay"], "fall delay ns": r["fall"]["delay"],
            "rise transition ns": r["rise"]["transition"], "fall transition ns": r["fall"]["transition"],
            "input cap fF": (r["cin_rise"] + r["cin_fall"]) / 2 * 1000, "leakage pW": rec["leakage"],
            "energy fJ": (r["rise"]["energy"] + r["fall"]["energy"]) / 2 * 1000}


def _with_kit_twin(kit_bench: dict):
    """(cell, its kit twin, ours at the kit point, the twin on our bench or {}) for each logic
    cell that has a twin (the kit has no PLA periphery)."""
    from zapla.library import KIT_EQUIV
    recs = load(TYP)
    for n in CELLS:
        if INFO[n].kind == "comb" and n in KIT_EQUIV:
            yield n, KIT_EQUIV[n], _ours(recs[n]), (_kit_bench(kit_bench[n]) if n in kit_bench else {})


def kit_bench_ratios() -> dict:
    """Each cell with a kit twin measured on our bench: our delay over the twin's at the kit's
    table point, rise and fall, and the slower of the two (`delay_ratio`); our internal energy
    over the twin's on the same bench (`energy_ratio`); our area (build/results/cells.json) over
    the twin's Liberty area (`area_ratio`). `worst` holds the largest of each over the cells and
    the cell it belongs to (the figures of specification 3.1)."""
    from zapla.library import RESULTS
    lib = parse(KIT_LIB.read_text())
    areas = json.loads((RESULTS / "cells.json").read_text())
    out = {}
    for n, twin, ours, kit in _with_kit_twin(json.loads((CHAR / "kitref.json").read_text())):
        r = {e: ours[f"{e} delay ns"] / kit[f"{e} delay ns"] for e in ("rise", "fall")}
        out[n] = {"kit_cell": twin, "rise_ratio": r["rise"], "fall_ratio": r["fall"],
                  "delay_ratio": max(r.values()), "energy_ratio": ours["energy fJ"] / kit["energy fJ"],
                  # to 4 decimals: a cell as wide as its twin is the row-height ratio exactly
                  # (1.3333), not a float's 1.3333333333333335
                  "area_ratio": round(areas[n]["area_um2"] / float(lib.one("cell", twin).attrs["area"]), 4)}
    worst = {}
    for k in ("delay_ratio", "energy_ratio", "area_ratio"):
        cell = max(out, key=lambda n: out[n][k])
        worst[k], worst[k.replace("ratio", "cell")] = out[cell][k], cell
    return {**out, "worst": worst}


def section() -> list[str]:
    kit = parse(KIT_LIB.read_text())
    bench_path = CHAR / "kitref.json"
    kb = json.loads(bench_path.read_text()) if bench_path.exists() else {}
    lines = ["## Performance at typ (1.20 V, 25 C), the kit's table point "
             f"(input slew {KIT_POINT[0]} ns, load {KIT_POINT[1]} pF)", "",
             "zapla: our Liberty (ngspice on the klayout-pex 2.5D RC extraction). kit lib: the kit's "
             "Liberty. kit bench: the kit's cell extracted by the same kpex run and simulated by the "
             "same bench as ours, so its ratio compares like with like (the kit's Liberty comes from "
             "another characteriser). Energy: internal energy per output transition, the mean of "
             "rise and fall.", "",
             "| cell | quantity | zapla | kit lib | zapla / kit lib | kit bench | zapla / kit bench |",
             "|---|---|---|---|---|---|---|"]
    for n, twin, ours, kbn in _with_kit_twin(kb):
        kl = _kit_lib(kit, twin, ours["out"])
        for q in kl:
            b = kbn.get(q)
            lines.append(f"| {n} | {q} | {ours[q]:.4g} | {kl[q]:.4g} | {ours[q] / kl[q]:.2f} | "
                         + (f"{b:.4g} | {ours[q] / b:.2f} |" if b else "- | - |"))
    lines += ["", "## Cells without logic, every corner", "",
              "| cell | corner | check | result |", "|---|---|---|---|"]
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        for n, rec in load(corner).items():
            if "tie_dc" in rec:
                t = rec["tie_dc"]
                lines.append(f"| {n} | {corner} | {t['stated']} | {t['v']:.3f} V, "
                             f"{t['margin'] * 1000:.1f} mV from the rail: {'pass' if t['pass'] else 'FAIL'} |")
            if "rail_leak" in rec:
                t = rec["rail_leak"]
                lines.append(f"| {n} | {corner} | {t['stated']} | {t['current_pA']:.3g} pA: "
                             f"{'pass' if t['pass'] else 'FAIL'} |")
    tfile = CHAR / "time.txt"
    if tfile.exists():
        lines += ["", f"Characterisation of the library at three corners: {tfile.read_text().strip()}."]
    return lines
