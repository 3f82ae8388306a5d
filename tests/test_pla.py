"""PLA personalities: reader/writer, equations, minimiser, verifier, Verilog and the command line."""
import itertools
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from zapla.pla import cli
from zapla.pla.equations import parse_equations, read_equations
from zapla.pla.minimise import min_cover, minimise
from zapla.pla.personality import (Personality, PlaError, format_pla, parse_pla, read_pla,
                                   write_pla)
from zapla.pla.verify import realised, table_of, verify
from zapla.pla.verilog import format_verilog

CASES = Path(__file__).parent / "cases"


def same_spec(p, q):
    a, b = table_of(p), table_of(q)
    return (a.on, a.dc) == (b.on, b.dc)


# --- reader and writer ------------------------------------------------------------------------

@pytest.mark.proves("pla_input")
@pytest.mark.parametrize("name", ["fd_example.pla", "fr_example.pla", "ess4x4_12.pla"])
def test_round_trip(name, tmp_path):
    p = read_pla(CASES / name)
    write_pla(p, tmp_path / "out.pla")
    q = read_pla(tmp_path / "out.pla")
    assert (q.n_in, q.n_out, q.type, q.inputs, q.outputs) == \
        (p.n_in, p.n_out, p.type, p.inputs, p.outputs)
    assert q.cubes == [(i.replace(" ", ""), o) for i, o in p.cubes]
    assert same_spec(p, q)
    assert format_pla(q) == format_pla(parse_pla(format_pla(q)))
    assert os.listdir(tmp_path) == ["out.pla"]          # no temporary file left behind


@pytest.mark.proves("pla_input")
def test_type_semantics():
    p = read_pla(CASES / "fd_example.pla")
    t = table_of(p)                  # x y z over a b c d; minterm number = abcd
    assert t.on[0] >> 0b0001 & 1 and not t.dc[0] >> 0b0001 & 1           # 0-0- row: x on
    assert t.dc[0] >> 0b1101 & 1                                         # 11-1 row: x dc
    assert t.dc[1] >> 0b0000 & 1 and not t.on[1] >> 0b0000 & 1           # 0000 row: y dc
    assert not (t.on[2] | t.dc[2]) >> 0b0100 & 1                          # unlisted: off in fd
    r = table_of(read_pla(CASES / "fr_example.pla"))
    assert r.dc[0] >> 0b100 & 1                     # named by no row for x0: dc in fr
    assert not (r.on[0] | r.dc[0]) >> 0b001 & 1     # 0-1 row says x0 off
    assert r.on[1] >> 0b010 & 1 and not r.dc[1] >> 0b010 & 1


@pytest.mark.parametrize("name, line, words", [
    ("bad_width.pla", 5, ["4 characters", "5"]),
    ("bad_char_in.pla", 4, ["input character 'x'"]),
    ("bad_char_out.pla", 4, ["output character '2'"]),
    ("bad_no_i.pla", 3, ["before .i"]),
    ("bad_no_o.pla", 3, ["missing .o"]),
    ("bad_p_count.pla", 4, [".p says 3", "found 2"]),
    ("bad_contradiction.pla", 7, ["both on and off", "lines 6 and 7"]),
    ("bad_type.pla", 4, ["unknown .type 'fx'"]),
    ("bad_ilb.pla", 4, [".ilb names 2", ".i is 3"]),
    ("bad_directive.pla", 4, [".phase"]),
    ("bad_i_twice.pla", 4, [".i given twice"]),
    ("bad_i_value.pla", 2, ["'three'"]),
    ("bad_cycle.eqn", 4, ["'t' depends on itself"]),
    ("bad_undefined.eqn", 4, ["'c'", "neither an input nor assigned"]),
    ("bad_paren.eqn", 4, ["expected ')'"]),
    ("bad_unassigned.eqn", 3, ["'g' is never assigned"]),
    ("bad_char.eqn", 4, ["'+'"]),
    ("bad_too_many.eqn", 2, ["17 inputs", "16"]),
])
@pytest.mark.proves("pla_input")
def test_errors_name_file_and_line(name, line, words):
    read = read_equations if name.endswith(".eqn") else read_pla
    with pytest.raises(PlaError) as e:
        read(CASES / name)
    msg = str(e.value)
    assert msg.startswith(f"{CASES / name}:{line}: "), msg
    for w in words:
        assert w in msg, msg


