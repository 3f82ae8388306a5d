"""The macro flow on the specification's cases: build, sign off, extract, prove.

    python -m zapla.pla.macro_flow          # make macros (in make test): build/macros/, results.json
    python -m zapla.pla.macro_flow power    # make macro-power (in make): the power sweep too

For each case in CASES: `zapla build` (condeval, TMR) into build/macros/<case>/, kit DRC and LVS,
extraction of the whole macro, the truth table through the TMR outputs at tt and ss, the block
Liberty (OpenSTA reads it in tests/test_macro.py). The planted faults that these checks must
catch are patches that tests/test_faults.py applies to copies of the checkout (tests/faults/).
One pool runs everything: the extractions (largest first: the 6/6/38 one is the longest single
job), the sign-offs beside them, and each macro's truth-table runs as soon as its extraction is done.
"""
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from zapla.checks.kit import workers
from zapla.library import BUILD, ROOT
from zapla.pla import macro as M
from zapla.pla import macro_char as C

CASES = {"ess4x4_12": ROOT / "tests" / "cases" / "ess4x4_12.pla",
         "ess6x6_38": ROOT / "tests" / "cases" / "ess6x6_38.pla"}
OUT = BUILD / "macros"
RESULTS = OUT / "results.json"
# the power sweep runs in make only (about 20 min of CPU), so its record is committed: the
# figures list reads the 50 MHz change from it
POWER = ROOT / "reports" / "pla_power.json"
POWER_CORNER = "typ_1p20V_25C"


def _run(jobs: list, label: str) -> list:
    t0 = time.time()
    with ThreadPoolExecutor(workers()) as ex:
        res = list(ex.map(lambda f: f(), jobs))
    print(f"  {label}: {len(jobs)} jobs in {time.time() - t0:.0f} s on {workers()} workers", flush=True)
    return res


def power(argv) -> int:
    """Blair-style macros of the cases, extracted; both drivers' active power at POWER_MHZ."""
    t0 = time.time()
    jobs, pex = {}, {}
    for case, pla in CASES.items():
        cond = M.plan(pla)
        blair = M.build(pla, OUT / f"{case}_blair", f"{cond.name}_blair", "blair")
        jobs[(case, "blair")] = blair
        jobs[(case, "condeval")] = cond
        pex[(case, "condeval")] = OUT / case / f"{cond.name}.pex.spice"
        if not pex[(case, "condeval")].exists():
            raise SystemExit(f"{pex[(case, 'condeval')]} missing: run make macros first")
    got = _run([lambda m=jobs[(c, 'blair')], c=c: C.extract_macro(m, OUT / f"{c}_blair") for c in CASES],
               "extraction (Blair)")
    for c, px in zip(CASES, got):
        pex[(c, "blair")] = px
    calls, keys = [], []
    for (c, v), m in jobs.items():
        for f, fn in C.power_jobs(m, pex[(c, v)], POWER_CORNER, OUT / (c if v == "condeval" else f"{c}_blair") / "spice"):
            calls.append(fn)
            keys.append((c, v, f))
    res = _run(calls, "power")
    out = {}
    for (c, v, f), uw in zip(keys, res):
        out.setdefault(c, {}).setdefault(v, {})[str(f)] = round(uw, 2)
    for c in CASES:
        out[c]["blair_area"] = jobs[(c, "blair")].arr.info["area"]
        out[c]["change_pct"] = {str(f): round((out[c]["condeval"][str(f)] / out[c]["blair"][str(f)] - 1) * 100, 2)
                                for f in C.POWER_MHZ}
    out["seconds"] = round(time.time() - t0, 1)
    POWER.write_text(json.dumps(out, indent=1) + "\n")
    write_report()
    return 0


# against Blair: Conditional-evaluation dynamic CMOS PLA, section 4 (compared, not required)
PAPER = {50: -76.8, 200: -30.5}


