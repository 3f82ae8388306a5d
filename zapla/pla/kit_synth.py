"""The user's alternative to a zapla PLA macro: the same function synthesised with Yosys onto
the kit's own standard cells, with every output registered in a TMR bit, for the area
comparison of specification 10.5.

    python -m zapla.pla.kit_synth A.pla [B.pla ...]

The function is the personality's on-set as a PLA built from it computes it (the '1' rows,
zapla.pla.verify.realised). For .type fr/fdr the unlisted minterms are don't cares and for fd the
'-' outputs are; we do not give abc those freedoms, because the macro does not use them either:
it realises exactly the '1' rows.

The alternative is the smallest a user would get, so the function is synthesised twice, each
run flattened and mapped by abc, and the smaller kept: from the sum of products
(zapla.pla.verilog.format_verilog, the planes' own form) and from the truth table (a case
statement over every input row, truth_table_verilog), which leaves abc free to find a
structure the product terms hide. Both netlists are checked against the personality.

The TMR bit is instanced explicitly from kit cells, not left to dfflibmap/abc, so that the
numbers are the ones zapla.library.KIT_TMR quotes (181.44 um2) and the voter is neither optimised away nor
merged with its neighbours:
  - 3 x sg13g2_dfrbp_1. The kit has no D flop without reset (every ff in its Liberty has a
    clear), so the flops are the reset ones with RESET_B tied high by one shared sg13g2_tiehi.
    dfrbp_1 rather than the smaller dfrbpq_1 because KIT_TMR's first figure uses it.
  - the kit's smallest majority: nand2(nand2(a,b), o21ai(a,b,c)).
The tie cell is counted apart (one per macro), so the TMR part is n_out x the per-bit figure.
"""
import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from zapla.checks.kit import KIT
from .personality import PlaError, read_pla
from .verify import realised
from .verilog import format_verilog, ident

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build" / "kit_synth"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
MODELS = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]
MAX_CHECK_INPUTS = 12          # 4096 clocked vectors: still a second or two in Icarus
FLOP = "sg13g2_dfrbp_1"
TOP, LOGIC, BIT = "kit_pla_tmr", "kit_pla_logic", "kit_tmr_bit"

TMR_BIT = f"""// One TMR bit from kit cells: three flops, then nand2(nand2(a,b), o21ai(a,b,c)).
(* keep_hierarchy *)
module {BIT} (input wire clk, input wire d, input wire rn, output wire q);
    wire a, b, c, ab_n, abc_n;
    {FLOP} f0 (.CLK(clk), .D(d), .RESET_B(rn), .Q(a), .Q_N());
    {FLOP} f1 (.CLK(clk), .D(d), .RESET_B(rn), .Q(b), .Q_N());
    {FLOP} f2 (.CLK(clk), .D(d), .RESET_B(rn), .Q(c), .Q_N());
    sg13g2_nand2_1 v0 (.A(a), .B(b), .Y(ab_n));
    sg13g2_o21ai_1 v1 (.A1(a), .A2(b), .B1(c), .Y(abc_n));
    sg13g2_nand2_1 v2 (.A(ab_n), .B(abc_n), .Y(q));
endmodule
"""


class KitSynthError(Exception):
    """Synthesis or simulation failed, or the netlist does not compute the personality."""


def dont_use(lib=LIBERTY):
    """Cells the kit's Liberty marks dont_use; abc and dfflibmap are told to leave them."""
    cells, cell = [], None
    for line in Path(lib).read_text().splitlines():
        m = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if m:
            cell = m.group(1)
        elif re.match(r"\s*dont_use\s*:\s*true", line) and cell:
            cells.append(cell)
    return cells


def clock_name(p):
    clk = "clk"
    while clk in p.input_names() + p.output_names():
        clk += "_"
    return clk