def _mutants(rng, base):
    """Random damage to valid files: truncations, edits, and plain noise."""
    for _ in range(150):
        text = rng.choice(base)
        yield text[:rng.randrange(len(text))]
    for _ in range(150):
        text = list(rng.choice(base))
        for _ in range(rng.randint(1, 4)):
            k = rng.randrange(len(text))
            what = rng.randrange(3)
            ch = rng.choice("01-~2x .#\n\t9eipo")
            if what == 0:
                text[k] = ch
            elif what == 1:
                text.insert(k, ch)
            elif len(text) > 1:
                del text[k]
        yield "".join(text)
    for _ in range(60):
        yield "".join(rng.choice("01-~ .iope\n#ab") for _ in range(rng.randint(0, 80)))
    for _ in range(20):
        yield bytes(rng.randrange(256) for _ in range(rng.randint(1, 60)))


def test_reader_fuzz(tmp_path):
    """Damaged input raises PlaError and nothing else, and minimise writes no output for it."""
    rng = random.Random(4)
    base = [(CASES / n).read_text() for n in ("fd_example.pla", "fr_example.pla",
                                              "ess4x4_12.pla", "small.eqn")]
    src, out = tmp_path / "in.pla", tmp_path / "out.pla"
    refused = 0
    for k, text in enumerate(_mutants(rng, base)):
        src.write_bytes(text if isinstance(text, bytes) else text.encode())
        for read in (read_pla, read_equations):
            try:
                read(src)
            except PlaError as e:
                assert str(e).startswith(str(src)), (k, str(e))
                if read is read_pla:
                    refused += 1
                    assert cli.main(["minimise", str(src), "-o", str(out)]) == 2
                    assert not out.exists()
    assert refused > 200
    assert sorted(os.listdir(tmp_path)) == ["in.pla"]


# --- equations --------------------------------------------------------------------------------

@pytest.mark.proves("equations_input")
def test_equations_precedence_parentheses_intermediates():
    p = read_equations(CASES / "small.eqn")
    assert (p.inputs, p.outputs) == (["a", "b", "c", "d"], ["f", "g", "h", "k"])
    got = realised(p)
    for x in range(16):
        a, b, c, d = (x >> 3 & 1, x >> 2 & 1, x >> 1 & 1, x & 1)
        t = b & (c | (d ^ a))
        want = [a | (b & c), (a ^ (b & (1 - c))) | d, (1 - (a | t)) ^ 1, t]
        assert [g >> x & 1 for g in got] == want, x


@pytest.mark.proves("equations_input")
def test_equations_more_errors():
    with pytest.raises(PlaError, match=r"<e>:4: 'f' assigned twice"):
        parse_equations("INORDER = a;\nOUTORDER = f;\nf = a;\nf = !a;", "<e>")
    with pytest.raises(PlaError, match=r"<e>:1: 'x' depends on itself"):
        parse_equations("x = x; INORDER = a; OUTORDER = f; f = x;", "<e>")
    with pytest.raises(PlaError, match=r"<e>:2: missing OUTORDER"):
        parse_equations("INORDER = a;\n", "<e>")
    with pytest.raises(PlaError, match=r"<e>:1: .*nested too deeply|<e>: expressions nested"):
        parse_equations("INORDER = a; OUTORDER = f; f = " + "(" * 5000 + "a" + ")" * 5000 + ";",
                        "<e>")


# --- minimiser and verifier -------------------------------------------------------------------

def random_personality(rng, n, m, kind):
    rows = []
    for x in range(1 << n):
        if rng.random() < 0.25:
            continue                                    # unlisted: off (f, fd) or dc (fr, fdr)
        chars = {"f": "01", "fd": "0011-", "fr": "01", "fdr": "001-1"}[kind]
        rows.append((format(x, f"0{n}b"), "".join(rng.choice(chars) for _ in range(m))))
    # merge some rows into bigger cubes where that is still consistent: exercise '-' inputs
    return Personality(n, m, rows, kind, file=f"rand-{kind}")


