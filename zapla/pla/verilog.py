"""Verilog of a personality with the two planes kept apart: one assignment per product line
(AND plane) and one per output (OR plane), so every product line is a named net that a
simulation can watch and a fault-injection run can force."""
import re

KEYWORDS = set("""always and assign begin buf bufif0 bufif1 case casex casez cmos deassign default
defparam disable edge else end endcase endfunction endmodule endprimitive endspecify endtable
endtask event for force forever fork function highz0 highz1 if ifnone initial inout input integer
join large macromodule medium module nand negedge nmos nor not notif0 notif1 or output parameter
pmos posedge primitive pull0 pull1 pulldown pullup rcmos real realtime reg release repeat rnmos
rpmos rtran rtranif0 rtranif1 scalared small specify specparam strong0 strong1 supply0 supply1
table task time tran tranif0 tranif1 tri tri0 tri1 triand trior trireg vectored wait wand weak0
weak1 while wire wor xnor xor logic bit byte int""".split())


ONE, ZERO = "1'b1", "1'b0"     # a product of no literals; an output of no products


def ident(name):
    """A legal Verilog identifier: the name itself, or escaped when it is not one."""
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) and name not in KEYWORDS:
        return name
    return "\\" + name + " "


def format_verilog(p, module="pla"):
    """The realised function of p (its '1' rows) as a Verilog module."""
    ins = [ident(x) for x in p.input_names()]
    outs = [ident(x) for x in p.output_names()]
    rows = [(inp, out) for inp, out in p.cubes if "1" in out]
    wire = "p"
    while wire in ins + outs:          # the product bus must not shadow a port
        wire += "_"
    lines = [f"// {module}: PLA personality from {p.file}, {p.n_in} inputs, {p.n_out} outputs,",
             f"// {len(rows)} product lines. Written by zapla; the AND plane drives {wire}[k],",
             "// the OR plane ORs the product lines of each output.",
             f"module {ident(module)} (",
             "    input  wire " + ", ".join(ins) + ",",
             "    output wire " + ", ".join(outs),
             ");"]
    if rows:
        lines.append(f"    wire [{len(rows) - 1}:0] {wire};")
    lines.append("    // AND plane")
    for k, (inp, _) in enumerate(rows):
        lits = [("~" if ch == "0" else "") + ins[i] for i, ch in enumerate(inp) if ch != "-"]
        lines.append(f"    assign {wire}[{k}] = {' & '.join(lits) or ONE};")
    lines.append("    // OR plane")
    for j, name in enumerate(outs):
        terms = [f"{wire}[{k}]" for k, (_, out) in enumerate(rows) if out[j] == "1"]
        lines.append(f"    assign {name} = {' | '.join(terms) or ZERO};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