def top_verilog(p):
    """The wrapper: the logic module, one TMR bit per output, one tie cell for the resets."""
    ins = [ident(x) for x in p.input_names()]
    outs = [ident(x) for x in p.output_names()]
    clk = clock_name(p)
    lines = [f"module {TOP} (input wire {clk}, input wire {', '.join(ins)},",
             f"    output wire {', '.join(outs)});",
             f"    wire [{p.n_out - 1}:0] d;", "    wire rn;",
             "    sg13g2_tiehi tie (.L_HI(rn));",
             f"    {LOGIC} u_logic ({', '.join(f'.{x}({x})' for x in ins)}, "
             f"{', '.join(f'.{y}(d[{j}])' for j, y in enumerate(outs))});"]
    for j, y in enumerate(outs):
        lines.append(f"    {BIT} r{j} (.clk({clk}), .d(d[{j}]), .rn(rn), .q({y}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def truth_table_verilog(p, module=LOGIC):
    """The realised function of p as a case statement over its whole truth table: row k sets
    every output to its value there (input i is bit n-1-i of k, as in zapla.pla.verify)."""
    ins = [ident(x) for x in p.input_names()]
    outs = [ident(x) for x in p.output_names()]
    n, m = p.n_in, p.n_out
    want = realised(p)
    lines = [f"// {module}: the truth table of {p.file}, {n} inputs, {m} outputs, as a case",
             f"module {ident(module)} (",
             "    input  wire " + ", ".join(ins) + ",",
             "    output reg  " + ", ".join(outs),
             ");",
             "    always @* begin",
             f"        case ({{{', '.join(ins)}}})"]
    for k in range(1 << n):
        bits = "".join(str(want[j] >> k & 1) for j in range(m))
        lines.append(f"            {n}'d{k}: {{{', '.join(outs)}}} = {m}'b{bits};")
    lines += [f"            default: {{{', '.join(outs)}}} = {m}'b{'0' * m};",
              "        endcase", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


# the two forms of the function that are synthesised; the smaller result is the alternative
FORMS = {"sum_of_products": format_verilog, "truth_table": truth_table_verilog}


def _yosys_script(src, netlist, stat):
    skip = " ".join(f"-dont_use {c}" for c in dont_use())
    lib = str(LIBERTY)
    return "\n".join([
        f"read_liberty -lib {lib}",           # kit cells as black boxes for the TMR bits
        f"read_verilog {src}",
        f"hierarchy -check -top {TOP}",
        f"setattr -mod -set keep_hierarchy 1 {LOGIC}",   # its area is read apart
        f"synth -flatten -top {TOP}",                    # flat inside the logic module
        # no-op here (the flops are instanced explicitly); maps any stray one
        f"dfflibmap -liberty {lib} {skip}",
        f"abc -liberty {lib} {skip}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",  # constants
        "opt_clean",
        f"tee -o {stat} stat -json -liberty {lib} -top {TOP}",
        f"stat -liberty {lib} -top {TOP}",
        f"write_verilog -noattr {netlist}",
    ]) + "\n"


def _run(cmd, what, cwd):
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if r.returncode:
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-20:])
        raise KitSynthError(f"{what} failed ({' '.join(map(str, cmd[:2]))} ...):\n{tail}")
    return r.stdout


def _module_stat(stat, name):
    mods = stat["modules"]
    m = mods.get(name) or mods.get("\\" + name)
    if m is None:
        raise KitSynthError(f"yosys stat has no module {name}")
    return m


def check_netlist(p, netlist, work):
    """Simulate the netlist with the kit's cell models over all 2^n input rows, clocking the
    flops once per row, and compare with the '1' rows of p. Raise KitSynthError on a mismatch."""
    if p.n_in > MAX_CHECK_INPUTS:
        raise PlaError(p.file, None, f"{p.n_in} inputs: the exhaustive netlist check is limited "
                       f"to {MAX_CHECK_INPUTS} inputs")
    work = Path(work)
    ins = [ident(x) for x in p.input_names()]
    outs = [ident(x) for x in p.output_names()]
    n, m = p.n_in, p.n_out
    # Input i is bit n-1-i of the minterm and output j is printed j-th, as in verify.py.
    ports = [f".{clock_name(p)}(clk)"] + [f".{x}(x[{n - 1 - i}])" for i, x in enumerate(ins)] \
        + [f".{y}(y[{m - 1 - j}])" for j, y in enumerate(outs)]
    tb = "\n".join([
        "`timescale 1ns/10ps", "module tb;",
        f"    reg clk = 0; reg [{n - 1}:0] x; wire [{m - 1}:0] y; integer k;",
        f"    {TOP} dut ({', '.join(ports)});",
        f"    initial begin for (k = 0; k < {1 << n}; k = k + 1) begin",
        "        x = k; #5 clk = 1; #5 clk = 0; $display(\"%b %b\", x, y); end",
        "        $finish; end", "endmodule"]) + "\n"
    (work / "tb.v").write_text(tb)
    # Zero-delay functional run: Icarus ties the $setuphold delayed nets of the kit's flop
    # models to their inputs when specify blocks are not elaborated.
    _run(["iverilog", "-o", "sim.vvp", "tb.v", str(netlist)] + list(map(str, MODELS)),
         "iverilog", work)
    rows = [r.split() for r in _run(["vvp", "-n", "sim.vvp"], "vvp", work).splitlines()
            if re.fullmatch(r"[01xz]+ [01xz]+", r.strip())]
    want = realised(p)
    if len(rows) != 1 << n:
        raise KitSynthError(f"{netlist}: simulation printed {len(rows)} rows, expected {1 << n}")
    for k, (xs, ys) in enumerate(rows):
        for j in range(m):
            w = str(want[j] >> k & 1)
            if ys[j] != w:
                raise KitSynthError(f"{netlist}: differs from {p.file} at inputs {xs}, output "
                                    f"{p.output_names()[j]}: expected {w}, got {ys[j]}")