def write_report() -> None:
    """reports/pla.md from build/macros/results.json (and reports/pla_power.json when there)."""
    r = json.loads(RESULTS.read_text())
    pw = json.loads(POWER.read_text()) if POWER.exists() else None
    L = ["# PLA macros (specification 10)", "",
         "Written by `make macros` (zapla.pla.macro_flow) and, for the power table, `make macro-power`.",
         "Each case is built by `zapla build` (conditional evaluation, a zapla_tmrdff per output), signed",
         "off with the kit's DRC (`--no_density`) and LVS (deep, against the netlist written from the",
         "personality and the cells' independently written schematics), extracted whole "
         "(klayout-pex 2.5D, C only),",
         "and every row of its truth table is clocked through the extracted macro in ngspice at tt and ss",
         f"({', '.join(f'{1e3 / C.PERIOD[c]:g} MHz at {c}' for c in C.CHECK_CORNERS)}), outputs read at the",
         "TMR flops. The kit alternative is the same function synthesised by Yosys and abc onto the kit's",
         "cells, flattened, from the sum of products and from the truth table, the smaller kept, with the",
         "same TMR bit (3 x sg13g2_dfrbp_1 + a voter) per output (zapla.pla.kit_synth; specification 10.5).", "",
         "| case | terms | size um | area um2 | per term | per term, TMR rows out | per hardened bit (kit 181.44) | kit cells um2 (logic from) | ratio | DRC | LVS | truth table tt / ss |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in CASES:
        x = r[c]
        a = x["areas"]
        k = x["kit_area_um2"]
        rows = " / ".join(f"{x['timing']['corners'][cn]['rows']} rows {'pass' if not x['bad'] else 'FAIL'}"
                          for cn in C.CHECK_CORNERS)
        L.append(f"| {c} | {x['terms']} | {a['width']} x {a['height']} | {a['total']} | {a['per_term']} | "
                 f"{a['per_term_array']} | {a['per_bit']} | {k:.1f} ({x['kit_form'].replace('_', ' ')}) | "
                 f"{x['kit_ratio']:.2f} | {x['signoff']['drc']} | {x['signoff']['lvs']} | {rows} |")
    L += ["", "| case | corner | CLK->OUT rise / fall ns | energy per cycle pJ (truth-table rows) | generation s |",
          "|---|---|---|---|---|"]
    for c in CASES:
        for cn in C.CHECK_CORNERS:
            t = r[c]["timing"]["corners"][cn]
            L.append(f"| {c} | {cn} | {t['clk_out'][0]:.3f} / {t['clk_out'][1]:.3f} | "
                     f"{t['energy_pj']:.3f} at {t['mhz']:g} MHz | {r[c]['generation_s']} |")
    L += ["", "The planted faults these checks must catch (an AND-plane '1' made '-', a delay "
          "chain with no delay stage in a 16-input macro) are patches applied to copies of the "
          "checkout by tests/test_faults.py (tests/faults/), not cases of this flow.", ""]
    if pw:
        L += ["", f"Active power at tt, {C.POWER_ROWS} pseudo-random rows per run, extracted macros "
              "(TMR flops included):", "",
              "| case | MHz | condeval uW | Blair uW | change | paper |", "|---|---|---|---|---|---|"]
        for c in CASES:
            for f in C.POWER_MHZ:
                a_, b_ = pw[c]["condeval"][str(f)], pw[c]["blair"][str(f)]
                L.append(f"| {c} | {f} | {a_} | {b_} | {pw[c]['change_pct'][str(f)]:+.1f} % | "
                         f"{f'{PAPER[f]:+.1f} %' if f in PAPER else ''} |")
    L += ["", f"Flow time: {r['seconds']} s.", ""]
    (ROOT / "reports" / "pla.md").write_text("\n".join(L))


def main(argv) -> int:
    if argv[:1] == ["power"]:
        return power(argv[1:])
    if argv[:1] == ["report"]:
        write_report()
        return 0
    t0 = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    macros = {}
    for case, pla in CASES.items():
        m = M.build(pla, OUT / case)
        macros[case] = m
        print(f"  {case}: {m.arr.size[0]} x {m.arr.size[1]} um, generated in {m.seconds:.1f} s", flush=True)
    order = sorted(macros, key=lambda c: -macros[c].arr.info["area"])
    t1 = time.time()
    keys, sims = [], []
    with ThreadPoolExecutor(workers()) as ex:
        ext = {ex.submit(C.extract_macro, macros[c], OUT / c): c for c in order}
        signing = {c: ex.submit(C.signoff, m, OUT / c) for c, m in macros.items()}
        for f in as_completed(ext):
            c = ext[f]
            px, m = f.result(), macros[c]
            for corner in C.CHECK_CORNERS:
                for job in C.truth_jobs(m, px, corner, OUT / c / "spice"):
                    keys.append((c, corner))
                    sims.append(ex.submit(job))
        signed = {c: f.result() for c, f in signing.items()}
        runs = [f.result() for f in sims]
    print(f"  sign-off, extraction and truth tables: {len(signing)} + {len(ext)} + {len(sims)} jobs in "
          f"{time.time() - t1:.0f} s on {workers()} workers", flush=True)
    by = {}
    for k, r in zip(keys, runs):
        by.setdefault(k, []).append(r)
    results = {}
    from zapla.pla.kit_synth import kit_area
    for c, m in macros.items():
        timing = {"corners": {corner: C.truth_verdict(m, corner, by[(c, corner)]) for corner in C.CHECK_CORNERS}}
        bad = C.write_timing(m, OUT / c, timing)
        areas, alt = M.areas(m), kit_area(CASES[c])
        kit = alt["total_area_um2"]
        # pass: signed off and every truth-table row right at every check corner
        results[c] = {"pass": bool(signed[c]["clean"] and not bad
                                   and all(timing["corners"][k]["rows"] == 1 << len(m.inputs)
                                           for k in C.CHECK_CORNERS)),
                      "signoff": signed[c], "bad": bad, "timing": timing, "areas": areas,
                      "generation_s": round(m.seconds, 2), "terms": len(m.and_rows),
                      "inputs": len(m.inputs), "outputs": len(m.outputs), "name": m.name,
                      "kit_area_um2": kit, "kit_form": alt["form"], "kit_forms": alt["forms"],
                      "kit_ratio": areas["total"] / kit}
    results["seconds"] = round(time.time() - t0, 1)
    (OUT / "results.json").write_text(json.dumps(results, indent=1))
    ok = all(results[c]["signoff"]["clean"] and not results[c]["bad"] for c in macros)
    for c in macros:
        r = results[c]
        print(f"  {c}: DRC {r['signoff']['drc']}, LVS {r['signoff']['lvs']}, truth table "
              f"{'pass' if not r['bad'] else str(len(r['bad'])) + ' mismatches'}")
    print(f"macros: {results['seconds']} s")
    write_report()
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
