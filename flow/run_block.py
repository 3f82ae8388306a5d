"""Build flow/block.v with its PLA macro into build/block/, sign it off, sum it up in summary.json.

    cd /work/main && .venv/bin/python flow/run_block.py [--out build/block]
    .venv/bin/python flow/run_block.py --char     # once per personality: the macro's Liberty

Stages, each timed: the PLA macro (zapla build of tests/cases/block_fsm.pla, TMR outputs), Yosys,
OpenROAD (flow/block.tcl: floorplan, macro, taps, PDN, placement, CTS, hold repair, fillers,
routing, SPEF), merge (the kit flow's def2stream under KLayout: routed DEF + our cell GDS + the
macro GDS), kit DRC (--no_density) and kit LVS (deep, against the routed netlist expanded with
the independently written schematics and the macro's CDL) side by side, OpenSTA at typ and
slow with the SPEF; then reports/block.md from summary.json.

The macro's Liberty comes from an extracted characterisation (zapla build --char, minutes), so it
is committed in flow/ with the personality's sha256 in its first line; a personality that no
longer matches is refused before anything runs.

The numbers come from what the tools wrote (DEF, router report, result databases, STA reports),
not from the tools' own summaries, so a stage that silently did nothing shows up as missing output.
"""
import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# run as a script (make block: python flow/run_block.py), it imports zapla from the checkout
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
FLOW = ROOT / "flow"
LEF = ROOT / "lef" / "zapla.lef"
CELL_GDS = ROOT / "build" / "gds"            # make cells
SCHEMATICS = ROOT / "schematics"
PLA = ROOT / "tests" / "cases" / "block_fsm.pla"
MACRO = "zapla_block_fsm"
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}
REPORT = ROOT / "reports" / "block.md"
BLOCK_TCL = FLOW / "block.tcl"
FILLERS = ("zapla_fill_1", "zapla_fill_2", "zapla_fill_4", "zapla_fill_8")
NO_DEVICES = ("zapla_tap", *FILLERS)         # zapla.library.NO_DEVICES: no devices, no LVS circuit
ROW_H, SITE_W = 5.04, 0.48
CORE_X, CORE_Y = 4.80, 5.04                  # die to core: 10 sites, one row (12 tracks)
SIDE_MIN = 9.60                              # um of rows at least on each side of the macro


class BlockError(Exception):
    """An input the flow refuses, with the reason."""


def thread_cap():
    # KIT.md: more threads than the cores we may use slowed placement 200x; never above 4
    return max(1, min(4, len(os.sched_getaffinity(0))))


# --- the macro's committed Liberty and its personality ------------------------------------------
def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def lib_path(corner: str, lib_dir: Path = FLOW) -> Path:
    return lib_dir / f"{MACRO}_{CORNERS[corner]}.lib"


def lib_header(pla: Path) -> str:
    return f"/* zapla flow/run_block.py: characterised from block_fsm.pla, sha256 {sha256(pla)} */\n"


def check_liberty(pla: Path, lib_dir: Path = FLOW) -> None:
    """Every corner's committed Liberty must name the personality's sha256 in its first line."""
    want = sha256(pla)
    for corner in CORNERS:
        lib = lib_path(corner, lib_dir)
        if not lib.exists():
            raise BlockError(f"{lib} missing: run `flow/run_block.py --char` once for {pla.name}")
        first = lib.read_text().split("\n", 1)[0]
        m = re.search(r"sha256 ([0-9a-f]{64})", first)
        if not m:
            raise BlockError(f"{lib}: no personality sha256 in its first line")
        if m.group(1) != want:
            raise BlockError(f"{lib} was characterised from a personality with sha256 "
                             f"{m.group(1)[:12]}..., but {pla} has sha256 {want[:12]}...: "
                             f"re-run `flow/run_block.py --char` (minutes) and commit the Liberty")


