"""A personality in, a PLA macro out: `zapla build IN.pla --out DIR`.

Minimise and verify the personality, tile it (zapla.pla.tiler: array, periphery and, unless
--no-tmr, a zapla_tmrdff per output), and write into DIR, whole or not at all:

    <name>.gds    the layout (not committed anywhere: rebuilt)
    <name>.cdl    the LVS netlist, from the personality and the cells' independently written
                  schematics
    <name>.lef    block LEF: SIZE, pins on their drawn layers, OBS from the drawn metal
    <name>.v      functional model with a specify block (timing once characterised)
    <name>.png    a picture of the layout
    report.md     area, area per product term, per hardened bit; delay and energy once characterised

Timing (<name>_<corner>.lib, the specify values, the report's delay and energy) comes from
zapla.pla.macro_char on the extracted macro; `zapla build --char` runs it.
"""
import math
import shutil
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from zapla import tech as T
from zapla.cells.draw import DesignError
from zapla.pla import tiler
from zapla.pla.minimise import minimise
from zapla.pla.personality import PlaError, read_pla
from zapla.pla.verify import verify
from zapla.views.lef import LEF_HEAD, _rects, _um

# Stated limits (specification 7.2). Inputs: the critical path is benched with 16 pull-downs on a
# product line (reports/array.md). Product terms: the largest personality whose extracted macro
# has passed the truth-table check at tt and ss (tests/cases/ess6x6_38.pla, 38 terms); larger
# ones are refused until a bench proves them. Outputs with TMR: the tracks over row 0
# (tiler.MAX_TMR_OUT); without TMR the same count, the most the shape sweep builds and signs off
# (zapla.pla.sweep), so that every personality inside the limits is one it has proven.
MAX_IN = tiler.MAX_IN
MAX_TERMS = 38
MAX_OUT_TMR = tiler.MAX_TMR_OUT
MAX_OUT = MAX_OUT_TMR
KIT_TMR_BIT = 181.44         # 3 x sg13g2_dfrbp_1 + the kit's smallest MAJ3 (zapla.library.KIT_TMR)


class MacroError(Exception):
    """A personality this generator refuses, with the reason; nothing is written."""


@dataclass
class Macro:
    name: str
    pla: Path
    variant: str
    tmr: bool
    and_rows: list
    or_rows: list
    spec: object                    # the source Personality (its on-set and don't-cares)
    inputs: list
    outputs: list
    arr: object = None
    files: dict = field(default_factory=dict)
    seconds: float = 0.0


def plan(pla: Path, name: str | None = None, variant: str = "condeval", tmr: bool = True) -> Macro:
    """Read, check against the limits, minimise and verify: everything before any layout."""
    t0 = time.time()
    if variant not in tiler.VARIANTS:
        raise MacroError(f"unknown variant {variant!r}: condeval or blair")
    p = read_pla(pla)
    if p.n_in > MAX_IN:
        raise MacroError(f"{pla}: {p.n_in} inputs, at most {MAX_IN}")
    if tmr and p.n_out > MAX_OUT_TMR:
        raise MacroError(f"{pla}: {p.n_out} outputs with TMR, at most {MAX_OUT_TMR}")
    if p.n_out > MAX_OUT:
        raise MacroError(f"{pla}: {p.n_out} outputs, at most {MAX_OUT} (without TMR as with it: "
                         f"the most the shape sweep proves)")
    q, res = minimise(p, exact=True)
    bad = verify(p, q)
    if bad:                                   # never tile a cover that is not the function
        raise MacroError(f"{pla}: minimised cover fails verification: {bad}")
    and_rows, or_rows = tiler.planes_of(q)
    if not and_rows:
        raise MacroError(f"{pla}: no product term (every output constant 0)")
    if len(and_rows) > MAX_TERMS:
        raise MacroError(f"{pla}: {len(and_rows)} product terms after minimisation, at most "
                         f"{MAX_TERMS} (the largest proven on an extracted macro)")
    name = name or "zapla_" + "".join(c if c.isalnum() else "_" for c in Path(pla).stem)
    return Macro(name, Path(pla), variant, tmr, and_rows, or_rows, p, p.input_names(),
                 p.output_names(), seconds=time.time() - t0)