def _synthesise(p, form, work):
    """One form of p synthesised onto the kit's cells in `work`, its netlist checked; areas in um2."""
    work.mkdir(parents=True, exist_ok=True)
    src, netlist, stat_json = work / "rtl.v", work / "netlist.v", work / "stat.json"
    src.write_text(FORMS[form](p, LOGIC) + TMR_BIT + top_verilog(p))
    (work / "synth.ys").write_text(_yosys_script(src, netlist, stat_json))
    t0 = time.monotonic()
    _run(["yosys", "-q", "-l", "yosys.log", "-s", "synth.ys"], f"yosys ({form})", work)
    synth_s = time.monotonic() - t0
    text = stat_json.read_text()
    stat = json.loads(text[text.index("{"):])      # tee may put a header before the JSON
    logic, bit = _module_stat(stat, LOGIC), _module_stat(stat, BIT)
    total = float(stat["design"]["area"])
    tmr = p.n_out * float(bit["area"])
    t0 = time.monotonic()
    check_netlist(p, netlist, work)
    return {"form": form, "logic_area_um2": float(logic["area"]),
            "logic_cells": int(logic["num_cells"]), "tmr_bit_area_um2": float(bit["area"]),
            "tmr_area_um2": tmr, "tie_area_um2": total - float(logic["area"]) - tmr,
            "cells": int(stat["design"]["num_cells"]), "total_area_um2": total,
            "synth_s": synth_s, "check_s": time.monotonic() - t0, "netlist": str(netlist)}


def kit_area(pla_path) -> dict:
    """Synthesise the personality onto the kit's cells with TMR outputs, from each of FORMS;
    the smaller total is the result, with every form's logic area beside it (um2)."""
    p = read_pla(pla_path)
    if p.n_in > MAX_CHECK_INPUTS:     # refuse before spending a synthesis run on it
        raise PlaError(p.file, None, f"{p.n_in} inputs: the exhaustive netlist check is limited "
                       f"to {MAX_CHECK_INPUTS} inputs")
    for tool in ("yosys", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise KitSynthError(f"{tool} is not on PATH")
    work = BUILD / re.sub(r"\W", "_", Path(pla_path).stem)
    version = _run(["yosys", "-V"], "yosys -V", ROOT).strip()
    runs = {form: _synthesise(p, form, work / form) for form in FORMS}
    best = min(runs.values(), key=lambda r: (r["total_area_um2"], r["form"]))
    return {"file": str(pla_path), "inputs": p.n_in, "outputs": p.n_out, **best,
            "forms": {f: {"logic_area_um2": r["logic_area_um2"], "total_area_um2": r["total_area_um2"]}
                      for f, r in runs.items()},
            "flop": FLOP, "yosys": version}


def main(argv=None):
    from zapla.library import KIT_TMR
    kit_bit = KIT_TMR[f"3 x {FLOP} + MAJ3"]
    files = sys.argv[1:] if argv is None else argv
    if not files:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    status = 0
    for f in files:
        try:
            r = kit_area(f)
        except (PlaError, KitSynthError) as e:
            print(f"kit_synth: {e}", file=sys.stderr)
            status = 2
            continue
        forms = ", ".join(f"{k} {v['logic_area_um2']:.2f}" for k, v in r["forms"].items())
        print(f"{f}: {r['inputs']} in, {r['outputs']} out, {r['yosys']}\n"
              f"  logic      {r['logic_area_um2']:9.2f} um2  {r['logic_cells']} cells, from the "
              f"{r['form']} (logic um2: {forms})\n"
              f"  TMR        {r['tmr_area_um2']:9.2f} um2  {r['outputs']} x {r['tmr_bit_area_um2']:.2f}"
              f" (3 x {r['flop']} + nand2/o21ai/nand2 voter; KIT_TMR says {kit_bit})\n"
              f"  tie        {r['tie_area_um2']:9.2f} um2\n"
              f"  total      {r['total_area_um2']:9.2f} um2  {r['cells']} cells\n"
              f"  synthesis {r['synth_s']:.2f} s, netlist check {r['check_s']:.2f} s (passed)")
    return status


if __name__ == "__main__":
    sys.exit(main())