def characterise(pla: Path = PLA, work: Path = ROOT / "build" / "block_char") -> int:
    """zapla build --char (extraction, truth table at tt and ss), then the Liberty into flow/."""
    cmd = [sys.executable, "-m", "zapla.pla.cli", "build", str(pla), "--out", str(work),
           "--name", MACRO, "--char"]
    r = subprocess.run(cmd, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    if r.returncode:
        return r.returncode
    for corner in CORNERS:
        text = (work / f"{MACRO}_{CORNERS[corner]}.lib").read_text()
        lib_path(corner).write_text(lib_header(pla) + text)
        print(f"wrote {lib_path(corner).relative_to(ROOT)}")
    return 0


# --- geometry ---------------------------------------------------------------------------------
def lef_sizes(*paths):
    """MACRO name -> (width, height) in um."""
    out = {}
    for p in paths or (LEF,):
        out.update({m: (float(w), float(h)) for m, w, h in re.findall(
            r"^MACRO (\S+)\n(?:.*\n)*?\s+SIZE ([\d.]+) BY ([\d.]+) ;", Path(p).read_text(), re.M)})
    return out


def row_cells():
    """Our row cells: every MACRO of CLASS CORE (with its subclass) in lef/zapla.lef."""
    return re.findall(r"^MACRO (\S+)\n\s+CLASS CORE\b", LEF.read_text(), re.M)


def floorplan(cell_area: float, util: float, macro_wh) -> dict:
    """Die, core and the macro's place. The macro sits with its lower VDD rail (0.22 um above its
    lower edge) on row boundary 1 (odd boundaries are VDD: row 0 is N, VSS at its foot), so its
    rails lie on the rows' rails; the rows it overlaps (0.22 um of row 0 included) are cut."""
    mw, mh = macro_wh
    rows_cut = math.ceil((ROW_H - 0.22 + mh) / ROW_H)          # rows 0 .. rows_cut-1
    blocked = mw * rows_cut * ROW_H
    total = cell_area / util + blocked
    n = max(rows_cut + 2, round(math.sqrt(total) / ROW_H))
    w = max(total / (n * ROW_H), mw + 2 * SIDE_MIN)
    side = math.ceil((w - mw) / 2 / SITE_W) * SITE_W
    w = round(mw + 2 * side, 3)
    core = (CORE_X, CORE_Y, round(CORE_X + w, 3), round(CORE_Y + n * ROW_H, 3))
    die = (0, 0, round(core[2] + CORE_X, 3), round(core[3] + CORE_Y, 3))
    xy = (round(CORE_X + side, 3), round(CORE_Y + ROW_H - 0.22, 3))
    return {"die": die, "core": core, "macro_xy": xy, "rows": n, "rows_cut": rows_cut}


def read_def(path):
    """Components by master and the row area in um2 from a DEF."""
    text = Path(path).read_text()
    section = text[text.index("\nCOMPONENTS "):text.index("\nEND COMPONENTS")]
    comps = Counter(re.findall(r"^\s+- \S+ (\S+)", section, re.M))
    # ROW name site x y orient DO nx BY ny STEP sx sy; rows are zapla_site, 0.48 x 5.04
    rows = re.findall(r"^ROW \S+ zapla_site \S+ \S+ \S+ DO (\d+) BY (\d+)", text, re.M)
    core = sum(int(nx) * int(ny) * SITE_W * ROW_H for nx, ny in rows)
    return comps, core


def drt_violations(rpt):
    """Count the markers in the router's -output_drc report (one 'violation type' line each)."""
    return sum(1 for line in Path(rpt).read_text().splitlines() if line.startswith("violation type"))


# --- macro cells against the library's --------------------------------------------------------
def check_macro_cells(macro_gds: Path) -> None:
    """The macro's GDS carries its own copies of our row cells; the merge reads them over the
    library's, so each must be the same geometry as build/gds/<cell>.gds."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(macro_gds))
    for c in ly.each_cell():
        lib = CELL_GDS / f"{c.name}.gds"
        if not lib.exists():
            continue
        ref = db.Layout()
        ref.read(str(lib))
        rc = ref.cell(c.name)
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            rli = ref.find_layer(info)
            a = db.Region(c.begin_shapes_rec(li))
            b = db.Region(rc.begin_shapes_rec(rli)) if rli is not None else db.Region()
            if not (a ^ b).is_empty():
                raise BlockError(f"{macro_gds.name}: its {c.name} differs from {lib} on {info}: "
                                 f"rebuild the cells and the macro from one checkout")


# --- LVS netlist ---------------------------------------------------------------------------------
def subckts(text: str) -> dict:
    """name -> (ports, body lines) of every .SUBCKT in a CDL text."""
    out = {}
    for m in re.finditer(r"^\.SUBCKT\s+(\S+)\s+(.*?)\n(.*?)^\.ENDS", text, re.M | re.S | re.I):
        body = [l for l in m.group(3).splitlines() if l.strip() and not l.startswith("*")]
        out[m.group(1)] = (m.group(2).split(), body)
    return out


def parse_verilog(path: Path):
    """The flat routed netlist: module ports (in order, buses by bit) and instances."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"module\s+(\w+)\s*\((.*?)\);(.*?)endmodule", text, re.S)
    top, body = m.group(1), m.group(3)
    ports = []
    for kind, rng, names in re.findall(r"^\s*(input|output|inout)\s*(\[\d+:\d+\])?\s*([^;]+);",
                                       body, re.M):
        for n in (x.strip() for x in names.split(",")):
            if rng:
                hi, lo = map(int, rng[1:-1].split(":"))
                ports += [f"{n}[{i}]" for i in range(hi, lo - 1, -1)]
            else:
                ports.append(n)
    insts = []
    for cell, name, conns in re.findall(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", body, re.M | re.S):
        if cell in ("input", "output", "inout", "wire", "assign", "module"):
            continue
        pins = {p: n.strip() for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns)}
        insts.append((cell, name.lstrip("\\"), pins))
    return top, ports, insts


def flat_body(name: str, defs: dict, prefix: str = "", nets: dict | None = None) -> list[str]:
    """The devices of subckt `name`, its X instances expanded (recursively), internal nets and
    device names prefixed by the instance path. Our composite cells (zapla_tmrdff: zapla_setf,
    three zapla_dff, zapla_maj3) are drawn flat, so their schematic is compared flat too: deep
    LVS pairs a schematic subckt with a layout cell of the same name, and zapla_dff is one."""
    ports, body = defs[name]
    nets = nets or {p: p for p in ports}

    def n(x):
        return nets.get(x, f"{prefix}{x}" if prefix else x)
    out = []
    for line in body:
        tok = line.split()
        if tok[0][0].upper() == "X":
            sub = tok[-1]
            sp = defs[sub][0]
            inner = {p: n(t) for p, t in zip(sp, tok[1:-1])}
            out += flat_body(sub, defs, f"{prefix}{tok[0]}_", inner)
        elif tok[0][0].upper() == "M":
            out.append(" ".join([f"{tok[0][0]}{prefix}{tok[0][1:]}" if prefix else tok[0],
                                 *(n(t) for t in tok[1:5]), *tok[5:]]))
        else:
            raise BlockError(f"{name}: cannot flatten the line {line!r}")
    return out


def _net(n: str) -> str:
    return n.lstrip("\\").replace(" ", "")


def lvs_netlist(routed_pg_v: Path, macro_cdl: Path, out: Path) -> Path:
    """The routed netlist (write_verilog -include_pwr_gnd) as a CDL: each cell our independently
    written schematic (zapla.library.schematic: composite cells carry their parts), the macro its CDL
    from the personality. Cells without devices (taps, fillers) are left out: the kit's LVS drops
    a circuit with no devices on both sides."""
    from zapla.library import schematic
    top, ports, insts = parse_verilog(routed_pg_v)
    defs = {}

    def add(text, where):
        for name, (p, body) in subckts(text).items():
            if name in defs and defs[name] != (p, body):
                raise BlockError(f"{where}: .SUBCKT {name} differs from the one already read")
            defs[name] = (p, body)
    texts = [macro_cdl.read_text()]
    masters = sorted({c for c, _, _ in insts if c not in NO_DEVICES and c != MACRO})
    for c in masters:
        texts.append(schematic(c).read_text())
    add(texts[0], macro_cdl.name)
    for c, t in zip(masters, texts[1:]):
        add(t, f"schematic of {c}")
    lines = [f"* {top}: routed netlist {routed_pg_v.name} expanded with zapla's independently "
             f"written schematics and {macro_cdl.name}; written by flow/run_block.py"]
    order = []                                  # subckts ahead of their users
    def visit(n):
        if n in order or n not in defs:
            return
        for l in defs[n][1]:
            if l.upper().startswith("X"):
                visit(l.split()[-1])
        order.append(n)
    for c in masters + [MACRO]:
        visit(c)
    rows = set(row_cells())
    for n in order:
        p, body = defs[n]
        if n in rows:                           # a layout cell drawn flat: its devices
            body = flat_body(n, defs)
        lines += [f".SUBCKT {n} {' '.join(p)}", *body, ".ENDS"]
    if "VDD" not in ports:
        ports += ["VDD", "VSS"]
    lines.append(f".SUBCKT {top} {' '.join(ports)}")
    k = 0
    for cell, name, pins in insts:
        if cell in NO_DEVICES:
            continue
        if cell not in defs:
            raise BlockError(f"instance {name}: no schematic for {cell}")
        nets = []
        for p in defs[cell][0]:
            n = pins.get(p, "")
            if not n:                            # unconnected pin: a net of its own
                k += 1
                n = f"_nc{k}"
            if p in ("VDD", "VSS") and n != p:
                raise BlockError(f"instance {name}: {p} on {n or 'nothing'}: power pins must be connected")
            nets.append(_net(n))
        lines.append(f"X{name.replace('/', '_').replace('.', '_')} {' '.join(nets)} {cell}")
    lines += [".ENDS", ""]
    out.write_text("\n".join(lines))
    return out


# --- stages ------------------------------------------------------------------------------------
def _env(out, util, threads, extra=None):
    env = dict(os.environ, PDK="ihp-sg13g2", BLOCK_DIR=str(out), UTIL=str(util),
               THREADS=str(threads), FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
               PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS=str(threads))
    env.update(extra or {})
    return env


def _stage(s, name):
    class T:
        def __enter__(self):
            self.t = time.time()

        def __exit__(self, *a):
            s.setdefault("stage_s", {})[name] = round(time.time() - self.t, 1)
    return T()


def stage_macro(out, pla, s):
    from zapla.pla.macro import MacroError, build
    try:
        m = build(pla, out / "pla", MACRO)
    except MacroError as e:
        raise BlockError(str(e)) from None
    gds = out / "pla" / f"{MACRO}.gds"
    check_macro_cells(gds)
    w, h = lef_sizes(out / "pla" / f"{MACRO}.lef")[MACRO]
    s["macro"] = {"name": MACRO, "pla": str(pla.relative_to(ROOT)) if pla.is_relative_to(ROOT) else str(pla),
                  "inputs": len(m.inputs), "outputs": len(m.outputs), "terms": len(m.and_rows),
                  "size_um": [w, h], "area_um2": round(w * h, 2)}


def stage_synth(out, env, s):
    # synth.ys names build/block/ (so it also runs on its own): point it at --out
    ys = (FLOW / "synth.ys").read_text().replace("build/block/", f"{out}/")
    (out / "synth.ys").write_text(ys)
    r = subprocess.run(["yosys", "-q", "-l", str(out / "synth.log"), str(out / "synth.ys")],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    s["synth_ok"] = r.returncode == 0
    if r.returncode:
        s["error"] = (r.stderr or r.stdout)[-2000:]
        return False
    syn = Counter(re.findall(r"^\s+(zapla_\w+) \S+\s+\(", (out / "block_syn.v").read_text(), re.M))
    s["synth_cells"] = dict(sorted(syn.items()))
    m = re.search(r"Chip area for module '\\block': ([\d.]+)", (out / "synth.log").read_text())
    s["synth_area_um2"] = float(m.group(1))
    return True


def stage_openroad(out, env, s, util, lib_dir=FLOW):
    sizes = lef_sizes(LEF, out / "pla" / f"{MACRO}.lef")
    # cell area after CTS and hold buffers, taps: 15 % over Yosys' count is what the runs took
    fp = floorplan(s["synth_area_um2"] * 1.15, util / 100, sizes[MACRO])
    s["floorplan"] = fp
    env = dict(env, MACRO=MACRO, MACRO_LEF=str(out / "pla" / f"{MACRO}.lef"),
               MACRO_LIB=str(lib_path("typ", lib_dir)), DIE=" ".join(map(str, fp["die"])),
               CORE=" ".join(map(str, fp["core"])), MACRO_XY=" ".join(map(str, fp["macro_xy"])))
    with open(out / "openroad.log", "w") as log:
        r = subprocess.run(["openroad", "-exit", "-no_init", str(BLOCK_TCL)],
                           cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    s["openroad_rc"] = r.returncode
    logtext = (out / "openroad.log").read_text()
    s["openroad_errors"] = sorted(set(re.findall(r"^\[ERROR .*$", logtext, re.M)))
    s["routed"] = (out / "block.def").exists() and (out / "drt.rpt").exists()
    placed = out / ("block.def" if s["routed"] else "block_placed.def")
    if placed.exists():
        comps, rows = read_def(placed)
        cells = dict(comps)
        logic = {m: n for m, n in cells.items() if m not in FILLERS and m != MACRO}

        def area(d):
            return sum(n * sizes[m][0] * sizes[m][1] for m, n in d.items())
        s.update(cells=dict(sorted(cells.items())), cell_count=sum(logic.values()),
                 filler_count=sum(cells[f] for f in FILLERS if f in cells),
                 cell_area_um2=round(area(logic), 2), row_area_um2=round(rows, 2),
                 utilisation=round(area(logic) / rows, 4))
        d = re.search(r"DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)", placed.read_text())
        s["die_um"] = [(int(d.group(3)) - int(d.group(1))) / 1000,
                       (int(d.group(4)) - int(d.group(2))) / 1000]   # DEF at 1000 dbu/um
        s["die_area_um2"] = round(s["die_um"][0] * s["die_um"][1], 2)
    # every repair pass prints its own count (block.tcl runs two)
    s["hold_buffers"] = sum(int(n) for n in re.findall(r"Inserted (\d+) hold buffers", logtext))
    s["drt_violations"] = drt_violations(out / "drt.rpt") if (out / "drt.rpt").exists() else None
    ant = re.search(r"Found (\d+) net violations", logtext)
    s["antenna_net_violations"] = int(ant.group(1)) if ant else None
    s["antenna_data_in_lef"] = "ANTENNAGATEAREA" in LEF.read_text()
    return s["routed"] and (out / "block.spef").exists()


def stage_merge(out, env, s):
    """def2stream as the kit's flow runs it: a KLayout tech from the platform's with our LEFs,
    the routed DEF read with it, the cells' GDS and the macro's read into the same layout."""
    fh = Path(env["FLOW_HOME"])
    plat = fh / "platforms" / "ihp-sg13g2"
    kit_lef = Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    lyt = out / "klayout.lyt"
    # --reference-dir must be the DEF's folder, or the vias vanish silently (KIT.md)
    subprocess.run([sys.executable, str(fh / "util" / "generate_klayout_tech.py"),
                    "--template", str(plat / "sg13g2.lyt"), "--output", str(lyt),
                    "--lef-files", str(kit_lef), str(LEF), str(out / "pla" / f"{MACRO}.lef"),
                    "--reference-dir", str(out), "--map-files", str(plat / "sg13g2.map")],
                   check=True, cwd=ROOT)
    comps, _ = read_def(out / "block.def")
    gds = [str(CELL_GDS / f"{c}.gds") for c in sorted(comps) if c != MACRO]
    missing = [g for g in gds if not Path(g).exists()]
    if missing:
        raise BlockError(f"cell GDS missing (run `make cells`): {', '.join(missing)}")
    gds.append(str(out / "pla" / f"{MACRO}.gds"))
    merged = out / "block.gds"
    merged.unlink(missing_ok=True)
    with open(out / "merge.log", "w") as log:
        r = subprocess.run(["klayout", "-zz", "-rd", "design_name=block",
                            "-rd", f"in_def={out / 'block.def'}", "-rd", f"in_files={' '.join(gds)}",
                            "-rd", "seal_file=", "-rd", f"out_file={merged}",
                            "-rd", f"tech_file={lyt}", "-rd", "layer_map=",
                            "-r", str(fh / "util" / "def2stream.py")],
                           cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT)
    s["merge_rc"] = r.returncode
    s["merge_errors"] = re.findall(r"^\[ERROR\].*$", (out / "merge.log").read_text(), re.M)
    return r.returncode == 0 and merged.exists() and not s["merge_errors"]


def stage_signoff(out, s):
    from zapla.checks.drc import run_drc
    from zapla.checks.lvs import run_lvs
    cdl = lvs_netlist(out / "block_routed_pg.v", out / "pla" / f"{MACRO}.cdl", out / "block.cdl")
    gds = out / "block.gds"
    t = {}

    def drc():
        t0 = time.time()
        r = run_drc(gds, "block", out / "drc")
        t["drc"] = round(time.time() - t0, 1)
        return r

    def lvs():
        t0 = time.time()
        r = run_lvs(gds, cdl, "block", out / "lvs", deep=True)
        t["lvs"] = round(time.time() - t0, 1)
        return r
    with ThreadPoolExecutor(2) as ex:
        fd, fl = ex.submit(drc), ex.submit(lvs)
        d, lv = fd.result(), fl.result()
    s["drc_items"] = sum(d.items.values()) if d.db else None
    s["drc"] = d.summary()
    s["drc_clean"] = d.clean
    s["lvs"] = lv.summary()
    s["lvs_match"] = lv.clean
    s["lvs_problems"] = lv.problems[:20]
    s.setdefault("stage_s", {}).update({"drc (in signoff)": t.get("drc"), "lvs (in signoff)": t.get("lvs")})


STA_TCL = """\
read_liberty {lib}
read_liberty {mlib}
read_verilog {out}/block_routed.v
link_design block
read_sdc {root}/flow/block.sdc
set_propagated_clock [all_clocks]
read_spef {out}/block.spef
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "ZAPLA setup_wns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "ZAPLA hold_wns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "ZAPLA setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "ZAPLA hold_tns [sta::format_time [sta::total_negative_slack_cmd min] 4]"
check_setup -verbose
"""


def stage_sta(out, env, s, lib_dir=FLOW):
    """OpenSTA (sta) per corner: our Liberty and the macro's at that corner, the routed netlist,
    SPEF from extract_parasitics (one RC extraction: the platform's rcx rules have one corner),
    flow/block.sdc. The dynamic replica-lane cells have no Liberty: sta links them as black boxes."""
    s["sta"] = {}
    for corner, full in CORNERS.items():
        tcl = out / f"sta_{corner}.tcl"
        tcl.write_text(STA_TCL.format(lib=ROOT / "lib" / f"zapla_{full}.lib", mlib=lib_path(corner, lib_dir),
                                      out=out, root=ROOT))
        log = out / f"sta_{corner}.log"
        with open(log, "w") as f:
            r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=ROOT,
                               env=env, stdout=f, stderr=subprocess.STDOUT)
        text = log.read_text()
        res = {"rc": r.returncode}
        for k in ("setup_wns", "hold_wns", "setup_tns", "hold_tns"):
            m = re.search(rf"^ZAPLA {k} (-?[\d.]+)\s*$", text, re.M)
            res[k] = float(m.group(1)) if m else None
        res["errors"] = sorted(set(re.findall(r"^Error.*$", text, re.M)))[:5]
        res["black_boxes"] = sorted(set(re.findall(r"module (\w+) not found", text)))
        s["sta"][corner] = res


def run(out: Path, util: int = 60, threads: int | None = None, pla: Path = PLA,
        lib_dir: Path = FLOW) -> dict:
    out = Path(out).resolve()
    threads = threads or thread_cap()
    check_liberty(Path(pla), lib_dir)          # before anything runs or is removed
    out.mkdir(parents=True, exist_ok=True)
    # a stale file from an earlier run must not pass for a new one
    for old in ("block.def", "block_placed.def", "drt.rpt", "summary.json", "block.spef",
                "block.gds", "block_routed.v", "block_routed_pg.v", "block.cdl"):
        (out / old).unlink(missing_ok=True)
    env = _env(out, util, threads)
    s = {"util_target": util / 100, "threads": threads, "cores": len(os.sched_getaffinity(0))}
    t0 = time.time()
    try:
        with _stage(s, "macro"):
            stage_macro(out, Path(pla), s)
        with _stage(s, "synth"):
            ok = stage_synth(out, env, s)
        if ok:
            with _stage(s, "openroad"):
                ok = stage_openroad(out, env, s, util, lib_dir)
        if ok:
            with _stage(s, "merge"):
                ok = stage_merge(out, env, s)
        if ok:
            with _stage(s, "signoff"):
                stage_signoff(out, s)
        if s.get("routed"):
            with _stage(s, "sta"):
                stage_sta(out, env, s, lib_dir)
    finally:
        s["run_s"] = round(time.time() - t0, 1)
        used = {c: s.get("cells", {}).get(c, 0) for c in row_cells()}
        s["row_cells"] = used
        s["row_cells_unused"] = [c for c, n in used.items() if not n]
        s["pass"] = not passed(s)          # the verdict the figures list reads
        (out / "summary.json").write_text(json.dumps(s, indent=1) + "\n")
    return s


def passed(s: dict) -> list[str]:
    """What keeps this run from passing sign-off (empty: it passes)."""
    bad = []
    if s.get("drt_violations") != 0:
        bad.append(f"router violations: {s.get('drt_violations')}")
    if s.get("utilisation", 0) < 0.5:
        bad.append(f"utilisation {s.get('utilisation')}")
    if s.get("openroad_rc") != 0:
        bad.append(f"openroad exit {s.get('openroad_rc')}: {s.get('openroad_errors')}")
    if not s.get("drc_clean"):
        bad.append(f"DRC: {s.get('drc')}")
    if not s.get("lvs_match"):
        bad.append(f"LVS: {s.get('lvs')}")
    for c, r in s.get("sta", {}).items():
        for k in ("setup_wns", "hold_wns"):
            if r.get(k) is None or r[k] < 0:
                bad.append(f"STA {c} {k}: {r.get(k)}")
    if s.get("row_cells_unused"):
        bad.append(f"row cells not placed: {s['row_cells_unused']}")
    if "sta" not in s:
        bad.append("no STA")
    return bad


# --- report ------------------------------------------------------------------------------------
def report(s: dict, path: Path = REPORT) -> None:
    """reports/block.md from summary.json."""
    def f(x, nd=2):
        return "-" if x is None else f"{x:.{nd}f}"
    m = s.get("macro", {})
    fp = s.get("floorplan", {})
    sta = s.get("sta", {})
    lines = ["# Block: a scrub sequencer on zapla cells with a PLA macro (specification 13)", "",
             "Written by `flow/run_block.py` (`make block`) from `build/block/summary.json`; "
             "do not edit. Design `flow/block.v`, personality `tests/cases/block_fsm.pla`, "
             "flow `flow/block.tcl`, constraints `flow/block.sdc` (20 ns clock).", "",
             "## Sign-off", "", "| check | result |", "|---|---|",
             f"| detailed router violations | {s.get('drt_violations')} |",
             f"| kit DRC (`--no_density`) of the merged GDS | {s.get('drc')} |",
             f"| kit LVS (`--run_mode=deep`) against the routed netlist | {s.get('lvs')} |",
             f"| antenna (`check_antennas`) | {s.get('antenna_net_violations')} net violations"
             + ("" if s.get("antenna_data_in_lef") else
                ": weak, lef/zapla.lef has no ANTENNAGATEAREA / ANTENNADIFFAREA") + " |", "",
             "## Timing (OpenSTA with the SPEF of `extract_parasitics`)", "",
             "| corner | worst setup slack (ns) | worst hold slack (ns) |", "|---|---|---|"]
    for c, full in CORNERS.items():
        r = sta.get(c, {})
        lines.append(f"| {full} | {f(r.get('setup_wns'), 3)} | {f(r.get('hold_wns'), 3)} |")
    lines += ["", "One RC extraction serves both corners (the platform's rcx rules have one). "
              f"Hold buffers inserted by `repair_timing -hold`: {s.get('hold_buffers')} (the "
              "macro's Liberty holds its inputs a quarter of its 5 ns bench period after CLK "
              "rises, the margin its truth-table run proves, and its own outputs feed back). "
              "The replica lane's dynamic cells (zapla_pdrv, zapla_pdrv_blair, zapla_outbuf) "
              "have no Liberty: OpenSTA links them as black boxes and does not time that lane.",
              "", "## Area", "", "| quantity | value |", "|---|---|",
              f"| die | {f(s.get('die_um', [None])[0])} x {f(s.get('die_um', [None, None])[1])} um "
              f"({f(s.get('die_area_um2'))} um2) |",
              f"| PLA macro {m.get('name')} | {m.get('inputs')} inputs, {m.get('outputs')} TMR "
              f"outputs, {m.get('terms')} terms; {f(m.get('size_um', [None])[0])} x "
              f"{f(m.get('size_um', [None, None])[1])} um ({f(m.get('area_um2'))} um2) |",
              f"| rows (outside the macro) | {fp.get('rows')} rows, {f(s.get('row_area_um2'))} um2 |",
              f"| row cells (taps in, fillers out) | {s.get('cell_count')} cells, {f(s.get('cell_area_um2'))} um2 |",
              f"| utilisation of the rows | {f(s.get('utilisation', 0) * 100, 1)} % |",
              f"| fillers | {s.get('filler_count')} |", "",
              "The macro's zapla_tmrdff (one per output, clocked by the block clock) are the state "
              "register: OUT0-2 are the state, fed back to IN0-2; req, busy, done and fault leave "
              "it registered.", "",
              "## Row cells used (every MACRO of CLASS CORE in lef/zapla.lef)", "",
              "| cell | placed |", "|---|---|"]
    for c, n in s.get("row_cells", {}).items():
        lines.append(f"| {c} | {n} |")
    lines += ["", "## Run time", "", "| stage | s |", "|---|---|"]
    for k, v in s.get("stage_s", {}).items():
        lines.append(f"| {k} | {v} |")
    lines.append(f"| total (`flow/run_block.py`) | {s.get('run_s')} |")
    lines += ["", f"On {s.get('cores')} cores, {s.get('threads')} tool threads.", ""]
    path.write_text("\n".join(lines))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "block")
    ap.add_argument("--util", type=int, default=60, help="row utilisation target, percent")
    ap.add_argument("--pla", type=Path, default=PLA)
    ap.add_argument("--char", action="store_true",
                    help="characterise the macro and write its Liberty into flow/ (minutes)")
    ap.add_argument("--no-report", action="store_true", help="leave reports/block.md alone")
    args = ap.parse_args()
    if args.char:
        sys.exit(characterise(args.pla))
    try:
        s = run(args.out, args.util, thread_cap(), args.pla)
    except BlockError as e:
        print(f"run_block: {e}", file=sys.stderr)
        sys.exit(2)
    bad = passed(s)
    if not args.no_report:
        report(s)
    print(json.dumps({k: v for k, v in s.items() if k not in ("cells", "synth_cells")}, indent=1))
    for b in bad:
        print(f"run_block: FAIL {b}", file=sys.stderr)
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
