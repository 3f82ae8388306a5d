"""Verilog models: they compile, and every truth table matches the Liberty function."""
import itertools
import subprocess
from pathlib import Path

import pytest

from zapla.cells import INFO
from zapla.views.liberty_function import evaluate, read_functions, to_verilog
from zapla.views.verilog import write_verilog

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib" / "zapla_typ_1p20V_25C.lib"
LOGIC = [n for n, i in INFO.items() if i.kind in ("comb", "tiehi", "tielo")]



def _functions():
    """{cell: {pin: (function, source)}}: from the Liberty file when it exists, else from INFO."""
    if LIB.exists():
        lib = read_functions(LIB)
        # A logic cell missing from an existing Liberty file is a defect, so no fallback here.
        return {n: {p: (lib.get(n, {}).get(p, "<missing in Liberty>"), str(LIB.name))
                    for p in INFO[n].outputs} for n in LOGIC}
    return {n: {p: (f, "INFO (no Liberty file yet)") for p, f in INFO[n].outputs.items()}
            for n in LOGIC}


def _testbench(names):
    """One module that drives every input combination of every cell and prints each output."""
    lines = ["`timescale 1ns/1ps", "module tb;"]
    for n in names:
        info = INFO[n]
        for p in info.inputs:
            lines.append(f"    reg {n}_{p};")
        for p in info.outputs:
            lines.append(f"    wire {n}_{p};")
        conns = ", ".join(f".{p}({n}_{p})" for p in (*info.outputs, *info.inputs))
        lines.append(f"    {n} u_{n} ({conns});")
    lines.append("    initial begin")
    for n in names:
        info = INFO[n]
        for combo in itertools.product((0, 1), repeat=len(info.inputs)):
            for p, v in zip(info.inputs, combo):
                lines.append(f"        {n}_{p} = 1'b{v};")
            lines.append("        #1;")
            bits = "".join(map(str, combo)) or "-"
            for p in info.outputs:
                lines.append(f'        $display("{n} {p} {bits} %b", {n}_{p});')
    lines += ["        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def _simulate(model, tmp_path):
    """{(cell, pin, input bits): printed value} from running the testbench on `model`."""
    tb = tmp_path / "tb.v"
    tb.write_text(_testbench(LOGIC))
    out = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-o", str(out), str(model), str(tb)], check=True,
                   capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(out)], check=True, capture_output=True, text=True)
    table = {}
    for line in run.stdout.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] in INFO:
            table[tuple(parts[:3])] = parts[3]
    return table


