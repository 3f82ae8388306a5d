"""zapla command line for PLA personalities.

    zapla minimise IN.pla -o OUT.pla      minimise (exact where cheap), verify, write
    zapla verify ORIG.pla MIN.pla         exit 0 equal, 1 different, 2 bad input
    zapla expand IN.pla                   print the exhaustive truth table
    zapla equations IN.eqn -o OUT.pla     equations to an on-set personality
    zapla verilog IN.pla -o OUT.v         Verilog with AND and OR planes apart
    zapla build IN.pla --out DIR          the PLA macro: GDS, LEF, Verilog, PNG, report
          [--name N] [--variant condeval|blair] [--no-tmr] [--char] [--signoff]

Output files are written whole or not at all. Bad input: a message on stderr and exit 2.
"""
import argparse
import re
import sys
import time
from pathlib import Path

from .equations import read_equations
from .minimise import minimise
from .personality import PlaError, format_pla, read_pla, write_whole
from .verify import expand_rows, verify
from .verilog import format_verilog


def _parser():
    ap = argparse.ArgumentParser(prog="zapla", description="PLA personalities")
    sub = ap.add_subparsers(dest="command", required=True)
    s = sub.add_parser("minimise", help="minimise a .pla")
    s.add_argument("input")
    s.add_argument("-o", "--output", required=True)
    s.add_argument("--heuristic", action="store_true", help="skip the exact covering step")
    s = sub.add_parser("verify", help="compare a cover with the original specification")
    s.add_argument("original")
    s.add_argument("cover")
    s = sub.add_parser("expand", help="print the exhaustive truth table")
    s.add_argument("input")
    s = sub.add_parser("equations", help="Boolean equations to a .pla")
    s.add_argument("input")
    s.add_argument("-o", "--output", required=True)
    s = sub.add_parser("verilog", help="a .pla as Verilog")
    s.add_argument("input")
    s.add_argument("-o", "--output", required=True)
    s = sub.add_parser("build", help="a personality to a PLA macro")
    s.add_argument("input")
    s.add_argument("--out", required=True)
    s.add_argument("--name")
    s.add_argument("--variant", default="condeval", choices=["condeval", "blair"])
    s.add_argument("--no-tmr", action="store_true", help="outputs straight from the output buffers")
    s.add_argument("--signoff", action="store_true", help="kit DRC and LVS of the macro")
    s.add_argument("--char", action="store_true",
                   help="extract, prove the truth table at tt and ss, write the Liberty")
    return ap


def _build(a):
    from .macro import MacroError, build
    try:
        m = build(a.input, a.out, a.name, a.variant, tmr=not a.no_tmr)
    except MacroError as e:          # refused: nothing was written
        print(f"zapla build: {e}", file=sys.stderr)
        return 2
    print(f"{m.name}: {m.arr.size[0]} x {m.arr.size[1]} um in {m.seconds:.1f} s -> {a.out}",
          file=sys.stderr)
    rc = 0
    if a.signoff or a.char:
        from .macro_char import signoff
        res = signoff(m, Path(a.out))
        print(f"{m.name}: DRC {res['drc']}, LVS {res['lvs']}", file=sys.stderr)
        rc = 0 if res["clean"] else 1
    if a.char and rc == 0:
        from .macro import shape
        from .macro_char import characterise
        bad = characterise(m, Path(a.out))
        for b in bad:            # each names its corner (or the extraction); no Liberty written
            print(f"zapla build: {m.name} ({shape(m)}): {b}", file=sys.stderr)
        rc = 1 if bad else 0
    return rc


def _minimise(a):
    p = read_pla(a.input)
    t0 = time.process_time()
    q, res = minimise(p, exact=not a.heuristic)
    dt = time.process_time() - t0
    how = "proved minimal" if res.exact else "heuristic"
    note = [f"minimised by zapla from {Path(a.input).name}: {len(res.cubes)} product terms, {how}",
            "rows with a 1 are the cover; other rows restate the source's off / don't-care sets"]
    write_whole(a.output, format_pla(q, note))
    print(f"{a.input}: {len(p.cubes)} rows -> {len(res.cubes)} product terms ({how}, "
          f"{dt:.2f} s)", file=sys.stderr)
    return 0


def _verify(a):
    bad = verify(read_pla(a.original), read_pla(a.cover))
    if bad:
        print(f"{a.cover}: {bad}")
        return 1
    print(f"{a.cover}: equal to {a.original}")
    return 0


def _expand(a):
    p = read_pla(a.input)
    names = " ".join(p.input_names()) + " | " + " ".join(p.output_names())
    sys.stdout.write(f"# {names}\n" + "".join(r + "\n" for r in expand_rows(p)))
    return 0


def _equations(a):
    p = read_equations(a.input)
    write_whole(a.output, format_pla(p, [f"on-set of {Path(a.input).name}, made by zapla"]))
    return 0


def _verilog(a):
    p = read_pla(a.input)
    module = re.sub(r"\W", "_", Path(a.output).stem) or "pla"
    if module[0].isdigit():
        module = "pla_" + module
    write_whole(a.output, format_verilog(p, module))
    return 0


def main(argv=None):
    try:
        a = _parser().parse_args(argv)
    except SystemExit as e:          # argparse has printed its message
        return 2 if e.code else 0
    run = {"minimise": _minimise, "verify": _verify, "expand": _expand,
           "equations": _equations, "verilog": _verilog, "build": _build}[a.command]
    try:
        return run(a)
    except PlaError as e:
        print(f"zapla {a.command}: {e}", file=sys.stderr)
        return 2
    except OSError as e:             # e.g. the output directory does not exist
        print(f"zapla {a.command}: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