@pytest.mark.proves("minimiser")
def test_minimiser_is_correct_on_random_functions():
    rng = random.Random(11)
    for k in range(80):
        n, m = rng.randint(1, 7), rng.randint(1, 4)
        p = random_personality(rng, n, m, ("f", "fd", "fr", "fdr")[k % 4])
        q, res = minimise(p, exact=k % 2 == 0)
        assert verify(p, q) is None, (k, n, m)
        q2 = parse_pla(format_pla(q))       # the written file: the same spec, some dc now on
        assert verify(p, q2) is None
        a, b = table_of(p), table_of(q2)
        for j in range(m):
            assert not a.on[j] & ~b.on[j] and not b.on[j] & ~(a.on[j] | a.dc[j])
        again, res2 = minimise(q2)                      # and can be minimised again
        assert verify(p, again) is None
        assert len(res2.cubes) <= len(res.cubes) or not res.exact


def test_exact_never_worse_and_cover_solver_is_minimal():
    rng = random.Random(3)
    for _ in range(25):
        p = random_personality(rng, rng.randint(3, 6), rng.randint(1, 3), "fd")
        _, h = minimise(p, exact=False)
        _, e = minimise(p)
        assert len(e.cubes) <= len(h.cubes)
    for _ in range(60):                                 # against brute force
        cols = rng.randint(1, 9)
        rows = [rng.randrange(1, 1 << cols) for _ in range(rng.randint(1, 12))]
        pick, complete = min_cover(rows)
        assert complete and all(r & pick for r in rows)
        best = min(k for k in range(cols + 1) for c in itertools.combinations(range(cols), k)
                   if all(r & sum(1 << i for i in c) for r in rows))
        assert pick.bit_count() == best


@pytest.mark.proves("minimiser")
@pytest.mark.parametrize("name, terms", [("ess4x4_12.pla", 12), ("ess6x6_38.pla", 38)])
def test_known_minimum_cases(name, terms):
    p = read_pla(CASES / name)
    q, res = minimise(p)
    assert len(res.cubes) == terms and res.exact
    assert verify(p, q) is None


def test_deterministic(tmp_path):
    p = read_pla(CASES / "ess6x6_38.pla")
    assert format_pla(minimise(p)[0]) == format_pla(minimise(p)[0])
    outs = []
    for seed in ("1", "2"):              # another hash seed changes no choice
        o = tmp_path / f"o{seed}.pla"
        env = dict(os.environ, PYTHONHASHSEED=seed)
        subprocess.run([sys.executable, "-m", "zapla.pla.cli", "minimise",
                        str(CASES / "fd_example.pla"), "-o", str(o)], check=True, env=env,
                       cwd=Path(__file__).parent.parent, capture_output=True)
        outs.append(o.read_text())
    assert outs[0] == outs[1]


@pytest.mark.proves("fault_minimiser")
def test_planted_fault_is_caught():
    """A '1' of the AND plane made '-' (a lost transistor): the verifier must see it, here for
    every '1' of the minimised 6x6 case, and must name a row where the widened term is wrong."""
    p = read_pla(CASES / "ess6x6_38.pla")
    q, _ = minimise(p)
    planted = 0
    for row, (inp, out) in enumerate(q.cubes):
        for pos in [k for k, ch in enumerate(inp) if ch == "1" and "1" in out]:
            faulty = Personality(q.n_in, q.n_out, list(q.cubes), q.type, q.inputs, q.outputs)
            faulty.cubes[row] = (inp[:pos] + "-" + inp[pos + 1:], out)
            bad = verify(p, faulty)
            assert bad is not None, (row, pos)
            assert (bad.expected, bad.got) == ("0", "1")
            assert all(c in "-" + v for c, v in zip(faulty.cubes[row][0], bad.vector))
            assert bad.vector[pos] == "0"
            planted += 1
    assert planted > 50


@pytest.mark.proves("minimiser")
def test_verify_reports_first_row():
    p = parse_pla(".i 2\n.o 2\n.ob u v\n00 01\n11 10\n", "a")
    q = parse_pla(".i 2\n.o 2\n.ob u v\n00 01\n1- 10\n01 01\n", "b")
    bad = verify(p, q)
    assert (bad.vector, bad.output, bad.expected, bad.got) == ("01", "v", "0", "1")