def shape(m: Macro) -> str:
    return (f"{len(m.inputs)} inputs, {len(m.outputs)} outputs, {len(m.and_rows)} product terms, "
            f"{m.variant}, {'TMR' if m.tmr else 'no TMR'}")


def build(pla: Path, out: Path, name: str | None = None, variant: str = "condeval",
          tmr: bool = True) -> Macro:
    return make(plan(pla, name, variant, tmr), out)


def make(m: Macro, out: Path) -> Macro:
    """Tile a planned macro and write its files into `out`."""
    t0 = time.time()
    try:
        m.arr = tiler.tile(m.and_rows, m.or_rows, m.variant, m.name, tmr=m.tmr)
    except DesignError as e:              # a failure while drawing: the shape, then the net
        raise MacroError(f"{m.pla} ({shape(m)}): {e}") from None
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{m.name}.", dir=out))
    try:
        gds = tmp / f"{m.name}.gds"
        m.arr.write(gds, tmp / f"{m.name}.cdl")
        (tmp / f"{m.name}.lef").write_text(macro_lef(m, gds))
        (tmp / f"{m.name}.v").write_text(macro_verilog(m))
        picture(gds, tmp / f"{m.name}.png")
        m.seconds += time.time() - t0
        (tmp / "report.md").write_text(report(m))
        # an earlier run's verdicts and timing in DIR are not this layout's: removed
        from zapla.char.spice import CORNERS
        for f in [out / "signoff.json", out / "char.json", *(out / f"{m.name}_{c}.lib" for c in CORNERS)]:
            f.unlink(missing_ok=True)
        for f in sorted(tmp.iterdir()):       # all written: now move them in
            f.replace(out / f.name)
            m.files[f.suffix] = out / f.name
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return m


# --- block LEF -------------------------------------------------------------------------------------
PIN_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4")