def _mismatches(table):
    bad = []
    for n, pins in _functions().items():
        inputs = INFO[n].inputs
        for pin, (fn, source) in pins.items():
            for combo in itertools.product((0, 1), repeat=len(inputs)):
                bits = "".join(map(str, combo)) or "-"
                got = table.get((n, pin, bits))
                try:
                    want = str(evaluate(fn, dict(zip(inputs, combo))))
                except (ValueError, KeyError) as e:
                    want = f"<{e}>"
                if got != want:
                    bad.append(f"{n}.{pin} inputs {bits}: Verilog {got}, {source} says {want} ({fn!r})")
    return bad


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_compiles(tmp_path, defines):
    model = tmp_path / "verilog" / "zapla.v"
    write_verilog(model)
    res = subprocess.run(["iverilog", *defines, "-o", str(tmp_path / "a.vvp"), str(model)],
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr


def test_truth_tables_match_liberty(tmp_path):
    model = tmp_path / "zapla.v"
    write_verilog(model)
    assert _mismatches(_simulate(model, tmp_path)) == []


@pytest.mark.proves("fault_verilog_function")
def test_inverted_model_is_caught(tmp_path):
    model = tmp_path / "zapla.v"
    text = write_verilog(model)
    line = "    assign Y = ~A;"
    assert line in text
    model.write_text(text.replace(line, "    assign Y = A;", 1))  # plant one wrong function
    bad = _mismatches(_simulate(model, tmp_path))
    assert bad and all(b.startswith("zapla_inv_1.Y") for b in bad), bad


def test_write_is_deterministic_and_prints_delays(tmp_path):
    a = write_verilog(tmp_path / "a.v")
    assert a == write_verilog(tmp_path / "b.v")
    c = write_verilog(tmp_path / "c.v", ["zapla_inv_1"], {("zapla_inv_1", "A", "Y"): (0.012, 0.034)})
    assert "(A => Y) = (0.012, 0.034);" in c and "zapla_inv_2" not in c


@pytest.mark.parametrize("expr,values,want", [
    ("!A", {"A": 0}, 1), ("A'", {"A": 1}, 0), ("A B", {"A": 1, "B": 1}, 1),
    ("A+B*C", {"A": 0, "B": 1, "C": 0}, 0), ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A^B&C", {"A": 1, "B": 0, "C": 0}, 0),  # ^ binds tighter than &: (A^B)&C
    ("!(A&B)|C'", {"A": 1, "B": 1, "C": 0}, 1), ("1", {}, 1), ("(0)", {}, 0),
])
def test_evaluate(expr, values, want):
    assert evaluate(expr, values) == want


def test_to_verilog_keeps_liberty_precedence():
    assert to_verilog("A^B&C") == "(A ^ B) & C"
    assert to_verilog("!(A B)+0") == "~(A & B) | 1'b0"


def test_to_verilog_simulates_like_evaluate(tmp_path):
    """Multi-input functions (future cells) translate with the same truth table."""
    exprs = ["A^B&C", "A B+C'", "!(A|B)^C", "(A+B)*(B^C)'", "A&!B|C&1", "A^B^C"]
    lines = ["module tb;", "    reg A, B, C;"]
    lines += [f"    wire y{i} = {to_verilog(e)};" for i, e in enumerate(exprs)]
    lines += ["    integer k;", "    initial for (k = 0; k < 8; k = k + 1) begin",
              "        {A, B, C} = k; #1;"]
    lines += [f'        $display("{i} %0d%0d%0d %b", A, B, C, y{i});' for i in range(len(exprs))]
    lines += ["    end", "endmodule"]
    (tmp_path / "f.v").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-o", str(tmp_path / "f.vvp"), str(tmp_path / "f.v")], check=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "f.vvp")], check=True,
                         capture_output=True, text=True)
    rows = [line.split() for line in run.stdout.splitlines() if line[:1].isdigit()]
    assert len(rows) == 8 * len(exprs)
    for i, bits, y in rows:
        e = exprs[int(i)]
        assert y == str(evaluate(e, dict(zip("ABC", map(int, bits))))), (e, bits)


@pytest.mark.parametrize("bad", ["", "A &", "(A", "A)", "A $ B", "!", "A ^^ B", "&A"])
def test_malformed_raises(bad):
    with pytest.raises(ValueError, match="position"):
        evaluate(bad, {"A": 0, "B": 0})


def test_read_functions(tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text('library (x) {\n /* c */ cell (zapla_inv_1) {\n  pin (A) { direction : "input"; }\n'
                   '  pin (Y) { direction : "output"; function : "!(A)";\n'
                   '   timing () { related_pin : "A"; values ("1, 2", \\\n "3, 4"); } }\n }\n}\n')
    assert read_functions(lib) == {"zapla_inv_1": {"Y": "!(A)"}}


def test_flop_models_take_d_at_the_rising_edge(tmp_path):
    """Every 'seq' model: Q follows D only at CLK's rising edge (as the Liberty ff group says)."""
    seq = [n for n, i in INFO.items() if i.kind == "seq"]
    v = tmp_path / "cells.v"
    write_verilog(v, names=seq)
    lines = ["`timescale 1ns/1ps", "module tb;", "    reg CLK = 0, D = 0;"]
    for n in seq:
        lines += [f"    wire q_{n};", f"    {n} u_{n} (.Q(q_{n}), .CLK(CLK), .D(D));"]
    lines += ["    integer k;", "    initial begin"]
    for k, bit in enumerate((1, 0, 1, 1, 0)):
        lines += [f"        D = {bit}; #5 CLK = 1; #1;"]
        lines += [f'        $display("%0d {n} %b", {k}, q_{n});' for n in seq]
        lines += [f"        D = {1 - bit}; #1;"]                       # D moves, no edge
        lines += [f'        $display("%0d {n} %b", {k}, q_{n});' for n in seq]
        lines += ["        #3 CLK = 0;"]
    lines += ["        $finish;", "    end", "endmodule"]
    tb = tmp_path / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    out = tmp_path / "sim"
    subprocess.run(["iverilog", "-o", str(out), str(tb), str(v)], check=True, capture_output=True)
    got = subprocess.run(["vvp", str(out)], capture_output=True, text=True, check=True).stdout
    want = "".join(f"{k} {n} {bit}\n{k} {n} {bit}\n" for k, bit in enumerate((1, 0, 1, 1, 0)) for n in seq)
    rows = sorted(l for l in got.splitlines() if " zapla_" in l)
    assert rows == sorted(want.splitlines()), got