# --- command line -----------------------------------------------------------------------------

def test_cli(tmp_path, capsys):
    src, out = CASES / "fd_example.pla", tmp_path / "m.pla"
    assert cli.main(["minimise", str(src), "-o", str(out)]) == 0
    assert cli.main(["verify", str(src), str(out)]) == 0
    wrong = tmp_path / "w.pla"
    wrong.write_text(".i 4\n.o 3\n0000 111\n")
    assert cli.main(["verify", str(src), str(wrong)]) == 1
    assert "differs at inputs" in capsys.readouterr().out
    assert cli.main(["verify", str(src), str(CASES / "bad_width.pla")]) == 2
    assert "bad_width.pla:5:" in capsys.readouterr().err
    assert cli.main(["verify", str(src), str(CASES / "ess4x4_12.pla")]) == 2   # other widths
    assert cli.main(["verify", str(src), str(tmp_path / "none.pla")]) == 2
    assert cli.main(["expand", str(src)]) == 0
    rows = capsys.readouterr().out.splitlines()
    assert len(rows) == 1 + 16 and rows[1] == "0000 --0"
    assert cli.main(["equations", str(CASES / "small.eqn"), "-o", str(tmp_path / "e.pla")]) == 0
    assert cli.main(["verilog", str(out), "-o", str(tmp_path / "m.v")]) == 0
    assert cli.main(["frobnicate"]) == 2 and cli.main([]) == 2
    assert cli.main(["minimise", str(src)]) == 2                         # no -o


def test_cli_writes_whole_or_not_at_all(tmp_path):
    out = tmp_path / "keep.pla"
    out.write_text("old\n")
    for bad in ("bad_width.pla", "bad_contradiction.pla"):
        assert cli.main(["minimise", str(CASES / bad), "-o", str(out)]) == 2
    assert cli.main(["equations", str(CASES / "bad_cycle.eqn"), "-o", str(out)]) == 2
    assert cli.main(["verilog", str(CASES / "bad_p_count.pla"), "-o", str(out)]) == 2
    assert out.read_text() == "old\n"
    assert cli.main(["minimise", str(CASES / "fd_example.pla"), "-o",
                     str(tmp_path / "no" / "dir.pla")]) == 2
    assert sorted(os.listdir(tmp_path)) == ["keep.pla"]


# --- Verilog ----------------------------------------------------------------------------------

def test_verilog_planes():
    q, res = minimise(read_pla(CASES / "fd_example.pla"))
    v = format_verilog(q, "fd_example")
    assert f"wire [{len(res.cubes) - 1}:0] p;" in v
    assert v.count("assign p[") == len(res.cubes)
    assert "input  wire a, b, c, d," in v and "output wire x, y, z" in v


def test_verilog_simulates_to_the_truth_table(tmp_path):
    p = read_pla(CASES / "fd_example.pla")
    q, _ = minimise(p)
    (tmp_path / "pla.v").write_text(format_verilog(q, "dut"))
    (tmp_path / "tb.v").write_text("""module tb;
  reg [3:0] x; wire x_, y_, z_; integer k;
  dut d(.a(x[3]), .b(x[2]), .c(x[1]), .d(x[0]), .x(x_), .y(y_), .z(z_));
  initial begin
    for (k = 0; k < 16; k = k + 1) begin x = k; #1 $display("%b %b%b%b", x, x_, y_, z_); end
  end
endmodule
""")
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(tmp_path / "tb.v"),
                    str(tmp_path / "pla.v")], check=True)
    sim = subprocess.run(["vvp", str(tmp_path / "sim")], check=True, capture_output=True,
                         text=True).stdout.split("\n")
    t = table_of(p)
    got = realised(q)
    for x in range(16):
        line = f"{x:04b} " + "".join(str(g >> x & 1) for g in got)
        assert line in sim
        for j in range(3):                 # and the simulated PLA meets the specification
            if not t.dc[j] >> x & 1:
                assert int(line[5 + j]) == t.on[j] >> x & 1