def macro_lef(m: Macro, gds: Path) -> str:
    """Read back from the written GDS: each top label's merged shape on its layer is the pin
    (OUT<j> with TMR: the Metal4 pad stacked on the flop's Q); OBS is the rest of Metal1-Metal4."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(m.name)
    reg = {}
    for layer in PIN_LAYERS:
        li = ly.find_layer(*T.LAYERS[layer])
        reg[layer] = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    box = db.Region(top.begin_shapes_rec(ly.find_layer(*T.LAYERS["prBoundary"]))).bbox()
    vias = {}
    for v in ("Via1", "Via2"):
        li = ly.find_layer(*T.LAYERS[v])
        vias[v] = db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
    li_t = ly.find_layer(*T.LAYERS["Metal1.text"])
    pins = {}
    for s in top.shapes(li_t).each():
        t = s.text
        pt = db.Region(db.Box(t.trans.disp.x - 1, t.trans.disp.y - 1, t.trans.disp.x + 1, t.trans.disp.y + 1))
        layer = "Metal4" if m.tmr and t.string.startswith("OUT") else "Metal1"
        hit = reg[layer].interacting(pt)       # a Q label sits under its stack's Metal4 pad
        if hit.is_empty():
            raise MacroError(f"{m.name}: pin {t.string} has no {layer} under it")
        pins[t.string] = [(layer, hit)]
        if layer == "Metal1" and t.string not in ("VDD", "VSS"):
            # the Metal2/Metal3 the pin's Metal1 reaches through the macro's own vias (CLK's
            # line on Metal2 lies over its Metal1 pin: a router can only reach CLK there)
            p2 = reg["Metal2"].interacting(vias["Via1"] & hit)
            p3 = db.Region()
            while True:
                n3 = reg["Metal3"].interacting(vias["Via2"] & p2)
                n2 = (p2 + reg["Metal2"].interacting(vias["Via2"] & n3)).merged()
                if n2.area() == p2.area() and n3.area() == p3.area():
                    break
                p2, p3 = n2, n3
            pins[t.string] += [(l, r) for l, r in (("Metal2", p2), ("Metal3", p3)) if not r.is_empty()]
    dx, dy = -box.left, -box.bottom
    out = [*LEF_HEAD, f"MACRO {m.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {m.name} {_um(-dx)} {_um(-dy)} ;",   # the LEF origin in the GDS cell's coordinates
           f"  SIZE {_um(box.width())} BY {_um(box.height())} ;", "  SYMMETRY X Y ;"]

    def rects(r):
        return [f"        RECT {_um(q.left + dx)} {_um(q.bottom + dy)} {_um(q.right + dx)} {_um(q.top + dy)} ;"
                for q in _rects(r)]
    order = [f"IN{i}" for i in range(len(m.inputs))] + ["CLK"] + \
            [f"OUT{j}" for j in range(len(m.outputs))] + ["VDD", "VSS"]
    for pin in order:
        use = "POWER" if pin == "VDD" else "GROUND" if pin == "VSS" else "SIGNAL"
        dirn = "OUTPUT" if pin.startswith("OUT") else "INOUT" if use != "SIGNAL" else "INPUT"
        out += [f"  PIN {pin}", f"    DIRECTION {dirn} ;", f"    USE {use} ;"]
        if use == "SIGNAL" and pin == "CLK":
            out[-1] = "    USE CLOCK ;"
        out.append("    PORT")
        for layer, r in pins[pin]:
            out += [f"      LAYER {layer} ;", *rects(r)]
        out += ["    END", f"  END {pin}"]
    out.append("  OBS")
    for layer in PIN_LAYERS:
        own = db.Region()
        for shapes in pins.values():
            for ly_, r in shapes:
                if ly_ == layer:
                    own += r
        rest = reg[layer] - own
        # OBS by 0.2 um grown shapes: the router keeps its space from them, and the list stays short
        rest = rest.sized(100).merged() & db.Region(box)
        if not rest.is_empty():
            out += [f"    LAYER {layer} ;", *rects(rest)]
    out += ["  END", f"END {m.name}", "", "END LIBRARY", ""]
    return "\n".join(out)


# --- Verilog --------------------------------------------------------------------------------------
def macro_verilog(m: Macro, timing: dict | None = None) -> str:
    """The macro's behaviour: with TMR, OUT<j> takes the product-term OR at CLK's rising edge
    (the array evaluates while CLK is low, the flops sample its outputs at the edge); without,
    OUT<j> is the OR while CLK is low and 0 while CLK is high (the pre-charge). `timing` (from
    macro_char): {'clk_out': (rise, fall) ns, 'setup': ns, 'hold': ns, 'fixed': outputs that never
    switch} for the specify block."""
    n_in, n_out = len(m.inputs), len(m.outputs)
    ports = [f"IN{i}" for i in range(n_in)] + ["CLK"] + [f"OUT{j}" for j in range(n_out)]
    lines = [f"// {m.name}: zapla PLA macro from {m.pla.name} ({m.variant}, "
             f"{'TMR outputs' if m.tmr else 'unregistered outputs'}); generated, do not edit.",
             "// Inputs: " + ", ".join(f"IN{i} = {n}" for i, n in enumerate(m.inputs)),
             "// Outputs: " + ", ".join(f"OUT{j} = {n}" for j, n in enumerate(m.outputs)),
             "`timescale 1ns/1ps", f"module {m.name} ({', '.join(ports)});"]
    lines += [f"  input IN{i};" for i in range(n_in)] + ["  input CLK;"]
    lines += [f"  output {'reg ' if m.tmr else ''}OUT{j};" for j in range(n_out)]
    for k, r in enumerate(m.and_rows):
        lits = [f"{'' if c == '1' else '~'}IN{i}" for i, c in enumerate(r) if c != "-"]
        lines.append(f"  wire p{k} = {' & '.join(lits) if lits else '1' + chr(39) + 'b1'};")
    for j in range(n_out):
        terms = [f"p{k}" for k, o in enumerate(m.or_rows) if o[j] == "1"]
        lines.append(f"  wire f{j} = {' | '.join(terms) if terms else '1' + chr(39) + 'b0'};")
    if m.tmr:
        lines.append("  initial begin " + " ".join(f"OUT{j} = 1'b0;" for j in range(n_out)) + " end")
        lines.append("  always @(posedge CLK) begin")
        lines += [f"    OUT{j} <= f{j};" for j in range(n_out)]
        lines.append("  end")
    else:
        lines += [f"  assign OUT{j} = ~CLK & f{j};" for j in range(n_out)]
    if timing:
        r, f = timing["clk_out"]
        fixed = {int(j) for j in timing.get("fixed", {})}
        lines.append("  specify")
        for j in (j for j in range(n_out) if j not in fixed):    # an output that never switches: no path
            lines.append(f"    (posedge CLK => (OUT{j} +: 1'bx)) = ({r:.3f}, {f:.3f});" if m.tmr else
                         f"    (CLK => OUT{j}) = ({r:.3f}, {f:.3f});")
        for i in range(n_in):
            lines.append(f"    $setup(IN{i}, negedge CLK, {timing['setup']:.3f});")
            lines.append(f"    $hold(posedge CLK, IN{i}, {timing['hold']:.3f});")
        lines.append("  endspecify")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# --- picture and report -------------------------------------------------------------------------------
def picture(gds: Path, png: Path, width: int = 1200) -> Path:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), width, max(200, int(width * box.height() / max(box.width(), 1e-9))))
    return png


def areas(m: Macro) -> dict:
    a = m.arr.info
    total = a["area"]
    tmr_area = round(a["tmr_rows"] * T.ROW_H * a["width"], 2) if m.tmr else 0.0
    return {"width": a["width"], "height": a["height"], "total": total,
            "per_term": round(total / len(m.and_rows), 2),
            "per_term_array": round((total - tmr_area) / len(m.and_rows), 2),
            "tmr_rows": tmr_area, "per_bit": round(tmr_area / len(m.outputs), 2) if m.tmr else None}


def report(m: Macro, timing: dict | None = None, signoff: dict | None = None) -> str:
    """The macro's report.md: its shape and areas, and the verdicts of what this run did: the
    kit's DRC and LVS (`signoff`, from macro_char.signoff) and the truth table per corner with
    the delay and energy (`timing`, from macro_char.characterise)."""
    a = areas(m)
    lines = [f"# {m.name}", "",
             f"From `{m.pla.name}`: {len(m.inputs)} inputs, {len(m.outputs)} outputs, "
             f"{len(m.and_rows)} product terms after minimisation; driver `{m.variant}`; "
             f"{'a zapla_tmrdff per output' if m.tmr else 'no TMR'}. Generated in {m.seconds:.1f} s.", "",
             "| quantity | value |", "|---|---|",
             f"| size | {a['width']} x {a['height']} um |",
             f"| area | {a['total']} um2 |",
             f"| area per product term | {a['per_term']} um2 |"]
    if m.tmr:
        lines += [f"| TMR rows (flops, taps, filler) | {a['tmr_rows']} um2 |",
                  f"| area per hardened bit | {a['per_bit']} um2 (kit: 3 x sg13g2_dfrbp_1 + MAJ3 = {KIT_TMR_BIT}) |"]
    if signoff:
        lines += [f"| kit DRC (`--no_density`) | {signoff['drc']} |",
                  f"| kit LVS (deep) | {signoff['lvs']} |"]
    for c, t in (timing or {}).get("corners", {}).items():
        verdict = f"FAIL: {len(t['bad'])} wrong" if t["bad"] else "pass"
        lines.append(f"| truth table at {c} | {t['rows']} rows, {verdict} |")
        if None not in t["clk_out"]:
            lines.append(f"| CLK->OUT at {c} (rise / fall) | {t['clk_out'][0]:.3f} / {t['clk_out'][1]:.3f} ns |")
        lines.append(f"| energy per cycle at {c}, {t['mhz']:g} MHz | {t['energy_pj']:.3f} pJ |")
    fixed = next(iter((timing or {}).get("corners", {}).values()), {}).get("fixed", {})
    for j, why in sorted(fixed.items(), key=lambda x: int(x[0])):
        lines.append(f"| OUT{j} ({m.outputs[int(j)]}) | {why}: never switches, so no timing arc in "
                     f"the Liberty or the specify block |")
    if not signoff:
        lines += ["", "Kit DRC and LVS: not run (`zapla build --signoff`)."]
    if not timing:
        lines += ["", "Truth table, delay and energy: not characterised in this run (`zapla build --char`)."]
    return "\n".join(lines) + "\n"
